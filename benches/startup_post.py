import argparse
import itertools
import os
import re
import sys

import numpy

from hqmeasure import bias, startup, waveform

UNITS = (1, 2, 3, 4)
EARLY_WINDOW = (180e-9, 200e-9)
LATE_WINDOW = (230e-9, 250e-9)
MARGIN_DB = 10.0

# BIAS NODES
# The deck prints each of them at the operating point and at the last point before the kick.
SPLITTERS = ("1", "2a", "2b")
BIAS_NODES = ["v(iref)", "v(xdut.xbias.mirror)", "v(xdut.xbias.line)"]
BIAS_NODES += [f"v(xdut.tail_{name})" for name in SPLITTERS]
BIAS_NODES += [f"v(xdut.reference_{name})" for name in SPLITTERS]
BIAS_NODES += [f"v(xdut.xsplit_{name}.drive)" for name in SPLITTERS]
BIAS_NODES += [f"v(xdut.bias_{name})" for name in SPLITTERS]
BIAS_NODES += [f"v(xdut.unit_{unit})" for unit in UNITS]
BIAS_NODES += [f"v(xdut.supply_{name})" for name in SPLITTERS]
BIAS_NODES += [f"v(xdut.gate_{name}{side})" for name in SPLITTERS for side in "pn"]
BIAS_NODES += [f"v(xdut.gate_u{unit}{side})" for unit in UNITS for side in "pn"]
BIAS_NODES += [f"v(xdut.xu{unit}.gate_cascode)" for unit in UNITS]
KICK_SUFFIX = "[kick_index]"
FALLBACK = "Transient op finished"

# RUNAWAY
# The deck stops a run whose output passes its runaway level after the kick, and ngspice logs the
# condition. Such a run is measured over its last two stretches of RUNAWAY_WINDOW instead.
RUNAWAY_WINDOW = 10e-9
STOPPED = "condition met: stop"

# With no mode above the floor there is no growth to judge, so growth_db prints this instead.
# A mode above the floor sits at -120 dBm or more in the late window and no node of the IP reaches
# +30 dBm, so no measured growth can come this low.
UNJUDGED_DB = -999.0

# A level of exactly zero (perfect symmetry) is -inf dBm, which no figure can
# hold, so -300 dBm stands in for it in the printout and in the comparisons.
ZERO_DBM = -300.0


def finite(level):
    return ZERO_DBM if level == -numpy.inf else level


# ngspice names a unit's drain port after the top-level net that it is on
def drain(unit, side):
    return f"v(xdut.drain_{unit}{side})"


def solver_floor_dbm(folder):
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise ValueError(f"{deck} does not exist, the floor needs the deck's vntol")
    match = re.search(r"(?im)^\.options?\b.*\bvntol\s*=\s*([0-9.eE+-]+)(n|u)?\b", open(deck).read())
    if not match:
        raise ValueError(f"{deck} sets no vntol, so the run's floor is unknown")
    volts = float(match[1]) * {"n": 1e-9, "u": 1e-6, None: 1.0}[match[2] and match[2].lower()]
    return 10 * numpy.log10(volts ** 2 / 2 / 50.0 / 1e-3)


def read():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "startup.txt")
    if not os.path.isfile(path):
        raise ValueError(f"{path} does not exist, did the transient run write it?")
    vectors = waveform.read_wrdata(path)

    names = ["time", "v(outp)", "v(outn)"]
    names += [drain(unit, side) for unit in UNITS for side in "pn"]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    for name in names:
        if numpy.iscomplexobj(vectors[name]):
            raise ValueError(f"{path}: {name} is complex, a transient table is expected")
    return vectors


def read_log(folder):
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise ValueError(f"{log} does not exist, so neither the operating point nor a stop can be checked")
    return open(log, errors="replace").read()


def bias_at_kick(folder, log, early_window=EARLY_WINDOW):
    if FALLBACK in log:
        raise ValueError(f"run.log says '{FALLBACK}': the operating point failed and fell back to a transient op")

    operating = bias.read_printed(os.path.join(folder, "startup_op.txt"))
    printed = bias.read_printed(os.path.join(folder, "startup_kick.txt"))

    # ngspice prefixes the kick time and its sample with the name of their plot (const, tran1)
    kick = {}
    for name, value in printed.items():
        kick[name if name.startswith("v(") else name.split(".", 1)[-1]] = value
    for name in ("kick_time", f"time{KICK_SUFFIX}"):
        if name not in kick:
            raise ValueError(f"startup_kick.txt lacks {name}")
    kick_time, sample_time = kick["kick_time"], kick[f"time{KICK_SUFFIX}"]
    if not kick_time - 1e-9 < sample_time <= kick_time:
        raise ValueError(f"the bias was sampled at {sample_time:g} s, not just before the kick at {kick_time:g} s")
    if not kick_time < early_window[0]:
        raise ValueError(f"the kick at {kick_time:g} s comes after the early window starts")

    settled = {name.removesuffix(KICK_SUFFIX): value for name, value in kick.items() if name.endswith(KICK_SUFFIX)}
    worst, errors = bias.largest_error(operating, settled, BIAS_NODES)
    return worst, errors, operating, settled


