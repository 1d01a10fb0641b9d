import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "convergence"
SPEC = importlib.util.spec_from_file_location("convergence", ROOT / "sweeps" / "convergence.py")
convergence = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(convergence)


def printed(**values):
    return {name: value if isinstance(value, list) else [value] for name, value in values.items()}


def write_log(folder, text, name="command.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


@pytest.fixture
def write_log_copy(tmp_path):
    def copy(case):
        return write_log(tmp_path / case, (CASES / case).read_text())
    return copy


# CONFIGURATION

def test_reltol_is_read_through_an_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "base.toml").write_text('[vars]\nreltol = "1e-4"\n')
    (tmp_path / "sweep.toml").write_text('include = "signoff/base.toml"\nname = "sweep"\n')
    assert convergence.read_reltol("sweep.toml", tmp_path) == pytest.approx(1e-4)


def test_reltol_of_the_including_file_comes_first(tmp_path):
    (tmp_path / "base.toml").write_text('[vars]\nreltol = "1e-4"\n')
    (tmp_path / "unit.toml").write_text('include = "base.toml"\n[vars]\nreltol = "1e-5"\n')
    assert convergence.read_reltol("unit.toml", tmp_path) == pytest.approx(1e-5)


@pytest.mark.parametrize("text", ['name = "x"\n', '[vars]\nreltol = "tight"\n', '[vars]\nreltol = "0"\n',
                                  '[vars]\nreltol = "2"\n', '[vars\nreltol = 1\n', 'include = "absent.toml"\n'])
def test_missing_or_garbled_reltol_fails(tmp_path, text):
    (tmp_path / "config.toml").write_text(text)
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_reltol("config.toml", tmp_path)


def test_commands_tighten_reltol_tenfold_and_halve_the_step(tmp_path):
    runs = convergence.commands("signoff/horizon_quad.toml", "drive", 1e-4, tmp_path)
    assert "reltol=1e-05" in runs["reltol"]
    assert "step_scale=0.5" in runs["step"]
    assert "-D" not in runs["base"] and "--at" not in runs["base"]


# FIGURES

def test_figures_are_read_from_the_log(tmp_path):
    folder = write_log(tmp_path / "tt", "corner tt\ndrive1: 9.9 dBm out\ngain_db = 21.579\npdc_mw = 84.3\n")
    assert convergence.read_figures(folder) == {"gain_db": [21.579], "pdc_mw": [84.3]}


def test_a_name_printed_several_times_keeps_every_value_in_order(tmp_path):
    folder = write_log(tmp_path / "tt", "step_db = 6.2\nstep_db = 6.1\nstress_v = 1.7\nstress_v = 1.7\n")
    assert convergence.read_figures(folder) == {"step_db": [6.2, 6.1], "stress_v": [1.7, 1.7]}


def test_words_after_the_number_are_read_as_signoff_reads_them(tmp_path):
    folder = write_log(tmp_path / "tt", "bias_error_mv = 2.7230 A 3 to 2, on v(xdut.gate_2bp), settled at 1.3521 V\n")
    assert convergence.read_figures(folder) == {"bias_error_mv": [2.723]}


def test_the_step_bench_log_gives_every_figure(write_log_copy):
    figures = convergence.read_figures(write_log_copy("step_command.log"))
    assert figures["settle_error_db"] == [0.0449, 0.0418, 0.0907, 0.0214]
    assert figures["bias_error_mv"] == [2.7230, 2.7713, 0.2997, 0.3172]
    assert figures["step_stress_v"] == [1.8431]
    assert [figures[f"level_{level}_dbm"] for level in (3, 2, 1, 0)] == [[9.9988], [3.8769], [-2.2949], [-7.8273]]
    assert figures["pin_dbm"] == [-14.0042]
    assert len(figures) == 8


def test_the_ladder_bench_log_gives_every_figure(write_log_copy):
    figures = convergence.read_figures(write_log_copy("ladder_command.log"))
    assert figures["step_db"] == [6.1219, 6.1718, 5.5324]
    assert figures["stress_v"] == [1.7120, 1.7094, 1.7084, 1.7084]
    assert figures["step_3_2_db"] == [6.1219]
    assert figures["pdc_level0_mw"] == [27.0260]
    assert len(figures) == 1 + 4 + 3 + 1 + 4 + 1 + 4 + 4


