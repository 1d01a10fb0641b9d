import numpy
import pytest

from hqmeasure.settling import settling_db

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
START = 20 * PERIOD
CYCLES = 100
SPAN = 20


def uneven_time(stop, seed=4):
    # ngspice-like steps between 1/80 and 1/40 of a period
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 80, PERIOD / 40, int(stop / (PERIOD / 80)) + 10)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


TIME = uneven_time(122 * PERIOD)


def settling_sine(depth, tau):
    # Amplitude approaches 1 V as 1 - depth * exp(-t / tau)
    envelope = 1.0 - depth * numpy.exp(-TIME / tau)
    return 0.3 + envelope * numpy.sin(2 * numpy.pi * FREQUENCY * TIME + 0.4)


def mean_envelope(depth, tau, start, stop):
    return 1.0 - depth * tau / (stop - start) * (numpy.exp(-start / tau) - numpy.exp(-stop / tau))


@pytest.mark.parametrize("depth, tau", [(0.1, 22e-9), (0.1, 11e-9), (-0.1, 22e-9)])
def test_exponential_settling_known_answer(depth, tau):
    # 10 % below its final amplitude with 22 ns reads about 0.40 dB, 10 % above reads a fall
    first = mean_envelope(depth, tau, START, START + SPAN * PERIOD)
    last = mean_envelope(depth, tau, START + (CYCLES - SPAN) * PERIOD, START + CYCLES * PERIOD)
    expected = 20 * numpy.log10(last / first)

    figure = settling_db(TIME, settling_sine(depth, tau), FREQUENCY, START, CYCLES)

    assert figure == pytest.approx(expected, abs=0.003)
    assert numpy.sign(figure) == numpy.sign(depth)


def test_settling_with_22_ns_is_four_tenths_of_a_db():
    figure = settling_db(TIME, settling_sine(0.1, 22e-9), FREQUENCY, START, CYCLES)
    assert figure == pytest.approx(0.402, abs=0.005)


def test_exponential_envelope_reads_its_time_constant():
    # Spans 80 cycles apart on an envelope of exp(t / tau) differ by 8.686 * 80 T / tau dB
    tau = 50e-9
    value = numpy.exp(TIME / tau) * numpy.cos(2 * numpy.pi * FREQUENCY * TIME)

    figure = settling_db(TIME, value, FREQUENCY, START, CYCLES)

    assert figure == pytest.approx(20 * numpy.log10(numpy.e) * (CYCLES - SPAN) * PERIOD / tau, rel=1e-3)


def test_steady_sine_with_harmonics_has_no_settling():
    angle = 2 * numpy.pi * FREQUENCY * TIME
    value = 0.9 + 0.5 * numpy.cos(angle) + 0.2 * numpy.cos(2 * angle + 1.0) + 0.1 * numpy.sin(3 * angle)
    assert settling_db(TIME, value, FREQUENCY, START, CYCLES) == pytest.approx(0.0, abs=1e-4)


def test_span_sets_the_spans_compared():
    # On exp(t / tau) the spans' distance is cycles - span, so span 10 reads 90 cycles
    tau = 50e-9
    value = numpy.exp(TIME / tau) * numpy.cos(2 * numpy.pi * FREQUENCY * TIME)

    figure = settling_db(TIME, value, FREQUENCY, START, CYCLES, span=10)

    assert figure == pytest.approx(20 * numpy.log10(numpy.e) * 90 * PERIOD / tau, rel=1e-3)


@pytest.mark.parametrize("cycles, span, message", [
    (39, 20, "too short"),
    (100.5, 20, "too short"),
    (100, 0, "span"),
    (100, 2.5, "span"),
])
def test_short_window_raises(cycles, span, message):
    with pytest.raises(ValueError, match=message):
        settling_db(TIME, settling_sine(0.1, 22e-9), FREQUENCY, START, cycles, span=span)


def test_window_past_the_data_raises():
    with pytest.raises(ValueError, match="not inside the data"):
        settling_db(TIME, settling_sine(0.1, 22e-9), FREQUENCY, 30 * PERIOD, CYCLES)


def test_garbled_trace_raises():
    value = settling_sine(0.1, 22e-9)
    value[len(value) // 2] = numpy.nan
    with pytest.raises(ValueError, match="NaN"):
        settling_db(TIME, value, FREQUENCY, START, CYCLES)
    with pytest.raises(ValueError, match="differ in shape"):
        settling_db(TIME, value[:-5], FREQUENCY, START, CYCLES)


def test_no_fundamental_raises():
    with pytest.raises(ValueError, match="no fundamental"):
        settling_db(TIME, numpy.full(TIME.size, 0.9), FREQUENCY, START, CYCLES)
