import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

BENCHES = Path(os.path.abspath(__file__)).parent
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))

from hqmeasure import fourier, settling, stress, waveform  # noqa: E402

FREQUENCY = 2.45e9
PERIOD = 1.0 / FREQUENCY
STEPS_PER_CYCLE = 80
LOAD_OHMS = 50.0
SOURCE_OHMS = 50.0

TARGET_DBM = 10.0
# The bias of the AC-coupled gates and of the unit cascode gate settles with time constants of
# 11 to 16 ns once the drive starts, so a short probe reads low against the 100-cycle window.
# Every run is therefore the full 120-cycle run, and the first one that lands is the one measured.
CYCLES = 120
WINDOW = 100
LANDING_TOLERANCE_DB = 0.05
RUNS = 4
LARGEST_STEP_DB = 6.0

# The gate bias still settles inside the window, so the fundamental of its first 20 cycles is
# compared with that of its last 20, and the change counts against the compression margin.
SETTLING_SPAN = 20

FAILURES = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
INCLUDE = re.compile(r'^(\s*\.inc(?:lude)?\s+)(["\']?)([^"\'\s]+)\2(.*)$', re.IGNORECASE)
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


class BenchError(Exception):
    pass


# DRIVE SEARCH

def next_drive(points, target_dbm, largest_step_db=LARGEST_STEP_DB):
    """Available input power in dBm expected to give target_dbm out.

    points holds (input dBm, output dBm) pairs from the drive runs so far,
    oldest first. With one point the output is taken to follow the drive at
    1 dB per dB; with more, the secant through the last two gives the slope.
    """
    points = list(points)
    if not points:
        raise ValueError("no drive runs to search from")
    for point in points:
        if len(point) != 2 or not all(isinstance(value, (int, float)) for value in point):
            raise ValueError(f"drive run {point!r} is not an (input dBm, output dBm) pair")
        if not all(math.isfinite(value) for value in point):
            raise ValueError(f"drive run {point!r} is not finite")
    if not math.isfinite(target_dbm):
        raise ValueError(f"target {target_dbm!r} dBm is not finite")

    drive, output = points[-1]
    slope = 1.0
    if len(points) > 1:
        previous_drive, previous_output = points[-2]
        if drive == previous_drive:
            raise ValueError(f"the last two runs share the drive {drive:g} dBm, no slope")
        slope = (output - previous_output) / (drive - previous_drive)
        if slope <= 0:
            raise ValueError(f"output falls or stays flat as the drive rises (slope {slope:.3f} dB/dB "
                             f"between {previous_drive:.3f} and {drive:.3f} dBm in)")

    # Limit the step so that a nearly saturated stage does not send the next
    # run to a drive that the circuit cannot take.
    step = (target_dbm - output) / slope
    step = max(-largest_step_db, min(largest_step_db, step))
    return drive + step



def search_drive(measure, prefix, pin_dbm, target_dbm):
    """Drive runs from pin_dbm until one lands within the tolerance of target_dbm.

    measure(name, pin_dbm) runs one transient and returns its table, the start
    of its window, the output in dBm and any text to add to the run's line.
    """
    points = []
    for count in range(1, RUNS + 1):
        name = f"{prefix}{count}"
        table, start, pout_dbm, details = measure(name, pin_dbm)
        print(f"{name}: {pin_dbm:.3f} dBm in gives {pout_dbm:.3f} dBm out{details}")
        points.append((pin_dbm, pout_dbm))
        if abs(pout_dbm - target_dbm) <= LANDING_TOLERANCE_DB or count == RUNS:
            return name, pin_dbm, pout_dbm, table, start
        pin_dbm = next_drive(points, target_dbm)


def landed(name, pout_dbm, target_dbm):
    landing = pout_dbm - target_dbm
    if abs(landing) <= LANDING_TOLERANCE_DB:
        return True
    print(f"{name}: output lands {landing:+.3f} dB from {target_dbm:.3f} dBm after {RUNS} runs, "
          f"outside {LANDING_TOLERANCE_DB:g} dB")
    return False


