import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

import drive
import hqspice
import ladder
import startup_post
from hqmeasure import bias, fourier, steps, stress, waveform
from model import fits

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "hq_ladder.sv"
COSIM_WRAPPER = ROOT / "rtl" / "hq_ladder_cosim.sv"

# CLOCK AND STIMULUS
# The transceiver's 32 MHz reference rises first at half a period. Its power-on reset and tx_en come
# one period after the 50 ns supply ramp, between clock edges, with level 3 as the first target.
CLOCK_PERIOD = 31.25e-9
FIRST_EDGE = CLOCK_PERIOD / 2
SUPPLY_RAMP = 50e-9
RELEASE = 2 * CLOCK_PERIOD
EDGE = 100e-12

# The controller's registers put bias_en out on the sixth edge after the release: two edges of
# the reset synchroniser, then the input register, the ramp and the output register.
BIAS_EDGE = 6

# The drive starts 10 ns before the first unit, at a whole RF cycle, and the run ends 10 ns after
# bias_en falls.
DRIVE_LEAD = 10e-9
TAIL = 10e-9

# The output envelope is judged from 100 ns after each change between levels, as in the
# architecture's power ladder, to the next change, and the first unit over the same last stretch of
# its longer step. The bias nodes are judged from 20 ns after each change, and a bias node's settled
# value is its mean over the last 25 cycles before the next change.
SETTLE_AFTER = 100e-9
BIAS_AFTER = 20e-9
SETTLED_CYCLES = 25
SETTLE_LIMIT_DB = 0.2
BIAS_LIMIT_V = 10e-3
LISTED_NODES = 3

# GROWTH
# The output's differential and common mode, less the carrier and its first 15 harmonics, in the two
# halves of each level's settled part. A mode is judged only 10 dB above what the same fit leaves of
# the level's static run, which is the solver's floor at that level, and the figure is UNJUDGED_DB
# where no mode is.
HARMONICS = 15
MARGIN_DB = 10.0
UNJUDGED_DB = -999.0

# ngspice keeps every time point of the run. The output and the supply current are written as
# simulated, and the bias nodes and the enables on a grid of 16 points a cycle, which keeps their
# cycle means exact and the table small. Stress is taken in ngspice over every time point.
BIAS_GRID = hqspice.PERIOD / 16

# Controller outputs in the order of the cosim wrapper's output vector, most significant first
OUTPUTS = ("ready", "unit_1_low", "unit_en_3", "unit_en_2", "unit_en_1", "unit_en_0", "branch_b_en", "bias_en")
INPUTS = ("level_1", "level_0", "tx_en", "reset_n", "clock")

# Controller states in the order that the ramp passes them: off, bias alone, then levels
OFF = "off"
WAIT = "bias"
LEVELS = (0, 1, 2, 3)
RAMP = (OFF, WAIT, 0, 1, 2, 3, 2, 1, 0, WAIT, OFF)


# CONTROLLER

PARAMETER = re.compile(r"\bparameter\s+int\s+(\w+)\s*=\s*(\d+)")


def controller_parameters(text):
    """BIAS_WAIT, FIRST_STEP and RAMP_STEP, in clocks, from the controller's source."""
    found = {}
    for name, value in PARAMETER.findall(text):
        if name in found:
            raise ValueError(f"the controller declares {name} twice")
        found[name] = int(value)
    names = ("BIAS_WAIT", "FIRST_STEP", "RAMP_STEP")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the controller declares no {', '.join(missing)}")
    for name in names:
        if found[name] < 1:
            raise ValueError(f"{name} is {found[name]}, fewer than one clock")
    return tuple(found[name] for name in names)


def compile_controller(work):
    target = work / "hq_ladder_cosim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(CONTROLLER), str(COSIM_WRAPPER)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise hqspice.BenchError(f"iverilog failed on the controller: {(result.stdout + result.stderr).strip()}")
    return target


# SCHEDULE

def edge(index):
    return FIRST_EDGE + index * CLOCK_PERIOD


