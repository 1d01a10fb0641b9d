import pathlib
import re
import shlex
import tomllib

import numpy
import pytest

import postscript
from startup_post import BIAS_NODES, UNJUDGED_DB

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_post.py"
DECK = ROOT / "benches" / "startup.sp"
CONFIGURATION = ROOT / "signoff" / "horizon_quad.toml"
FREQUENCY = 2.45e9
KICK = 100e-9


def ring(time, amplitude, tau, phase=0.0, frequency=FREQUENCY):
    # Ringing after the kick, exactly zero before it
    after = numpy.clip(time - KICK, 0.0, None)
    return numpy.where(time >= KICK,
                       amplitude * numpy.exp(-after / tau) * numpy.sin(2 * numpy.pi * frequency * after + phase),
                       0.0)


def traces(growing=None, floor=0.0, matched_units=False):
    generator = numpy.random.default_rng(3)
    steps = generator.uniform(20e-12, 40e-12, 9000)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time <= 260e-9]

    differential = ring(time, 0.2, 30e-9) + floor * numpy.sin(2 * numpy.pi * 3.1e9 * time)
    common = ring(time, 0.05, 40e-9, 0.5)
    vectors = {
        "time": time,
        "v(outp)": 0.9 + common + differential / 2,
        "v(outn)": 0.9 + common - differential / 2,
    }
    for unit in (1, 2, 3, 4):
        scale = 1 if matched_units else unit
        vectors[f"v(xdut.drain_{unit}p)"] = 1.8 + ring(time, 0.02 * scale, 25e-9)
        vectors[f"v(xdut.drain_{unit}n)"] = 1.8 + ring(time, -0.01 * scale, 15e-9, 1.0)
    if growing:
        name, amplitude = growing
        vectors[name] = vectors[name] + ring(time, amplitude, -500e-9, 0.2, frequency=2.0e9)
    return vectors


def operating_point():
    # Each node at its own value, so that a swapped pair of nodes would show
    return {node: 0.4 + 0.02 * index for index, node in enumerate(BIAS_NODES)}