@pytest.mark.parametrize("text", ["gain_db = high\n", "gain_db = nan\n", "no figures here\n", "gain_db =\n",
                                  "step_db = 6.1\nstep_db = inf\n"])
def test_garbled_figures_fail(tmp_path, text):
    folder = write_log(tmp_path / "tt", text)
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_figures(folder)


def test_a_run_without_a_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_figures(tmp_path / "tt")


def test_a_run_with_two_logs_fails(tmp_path):
    folder = write_log(tmp_path / "tt", "gain_db = 1\n")
    write_log(folder, "gain_db = 1\n", "post.log")
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_figures(folder)


@pytest.mark.parametrize("folder, point", [
    ("tt", "tt"),
    ("tt_step_scale_0.5", "tt"),
    ("tt_step_scale_0.5_vdd_1.71", "tt_vdd_1.71"),
    ("tt_vdd_1.89_step_scale_0.5", "tt_vdd_1.89"),
    ("tt_level_0_powered_1", "tt_level_0_powered_1"),
    ("tt_level_0_powered_1_step_scale_0.5", "tt_level_0_powered_1"),
])
def test_point_names_drop_the_step_scale(folder, point):
    assert convergence.point_name(folder) == point


def test_points_of_a_bench_are_matched_across_runs(tmp_path):
    write_log(tmp_path / "spec" / "drive" / "tt_step_scale_0.5", "gain_db = 1\n")
    write_log(tmp_path / "spec" / "drive" / "tt_step_scale_0.5_vdd_1.71", "gain_db = 2\n")
    assert convergence.read_points(tmp_path, "drive") == {"tt": {"gain_db": [1.0]}, "tt_vdd_1.71": {"gain_db": [2.0]}}


def test_a_bench_that_wrote_nothing_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_points(tmp_path, "drive")


# COMPARISON

def test_change_keeps_its_sign():
    rows = convergence.compare(printed(gain_db=21.5), printed(gain_db=21.3), "drive")
    assert rows[0][3] == pytest.approx(-0.2)


def test_a_level_may_move_a_hundredth_of_a_db():
    assert convergence.converged(convergence.compare(printed(gain_db=21.5), printed(gain_db=21.509), "drive"))
    assert not convergence.converged(convergence.compare(printed(gain_db=21.5), printed(gain_db=21.52), "drive"))


def test_a_power_may_move_what_a_hundredth_of_a_db_is():
    # 0.01 dB is 0.23 % of a power, so 84.1 mW against 84.3 mW (0.24 %) fails and 84.2 passes
    assert convergence.converged(convergence.compare(printed(pdc_mw=84.3), printed(pdc_mw=84.2), "drive"))
    assert not convergence.converged(convergence.compare(printed(pdc_mw=84.3), printed(pdc_mw=84.1), "drive"))


def test_a_voltage_is_held_to_half_the_power_fraction():
    assert convergence.VOLTAGE_FRACTION == pytest.approx(convergence.POWER_FRACTION / 2, rel=1e-3)
    assert not convergence.converged(convergence.compare(printed(stress_v=1.46), printed(stress_v=1.4625), "drive"))
    assert convergence.converged(convergence.compare(printed(stress_v=1.46), printed(stress_v=1.4615), "drive"))


def test_a_count_must_not_move():
    assert not convergence.converged(convergence.compare(printed(modes_above_floor=0), printed(modes_above_floor=1), "s"))


def test_worst_change_decides_in_either_order():
    good = printed(gain_db=21.5, pout_dbm=10.0)
    for bad in (printed(gain_db=21.5, pout_dbm=10.05), printed(gain_db=21.45, pout_dbm=10.0)):
        assert not convergence.converged(convergence.compare(good, bad, "drive"))
        assert not convergence.converged(convergence.compare(bad, good, "drive"))


def test_residual_below_the_floor_is_not_judged():
    base = printed(floor_dbm=-130.0, residual_cm_dbm=-180.0, residual_dm_dbm=-100.0)
    other = printed(floor_dbm=-130.0, residual_cm_dbm=-170.0, residual_dm_dbm=-100.005)
    rows = {row[0]: row for row in convergence.compare(base, other, "startup")}
    assert rows["residual_cm_dbm"][5] is False
    assert rows["residual_dm_dbm"][5] is True
    assert convergence.converged(list(rows.values()))
    other["residual_dm_dbm"] = [-100.5]
    assert not convergence.converged(convergence.compare(base, other, "startup"))


