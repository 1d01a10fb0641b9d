import math
import pathlib

import numpy
import pytest

import curve
from model import fits, laws, netlist
from model.laws import Law

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# INSTANCE LINES

def case_top_level(name="fits_top_level.spice"):
    return netlist.read_top_level(CASES / name, "horizon_quad")


def test_instance_lines_repeat_the_top_level():
    lines, _ = fits.circuit_lines(case_top_level(), ("xsplit_1", "xstage_1a"), {})
    assert lines == [
        "xsplit_1 gate_1p gate_1n split_1ap split_1an split_1bp split_1bn tail_1 bias_1 supply_1 vdd vss "
        "hq_splitter size=8 filter=4 reservoir=103",
        "xstage_1a split_1ap split_1an gate_2ap gate_2an supply_1 vss hq_interstage "
        "l=15n length=5.5 couple=22.2 tune=8.2",
    ]


def test_instances_of_other_subcircuits_are_left_out():
    with pytest.raises(ValueError, match="no instance xinner"):
        fits.circuit_lines(case_top_level(), ("xinner",), {})


def test_a_missing_instance_fails():
    with pytest.raises(ValueError, match="no instance xsplit_2a"):
        fits.circuit_lines(case_top_level(), ("xsplit_1", "xsplit_2a"), {})


def test_a_garbled_parameter_fails():
    with pytest.raises(ValueError, match="'eight' is not a SPICE number"):
        case_top_level("fits_garbled_parameter.spice")


@pytest.mark.parametrize("word", ["size=", "=8"])
def test_an_empty_parameter_fails(tmp_path, word):
    path = tmp_path / "top.spice"
    path.write_text(f".subckt horizon_quad a b\nxsplit_1 a b hq_splitter {word}\n.ends horizon_quad\n")
    with pytest.raises(ValueError, match="garbled parameter"):
        netlist.read_top_level(path, "horizon_quad")


def test_wire_loads_follow_the_nodes_that_a_run_holds():
    top = case_top_level()

    _, loads = fits.circuit_lines(top, ("xsplit_1", "xu1"), {})
    assert loads == ["cwire_gate_1p gate_1p vss 1.5e-14", "cwire_drain_1p drain_1p vss 3e-14"]

    lines, loads = fits.circuit_lines(top, ("xsplit_1", "xu1"), {"drain_1p": "vdd", "drain_1n": "vdd"})
    assert loads == ["cwire_gate_1p gate_1p vss 1.5e-14"]
    assert lines[1] == "xu1 gate_u1p gate_u1n vdd vdd unit_1 vdd vss hq_unit"


def test_both_runs_repeat_the_top_level_lines():
    top = netlist.read_top_level(fits.TOP_LEVEL)
    written = {}
    for _, text in netlist.logical_lines(fits.TOP_LEVEL):
        written[text.split()[0].lower()] = " ".join(text.lower().split())
    for names in (fits.SPLITTER_1_RUN, fits.BRANCH_RUN):
        lines, loads = fits.circuit_lines(top, names, {})
        for line in lines:
            assert line == written[line.split()[0]]
        for line in loads:
            _, node, ground, farads = line.split()
            assert ground == "vss"
            assert float(farads) == pytest.approx(top.wire_load(node), rel=1e-6)


# NORMALISATION

def test_known_ratios_give_known_gains():
    gains = fits.normalised_gains([-30.0, -10.0, 0.0], [2.0 + 0j, 1.8 + 0.2j, 1j])
    assert gains == pytest.approx([1.0, 0.9 + 0.1j, 0.5j], abs=1e-12)


def test_the_smallest_level_gives_exactly_one_in_any_order():
    gains = fits.normalised_gains([0.0, -30.0, -10.0], [1j, 0.3 - 0.7j, 1.8 + 0.2j])
    assert gains[1] == 1.0
    assert gains[0] == pytest.approx(1j / (0.3 - 0.7j), abs=1e-12)
    assert gains[2] == pytest.approx((1.8 + 0.2j) / (0.3 - 0.7j), abs=1e-12)