def schedule(bias_wait, first_step, ramp_step):
    """Times of the stimulus changes and of the controller's expected output changes.

    The target falls from level 3 to 1 half a clock after level 3 comes out, and tx_en falls half a
    clock after level 1 comes out again, so that each level of the ramp holds one ramp step and the
    first unit its first step.
    """
    first_unit = BIAS_EDGE + bias_wait
    level_edges = [first_unit] + [first_unit + first_step + ramp_step * index for index in range(6)]
    last_unit = level_edges[-1] + ramp_step
    expected = [edge(BIAS_EDGE)] + [edge(index) for index in level_edges] + [edge(last_unit), edge(last_unit + 1)]
    drive_start = math.floor((edge(first_unit) - DRIVE_LEAD) / hqspice.PERIOD) * hqspice.PERIOD
    return {
        "release": RELEASE,
        "target_low": edge(level_edges[3]) + CLOCK_PERIOD / 2,
        "tx_off": edge(level_edges[5]) + CLOCK_PERIOD / 2,
        "drive_start": drive_start,
        "stop": edge(last_unit + 1) + TAIL,
        "expected": expected,
    }


def step_source(name, node, points):
    text = " ".join(f"{time:.12e} {value:.6g}" for time, value in points)
    return f"v{name} {node} 0 dc 0 pwl({text})"


def controller_lines(settings, vvp, times):
    vdd = settings["vdd"]
    release, target_low, tx_off = times["release"], times["target_low"], times["tx_off"]
    high = [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)]
    lines = [
        "* CONTROLLER",
        "* hq_ladder in Icarus, with its clock and inputs from the transceiver's logic",
        f"vclock clock 0 dc 0 pulse(0 {vdd:.6g} {FIRST_EDGE - EDGE / 2:.12e} {EDGE:.12e} {EDGE:.12e} "
        f"{CLOCK_PERIOD / 2 - EDGE:.12e} {CLOCK_PERIOD:.12e})",
        step_source("reset_n", "reset_n", high),
        step_source("tx_en", "tx_en", high + [(tx_off, vdd), (tx_off + EDGE, 0.0)]),
        step_source("level_1", "level_1", high + [(target_low, vdd), (target_low + EDGE, 0.0)]),
        step_source("level_0", "level_0", high),
        f"abridge_in [{' '.join(INPUTS)}] [{' '.join('digital_' + name for name in INPUTS)}] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g})",
        f"acontroller [{' '.join('digital_' + name for name in INPUTS)}] "
        f"[{' '.join('digital_' + name for name in OUTPUTS)}] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"abridge_out [{' '.join('digital_' + name for name in OUTPUTS)}] "
        f"[{' '.join('logic_' + name for name in OUTPUTS)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={EDGE:.12e} t_fall={EDGE:.12e})",
        "",
        "* ENABLES",
        "* Each output swings between the die's vss and vdd through the output resistance of a small",
        "* logic gate, as in the fixture, and enters hq_bias through its own enable buffers.",
    ]
    for port in hqspice.ENABLE_PORTS:
        lines.append(f"b{port} drive_{port} vss v=v(logic_{port})*v(vdd,vss)")
        lines.append(f"r{port} drive_{port} {port} {hqspice.ENABLE_OHMS}")
    return lines


# DECK

def stress_lines(devices):
    """Control lines that take the largest voltage of every terminal pair over the whole run."""
    lines = []
    names = {}
    for index, (first, second) in enumerate(stress.node_pairs(devices), start=1):
        name = f"stress_{index}"
        names[(first, second)] = name
        difference = f"v({first})" if second == "0" else f"v({first}) - v({second})"
        lines.append(f"let {name} = vecmax(abs({difference}))")
    ordered = list(names.values())
    for start in range(0, len(ordered), 8):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(ordered[start:start + 8])} {redirect} ramp_stress.txt")
    return lines, names


