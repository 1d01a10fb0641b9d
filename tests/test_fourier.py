import numpy
import pytest

from hqmeasure.fourier import fundamental, power_dbm

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, seed=1):
    # ngspice-like steps between 1/80 and 1/40 of a period
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 80, PERIOD / 40, int(stop / (PERIOD / 80)) + 10)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def test_amplitude_and_phase():
    time = uneven_time(20 * PERIOD)
    value = 0.8 * numpy.cos(2 * numpy.pi * FREQUENCY * time + 0.7)

    phasor = fundamental(time, value, FREQUENCY, start=3 * PERIOD, cycles=10)

    assert abs(phasor) == pytest.approx(0.8, rel=1e-5)
    assert numpy.angle(phasor) == pytest.approx(0.7, abs=1e-5)


def test_negative_phase_and_sine():
    time = uneven_time(20 * PERIOD)
    value = 1.5 * numpy.sin(2 * numpy.pi * FREQUENCY * time)

    phasor = fundamental(time, value, FREQUENCY, start=2.3 * PERIOD, cycles=7)

    assert phasor.real == pytest.approx(0.0, abs=1e-5)
    assert phasor.imag == pytest.approx(-1.5, rel=1e-5)


def test_harmonics_and_offset_do_not_leak():
    # A window longer or shorter than whole cycles lets the large second and third
    # harmonics and the offset leak into the fundamental bin.
    time = uneven_time(20 * PERIOD)
    angle = 2 * numpy.pi * FREQUENCY * time
    value = 0.9 + 0.1 * numpy.cos(angle - 1.2) + 2.0 * numpy.cos(2 * angle + 0.4) + 1.0 * numpy.sin(3 * angle)

    phasor = fundamental(time, value, FREQUENCY, start=1.37 * PERIOD, cycles=4)

    assert phasor == pytest.approx(0.1 * numpy.exp(-1.2j), abs=2e-5)


@pytest.mark.parametrize("start, cycles", [(-0.5 * PERIOD, 4), (17 * PERIOD, 4)])
def test_window_outside_data_raises(start, cycles):
    time = uneven_time(20 * PERIOD)
    with pytest.raises(ValueError, match="not inside the data"):
        fundamental(time, numpy.cos(2 * numpy.pi * FREQUENCY * time), FREQUENCY, start, cycles)


def test_unsorted_time_raises():
    time = uneven_time(20 * PERIOD)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(ValueError, match="increasing"):
        fundamental(time, numpy.cos(2 * numpy.pi * FREQUENCY * time), FREQUENCY, PERIOD, 4)


def test_nan_raises():
    time = uneven_time(20 * PERIOD)
    value = numpy.cos(2 * numpy.pi * FREQUENCY * time)
    value[100] = numpy.nan
    with pytest.raises(ValueError, match="NaN"):
        fundamental(time, value, FREQUENCY, PERIOD, 4)


def test_power_dbm():
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(2.0, 12.5) == pytest.approx(10 * numpy.log10(160.0), abs=1e-9)
    assert power_dbm(-1j, 50.0) == pytest.approx(10.0, abs=1e-9)
