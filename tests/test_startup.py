import numpy
import pytest

from hqmeasure.startup import growth_db, level_dbm

FREQUENCY = 1e9


def uneven_time(stop, seed=2):
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(10e-12, 30e-12, int(stop / 10e-12) + 10)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def test_level_of_sine_with_offset():
    # 1 V peak in 50 ohm is 10 mW, the 0.6 V offset is removed
    time = uneven_time(100e-9)
    value = 0.6 + numpy.cos(2 * numpy.pi * FREQUENCY * time + 0.3)

    assert level_dbm(time, value, 20e-9, 40e-9, 50.0) == pytest.approx(10.0, abs=0.01)
    assert level_dbm(time, value, 20e-9, 40e-9, 12.5) == pytest.approx(10.0 + 6.0206, abs=0.01)


def test_settling_bias_is_no_signal():
    # A 1 mV bias step that settles with 80 ns leaves a slope in the window, not a tone
    time = uneven_time(260e-9)
    drift = 1e-3 * numpy.exp(-time / 80e-9)
    tone = 1e-6 * numpy.sin(2 * numpy.pi * 2.45e9 * time)

    assert level_dbm(time, drift, 230e-9, 250e-9, 50.0) < -120.0
    assert level_dbm(time, drift + tone, 230e-9, 250e-9, 50.0) == pytest.approx(-110.0, abs=0.2)


def test_level_of_decaying_sine():
    # Envelope exp(-t/tau) averaged over the window in power
    tau = 50e-9
    time = uneven_time(100e-9)
    value = 2.0 * numpy.exp(-time / tau) * numpy.sin(2 * numpy.pi * FREQUENCY * time)

    start, stop = 40e-9, 60e-9
    envelope = tau / 2 * (numpy.exp(-2 * start / tau) - numpy.exp(-2 * stop / tau)) / (stop - start)
    expected = 10 * numpy.log10(4.0 * envelope / 2 / 50.0 / 1e-3)

    assert level_dbm(time, value, start, stop, 50.0) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("tau, expected", [(100e-9, 4.3429), (-200e-9, -2.1715)])
def test_growth_of_growing_and_decaying_sines(tau, expected):
    # Power grows by 2 * 50 ns / tau nepers between windows 50 ns apart
    time = uneven_time(260e-9)
    value = 1e-3 * numpy.exp(time / tau) * numpy.cos(2 * numpy.pi * FREQUENCY * time)

    growth = growth_db(time, value, (180e-9, 200e-9), (230e-9, 250e-9))

    assert growth == pytest.approx(expected, abs=0.1)
    assert growth == pytest.approx(20 * numpy.log10(numpy.e) * 50e-9 / tau, abs=0.02)


def test_zero_signal_has_no_growth():
    time = uneven_time(260e-9)
    assert level_dbm(time, numpy.full(time.size, 0.9), 80e-9, 100e-9, 50.0) == -numpy.inf
    assert growth_db(time, numpy.zeros(time.size), (180e-9, 200e-9), (230e-9, 250e-9)) == 0.0


@pytest.mark.parametrize("start, stop, message", [
    (40e-9, 40e-9, "empty window"),
    (50e-9, 40e-9, "empty window"),
    (90e-9, 120e-9, "not inside the data"),
    (-5e-9, 10e-9, "not inside the data"),
])
def test_bad_window_raises(start, stop, message):
    time = uneven_time(100e-9)
    with pytest.raises(ValueError, match=message):
        level_dbm(time, numpy.sin(2 * numpy.pi * FREQUENCY * time), start, stop, 50.0)