def write_deck(settings, fixture, devices, vvp, times, amplitude):
    ramp_fixture = hqspice.replace_enables(fixture, controller_lines(settings, vvp, times))
    output_saved = ["v(outp)", "v(outn)", "i(vsupply)"]
    grid_saved = [f"v(logic_{name})" for name in OUTPUTS] + list(startup_post.BIAS_NODES)
    stress_saved = [f"v({node})" for node in stress.nodes(devices)]
    saved = sorted(set(output_saved + grid_saved + stress_saved))
    control, names = stress_lines(devices)
    start = times["drive_start"]
    lines = [
        "* horizon_quad, ramp",
        f'.include "{settings["SIGNOFF_HEADER"]}"',
        f'.include "{settings["SIGNOFF_NETLIST"]}"',
        "",
        ramp_fixture,
        "",
        "* SUPPLY AND BIAS",
        f"vsupply supply 0 dc 0 pwl(0 0 {SUPPLY_RAMP:.12e} {{vdd}})",
        f"iiref iref 0 dc 0 pwl(0 0 {SUPPLY_RAMP:.12e} 50u)",
        "",
        "* SOURCE",
        f".param amplitude={amplitude:.9g}",
        f"vp sp 0 dc 0 sin(0 {{amplitude}} {hqspice.FREQUENCY:g} {start:.12e})",
        f"vn sn 0 dc 0 sin(0 {{-amplitude}} {hqspice.FREQUENCY:g} {start:.12e})",
        "rp sp inp 25",
        "rn sn inn 25",
        "",
        "* LOAD",
        "rlp outp 0 25",
        "rln outn 0 25",
        "",
        "* ANALYSIS",
        ".save " + saved[0],
        *[f"+ {vector}" for vector in saved[1:]],
        f".tran {BIAS_GRID:.12e} {times['stop']:.12e} 0 {hqspice.time_step():.12e}",
        "",
        ".control",
        "set num_threads=1",
        # ngspice drops trtol from 7 to 1 when a circuit holds an XSPICE device, which steps the
        # ramp under a tighter limit than the static runs that it is judged against. xtrtol keeps theirs.
        "set xtrtol=7",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "wrdata ramp.txt " + " ".join(output_saved),
        *control,
        "linearize " + " ".join(grid_saved),
        "wrdata ramp_grid.txt " + " ".join(grid_saved),
        ".endc",
        ".end",
    ]
    return hqspice.save_deck(settings, "ramp", lines), output_saved, grid_saved, names


# LEVELS IN TIME

ENABLE_GAIN = re.compile(r"^\{\s*level\s*(>=|==)\s*(\d+)\s*\}$")


def enable_state(level):
    """Each enable at one ladder level, 1 or 0, from the fixture's table in hqspice.ENABLES."""
    if level not in LEVELS:
        raise ValueError(f"level {level!r} is not one of the power ladder's levels 0 to 3")
    state = {}
    for port, gain in hqspice.ENABLES:
        match = ENABLE_GAIN.match(gain.strip())
        if gain.strip() in ("0", "1"):
            state[port] = int(gain)
        elif match:
            operator, threshold = match.groups()
            state[port] = int(level >= int(threshold) if operator == ">=" else level == int(threshold))
        else:
            raise ValueError(f"the enable gain {gain!r} of {port} is neither 0, 1 nor a comparison of the level")
    return state


def enable_rows():
    """Each state of the ramp as its controller outputs, ready aside."""
    rows = {OFF: {port: 0 for port in hqspice.ENABLE_PORTS}}
    rows[WAIT] = dict(rows[OFF], bias_en=1)
    for level in LEVELS:
        rows[level] = enable_state(level)
    return rows