def test_runs_with_different_figures_fail():
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(printed(gain_db=1.0), printed(gain_db=1.0, pout_dbm=10.0), "drive")


def test_a_bias_error_may_move_a_tenth_of_a_millivolt():
    assert convergence.converged(convergence.compare(printed(bias_error_mv=0.70), printed(bias_error_mv=0.78), "s"))
    assert not convergence.converged(convergence.compare(printed(bias_error_mv=0.70), printed(bias_error_mv=0.85), "s"))
    assert not convergence.converged(convergence.compare(printed(bias_error_mv=0.85), printed(bias_error_mv=0.70), "s"))


def test_a_given_reltol_reaches_every_run_of_its_bench(tmp_path):
    assert convergence.parse_reltol("curve=1e-6") == ("curve", pytest.approx(1e-6))
    runs = convergence.commands("sweeps/model.toml", "curve", 1e-6, tmp_path, given=True)
    assert "reltol=1e-06" in runs["base"] and "reltol=1e-06" in runs["step"]
    assert "reltol=1e-07" in runs["reltol"] and "reltol=1e-06" not in runs["reltol"]


@pytest.mark.parametrize("text", ["curve", "curve=", "curve=tight", "curve=0", "sparams=1e-6", "=1e-6"])
def test_a_garbled_given_reltol_fails(text):
    with pytest.raises(convergence.ConvergenceError):
        convergence.parse_reltol(text)


def test_a_figure_fails_when_either_check_moves_it_too_far():
    base = printed(gain_db=21.5)
    tight = convergence.compare(base, printed(gain_db=21.505), "drive")[0]
    step = convergence.compare(base, printed(gain_db=21.52), "drive")[0]
    assert convergence.figure_converged(tight, step) is False
    assert convergence.figure_converged(step, tight) is False
    assert convergence.figure_converged(tight, tight) is True


def test_a_residual_judged_in_one_check_holds_both_changes():
    base = printed(floor_dbm=-130.0, residual_cm_dbm=-125.0)
    tight = convergence.compare(base, printed(floor_dbm=-130.0, residual_cm_dbm=-124.0), "startup")[0:2]
    step = convergence.compare(base, printed(floor_dbm=-130.0, residual_cm_dbm=-115.0), "startup")[0:2]
    assert tight[1][5] is False and step[1][5] is True
    assert convergence.figure_converged(tight[1], step[1]) is False
    below = convergence.compare(base, printed(floor_dbm=-130.0, residual_cm_dbm=-126.0), "startup")[1]
    assert convergence.figure_converged(below, below) is None


# FIGURES PRINTED SEVERAL TIMES

def test_repeated_values_are_compared_in_order():
    base = printed(step_db=[6.12, 6.17, 5.53])
    rows = convergence.compare(base, printed(step_db=[6.12, 6.19, 5.53]), "ladder")
    assert [row[0] for row in rows] == ["step_db (1 of 3)", "step_db (2 of 3)", "step_db (3 of 3)"]
    assert [row[3] for row in rows] == pytest.approx([0.0, 0.02, 0.0])
    assert [convergence.figure_converged(row, row) for row in rows] == [True, False, True]


def test_repeated_values_that_swap_places_are_not_converged():
    # Sorted or collapsed, these would read equal
    first, second = printed(step_db=[6.12, 6.17]), printed(step_db=[6.17, 6.12])
    assert not convergence.converged(convergence.compare(first, second, "ladder"))
    assert not convergence.converged(convergence.compare(second, first, "ladder"))


def test_equal_repeated_values_stay_apart():
    base = printed(stress_v=[1.712, 1.7084, 1.7084])
    rows = convergence.compare(base, printed(stress_v=[1.712, 1.7084, 1.7150]), "ladder")
    assert len(rows) == 3
    assert not convergence.converged(rows)


def test_a_name_printed_a_different_number_of_times_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(printed(step_db=[6.1, 6.2, 5.5]), printed(step_db=[6.1, 6.2]), "ladder")
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(printed(step_db=[6.1]), printed(step_db=[6.1, 6.1]), "ladder")


def test_a_floor_printed_twice_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(printed(floor_dbm=[-130.0, -130.0]), printed(floor_dbm=[-130.0, -130.0]), "level_startup")


