import math
import sys

import drive
import hqspice
from hqmeasure import stress
from model import fits

TOP_LEVEL = 3
LOWER_LEVELS = (2, 1, 0)
LEVELS = (TOP_LEVEL, *LOWER_LEVELS)


# LEVEL FIGURES

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def level_steps(outputs):
    """Each level's output below the level above it in dB, from the top down.

    outputs maps every level of the ladder to its output in dBm. A step is
    positive when the lower level gives less output.
    """
    missing = [level for level in LEVELS if level not in outputs]
    if missing:
        raise ValueError(f"no output for level {', '.join(str(level) for level in missing)}")
    extra = sorted(set(outputs) - set(LEVELS), key=str)
    if extra:
        raise ValueError(f"output for {', '.join(repr(level) for level in extra)}, which is not a level of the ladder")
    values = {level: _finite(f"the output at level {level}", outputs[level]) for level in LEVELS}
    return [((upper, lower), values[upper] - values[lower]) for upper, lower in zip(LEVELS, LEVELS[1:])]


def worst(figures):
    """The largest of figures, a mapping of a name to its value, and its name."""
    if not figures:
        raise ValueError("no figures to pick the worst from")
    values = {name: _finite(f"figure {name}", value) for name, value in figures.items()}
    name = max(values, key=values.get)
    return values[name], name


# RUNS

def measure_level(settings, table, start, pin_dbm, devices):
    vectors = ["time", "v(outp)", "v(outn)", "i(vsupply)"] + [f"v({node})" for node in stress.nodes(devices)]
    missing = [vector for vector in vectors if vector not in table]
    if missing:
        raise ValueError(f"the run lacks {', '.join(missing)}")

    pout_dbm = drive.output_dbm(table, start, hqspice.WINDOW)
    pdc_mw = hqspice.supply_milliwatts(settings, table, start, hqspice.WINDOW)
    pae_pct = hqspice.added_efficiency_pct(pout_dbm, pin_dbm, pdc_mw)

    stress_v, device, pair = stress.worst_in_table(table, devices, start)

    figures = {"pout_dbm": pout_dbm, "pdc_mw": pdc_mw, "pae_pct": pae_pct, "stress_v": stress_v}
    for figure, value in figures.items():
        _finite(figure, value)
    return figures, f"{device}, terminals {pair}"


def level_run(settings, fixture, devices, name, pin_dbm, level):
    """One full drive run at a level, with every device terminal saved, and the start of its window."""
    table = hqspice.transient(settings, fixture, name, pin_dbm, hqspice.CYCLES, stress.nodes(devices), level=level)
    return table, hqspice.window_start(table, name, hqspice.CYCLES, hqspice.WINDOW)


def lower_level(settings, fixture, devices, pin_dbm, level):
    table, start = level_run(settings, fixture, devices, f"level{level}", pin_dbm, level)
    return measure_level(settings, table, start, pin_dbm, devices)


def top_level(settings, fixture, devices):
    """The drive for 10 dBm at the top level, with that run's figures, the place of its stress and its table."""
    gain_ss_db = hqspice.small_signal_gain(settings, fixture, level=TOP_LEVEL)
    print(f"ac: small-signal gain {gain_ss_db:.3f} dB at level {TOP_LEVEL}")

    def measure(name, pin_dbm):
        table, start = level_run(settings, fixture, devices, name, pin_dbm, TOP_LEVEL)
        pout_dbm = drive.output_dbm(table, start, hqspice.WINDOW)
        return table, start, pout_dbm, f", landing {pout_dbm - drive.TARGET_DBM:+.3f} dB"

    name, pin_dbm, pout_dbm, table, start = drive.search_drive(
        measure, f"level{TOP_LEVEL}_drive", drive.TARGET_DBM - gain_ss_db, drive.TARGET_DBM)
    if not drive.landed(name, pout_dbm, drive.TARGET_DBM):
        raise hqspice.BenchError("the drive search did not land, so no level is measured")
    figures, place = measure_level(settings, table, start, pin_dbm, devices)
    return pin_dbm, {TOP_LEVEL: figures}, {TOP_LEVEL: place}, table


def report(pin_dbm, figures, places):
    steps = level_steps({level: figures[level]["pout_dbm"] for level in LEVELS})
    stress_v, stress_level = worst({level: figures[level]["stress_v"] for level in LEVELS})

    print(f"pin_dbm = {pin_dbm:.4f}")
    for level in LEVELS:
        print(f"pout_level{level}_dbm = {figures[level]['pout_dbm']:.4f}")
    for (upper, lower), step_db in steps:
        print(f"step_{upper}_{lower}_db = {step_db:.4f}")
    for _, step_db in steps:
        print(f"step_db = {step_db:.4f}")
    for level in LEVELS:
        print(f"stress_level{level}_v = {figures[level]['stress_v']:.4f}")
    for level in LEVELS:
        print(f"stress_v = {figures[level]['stress_v']:.4f}")
    for level in LEVELS:
        print(f"pdc_level{level}_mw = {figures[level]['pdc_mw']:.4f}")
    for level in LEVELS:
        print(f"pae_level{level}_pct = {figures[level]['pae_pct']:.4f}")

    for level in LEVELS:
        print(f"level{level}: worst stress {figures[level]['stress_v']:.3f} V on {places[level]}")
    print(f"worst stress {stress_v:.3f} V at level {stress_level}, on {places[stress_level]}")


# MAIN

def run():
    settings = hqspice.read_environment()
    fixture, included = hqspice.read_fixture()
    devices = drive.read_devices(settings, fixture, included)
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and "
          f"{settings['vdd']:g} V, seed {settings['SIGNOFF_SEED']}, {len(devices)} MOSFETs checked for stress")

    # Drive for 10 dBm at the top level, then every lower level at that drive
    pin_dbm, figures, places, _ = top_level(settings, fixture, devices)
    # The lower levels run side by side, which shortens a corner's run in a busy signoff run.
    tasks = [(settings, fixture, devices, pin_dbm, level) for level in LOWER_LEVELS]
    for level, (level_figures, place) in zip(LOWER_LEVELS, fits.run_parallel(lower_level, tasks, len(tasks))):
        figures[level], places[level] = level_figures, place
        print(f"level{level}: {pin_dbm:.3f} dBm in gives {figures[level]['pout_dbm']:.3f} dBm out")

    report(pin_dbm, figures, places)
    return 0


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("ladder", run))
