import math

import numpy
import pytest

import drive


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

# LEVELS

def test_source_amplitude_for_one_milliwatt():
    # 1 mW available from 50 ohm differential is 0.632 V peak across both sides
    assert drive.source_amplitude(0.0) == pytest.approx(math.sqrt(0.4) / 2.0)


def test_source_amplitude_doubles_every_6_db():
    assert drive.source_amplitude(6.0206) / drive.source_amplitude(0.0) == pytest.approx(2.0, rel=1e-4)


def test_matched_through_has_no_gain():
    assert drive.transducer_gain_db(0.5 + 0.0j) == pytest.approx(0.0, abs=1e-12)


def test_gain_ignores_output_phase():
    assert drive.transducer_gain_db(-2.5j) == pytest.approx(20.0 * math.log10(5.0))


@pytest.mark.parametrize("output", [0.0, float("nan"), complex(float("inf"), 0.0)])
def test_gain_without_output_raises(output):
    with pytest.raises(ValueError, match="output voltage"):
        drive.transducer_gain_db(output)


def test_added_efficiency_known_answer():
    assert drive.added_efficiency_pct(10.0, 0.0, 90.0) == pytest.approx(10.0)


def test_added_efficiency_below_unity_gain_is_negative():
    assert drive.added_efficiency_pct(0.0, 10.0, 90.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("pdc_mw", [0.0, -5.0, float("nan")])
def test_added_efficiency_without_supply_power_raises(pdc_mw):
    with pytest.raises(ValueError, match="DC power"):
        drive.added_efficiency_pct(10.0, 0.0, pdc_mw)


# CELL LIST

COIL = """.subckt coil a b
l1 a b 1n
.ends coil
"""

STAGE = """.subckt stage in out vss
* LOAD
xcoil in out coil
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_repeated_cell_is_kept_once():
    text = drive.unique_subcircuits("* coil\n" + COIL + "* stage\n" + COIL.upper() + STAGE)
    assert text.lower().count(".subckt coil") == 1
    assert text.count(".subckt stage") == 1
    assert "xm1 out in vss vss" in text


def test_comments_and_ends_name_do_not_make_cells_differ():
    twin = "* copy\n.subckt coil a b\n* SERIES\nl1  a  b  1n\n.ends\n"
    assert drive.unique_subcircuits(COIL + twin).count(".subckt") == 1


def test_cells_that_differ_raise():
    other = COIL.replace("1n", "2n")
    with pytest.raises(ValueError, match="coil is defined twice, differently"):
        drive.unique_subcircuits(COIL + other)
    with pytest.raises(ValueError, match="coil is defined twice, differently"):
        drive.unique_subcircuits(other + COIL)


def test_cell_without_ends_raises():
    with pytest.raises(ValueError, match="stage has no .ends"):
        drive.unique_subcircuits(COIL + STAGE.replace(".ends\n", ""))


# SETTLING

def test_settling_is_read_on_the_differential_output():
    # Only the differential output settles, by 6.02 dB between the spans, while a common-mode
    # tone of fixed amplitude rides on both sides
    time = numpy.linspace(0.0, drive.CYCLES * drive.PERIOD, drive.CYCLES * 64 + 1)
    angle = 2 * numpy.pi * drive.FREQUENCY * time
    start = time[-1] - drive.WINDOW * drive.PERIOD
    envelope = numpy.where(time < start + 50 * drive.PERIOD, 0.5, 1.0)
    common = 0.7 * numpy.cos(angle)
    table = {"time": time, "v(outp)": common + envelope * numpy.sin(angle) / 2,
             "v(outn)": common - envelope * numpy.sin(angle) / 2}

    assert drive.output_settling_db(table, start, drive.WINDOW) == pytest.approx(6.0206, abs=1e-3)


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