def test_step_bench_figures_are_each_held_to_their_own_tolerance():
    base = printed(settle_error_db=[0.045, 0.042, 0.091, 0.021], bias_error_mv=[2.72, 2.77, 0.30, 0.32],
                   step_stress_v=1.8431, level_2_dbm=3.877)
    allowed = {row[0]: row[4] for row in convergence.compare(base, base, "step")}
    assert allowed["settle_error_db (3 of 4)"] == pytest.approx(0.01)
    assert allowed["bias_error_mv (2 of 4)"] == pytest.approx(0.1)
    assert allowed["step_stress_v"] == pytest.approx(1.8431 * convergence.VOLTAGE_FRACTION)
    assert allowed["level_2_dbm"] == pytest.approx(0.01)

    moved = printed(settle_error_db=[0.045, 0.042, 0.091, 0.021], bias_error_mv=[2.72, 2.77, 0.30, 0.45],
                    step_stress_v=1.8431, level_2_dbm=3.877)
    rows = {row[0]: row for row in convergence.compare(base, moved, "step")}
    assert convergence.figure_converged(rows["bias_error_mv (4 of 4)"], rows["bias_error_mv (4 of 4)"]) is False
    assert convergence.figure_converged(rows["bias_error_mv (3 of 4)"], rows["bias_error_mv (3 of 4)"]) is True

    moved = printed(settle_error_db=[0.045, 0.042, 0.071, 0.021], bias_error_mv=[2.72, 2.77, 0.30, 0.32],
                    step_stress_v=1.8431, level_2_dbm=3.877)
    assert not convergence.converged(convergence.compare(base, moved, "step"))
    assert not convergence.converged(convergence.compare(moved, base, "step"))


# BENCH SELECTION

def test_the_ladder_benches_are_transient_benches():
    names = [bench for _, bench in convergence.BENCHES]
    assert {"ramp", "level_startup"} <= set(names)
    assert dict((bench, config) for config, bench in convergence.BENCHES)["level_startup"] == "signoff/horizon_quad.toml"


def test_named_benches_run_alone_in_the_table_order():
    chosen = convergence.select(["level_startup", "ramp", "drive", "ramp"], {})
    assert [bench for _, bench in chosen] == ["drive", "ramp", "level_startup"]
    assert convergence.select([], {}) == convergence.BENCHES


@pytest.mark.parametrize("names", [["sparams"], ["ramp", "buffer_loop"], ["Ramp"], ["step"], [""]])
def test_a_bench_that_is_not_transient_is_refused(names):
    with pytest.raises(convergence.ConvergenceError):
        convergence.select(names, {})


def test_a_given_reltol_for_a_bench_left_out_is_refused():
    with pytest.raises(convergence.ConvergenceError):
        convergence.select(["ramp"], {"curve": 1e-6})
    assert [bench for _, bench in convergence.select(["curve"], {"curve": 1e-6})] == ["curve"]


def test_the_record_title_names_the_benches():
    assert convergence.title(convergence.BENCHES) == "Convergence of the transient benches"
    chosen = convergence.select(["drive", "ramp", "level_startup"], {})
    assert convergence.title(chosen) == "Convergence of the drive, ramp and level_startup benches"
    assert convergence.title(convergence.select(["ramp"], {})) == "Convergence of the ramp bench"


# POINTS

LEVEL_POINTS = [f"tt_level_{level}_powered_1" for level in (0, 1, 2, 3)]


def write_points(out, bench, variant, folders, text):
    for folder in folders:
        write_log(out / variant / "spec" / bench / folder, text, "post.log")


def test_every_level_point_is_matched_across_the_three_runs(tmp_path):
    text = "floor_dbm = -130\nresidual_dbm = -159.0\ngrowth_db = -999\n"
    write_points(tmp_path, "level_startup", "base", LEVEL_POINTS, text)
    write_points(tmp_path, "level_startup", "reltol", LEVEL_POINTS, text)
    write_points(tmp_path, "level_startup", "step", [f"{point}_step_scale_0.5" for point in LEVEL_POINTS], text)
    comparison = convergence.compare_bench(tmp_path, "level_startup")
    assert list(comparison) == LEVEL_POINTS


def test_a_variant_that_ran_other_points_fails(tmp_path):
    text = "floor_dbm = -130\nresidual_dbm = -159.0\n"
    write_points(tmp_path, "level_startup", "base", LEVEL_POINTS, text)
    write_points(tmp_path, "level_startup", "reltol", LEVEL_POINTS, text)
    write_points(tmp_path, "level_startup", "step", ["tt_step_scale_0.5"], text)
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare_bench(tmp_path, "level_startup")