def changes(time, logic, high, rows, settle=1e-9):
    """The states that the enables pass, each with the time that it starts.

    logic maps each enable to its waveform, which swings from 0 to high. Crossings of high/2 within
    settle of each other make one change, and the state is read settle after the last of them. A
    pattern that is no state fails.
    """
    time = numpy.asarray(time, dtype=float)
    crossings = []
    for port in hqspice.ENABLE_PORTS:
        if port not in logic:
            raise ValueError(f"no waveform for the enable {port}")
        above = numpy.asarray(logic[port], dtype=float) > high / 2
        crossings += [float(time[index + 1]) for index in numpy.nonzero(above[1:] != above[:-1])[0]]
    crossings.sort()

    def state_at(moment):
        index = min(int(numpy.searchsorted(time, moment)), time.size - 1)
        pattern = {port: int(logic[port][index] > high / 2) for port in hqspice.ENABLE_PORTS}
        for name, row in rows.items():
            if row == pattern:
                return name
        raise ValueError(f"the enables at {moment:.4e} s, {pattern}, are no state of the ramp")

    timeline = [(float(time[0]), state_at(float(time[0])))]
    group = []
    for moment in crossings + [math.inf]:
        if group and moment - group[-1] > settle:
            state = state_at(group[-1] + settle)
            if state != timeline[-1][1]:
                timeline.append((group[0], state))
            group = []
        if math.isfinite(moment):
            group.append(moment)
    return timeline


# The input bridge and the cosim each put 1 ns, XSPICE's default, between a clock edge and the
# controller's output, so the changes come about 2 ns after the edges.
def check_timeline(timeline, expected_times, tolerance=3e-9):
    states = [state for _, state in timeline]
    if states != list(RAMP):
        raise ValueError(f"the enables passed {states}, not the ramp {list(RAMP)}")
    for (moment, state), expected in zip(timeline[1:], expected_times):
        if abs(moment - expected) > tolerance:
            raise ValueError(f"state {state} came at {moment:.4e} s, not at {expected:.4e} s")


# BIAS NODES
# Those of the start-up bench, less the nodes that a change switches: SP2b's tail and its filtered
# supply with branch_b_en, and a unit's mirror node, input gates and cascode gate with its enable or
# U1's lower bias. SP2b's filtered supply carries SP2b's own current, so it drops about 95 mV
# through its filter while the tail comes on.

def unit_nodes(unit):
    return [f"v(xdut.unit_{unit})", f"v(xdut.gate_u{unit}p)", f"v(xdut.gate_u{unit}n)",
            f"v(xdut.xu{unit}.gate_cascode)"]


SWITCHED = {
    "branch_b_en": ["v(xdut.tail_2b)", "v(xdut.supply_2b)"],
    "unit_en_0": unit_nodes(1),
    "unit_en_1": unit_nodes(2),
    "unit_en_2": unit_nodes(3),
    "unit_en_3": unit_nodes(4),
    "unit_1_low": unit_nodes(1),
}


def held_nodes(before, after, rows):
    """The bias nodes that hold their operating point through a change.

    A node that the change switches is left out, and so are SP2b's tail and filtered supply while
    its tail stays off, which then wait on the trickle and set nothing.
    """
    switched = set()
    for port in hqspice.ENABLE_PORTS:
        if rows[before][port] != rows[after][port]:
            if port not in SWITCHED:
                raise ValueError(f"the enable {port} has no list of the nodes that it switches")
            switched.update(SWITCHED[port])
    if not rows[after]["branch_b_en"]:
        switched.update(SWITCHED["branch_b_en"])
    return [node for node in startup_post.BIAS_NODES if node not in switched]


# MEASUREMENT

def modes(table):
    outp, outn = table["v(outp)"], table["v(outn)"]
    return {"dm": (outp - outn, hqspice.LOAD_OHMS), "cm": ((outp + outn) / 2, hqspice.LOAD_OHMS / 4)}


def residuals(table, start, stop):
    """Each mode's residual beside the carrier, in dBm, over a window."""
    return {name: steps.carrier_residual_dbm(table["time"], signal, hqspice.FREQUENCY, start, stop, HARMONICS,
                                             resistance)
            for name, (signal, resistance) in modes(table).items()}


def growth(early, late, floor):
    """The largest growth from early to late among the modes more than MARGIN_DB above their floor."""
    judged = [late[name] - early[name] for name in late if late[name] > floor[name] + MARGIN_DB]
    return max(judged) if judged else UNJUDGED_DB