def write_bias(folder, settled=None, sample=None, log="Initial Transient Solution\n", kick=KICK):
    operating = operating_point()
    settled = operating if settled is None else settled
    sample = kick - 5e-12 if sample is None else sample
    (folder / "startup_op.txt").write_text("".join(f"{node} = {value:.15e}\n" for node, value in operating.items()))
    lines = [f"const.kick_time = {kick:.15e}", f"tran1.time[kick_index] = {sample:.15e}"]
    lines += [f"{node}[kick_index] = {value:.15e}" for node, value in settled.items()]
    (folder / "startup_kick.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def write(folder, vectors, drop=None, vntol="100n", kick=KICK):
    # Full precision, as ngspice writes it with numdgt=15
    names = [name for name in vectors if name != drop]
    table = numpy.column_stack([vectors[name] for name in names])
    header = " ".join(f"{name:<15}" for name in names)
    numpy.savetxt(folder / "startup.txt", table, fmt="% .15e", header=header, comments=" ")
    (folder / "run.sp").write_text(f".options vntol={vntol}\n" if vntol else "* no tolerance\n")
    write_bias(folder, kick=kick)


def run(folder):
    return postscript.run(SCRIPT, folder)


def test_decaying_ring_passes(tmp_path):
    write(tmp_path, traces())
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["floor_dbm"] == pytest.approx(-130.0, abs=0.01)
    assert len(figures) == 5 + 2 * 14
    assert figures["bias_error_mv"] == 0.0
    assert figures["modes_above_floor"] == 14
    assert all(numpy.isfinite(value) for value in figures.values())
    # dm decays with tau = 30 ns, 50 ns apart: -8.686 * 50 / 30 dB
    assert figures["growth_dm_db"] == pytest.approx(-14.476, abs=0.1)
    assert figures["growth_u13p_db"] == pytest.approx(-17.372, abs=0.1)
    assert figures["growth_db"] == pytest.approx(max(value for name, value in figures.items()
                                                     if name.startswith("growth_") and name != "growth_db"))
    assert figures["residual_dbm"] == max(figures[name] for name in figures
                                          if name.startswith("residual_") and name != "residual_dbm")


def steady(time, amplitude, tau):
    return ring(time, amplitude, tau, 0.2, frequency=2.0e9)


def test_level_held_by_round_off_passes(tmp_path):
    vectors = traces(matched_units=True)
    vectors["v(xdut.drain_3n)"] = vectors["v(xdut.drain_3n)"] + steady(vectors["time"], 1e-6, -1.0)
    write(tmp_path, vectors)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert abs(figures["growth_u13n_db"]) < 0.01


def test_growth_just_above_the_row_reads_as_growth(tmp_path):
    # A 4 us time constant grows by 0.11 dB between the two windows. The row on growth_db
    # judges it, so the script measures and exits 0.
    vectors = traces(matched_units=True)
    vectors["v(xdut.drain_3n)"] = vectors["v(xdut.drain_3n)"] + steady(vectors["time"], 1e-6, -4e-6)
    write(tmp_path, vectors)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert "u13n" in result.stderr
    assert figures["growth_u13n_db"] == pytest.approx(0.1086, abs=0.01)
    assert figures["growth_db"] == pytest.approx(0.1086, abs=0.01)


def test_slow_growth_reads_as_growth(tmp_path):
    write(tmp_path, traces(growing=("v(xdut.drain_2n)", 1e-3)))
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert "largest growth" in result.stderr
    assert figures["growth_u12n_db"] == pytest.approx(0.8686, abs=0.1)
    assert figures["growth_db"] == pytest.approx(0.8686, abs=0.1)
    assert figures["growth_u13n_db"] < 0


@pytest.mark.parametrize("first, second", [(-100e-9, -400e-9), (-400e-9, -100e-9)])
def test_largest_growth_is_taken_in_either_order(tmp_path, first, second):
    # 100 ns grows by 4.34 dB and 400 ns by 1.09 dB, on two different modes
    vectors = traces(matched_units=True)
    vectors["v(xdut.drain_2n)"] = vectors["v(xdut.drain_2n)"] + steady(vectors["time"], 1e-4, first)
    vectors["v(xdut.drain_4p)"] = vectors["v(xdut.drain_4p)"] + steady(vectors["time"], 1e-4, second)
    write(tmp_path, vectors)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["growth_db"] == pytest.approx(4.343, abs=0.1)
    assert figures["growth_db"] == max(figures["growth_u12n_db"], figures["growth_u34p_db"])
    assert sorted([figures["growth_u12n_db"], figures["growth_u34p_db"]]) == \
        [pytest.approx(1.086, abs=0.1), pytest.approx(4.343, abs=0.1)]


def test_growth_at_the_floor_is_not_judged(tmp_path):
    # A growing mode that stays within 10 dB of the floor is round-off, not an oscillation
    write(tmp_path, traces(growing=("v(xdut.drain_4p)", 1e-12), matched_units=True))
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["floor_dbm"] == pytest.approx(-130.0, abs=0.01)
    assert figures["residual_u34p_dbm"] < -120.0
    assert figures["growth_u34p_db"] == UNJUDGED_DB
    assert figures["residual_u12p_dbm"] == -300.0
    assert figures["growth_u12p_db"] == UNJUDGED_DB
    assert figures["modes_above_floor"] == 2
    assert figures["growth_db"] == pytest.approx(figures["growth_cm_db"])
    assert figures["growth_db"] < 0


def quiet(growing_tau):
    # Every mode exactly zero but the output pair, which carries a tone near -260 dBm
    time = traces()["time"]
    tone = ring(time, 1e-14, growing_tau, 0.2, frequency=2.0e9)
    vectors = {"time": time, "v(outp)": tone, "v(outn)": numpy.zeros(time.size)}
    for unit in (1, 2, 3, 4):
        for side in "pn":
            vectors[f"v(xdut.drain_{unit}{side})"] = numpy.full(time.size, 1.8)
    return vectors


def test_round_off_growth_with_no_mode_above_the_floor_is_no_growth(tmp_path):
    # A 120 ns growth time constant gives +3.6 dB between the windows, at round-off level
    write(tmp_path, quiet(-120.6e-9))
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert -270.0 < figures["residual_dm_dbm"] < -250.0
    assert figures["residual_u12p_dbm"] == -300.0
    assert figures["modes_above_floor"] == 0
    assert figures["growth_db"] == UNJUDGED_DB
    assert UNJUDGED_DB < -500.0
    assert all(figures[f"growth_{name}_db"] == UNJUDGED_DB for name in ("dm", "cm", "u12p", "u34n"))
    assert "no growth is judged" in result.stderr


def test_same_tone_above_the_floor_reads_as_growth(tmp_path):
    # The tone of the case above, raised by 160 dB, must read its 3.6 dB
    vectors = quiet(-120.6e-9)
    vectors["v(outp)"] = vectors["v(outp)"] * 1e8
    write(tmp_path, vectors)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["modes_above_floor"] == 2
    assert figures["growth_dm_db"] == pytest.approx(3.6, abs=0.1)
    assert figures["growth_db"] == pytest.approx(3.6, abs=0.1)


def test_floor_ignores_the_level_before_the_kick(tmp_path):
    # An asymmetric circuit rings from the ramp already, which must not raise the floor
    write(tmp_path, traces(floor=1e-3))
    result, figures = run(tmp_path)

    assert figures["floor_dbm"] == pytest.approx(-130.0, abs=0.01)


def test_deck_without_vntol_fails(tmp_path):
    write(tmp_path, traces(), vntol=None)
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "vntol" in result.stderr


def test_missing_column_fails(tmp_path):
    write(tmp_path, traces(), drop="v(xdut.drain_3n)")
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "v(xdut.drain_3n)" in result.stderr
    assert figures == {}


def test_garbled_table_fails(tmp_path):
    write(tmp_path, traces())
    table = tmp_path / "startup.txt"
    lines = table.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert figures == {}


def test_nan_in_table_fails(tmp_path):
    vectors = traces()
    vectors["v(outn)"][700] = numpy.nan
    write(tmp_path, vectors)
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert figures == {}


def test_missing_folder_fails(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "startup.txt" in result.stderr


# BIAS AT THE KICK

def test_bias_error_is_the_largest_distance(tmp_path):
    write(tmp_path, traces())
    settled = operating_point()
    settled["v(xdut.bias_1)"] -= 3.5e-3
    settled["v(xdut.xu2.gate_cascode)"] += 1.2e-3
    write_bias(tmp_path, settled)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["bias_error_mv"] == pytest.approx(3.5, abs=1e-6)
    assert "3.50 mV on v(xdut.bias_1)" in result.stderr


@pytest.mark.parametrize("name", ["startup_op.txt", "startup_kick.txt", "run.log"])
def test_missing_bias_file_fails(tmp_path, name):
    write(tmp_path, traces())
    (tmp_path / name).unlink()
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert name in result.stderr
    assert figures == {}


@pytest.mark.parametrize("name", ["startup_op.txt", "startup_kick.txt"])
def test_missing_bias_node_fails(tmp_path, name):
    write(tmp_path, traces())
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "xu3.gate_cascode" not in line))
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "v(xdut.xu3.gate_cascode)" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("name, old, new", [
    ("startup_op.txt", "e-01", "x-01"),
    ("startup_op.txt", "4.000000000000000e-01", "nan"),
    ("startup_kick.txt", " = ", " "),
])
def test_garbled_bias_table_fails(tmp_path, name, old, new):
    write(tmp_path, traces())
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new, 1))
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert name in result.stderr
    assert figures == {}


