import numpy
import pytest

import drive
import hqspice


# NEXT DRIVE

def test_one_probe_steps_one_db_per_db():
    assert drive.next_drive([(0.5, 9.7)], 10.0) == pytest.approx(0.8)


def test_one_probe_above_target_steps_down():
    assert drive.next_drive([(2.0, 10.5)], 10.0) == pytest.approx(1.5)


def test_two_probes_follow_the_secant():
    # 0.8 dB/dB between the probes, 0.2 dB short at the second
    assert drive.next_drive([(0.0, 9.0), (1.0, 9.8)], 10.0) == pytest.approx(1.25)


def test_two_probes_in_either_order_give_one_answer():
    rising = drive.next_drive([(0.0, 9.0), (1.0, 9.8)], 10.0)
    falling = drive.next_drive([(1.0, 9.8), (0.0, 9.0)], 10.0)
    assert rising == pytest.approx(falling)


def test_expansion_slope_steps_less_than_the_error():
    # 2 dB/dB, 1 dB short
    assert drive.next_drive([(0.0, 8.0), (0.5, 9.0)], 10.0) == pytest.approx(1.0)


def test_only_the_last_two_probes_set_the_slope():
    points = [(-3.0, 5.0), (0.0, 9.0), (1.0, 9.5)]
    assert drive.next_drive(points, 10.0) == pytest.approx(2.0)


def test_step_is_limited_near_saturation():
    points = [(0.0, 9.0), (1.0, 9.01)]
    assert drive.next_drive(points, 10.0) == pytest.approx(1.0 + drive.LARGEST_STEP_DB)


@pytest.mark.parametrize("points, message", [
    ([], "no drive runs"),
    ([(0.0, float("nan"))], "not finite"),
    ([(float("inf"), 9.0)], "not finite"),
    ([(0.0, 9.0, 1.0)], "not an"),
    ([("0", "9")], "not an"),
    ([(1.0, 9.0), (1.0, 9.5)], "share the drive"),
    ([(0.0, 9.5), (1.0, 9.2)], "falls or stays flat"),
    ([(0.0, 9.5), (1.0, 9.5)], "falls or stays flat"),
])
def test_garbled_probes_raise(points, message):
    with pytest.raises(ValueError, match=message):
        drive.next_drive(points, 10.0)


def test_nan_target_raises():
    with pytest.raises(ValueError, match="not finite"):
        drive.next_drive([(0.0, 9.0)], float("nan"))


# SEARCH

def amplifier(gain_db, saturation_dbm):
    # A stage that follows its drive until it clips, and records every drive it was given.
    drives = []

    def measure(name, pin_dbm):
        drives.append(pin_dbm)
        return None, 0.0, min(pin_dbm + gain_db, saturation_dbm), ""
    return measure, drives


def test_search_lands_on_the_first_run_of_a_linear_stage():
    measure, drives = amplifier(20.0, 30.0)
    name, pin_dbm, pout_dbm, _, _ = drive.search_drive(measure, "run", -10.0, 10.0)
    assert (name, drives) == ("run1", [-10.0])
    assert pout_dbm == pytest.approx(10.0)


def test_search_corrects_a_wrong_first_guess():
    measure, drives = amplifier(17.0, 30.0)
    name, pin_dbm, pout_dbm, _, _ = drive.search_drive(measure, "run", -10.0, 10.0)
    assert name == "run2" and drives == pytest.approx([-10.0, -7.0])
    assert pout_dbm == pytest.approx(10.0)


def test_search_stops_after_the_last_run_and_does_not_land():
    drives = []

    def measure(name, pin_dbm):
        # 0.1 dB/dB from 5 dBm, so the 6 dB step limit keeps 10 dBm out of reach
        drives.append(pin_dbm)
        return None, 0.0, 5.0 + 0.1 * (pin_dbm + 10.0), ""

    name, _, pout_dbm, _, _ = drive.search_drive(measure, "run", -10.0, 10.0)
    assert name == f"run{drive.RUNS}" and len(drives) == drive.RUNS
    assert not drive.landed(name, pout_dbm, 10.0)


def test_search_through_a_clipped_stage_raises():
    measure, _ = amplifier(20.0, 8.0)
    with pytest.raises(ValueError, match="falls or stays flat"):
        drive.search_drive(measure, "run", -10.0, 10.0)


def test_landing_tolerance_holds_both_ways():
    assert drive.landed("run1", 10.0 + 0.9 * drive.LANDING_TOLERANCE_DB, 10.0)
    assert drive.landed("run1", 10.0 - 0.9 * drive.LANDING_TOLERANCE_DB, 10.0)
    assert not drive.landed("run1", 10.0 + 1.1 * drive.LANDING_TOLERANCE_DB, 10.0)
    assert not drive.landed("run1", 10.0 - 1.1 * drive.LANDING_TOLERANCE_DB, 10.0)


# SETTLING

def test_settling_is_read_on_the_differential_output():
    # Only the differential output settles, by 6.02 dB between the spans, while a common-mode
    # tone of fixed amplitude rides on both sides
    time = numpy.linspace(0.0, hqspice.CYCLES * hqspice.PERIOD, hqspice.CYCLES * 64 + 1)
    angle = 2 * numpy.pi * hqspice.FREQUENCY * time
    start = time[-1] - hqspice.WINDOW * hqspice.PERIOD
    envelope = numpy.where(time < start + 50 * hqspice.PERIOD, 0.5, 1.0)
    common = 0.7 * numpy.cos(angle)
    table = {"time": time, "v(outp)": common + envelope * numpy.sin(angle) / 2,
             "v(outn)": common - envelope * numpy.sin(angle) / 2}

    assert drive.output_settling_db(table, start, hqspice.WINDOW) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("settling_db", [0.12, -0.12])
def test_settling_counts_against_the_margin_either_way(settling_db):
    assert drive.compression_bound_db(0.74, settling_db) == pytest.approx(0.86)


@pytest.mark.parametrize("compression_db, settling_db, message", [
    (-0.1, 0.05, "negative"),
    (float("nan"), 0.05, "not finite"),
    (0.7, float("inf"), "not finite"),
])
def test_garbled_bound_raises(compression_db, settling_db, message):
    with pytest.raises(ValueError, match=message):
        drive.compression_bound_db(compression_db, settling_db)