def measure_ramp(output_table, grid_table, timeline, end, static_dbm, rows, floors, window):
    time = output_table["time"]
    output = output_table["v(outp)"] - output_table["v(outn)"]
    results = []
    for index in range(1, len(timeline)):
        change, after = timeline[index]
        before = timeline[index - 1][1]
        if after not in LEVELS:
            continue
        stop = timeline[index + 1][0] if index + 1 < len(timeline) else end
        name = f"{before} to {after}"

        judged = stop - window
        settle_db, settle_at, envelope_dbm = steps.settle_error_db(
            time, output, hqspice.FREQUENCY, judged, stop, static_dbm[after], hqspice.LOAD_OHMS)
        starts, peaks = steps.envelope(time, output, hqspice.FREQUENCY, change, stop)
        distances = numpy.abs(fourier.power_dbm(peaks, hqspice.LOAD_OHMS) - static_dbm[after])
        output_within = steps.last_outside(starts, distances, SETTLE_LIMIT_DB, hqspice.FREQUENCY)

        worst, errors = steps.bias_errors(grid_table["time"], grid_table, held_nodes(before, after, rows),
                                          hqspice.FREQUENCY, change + BIAS_AFTER, stop, SETTLED_CYCLES,
                                          BIAS_LIMIT_V)

        middle = (judged + stop) / 2
        early = residuals(output_table, judged, middle)
        late = residuals(output_table, middle, stop)
        results.append({
            "name": name, "change": change, "settle_db": settle_db, "settle_at": settle_at,
            "envelope_dbm": envelope_dbm, "static_dbm": static_dbm[after], "output_within": output_within,
            "node": worst, "bias_v": errors[worst][0], "bias_at": errors[worst][1], "errors": errors,
            "growth_db": growth(early, late, floors[after]), "late": late, "floor": floors[after],
        })
    return results


def ramp_stress(path, names, devices):
    printed = bias.read_printed(path)
    maxima = {}
    for pair, name in names.items():
        if name not in printed:
            raise ValueError(f"{path} lacks {name}")
        maxima[pair] = printed[name]
    return stress.worst_from_maxima(devices, maxima)


# RUNS

def ramp_run(settings, fixture, devices, pin_dbm, times):
    vvp = compile_controller(settings["work"])
    deck, output_saved, grid_saved, names = write_deck(settings, fixture, devices, vvp, times,
                                                       hqspice.source_amplitude(pin_dbm))
    output_table = hqspice.simulate(settings, deck, "time", output_saved)
    grid_table = waveform.read_wrdata(settings["work"] / "ramp_grid.txt")
    missing = [vector for vector in ["time"] + grid_saved if vector not in grid_table]
    if missing:
        raise hqspice.BenchError(f"ramp_grid.txt lacks {', '.join(missing)}")
    end = float(output_table["time"][-1])
    if abs(end - times["stop"]) > hqspice.time_step():
        raise hqspice.BenchError(f"the ramp ends at {end:.6e} s, not at {times['stop']:.6e} s")

    rows = enable_rows()
    logic = {port: grid_table[f"v(logic_{port})"] for port in hqspice.ENABLE_PORTS}
    timeline = changes(grid_table["time"], logic, 1.0, rows)
    check_timeline(timeline, times["expected"])
    stress_figure = ramp_stress(settings["work"] / "ramp_stress.txt", names, devices)
    return timeline, end, output_table, grid_table, stress_figure


def floor_window(table, window):
    """The static run's last stretch as long as half of a level's judged window, for its floor."""
    end = float(table["time"][-1])
    return end - window / 2, end


def static_level(settings, fixture, devices, pin_dbm, level, window):
    table, start = ladder.level_run(settings, fixture, devices, f"level{level}", pin_dbm, level)
    figures, place = ladder.measure_level(settings, table, start, pin_dbm, devices)
    return figures, place, residuals(table, *floor_window(table, window))


def task(kind, *arguments):
    # One entry point for the pool, so that the lower levels and the ramp run side by side
    if kind == "level":
        return static_level(*arguments)
    return ramp_run(*arguments)