def test_transient_op_fallback_fails(tmp_path):
    write(tmp_path, traces())
    write_bias(tmp_path, log="Warning: singular matrix\nTransient op finished successfully\n")
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "Transient op finished" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("sample", [KICK + 5e-12, KICK - 2e-9])
def test_bias_sampled_away_from_the_kick_fails(tmp_path, sample):
    write(tmp_path, traces())
    write_bias(tmp_path, sample=sample)
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "not just before the kick" in result.stderr


# RUNAWAY
STOPPED_LOG = "Initial Transient Solution\n1 : condition met: stop  when time > 1e-07 when v(outp) > 0.25\n"


def cut(vectors, stop):
    kept = vectors["time"] <= stop
    return {name: value[kept] for name, value in vectors.items()}


def stopped_run(folder, differential, stop):
    # A run that the deck stopped: the table ends at the stop, and the log names the condition
    vectors = traces(matched_units=True)
    vectors["v(outp)"] = 0.9 + differential / 2
    vectors["v(outn)"] = 0.9 - differential / 2
    write(folder, cut(vectors, stop))
    write_bias(folder, log=STOPPED_LOG)


def test_stopped_run_reads_its_last_stretch(tmp_path):
    # 0.4 V of steady differential swing is 10 log10(0.4**2 / 2 / 50 / 1e-3) = 2.04 dBm
    time = traces()["time"]
    stopped_run(tmp_path, numpy.where(time >= KICK, 0.4 * numpy.sin(2 * numpy.pi * FREQUENCY * time), 0.0), 150e-9)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert "stopped the run" in result.stderr
    assert figures["residual_dm_dbm"] == pytest.approx(2.041, abs=0.05)
    assert figures["residual_dbm"] == figures["residual_dm_dbm"]
    assert figures["residual_dbm"] > -50
    assert figures["growth_dm_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["bias_error_mv"] == 0.0


def test_stopped_run_reads_the_growth_before_the_stop(tmp_path):
    # A 50 ns time constant grows 8.686 * 10 / 50 = 1.737 dB over one window
    time = traces()["time"]
    stopped_run(tmp_path, ring(time, 0.01, -50e-9), 152e-9)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["growth_dm_db"] == pytest.approx(1.737, abs=0.1)
    assert figures["growth_db"] == figures["growth_dm_db"]


def test_short_table_without_a_stop_fails(tmp_path):
    write(tmp_path, cut(traces(), 150e-9))
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "not inside the data" in result.stderr
    assert figures == {}


def test_stop_logged_on_a_whole_run_fails(tmp_path):
    write(tmp_path, traces())
    write_bias(tmp_path, log=STOPPED_LOG)
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "past the late window" in result.stderr
    assert figures == {}


def test_stop_too_early_for_two_windows_fails(tmp_path):
    time = traces()["time"]
    stopped_run(tmp_path, 0.4 * numpy.sin(2 * numpy.pi * FREQUENCY * time), 15e-9)
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "too early" in result.stderr
    assert figures == {}


def test_runaway_level_is_far_above_the_startup_row():
    # The deck stops once v(outp) passes its level after the kick. A differential swing of twice
    # that level into 50 ohm must stand at least 40 dB above the row's limit.
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("stop when"))
    match = re.fullmatch(r"stop when time > \$&kick_time when v\(outp\) > ([0-9.]+)", line)
    assert match, line
    runaway_dbm = 10 * numpy.log10((2 * float(match[1])) ** 2 / 2 / 50 / 1e-3)
    limits = tomllib.loads((ROOT / "signoff" / "horizon_quad.limits.toml").read_text())["spec"]
    limit = next(row["max"] for row in limits if row["name"] == "startup")
    assert runaway_dbm == pytest.approx(3.98, abs=0.01)
    assert runaway_dbm > limit + 40