# LEVELS

def source_amplitude(pin_dbm):
    # Available power of a differential source of 2a peak behind 50 ohm.
    available_watts = 1e-3 * 10.0 ** (pin_dbm / 10.0)
    return math.sqrt(8.0 * SOURCE_OHMS * available_watts) / 2.0


def milliwatts(dbm):
    return 10.0 ** (dbm / 10.0)


def transducer_gain_db(output, source=1.0):
    # Source and load are both 50 ohm differential, so the gain is the voltage
    # ratio against the half of the source voltage that a matched load sees.
    if not abs(source) > 0 or not math.isfinite(abs(source)):
        raise ValueError(f"source voltage {source!r} is not a finite nonzero value")
    if not abs(output) > 0 or not math.isfinite(abs(output)):
        raise ValueError(f"output voltage {output!r} is not a finite nonzero value")
    return 20.0 * math.log10(2.0 * abs(output) / abs(source))


def added_efficiency_pct(pout_dbm, pin_dbm, pdc_mw):
    if not pdc_mw > 0 or not math.isfinite(pdc_mw):
        raise ValueError(f"DC power {pdc_mw!r} mW is not a positive finite value")
    return 100.0 * (milliwatts(pout_dbm) - milliwatts(pin_dbm)) / pdc_mw


# SETTINGS

def read_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
        settings[name] = os.environ.get(name) or "none"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names {settings[name]}, which is not a file")
    work = Path(settings["SIGNOFF_DIR"])
    if not work.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {work}, which is not a folder")
    try:
        vdd = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g}, not a positive voltage")
    settings["vdd"] = vdd
    settings["work"] = work
    return settings


def read_fixture():
    # Make the fixture's relative includes absolute, since the decks run in
    # the work folder and not in benches/.
    path = BENCHES / "fixture.spice"
    lines = []
    included = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            prefix, _, target, rest = match.groups()
            target = Path(os.path.abspath(BENCHES / target))
            if not target.is_file():
                raise BenchError(f"{path} includes {target}, which is not a file")
            included.append(target)
            line = f'{prefix}"{target}"{rest}'
        lines.append(line)
    return "\n".join(lines), included


def unique_subcircuits(text):
    # The cell list repeats a cell under each cell that uses it. Keep the
    # first of identical definitions and refuse two that differ.
    kept = []
    seen = {}
    block = None
    depth = 0
    for line in text.splitlines():
        words = line.split()
        card = words[0].lower() if words else ""
        if card == ".subckt":
            depth += 1
            if depth == 1:
                if len(words) < 2:
                    raise ValueError(f".subckt without a name: {line.strip()!r}")
                block = (words[1].lower(), [])
        if block is None:
            kept.append(line)
        else:
            block[1].append(line)
        if card == ".ends" and depth > 0:
            depth -= 1
            if depth == 0:
                name, lines = block
                body = [" ".join(entry.lower().split()) for entry in lines
                        if entry.strip() and not entry.lstrip().startswith("*")]
                body[-1] = ".ends"
                if name not in seen:
                    seen[name] = body
                    kept.extend(lines)
                elif seen[name] != body:
                    raise ValueError(f"subcircuit {name} is defined twice, differently")
                block = None
    if block is not None:
        raise ValueError(f"subcircuit {block[0]} has no .ends")
    return "\n".join(kept)


def read_devices(settings, fixture, included):
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    text = unique_subcircuits("\n".join([netlist] + [path.read_text() for path in included]))
    devices = stress.mosfets(text, fixture)
    if not devices:
        raise BenchError("the netlist holds no 1.8 V MOSFET to check for stress")
    return devices