@pytest.mark.parametrize("levels, ratios, message", [
    ([-30.0, -10.0], [1.0], "do not pair up"),
    ([-30.0], [1.0], "at least 2"),
    ([-30.0, -10.0], [1.0, float("nan")], "NaN"),
    ([-30.0, -10.0], [0.0, 1.0], "zero"),
    ([-30.0, -30.0, 0.0], [1.0, 1.0, 0.9], "more than once"),
])
def test_unusable_ratios_fail(levels, ratios, message):
    with pytest.raises(ValueError, match=message):
        fits.normalised_gains(levels, ratios)


def test_levels_start_at_small_signal_and_rise():
    levels = fits.drive_levels(14)
    assert len(levels) == 14
    assert levels[0] == fits.SMALL_SIGNAL_DBM
    assert levels[1] == fits.LOWEST_DBM
    assert levels[-1] == fits.HIGHEST_DBM
    assert numpy.all(numpy.diff(levels) > 0)
    with pytest.raises(ValueError, match="at least 3"):
        fits.drive_levels(2)


def test_branch_current_gives_the_gate_amplitude_of_the_source():
    # 0 dBm available is 0.632 V of EMF; 2 V a volt of EMF at the gate over 1000 ohm gives 1.265 mA
    currents = fits.branch_currents([0.0, 10.0], 2.0 + 0j, -1000j)
    assert currents[0] == pytest.approx(2.0 * math.sqrt(0.4) / 1000.0, rel=1e-12)
    assert currents[1] == pytest.approx(currents[0] * math.sqrt(10.0), rel=1e-12)
    with pytest.raises(ValueError, match="not a finite nonzero"):
        fits.branch_currents([0.0], 2.0, 0.0)


def test_parallel_runs_come_from_the_environment(monkeypatch):
    monkeypatch.delenv(fits.PARALLEL_VARIABLE, raising=False)
    assert fits.parallel_runs() == 2
    monkeypatch.setenv(fits.PARALLEL_VARIABLE, "3")
    assert fits.parallel_runs() == 3
    for text, message in (("0", "at least 1"), ("two", "not a whole number")):
        monkeypatch.setenv(fits.PARALLEL_VARIABLE, text)
        with pytest.raises(ValueError, match=message):
            fits.parallel_runs()


# OP1DB

def known_curve(step):
    # 12 dB of gain, compression rising 0.3 dB per dB from -5 dBm in, so 1 dB at -5 + 10 / 3 dBm
    pin = numpy.arange(-20.0, 6.0 + step / 2, step)
    compression = numpy.where(pin > -5.0, 0.3 * (pin + 5.0), 0.0)
    return pin, pin + 12.0 - compression


@pytest.mark.parametrize("step", [1.0, 0.25])
def test_op1db_of_a_known_curve(step):
    pin, pout = known_curve(step)
    pin_1db, pout_1db = curve.op1db(pin, pout, 12.0)
    assert pin_1db == pytest.approx(-5.0 + 1.0 / 0.3, abs=1e-9)
    assert pout_1db == pytest.approx(-5.0 + 1.0 / 0.3 + 11.0, abs=1e-9)


def test_op1db_counts_from_the_small_signal_gain():
    # The same curve against a small-signal gain 0.5 dB lower reaches 1 dB where it has fallen 1.5 dB
    pin, pout = known_curve(1.0)
    pin_1db, pout_1db = curve.op1db(pin, pout, 11.5)
    assert pin_1db == pytest.approx(-5.0 + 1.5 / 0.3, abs=1e-9)
    assert pout_1db == pytest.approx(pin_1db + 10.5, abs=1e-9)


def test_op1db_takes_the_first_crossing_past_an_expansion():
    pin = numpy.array([-10.0, -5.0, 0.0, 5.0, 10.0])
    pout = pin + 12.0 - numpy.array([-0.5, 0.0, 0.5, 1.5, 2.5])
    assert curve.op1db(pin, pout, 12.0)[0] == pytest.approx(2.5, abs=1e-9)


def test_op1db_fails_without_a_crossing():
    pin, pout = known_curve(1.0)
    with pytest.raises(ValueError, match="never reaches 1 dB"):
        curve.op1db(pin, pin + 12.0, 12.0)
    with pytest.raises(ValueError, match="already"):
        curve.op1db(pin, pout, 14.0)
    with pytest.raises(ValueError, match="ascending"):
        curve.op1db(pin[::-1], pout[::-1], 12.0)