def runaway_windows(log, time, late_window):
    """The early and late windows of a run that the deck stopped, or None for a run that went on."""
    if STOPPED not in log:
        return None
    end = time[-1]
    if end >= late_window[1]:
        raise ValueError(f"run.log says the run was stopped, but its table reaches {end:g} s, past the late window")
    if end - 2 * RUNAWAY_WINDOW < time[0]:
        raise ValueError(f"the run was stopped at {end:g} s, too early for two windows of {RUNAWAY_WINDOW:g} s")
    return (end - 2 * RUNAWAY_WINDOW, end - RUNAWAY_WINDOW), (end - RUNAWAY_WINDOW, end)


def modes(vectors):
    outp, outn = vectors["v(outp)"], vectors["v(outn)"]
    result = {
        "dm": (outp - outn, 50.0),
        "cm": ((outp + outn) / 2, 12.5),
    }
    for first, second in itertools.combinations(UNITS, 2):
        for side in "pn":
            difference = vectors[drain(first, side)] - vectors[drain(second, side)]
            result[f"u{first}{second}{side}"] = (difference, 50.0)
    return result


def measure(early_window=EARLY_WINDOW, late_window=LATE_WINDOW):
    vectors = read()
    time = vectors["time"]
    signals = modes(vectors)

    # The floor is what the solver resolves at all. The level before the kick is no floor, since an
    # asymmetric circuit (a fault, a mismatch sample) already carries the ramp's response there.
    folder = os.environ["SIGNOFF_DIR"]
    floor = solver_floor_dbm(folder)
    log = read_log(folder)
    stopped = runaway_windows(log, time, late_window)
    early_measured, late_measured = stopped or (early_window, late_window)

    residual = {}
    growth = {}
    for name, (signal, resistance) in signals.items():
        late = finite(startup.level_dbm(time, signal, *late_measured, resistance))
        early = finite(startup.level_dbm(time, signal, *early_measured, resistance))
        residual[name] = late
        growth[name] = late - early

    # Modes held near the floor grow or decay by round-off alone, so only modes
    # above it are judged, and the others print the stated sentinel.
    above = [name for name in signals if residual[name] > floor + MARGIN_DB]
    judged = {name: growth[name] if name in above else UNJUDGED_DB for name in signals}
    worst, errors, operating, settled = bias_at_kick(folder, log, early_window)
    figures = {
        "residual_dbm": max(residual.values()),
        "growth_db": max(judged.values()),
        "bias_error_mv": 1e3 * errors[worst],
        "modes_above_floor": len(above),
        "floor_dbm": floor,
    }
    figures.update({f"residual_{name}_dbm": value for name, value in residual.items()})
    figures.update({f"growth_{name}_db": value for name, value in judged.items()})
    return figures, above, floor, (worst, errors, operating, settled), stopped


# WINDOWS
# The start-up bench uses the default windows. A bench that kicks earlier gives its own, in ns.
def windows(arguments):
    parser = argparse.ArgumentParser(prog="startup_post.py")
    parser.add_argument("--early-ns", nargs=2, type=float, metavar=("START", "STOP"))
    parser.add_argument("--late-ns", nargs=2, type=float, metavar=("START", "STOP"))
    options = parser.parse_args(arguments)
    early = EARLY_WINDOW if options.early_ns is None else tuple(1e-9 * value for value in options.early_ns)
    late = LATE_WINDOW if options.late_ns is None else tuple(1e-9 * value for value in options.late_ns)
    for name, (start, stop) in (("early", early), ("late", late)):
        if not 0 <= start < stop:
            raise ValueError(f"the {name} window from {start:g} s to {stop:g} s is empty or negative")
    if not early[1] <= late[0]:
        raise ValueError(f"the late window at {late[0]:g} s starts before the early one ends at {early[1]:g} s")
    return early, late


def main(arguments=None):
    try:
        early, late = windows(arguments)
        figures, above, floor, (worst, errors, operating, settled), stopped = measure(early, late)
    except ValueError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    if stopped:
        (early_start, early_stop), (_, late_stop) = stopped
        print(f"startup_post: the deck stopped the run at {1e9 * late_stop:.3f} ns with the output past its "
              f"runaway level, so the growth is measured from {1e9 * early_start:.3f} to "
              f"{1e9 * early_stop:.3f} ns and the residual from there to the stop", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    print(f"startup_post: the largest bias error at the kick is {1e3 * errors[worst]:.2f} mV on {worst}",
          file=sys.stderr)
    print(f"{'node':<28} {'op (V)':>10} {'kick (V)':>10} {'error (mV)':>11}", file=sys.stderr)
    for node in BIAS_NODES:
        print(f"{node:<28} {operating[node]:>10.5f} {settled[node]:>10.5f} {1e3 * errors[node]:>11.3f}",
              file=sys.stderr)

    # Growth is judged by the configuration's row on growth_db, not by the exit code, which
    # only says whether the run could be measured.
    if above:
        worst = max(above, key=lambda name: figures[f"growth_{name}_db"])
        print(f"startup_post: {len(above)} modes above the floor, the largest growth is "
              f"{figures['growth_db']:.3g} dB in mode {worst} at {figures[f'residual_{worst}_dbm']:.4g} dBm",
              file=sys.stderr)
    else:
        print(f"startup_post: no mode is more than {MARGIN_DB:g} dB above the floor of {floor:.4g} dBm, "
              f"so no growth is judged and growth_db prints {UNJUDGED_DB:g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
