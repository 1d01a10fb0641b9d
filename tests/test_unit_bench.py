import math

import numpy
import pytest

import hqspice
import unit

FREQUENCY = hqspice.FREQUENCY
PERIOD = hqspice.PERIOD


# GAIN

def test_power_of_the_available_power_reads_zero_db():
    # 200 ohm takes the 50 ohm source's available power when the output equals the source voltage
    assert unit.gain_db(1.0) == pytest.approx(0.0, abs=1e-12)


def test_twice_the_voltage_is_six_db_more():
    assert unit.gain_db(2.0) == pytest.approx(20 * math.log10(2), abs=1e-12)


def test_phase_and_source_scale_do_not_change_the_gain():
    assert unit.gain_db(-0.5j, source=0.5) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("output, source", [
    (0.0, 1.0),
    (float("nan"), 1.0),
    (float("inf"), 1.0),
    (1.0, 0.0),
    (1.0, float("nan")),
])
def test_gain_refuses_a_missing_or_garbled_level(output, source):
    with pytest.raises(ValueError):
        unit.gain_db(output, source)


def test_target_is_three_milliwatts():
    assert hqspice.milliwatts(unit.TARGET_DBM) == pytest.approx(3.0)


# OUTPUT POWER

def trace(peak_p, peak_n, cycles=hqspice.CYCLES):
    time = numpy.linspace(0.0, cycles * PERIOD, cycles * hqspice.STEPS_PER_CYCLE + 1)
    phase = 2 * numpy.pi * FREQUENCY * time
    return {"time": time, "v(outp)": peak_p * numpy.sin(phase), "v(outn)": peak_n * numpy.sin(phase)}


SIDE = math.sqrt(1.2) / 2


def test_three_milliwatts_across_200_ohm():
    # 1.095 V peak across 200 ohm is 3.0 mW
    table = trace(SIDE, -SIDE)
    start = hqspice.window_start(table, "case", hqspice.CYCLES, hqspice.WINDOW)
    assert unit.output_dbm(table, start) == pytest.approx(10 * math.log10(3.0), abs=1e-4)


def test_one_side_alone_is_six_db_down():
    table = trace(SIDE, 0.0)
    start = hqspice.window_start(table, "case", hqspice.CYCLES, hqspice.WINDOW)
    assert unit.output_dbm(table, start) == pytest.approx(10 * math.log10(3.0 / 4), abs=1e-4)


def test_common_mode_carries_no_output():
    table = trace(SIDE, SIDE)
    start = hqspice.window_start(table, "case", hqspice.CYCLES, hqspice.WINDOW)
    assert unit.output_dbm(table, start) < -100


def test_a_garbled_trace_fails():
    table = trace(SIDE, -SIDE)
    table["v(outn)"][100] = float("nan")
    start = hqspice.window_start(table, "case", hqspice.CYCLES, hqspice.WINDOW)
    with pytest.raises(ValueError):
        unit.output_dbm(table, start)
