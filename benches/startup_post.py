import itertools
import os
import re
import sys

import numpy

from hqmeasure import startup, waveform

UNITS = (1, 2, 3, 4)
EARLY_WINDOW = (180e-9, 200e-9)
LATE_WINDOW = (230e-9, 250e-9)
MARGIN_DB = 10.0

# A level that round-off holds still reads a few 1e-5 dB of growth. A growth of 0.01 dB in
# 50 ns is a time constant of 43 us, so every mode that grows faster than that is caught.
RESOLUTION_DB = 0.01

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


def measure():
    vectors = read()
    time = vectors["time"]
    signals = modes(vectors)

    # The floor is what the solver resolves at all. The level before the kick is no floor, since an
    # asymmetric circuit (a fault, a mismatch sample) already carries the ramp's response there.
    floor = solver_floor_dbm(os.environ["SIGNOFF_DIR"])

    residual = {}
    growth = {}
    for name, (signal, resistance) in signals.items():
        late = finite(startup.level_dbm(time, signal, *LATE_WINDOW, resistance))
        early = finite(startup.level_dbm(time, signal, *EARLY_WINDOW, resistance))
        residual[name] = late
        growth[name] = late - early

    above = [name for name in signals if residual[name] > floor + MARGIN_DB]
    judged = above if above else list(signals)
    figures = {
        "residual_dbm": max(residual.values()),
        "growth_db": max(growth[name] for name in judged),
        "floor_dbm": floor,
    }
    figures.update({f"residual_{name}_dbm": value for name, value in residual.items()})
    figures.update({f"growth_{name}_db": value for name, value in growth.items()})
    growing = [name for name in above if growth[name] > RESOLUTION_DB]
    return figures, growing, growth, residual, floor


def main():
    try:
        figures, growing, growth, residual, floor = measure()
    except ValueError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if growing:
        for name in growing:
            print(f"startup_post: mode {name} grows by {growth[name]:.3g} dB from "
                  f"{EARLY_WINDOW[0] * 1e9:g}-{EARLY_WINDOW[1] * 1e9:g} ns to "
                  f"{LATE_WINDOW[0] * 1e9:g}-{LATE_WINDOW[1] * 1e9:g} ns, at {residual[name]:.4g} dBm, "
                  f"{residual[name] - floor:.3g} dB above the floor", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