def deck_lists(deck=DECK):
    lines = deck.read_text().splitlines()
    saved = [word for line in lines if line.startswith(".save") for word in line.split()[1:]]
    printed_op = [word for line in lines if line.startswith("print") and "startup_op.txt" in line
                  for word in line.split()[1:-2]]
    printed_kick = [word.removesuffix("[kick_index]") for line in lines
                    if line.startswith("print") and "startup_kick.txt" in line and "kick_time" not in line
                    for word in line.split()[1:-2]]
    return saved, printed_op, printed_kick


def test_deck_lists_every_bias_node_in_each_table():
    saved, printed_op, printed_kick = deck_lists(DECK)

    assert len(set(BIAS_NODES)) == len(BIAS_NODES) == 40
    assert set(BIAS_NODES) <= set(saved)
    assert printed_op == BIAS_NODES
    assert printed_kick == BIAS_NODES


def test_deck_step_follows_step_scale():
    text = DECK.read_text()
    assert ".param step_scale=1" in text
    assert ".tran {5p*step_scale} {stop} 0 {5p*step_scale}" in text


# WINDOWS GIVEN AS ARGUMENTS

LEVEL_KICK = 1e-9


def level_bench():
    benches = tomllib.loads(CONFIGURATION.read_text())["bench"]
    return next(bench for bench in benches if bench["name"] == "level_startup")


def level_arguments():
    words = shlex.split(level_bench()["post"])
    assert words[:2] == ["python3", "benches/startup_post.py"]
    return words[2:]