# MAIN

def run():
    settings = hqspice.read_environment()
    fixture, included = hqspice.read_fixture()
    devices = drive.read_devices(settings, fixture, included)
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and "
          f"{settings['vdd']:g} V, seed {settings['SIGNOFF_SEED']}, {len(devices)} MOSFETs checked for stress")

    # DRIVE FOR 10 DBM AT THE TOP LEVEL
    bias_wait, first_step, ramp_step = controller_parameters(CONTROLLER.read_text())
    window = ramp_step * CLOCK_PERIOD - SETTLE_AFTER
    if not window > 10 * hqspice.PERIOD:
        raise hqspice.BenchError(f"a ramp step of {ramp_step} clocks leaves no window after {1e9 * SETTLE_AFTER:g} ns")
    pin_dbm, figures, places, top_table = ladder.top_level(settings, fixture, devices)
    floors = {ladder.TOP_LEVEL: residuals(top_table, *floor_window(top_table, window))}

    # LOWER LEVELS AND THE RAMP
    # The ramp goes first, so that with two runs at a time the static levels follow each other
    # beside it. HQ_PARALLEL_RUNS sets how many run at once.
    tasks = [("ramp", settings, fixture, devices, pin_dbm, schedule(bias_wait, first_step, ramp_step))]
    tasks += [("level", settings, fixture, devices, pin_dbm, level, window) for level in ladder.LOWER_LEVELS]
    results = fits.run_parallel(task, tasks)
    for level, (level_figures, place, floor) in zip(ladder.LOWER_LEVELS, results[1:]):
        figures[level], places[level], floors[level] = level_figures, place, floor
        print(f"level{level}: {pin_dbm:.3f} dBm in gives {figures[level]['pout_dbm']:.3f} dBm out")
    timeline, end, output_table, grid_table, stress_figure = results[0]

    static_dbm = {level: figures[level]["pout_dbm"] for level in ladder.LEVELS}
    ramp = measure_ramp(output_table, grid_table, timeline, end, static_dbm, enable_rows(), floors, window)

    # FIGURES
    ladder.report(pin_dbm, figures, places)
    for result in ramp:
        print(f"settle_error_db = {result['settle_db']:.4f}")
    for result in ramp:
        print(f"bias_error_mv = {1e3 * result['bias_v']:.4f}")
    for result in ramp:
        print(f"growth_db = {result['growth_db']:.4f}")
    volts, device, pair = stress_figure
    print(f"ramp_stress_v = {volts:.4f}")

    # LOG
    print(f"controller: bias wait {bias_wait} clocks, first step {first_step} clocks, ramp step {ramp_step} clocks")
    for moment, state in timeline[1:]:
        print(f"ramp: {state} from {1e9 * moment:.1f} ns")
    print(f"ramp: worst stress {volts:.3f} V on {device}, terminals {pair}")
    for result in ramp:
        change = result["change"]
        print(f"ramp {result['name']}: {result['envelope_dbm']:.3f} dBm against {result['static_dbm']:.3f} dBm "
              f"static at {1e9 * result['settle_at']:.1f} ns, within {SETTLE_LIMIT_DB:g} dB from "
              f"{1e9 * (result['output_within'] - change):.1f} ns after the change")
        print(f"ramp {result['name']}: residual beside the carrier " + ", ".join(
            f"{name} {result['late'][name]:.1f} dBm against a floor of {result['floor'][name]:.1f} dBm"
            for name in result["late"]))
        errors = result["errors"]
        for node in sorted(errors, key=lambda node: -errors[node][0])[:LISTED_NODES]:
            distance, at, settled, within = errors[node]
            print(f"ramp {result['name']}: {node} {1e3 * distance:.2f} mV off {settled:.4f} V at "
                  f"{1e9 * at:.1f} ns, within {1e3 * BIAS_LIMIT_V:g} mV from {1e9 * (within - change):.1f} ns "
                  f"after the change")
    return 0


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("ramp", run))
