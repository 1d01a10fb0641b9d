import math

import numpy
import pytest

import hqspice
import twotone

PERIOD = hqspice.PERIOD
STOP = twotone.WINDOWS * twotone.WINDOW * PERIOD


def dbm(peak_volts):
    return 10 * math.log10(peak_volts ** 2 / (2 * hqspice.LOAD_OHMS) / 1e-3)


def uneven_time(stop, seed=2):
    # ngspice-like steps between 1/80 and 1/60 of a carrier period, ending on the stop time
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 80, PERIOD / 60, int(stop / (PERIOD / 80)) + 10)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return numpy.append(time[time < stop - PERIOD / 200], stop)


def trace(amplitudes, stop=STOP, first_window=None):
    """Differential output made of the named products, split evenly over both sides."""
    time = uneven_time(stop)
    difference = numpy.zeros_like(time)
    for name, amplitude in amplitudes.items():
        frequency = twotone.MULTIPLES[name] * twotone.OFFSET
        difference += amplitude * numpy.cos(2 * numpy.pi * frequency * time + 0.3 * twotone.MULTIPLES[name])
    if first_window is not None:
        # It stops a period before the last window so that no step sits at its edge.
        early = time < (twotone.WINDOW - 1) * PERIOD
        for name, amplitude in first_window.items():
            frequency = twotone.MULTIPLES[name] * twotone.OFFSET
            difference[early] += amplitude * numpy.cos(2 * numpy.pi * frequency * time[early])
    # A common-mode second harmonic and a DC offset, which the differential output must not see
    common = 0.4 + 0.3 * numpy.cos(2 * numpy.pi * 2 * hqspice.FREQUENCY * time)
    return {"time": time, "v(outp)": common + difference / 2, "v(outn)": common - difference / 2}


KNOWN = {"pout_lower_dbm": 1.0, "pout_upper_dbm": 0.8, "im3_lower_dbm": 0.02, "im3_upper_dbm": 0.05}


# SPECTRUM

def test_each_product_is_read_at_its_own_frequency():
    table = trace(KNOWN)
    powers = twotone.spectrum(table, twotone.last_window(table, "case"))
    for name, amplitude in KNOWN.items():
        assert powers[name] == pytest.approx(dbm(amplitude), abs=1e-3), name


def test_only_the_last_window_is_measured():
    # The first window carries a large extra IM3 that must not reach the figures.
    table = trace(KNOWN, first_window={"im3_lower_dbm": 0.3, "pout_upper_dbm": 0.2})
    powers = twotone.spectrum(table, twotone.last_window(table, "case"))
    assert powers["im3_lower_dbm"] == pytest.approx(dbm(0.02), abs=1e-3)
    assert powers["pout_upper_dbm"] == pytest.approx(dbm(0.8), abs=1e-3)


# FIGURES

@pytest.mark.parametrize("amplitudes, worse, weaker", [
    ({"pout_lower_dbm": 1.0, "pout_upper_dbm": 0.8, "im3_lower_dbm": 0.02, "im3_upper_dbm": 0.05}, 0.05, 0.8),
    ({"pout_lower_dbm": 0.8, "pout_upper_dbm": 1.0, "im3_lower_dbm": 0.05, "im3_upper_dbm": 0.02}, 0.05, 0.8),
])
def test_im3_is_the_worse_product_against_the_weaker_tone(amplitudes, worse, weaker):
    table = trace(amplitudes)
    figures = twotone.figures(-10.0, twotone.spectrum(table, twotone.last_window(table, "case")))
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(worse / weaker), abs=1e-3)
    assert figures["tone_dbm"] == -10.0


def test_a_product_that_is_absent_fails():
    powers = {"pout_lower_dbm": 10.0, "pout_upper_dbm": 10.0, "im3_lower_dbm": -math.inf, "im3_upper_dbm": -20.0}
    with pytest.raises(hqspice.BenchError, match="im3_lower_dbm is not finite"):
        twotone.figures(-10.0, powers)


# GARBLED TRACES

def test_a_missing_column_fails():
    table = trace(KNOWN)
    del table["v(outn)"]
    with pytest.raises(hqspice.BenchError, match="lacks v\\(outn\\)"):
        twotone.spectrum(table, twotone.last_window(table, "case"))


def test_a_trace_too_short_for_the_window_fails():
    table = trace(KNOWN, stop=1.5 * twotone.WINDOW * PERIOD)
    with pytest.raises(hqspice.BenchError, match="not at"):
        twotone.last_window(table, "case")


def test_a_window_outside_the_trace_fails():
    table = trace(KNOWN, stop=1.5 * twotone.WINDOW * PERIOD)
    with pytest.raises(ValueError, match="not inside the data"):
        twotone.spectrum(table, 0.6 * twotone.WINDOW * PERIOD)


# TONE LEVEL

def test_tone_level_defaults_to_minus_ten_dbm(monkeypatch):
    monkeypatch.delenv("HQ_TONE_DBM", raising=False)
    assert twotone.tone_level() == -10.0


def test_tone_level_reads_the_environment(monkeypatch):
    monkeypatch.setenv("HQ_TONE_DBM", "-22.5")
    assert twotone.tone_level() == -22.5


@pytest.mark.parametrize("text", ["ten", "nan", "inf"])
def test_a_garbled_tone_level_fails(monkeypatch, text):
    monkeypatch.setenv("HQ_TONE_DBM", text)
    with pytest.raises(hqspice.BenchError, match="HQ_TONE_DBM"):
        twotone.tone_level()


# TONE OFFSET

def test_the_default_offset_puts_the_carrier_on_the_hundredth_multiple():
    assert twotone.OFFSET == pytest.approx(24.5e6)
    assert twotone.MULTIPLES == {"im3_lower_dbm": 97, "pout_lower_dbm": 99, "pout_upper_dbm": 101,
                                 "im3_upper_dbm": 103}


def test_tone_offset_reads_the_environment(monkeypatch):
    monkeypatch.setenv("HQ_TONE_OFFSET_MHZ", "2.45")
    assert twotone.tone_offset() == pytest.approx(2.45e6)
    assert twotone.carrier_multiple(2.45e6) == 1000


@pytest.mark.parametrize("text", ["wide", "0", "-24.5", "7.1", "500", "nan"])
def test_an_offset_that_does_not_divide_the_carrier_fails(monkeypatch, text):
    monkeypatch.setenv("HQ_TONE_OFFSET_MHZ", text)
    with pytest.raises(hqspice.BenchError, match="HQ_TONE_OFFSET_MHZ|offset"):
        twotone.tone_offset()