# DECKS
# The fixture holds the package and the iref pin, and decks without it take these lines.
PACKAGE = [
    "* PACKAGE AND SUPPLY",
    "vsupply supply 0 dc {vdd}",
    "lvdd supply vdd_package 1n",
    "rvdd vdd_package vdd 0.2",
    "lvss vss 0 0.2n",
]
REFERENCE = [
    "iiref iref 0 dc 50u",
    "riref iref 0 1meg",
    "ciref iref 0 0.5p",
]


def fixture_lines(settings, fixture, name, sources):
    """Deck lines of the whole circuit in its fixture up to its source, without load or analysis."""
    return [
        f"* horizon_quad, {name}",
        f'.include "{settings["SIGNOFF_HEADER"]}"',
        f'.include "{settings["SIGNOFF_NETLIST"]}"',
        "",
        fixture,
        "",
        "* SUPPLY AND BIAS",
        "vsupply supply 0 dc {vdd}",
        "iiref iref 0 dc 50u",
        "",
        "* SOURCE",
        *sources,
        "rp sp inp 25",
        "rn sn inn 25",
    ]


def write_deck(settings, fixture, name, sources, analysis, saved):
    lines = [
        *fixture_lines(settings, fixture, name, sources),
        "",
        "* LOAD",
        "rlp outp 0 25",
        "rln outn 0 25",
        "",
        *analysis_lines(name, analysis, saved),
    ]
    return save_deck(settings, name, lines)


AC_ANALYSIS = f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"


def tran_analysis(cycles):
    step = PERIOD / STEPS_PER_CYCLE
    return f".tran {step:.12e} {cycles * PERIOD:.12e} 0 {step:.12e}"


def analysis_lines(name, analysis, saved):
    return [
        "* ANALYSIS",
        ".save " + saved[0],
        *[f"+ {vector}" for vector in saved[1:]],
        analysis,
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {name}.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]


def save_deck(settings, name, lines):
    path = settings["work"] / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(settings, deck, scale, saved):
    work = settings["work"]
    name = deck.stem
    log = work / f"{name}.log"
    table_path = work / f"{name}.txt"
    table_path.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    output = result.stdout + result.stderr
    log.write_text(output)
    print(f"{name}: ngspice used {cpu:.1f} s of CPU")

    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with code {result.returncode}, see {log}")
    for line in output.splitlines():
        if FAILURES.search(line):
            raise BenchError(f"{name}: ngspice reported {line.strip()!r}, see {log}")

    table = waveform.read_wrdata(table_path)
    missing = [vector for vector in [scale] + saved if vector not in table]
    if missing:
        raise BenchError(f"{name}: {table_path} lacks {', '.join(missing)}")
    return table


# SMALL SIGNAL

def small_signal_gain(settings, fixture):
    sources = [
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac -0.5",
    ]
    saved = ["v(outp)", "v(outn)"]
    deck = write_deck(settings, fixture, "ac", sources, AC_ANALYSIS, saved)
    table = simulate(settings, deck, "frequency", saved)
    return transducer_gain_db(complex(table["v(outp)"][0] - table["v(outn)"][0]))


# LARGE SIGNAL

def transient(settings, fixture, name, pin_dbm, cycles, extra_nodes=()):
    amplitude = source_amplitude(pin_dbm)
    sources = [
        f".param amplitude={amplitude:.9g}",
        f"vp sp 0 dc 0 sin(0 {{amplitude}} {FREQUENCY:g})",
        f"vn sn 0 dc 0 sin(0 {{-amplitude}} {FREQUENCY:g})",
    ]
    analysis = tran_analysis(cycles)
    saved = ["v(outp)", "v(outn)", "i(vsupply)"] + [f"v({node})" for node in extra_nodes]
    deck = write_deck(settings, fixture, name, sources, analysis, saved)
    return simulate(settings, deck, "time", saved)


