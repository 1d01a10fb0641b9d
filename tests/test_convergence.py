import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("convergence", ROOT / "sweeps" / "convergence.py")
convergence = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(convergence)


def write_log(folder, text, name="command.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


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
    assert convergence.read_figures(folder) == {"gain_db": 21.579, "pdc_mw": 84.3}


@pytest.mark.parametrize("text", ["gain_db = high\n", "gain_db = nan\n", "no figures here\n",
                                  "gain_db = 1.0\ngain_db = 2.0\n"])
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
])
def test_point_names_drop_the_step_scale(folder, point):
    assert convergence.point_name(folder) == point


def test_points_of_a_bench_are_matched_across_runs(tmp_path):
    write_log(tmp_path / "spec" / "drive" / "tt_step_scale_0.5", "gain_db = 1\n")
    write_log(tmp_path / "spec" / "drive" / "tt_step_scale_0.5_vdd_1.71", "gain_db = 2\n")
    assert convergence.read_points(tmp_path, "drive") == {"tt": {"gain_db": 1.0}, "tt_vdd_1.71": {"gain_db": 2.0}}


def test_a_bench_that_wrote_nothing_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError):
        convergence.read_points(tmp_path, "drive")


# COMPARISON

def test_change_keeps_its_sign():
    rows = convergence.compare({"gain_db": 21.5}, {"gain_db": 21.3}, "drive")
    assert rows[0][3] == pytest.approx(-0.2)


def test_a_level_may_move_a_hundredth_of_a_db():
    assert convergence.converged(convergence.compare({"gain_db": 21.5}, {"gain_db": 21.509}, "drive"))
    assert not convergence.converged(convergence.compare({"gain_db": 21.5}, {"gain_db": 21.52}, "drive"))


def test_a_power_may_move_what_a_hundredth_of_a_db_is():
    # 0.01 dB is 0.23 % of a power, so 84.1 mW against 84.3 mW (0.24 %) fails and 84.2 passes
    assert convergence.converged(convergence.compare({"pdc_mw": 84.3}, {"pdc_mw": 84.2}, "drive"))
    assert not convergence.converged(convergence.compare({"pdc_mw": 84.3}, {"pdc_mw": 84.1}, "drive"))


def test_a_voltage_is_held_to_half_the_power_fraction():
    assert convergence.VOLTAGE_FRACTION == pytest.approx(convergence.POWER_FRACTION / 2, rel=1e-3)
    assert not convergence.converged(convergence.compare({"stress_v": 1.46}, {"stress_v": 1.4625}, "drive"))
    assert convergence.converged(convergence.compare({"stress_v": 1.46}, {"stress_v": 1.4615}, "drive"))


def test_a_count_must_not_move():
    assert not convergence.converged(convergence.compare({"modes_above_floor": 0}, {"modes_above_floor": 1}, "s"))


def test_worst_change_decides_in_either_order():
    good = {"gain_db": 21.5, "pout_dbm": 10.0}
    for bad in ({"gain_db": 21.5, "pout_dbm": 10.05}, {"gain_db": 21.45, "pout_dbm": 10.0}):
        assert not convergence.converged(convergence.compare(good, bad, "drive"))
        assert not convergence.converged(convergence.compare(bad, good, "drive"))


def test_residual_below_the_floor_is_not_judged():
    base = {"floor_dbm": -130.0, "residual_cm_dbm": -180.0, "residual_dm_dbm": -100.0}
    other = {"floor_dbm": -130.0, "residual_cm_dbm": -170.0, "residual_dm_dbm": -100.005}
    rows = {row[0]: row for row in convergence.compare(base, other, "startup")}
    assert rows["residual_cm_dbm"][5] is False
    assert rows["residual_dm_dbm"][5] is True
    assert convergence.converged(list(rows.values()))
    other["residual_dm_dbm"] = -100.5
    assert not convergence.converged(convergence.compare(base, other, "startup"))


def test_runs_with_different_figures_fail():
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare({"gain_db": 1.0}, {"gain_db": 1.0, "pout_dbm": 10.0}, "drive")


def test_a_bias_error_may_move_a_tenth_of_a_millivolt():
    assert convergence.converged(convergence.compare({"bias_error_mv": 0.70}, {"bias_error_mv": 0.78}, "s"))
    assert not convergence.converged(convergence.compare({"bias_error_mv": 0.70}, {"bias_error_mv": 0.85}, "s"))
    assert not convergence.converged(convergence.compare({"bias_error_mv": 0.85}, {"bias_error_mv": 0.70}, "s"))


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
    base = {"gain_db": 21.5}
    tight = convergence.compare(base, {"gain_db": 21.505}, "drive")[0]
    step = convergence.compare(base, {"gain_db": 21.52}, "drive")[0]
    assert convergence.figure_converged(tight, step) is False
    assert convergence.figure_converged(step, tight) is False
    assert convergence.figure_converged(tight, tight) is True


def test_a_residual_judged_in_one_check_holds_both_changes():
    base = {"floor_dbm": -130.0, "residual_cm_dbm": -125.0}
    tight = convergence.compare(base, {"floor_dbm": -130.0, "residual_cm_dbm": -124.0}, "startup")[0:2]
    step = convergence.compare(base, {"floor_dbm": -130.0, "residual_cm_dbm": -115.0}, "startup")[0:2]
    assert tight[1][5] is False and step[1][5] is True
    assert convergence.figure_converged(tight[1], step[1]) is False
    below = convergence.compare(base, {"floor_dbm": -130.0, "residual_cm_dbm": -126.0}, "startup")[1]
    assert convergence.figure_converged(below, below) is None