def level_traces(tau):
    # A level run: a kick at 1 ns and 100 ns in all, one mode growing (tau < 0) or decaying
    time = numpy.concatenate([[0.0], numpy.cumsum(numpy.random.default_rng(5).uniform(20e-12, 40e-12, 4000))])
    time = numpy.append(time[time < 80e-9], 80e-9)
    after = numpy.clip(time - LEVEL_KICK, 0.0, None)
    mode = numpy.where(time >= LEVEL_KICK, 1e-3 * numpy.exp(-after / tau) * numpy.sin(2 * numpy.pi * 2.0e9 * after), 0.0)
    vectors = {"time": time, "v(outp)": 0.9 + mode / 2, "v(outn)": 0.9 - mode / 2}
    for unit in (1, 2, 3, 4):
        for side in "pn":
            vectors[f"v(xdut.drain_{unit}{side})"] = numpy.full(time.size, 1.8)
    return vectors


def test_level_windows_show_a_150_ns_mode():
    # 40 ns apart, a 150 ns time constant grows by 8.686 * 40 / 150 = 2.32 dB
    arguments = level_arguments()
    assert arguments == ["--early-ns", "20", "40", "--late-ns", "60", "80"]
    assert level_bench()["as_printed"] == ["growth_db"]


@pytest.mark.parametrize("tau, growth", [(-150e-9, 2.316), (-75e-9, 4.633), (40e-9, -8.686)])
def test_level_windows_read_the_growth(tmp_path, tau, growth):
    write(tmp_path, level_traces(tau), kick=LEVEL_KICK)
    result, figures = postscript.run(SCRIPT, tmp_path, level_arguments())

    assert result.returncode == 0, result.stderr
    assert figures["growth_dm_db"] == pytest.approx(growth, abs=0.05)
    assert figures["growth_db"] == pytest.approx(growth, abs=0.05)
    assert figures["bias_error_mv"] == 0.0


def test_default_windows_do_not_fit_a_level_run(tmp_path):
    # Without the arguments the windows lie past the end of a 100 ns run, which must fail
    write(tmp_path, level_traces(-150e-9), kick=LEVEL_KICK)
    result, figures = postscript.run(SCRIPT, tmp_path)

    assert result.returncode != 0
    assert figures == {}


def test_kick_inside_a_given_window_fails(tmp_path):
    write(tmp_path, level_traces(-150e-9), kick=LEVEL_KICK)
    result, figures = postscript.run(SCRIPT, tmp_path, ["--early-ns", "0.5", "20", "--late-ns", "60", "80"])

    assert result.returncode != 0
    assert "comes after the early window starts" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--early-ns", "40", "20", "--late-ns", "80", "100"], "empty"),
    (["--early-ns", "20", "40", "--late-ns", "30", "100"], "starts before the early one ends"),
    (["--early-ns", "nan", "40", "--late-ns", "80", "100"], "early window"),
    (["--early-ns", "20", "--late-ns", "80", "100"], "expected 2 arguments"),
    (["--early-ns", "20", "forty", "--late-ns", "80", "100"], "invalid float"),
])
def test_bad_windows_fail(tmp_path, arguments, message):
    write(tmp_path, level_traces(-150e-9), kick=LEVEL_KICK)
    result, figures = postscript.run(SCRIPT, tmp_path, arguments)

    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def powered_timing(powered):
    # The deck's kick and stop for a value of powered, read from its own expressions
    text = DECK.read_text()
    values = {}
    for name in ("kick", "stop"):
        line = next(line for line in text.splitlines() if line.startswith(f".param {name}="))
        expression = re.sub(r"(\d)([np])\b", lambda match: match[1] + {"n": "e-9", "p": "e-12"}[match[2]],
                            line.split("=", 1)[1].strip("{}"))
        values[name] = eval(expression, {"powered": powered})
    return values


def test_power_up_keeps_its_timing():
    assert powered_timing(0) == pytest.approx({"kick": 140e-9, "stop": 250e-9 + 1e-12})
    assert ".param powered=0" in DECK.read_text()


def test_level_runs_start_powered_and_fit_their_windows():
    rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "level_startup.growth_db")
    assert row["at"]["powered"] == 1
    timing = powered_timing(row["at"]["powered"])
    arguments = level_arguments()
    early = [1e-9 * float(value) for value in arguments[1:3]]
    late = [1e-9 * float(value) for value in arguments[4:6]]
    assert timing["kick"] == pytest.approx(LEVEL_KICK)
    assert timing["kick"] < early[0] < early[1] <= late[0] < late[1] <= timing["stop"] + 1e-15