def window_start(table, name, cycles_run, cycles):
    # Anchor the window on the last time point, which must be the requested
    # stop time, so that a run cut short fails instead of measuring less.
    end = float(table["time"][-1])
    stop = cycles_run * PERIOD
    if abs(end - stop) > PERIOD / STEPS_PER_CYCLE:
        raise BenchError(f"{name}: transient ends at {end:.6e} s, not at {stop:.6e} s")
    return end - cycles * PERIOD


def output_dbm(table, start, cycles):
    difference = table["v(outp)"] - table["v(outn)"]
    peak = fourier.fundamental(table["time"], difference, FREQUENCY, start, cycles)
    return float(fourier.power_dbm(peak, LOAD_OHMS))


def output_settling_db(table, start, cycles):
    difference = table["v(outp)"] - table["v(outn)"]
    return settling.settling_db(table["time"], difference, FREQUENCY, start, cycles, SETTLING_SPAN)


def compression_bound_db(compression_db, settling_db):
    # A window that still rises or falls can hide the same amount of compression either way.
    for name, value in (("compression", compression_db), ("settling", settling_db)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value!r} dB is not finite")
    if compression_db < 0:
        raise ValueError(f"compression {compression_db!r} dB is negative, an absolute difference is expected")
    return compression_db + abs(settling_db)


def supply_milliwatts(settings, table, start, cycles):
    time, current = fourier.check_trace(table["time"], table["i(vsupply)"])
    stop = start + cycles * PERIOD
    fourier.check_window(time, start, stop)
    _, samples = fourier.resample(time, current, start, stop, cycles * 256)
    return 1e3 * settings["vdd"] * abs(float(numpy.mean(samples)))


# MAIN

def run():
    settings = read_environment()
    fixture, included = read_fixture()
    devices = read_devices(settings, fixture, included)
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and "
          f"{settings['vdd']:g} V, seed {settings['SIGNOFF_SEED']}, {len(devices)} MOSFETs checked for stress")

    gain_ss_db = small_signal_gain(settings, fixture)
    print(f"ac: small-signal gain {gain_ss_db:.3f} dB")

    def measure(name, pin_dbm):
        table = transient(settings, fixture, name, pin_dbm, CYCLES, stress.nodes(devices))
        start = window_start(table, name, CYCLES, WINDOW)
        pout_dbm = output_dbm(table, start, WINDOW)
        settling_db = output_settling_db(table, start, WINDOW)
        return table, start, pout_dbm, f", landing {pout_dbm - TARGET_DBM:+.3f} dB, settling {settling_db:+.3f} dB"

    name, pin_dbm, pout_dbm, table, start = search_drive(measure, "drive", TARGET_DBM - gain_ss_db, TARGET_DBM)
    landing_db = pout_dbm - TARGET_DBM
    settling_db = output_settling_db(table, start, WINDOW)

    gain_db = pout_dbm - pin_dbm
    compression_db = abs(gain_ss_db - gain_db)
    pdc_mw = supply_milliwatts(settings, table, start, WINDOW)
    pae_pct = added_efficiency_pct(pout_dbm, pin_dbm, pdc_mw)

    waveforms = {"time": table["time"]}
    for node in stress.nodes(devices):
        waveforms[node] = table[f"v({node})"]
    stress_v, device, pair = stress.worst_pair(waveforms, devices, start)

    figures = {
        "pin_dbm": pin_dbm,
        "gain_ss_db": gain_ss_db,
        "gain_db": gain_db,
        "pout_dbm": pout_dbm,
        "compression_db": compression_db,
        "landing_db": landing_db,
        "settling_db": settling_db,
        "compression_bound_db": compression_bound_db(compression_db, settling_db),
        "pae_pct": pae_pct,
        "pdc_mw": pdc_mw,
        "stress_v": stress_v,
    }
    for figure, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name}: {figure} is not finite ({value!r})")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    print(f"{name}: worst stress {stress_v:.3f} V on {device}, terminals {pair}")

    return 0 if landed(name, pout_dbm, TARGET_DBM) else 1


def main():
    try:
        return run()
    except (BenchError, ValueError, OSError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