# RUNS

def test_a_command_reports_its_exit_status_and_cpu(tmp_path):
    command = [sys.executable, "-c", "import sys\nsum(range(3_000_000))\nsys.exit(3)"]
    status, cpu, wall = convergence.run(command, tmp_path / "run.log")
    assert status == 3
    assert 0 < cpu and 0 < wall


def test_a_command_that_can_not_start_fails(tmp_path):
    status, _, _ = convergence.run([str(tmp_path / "absent")], tmp_path / "run.log")
    assert status != 0
    assert "did not start" in (tmp_path / "run.log").read_text()


def fake_runs(logs):
    """A stand-in for convergence.run that writes each variant's log where signoff sim would."""
    def run(command, log):
        out = pathlib.Path(command[command.index("--out") + 1])
        variant = out.name
        suffix = "_step_scale_0.5" if "--at" in command else ""
        for point, text in logs[variant].items():
            write_log(out / "spec" / command[3] / (point + suffix), text)
        return (0 if text else 1), 1.0, 1.0
    return run


def test_the_record_holds_every_value_of_the_ramp(tmp_path, monkeypatch):
    base = "pin_dbm = -14.0042\nstep_db = 6.1219\nstep_db = 6.1718\nstep_db = 5.5324\n"
    moved = "pin_dbm = -14.0042\nstep_db = 6.1219\nstep_db = 6.1918\nstep_db = 5.5324\n"
    monkeypatch.setattr(convergence, "run", fake_runs({"base": {"tt": base}, "reltol": {"tt": base},
                                                       "step": {"tt": moved}}))
    record = tmp_path / "record.md"
    status = convergence.main(["--record", str(record), "--out", str(tmp_path / "out"), "--bench", "ramp"])
    text = record.read_text()
    assert status == 1
    assert text.startswith("# Convergence of the ramp bench")
    assert "1 figures or benches are not converged" in text
    assert "| tt | step_db (2 of 3) | 6.1718 | 6.1718 | +0 | 6.1918 | +0.02 | 0.01 | no |" in text
    assert "| tt | step_db (3 of 3) | 5.5324 | 5.5324 | +0 | 5.5324 | +0 | 0.01 | yes |" in text
    assert "## level_startup" not in text and "## drive" not in text


def test_a_failed_run_is_recorded_as_not_compared(tmp_path, monkeypatch):
    good = "settle_error_db = 0.04 A 3 to 2\n"
    monkeypatch.setattr(convergence, "run", fake_runs({"base": {"tt": good}, "reltol": {"tt": ""},
                                                       "step": {"tt": good}}))
    record = tmp_path / "record.md"
    status = convergence.main(["--record", str(record), "--out", str(tmp_path / "out"), "--bench", "ramp"])
    assert status == 1
    assert "Not compared: signoff sim failed for reltol" in record.read_text()


def test_compare_only_reads_earlier_runs_and_runs_nothing(tmp_path, monkeypatch):
    text = "floor_dbm = -130\nresidual_dbm = -159.0\ngrowth_db = -999\n"
    write_points(tmp_path / "level_startup", "level_startup", "base", LEVEL_POINTS, text)
    write_points(tmp_path / "level_startup", "level_startup", "reltol", LEVEL_POINTS, text)
    write_points(tmp_path / "level_startup", "level_startup", "step", [f"{point}_step_scale_0.5" for point in LEVEL_POINTS], text)

    def refuse(command, log):
        raise AssertionError("compare-only ran a command")

    monkeypatch.setattr(convergence, "run", refuse)
    record = tmp_path / "record.md"
    status = convergence.main(["--record", str(record), "--out", str(tmp_path), "--bench", "level_startup",
                               "--compare-only"])
    text = record.read_text()
    assert status == 0
    assert "not run by this call" in text and "did not run again" in text
    assert text.count("| tt_level_") == 4 * 3


def test_compare_only_with_a_run_missing_is_not_compared(tmp_path):
    write_points(tmp_path / "ramp", "ramp", "base", ["tt"], "settle_error_db = 0.03\n")
    write_points(tmp_path / "ramp", "ramp", "step", ["tt_step_scale_0.5"], "settle_error_db = 0.03\n")
    record = tmp_path / "record.md"
    status = convergence.main(["--record", str(record), "--out", str(tmp_path), "--bench", "ramp", "--compare-only"])
    assert status == 1
    assert "Not compared:" in record.read_text()