def test_phase_is_against_the_smallest_level():
    assert curve.phases_deg([2.0, 2j, -1.0j]) == pytest.approx([0.0, 90.0, -90.0], abs=1e-12)


def test_largest_difference_stops_at_the_limit():
    pin = numpy.array([-10.0, -5.0, 0.0, 5.0])
    reference = numpy.array([1.0, 2.0, 3.0, 4.0])
    other = numpy.array([1.1, 1.7, 3.2, 9.0])
    assert curve.largest_difference(pin, reference, other, 0.0) == pytest.approx((-0.3, -5.0), abs=1e-12)
    assert curve.largest_difference(pin, other, reference, 0.0) == pytest.approx((0.3, -5.0), abs=1e-12)
    assert curve.largest_difference(pin, reference, other, 5.0) == pytest.approx((5.0, 5.0), abs=1e-12)
    with pytest.raises(ValueError, match="no input level"):
        curve.largest_difference(pin, reference, other, -20.0)


def test_the_model_cascades_the_fitted_laws_in_stage_order():
    fitted = {stage: fits.Fitted(Law(saturation=0.2 * (index + 1), smoothness=2.0), 0.1, 0.0, 0.0)
              for index, stage in enumerate(fits.STAGES)}
    cascade = fits.cascade([0.5, 2.0, 3.0, 4.0], fitted)
    assert [law.saturation for law in cascade.laws] == pytest.approx([0.2, 0.4, 0.6])


def test_fitted_laws_come_back_from_points_of_known_laws():
    amplitudes = numpy.geomspace(0.01, 1.0, 12)
    known = {"splitter_1": Law(saturation=0.5, smoothness=1.5),
             "splitter_2": Law(saturation=0.4, smoothness=2.0, phase_alpha=1.0, phase_beta=0.3, phase_order=2.0),
             "unit": Law(saturation=0.7, smoothness=3.0, expansion=0.15)}
    table = {stage: (amplitudes, numpy.asarray(laws.gain(law, amplitudes))) for stage, law in known.items()}
    fitted = fits.fit_laws(table)
    for stage, law in known.items():
        assert fitted[stage].input_1db == pytest.approx(laws.input_1db(law), rel=0.02)
        assert fitted[stage].residual_db < 0.01


# TABLE

def known_fits():
    return {
        "splitter_1": (numpy.array([0.01, 0.1, 0.5]), numpy.array([1.0, 0.99 + 0.01j, 0.7 + 0.05j])),
        "splitter_2": (numpy.array([0.02, 0.2]), numpy.array([1.0, 0.95 - 0.02j])),
        "unit": (numpy.array([0.05, 0.5, 1.0]), numpy.array([1.0, 1.02 + 0.01j, 0.85 + 0.04j])),
    }


def test_table_reads_back_what_was_written(tmp_path):
    path = fits.write_table(known_fits(), tmp_path)
    assert path == tmp_path / fits.TABLE_NAME
    read = fits.read_table(path)
    for stage, (amplitudes, gains) in known_fits().items():
        assert read[stage][0] == pytest.approx(amplitudes, rel=1e-11)
        assert read[stage][1] == pytest.approx(gains, rel=1e-11)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the fit table"):
        fits.read_table(tmp_path / "fits.csv")


@pytest.mark.parametrize("case, message", [
    ("fits_garbled.csv", r":5: .* not all numbers"),
    ("fits_short_row.csv", ":3: 3 fields"),
])
def test_a_garbled_table_fails(case, message):
    with pytest.raises(ValueError, match=message):
        fits.read_table(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("", "empty fit table"),
    ("stage,amplitude,gain_real,gain_imag\n", "header"),
    ("stage,amplitude_v,gain_real,gain_imag\nsplitter_1,0.01,1,0\nsplitter_1,0.1,1,0\n", "no fit data"),
    ("stage,amplitude_v,gain_real,gain_imag\nsplitter_3,0.01,1,0\n", "unknown stage"),
    ("stage,amplitude_v,gain_real,gain_imag\nsplitter_1,nan,1,0\nsplitter_1,0.1,1,0\n"
     "splitter_2,0.01,1,0\nsplitter_2,0.1,1,0\nunit,0.01,1,0\nunit,0.1,1,0\n", "NaN"),
])
def test_an_incomplete_table_fails(tmp_path, text, message):
    path = tmp_path / "fits.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        fits.read_table(path)

