import cmath
import csv
import math
import sys

import hqspice
from model import chain

NODES = {
    "gate_1": ("xdut.gate_1p", "xdut.gate_1n"),
    "gate_2": ("xdut.gate_2ap", "xdut.gate_2an"),
    "gate_unit": ("xdut.gate_u1p", "xdut.gate_u1n"),
    "output": ("outp", "outn"),
}
BAND_NAME = "model_band.csv"
LEVELS_NAME = "model_levels.csv"
TOP_LEVEL = 3


# TRANSISTORS

def chain_ac(settings, fixture):
    saved = [f"v({node})" for pair in NODES.values() for node in pair]
    deck = hqspice.write_deck(settings, fixture, "chain_ac", hqspice.AC_SOURCES, hqspice.AC_ANALYSIS, saved)
    table = hqspice.simulate(settings, deck, "frequency", saved)
    return {name: complex(table[f"v({p})"][0] - table[f"v({n})"][0]) for name, (p, n) in NODES.items()}


def stage_ratios(gains):
    order = list(NODES)
    ratios = {order[0]: gains[order[0]]}
    for previous, node in zip(order, order[1:]):
        if not abs(gains[previous]) > 0:
            raise ValueError(f"no signal at {previous}")
        ratios[node] = gains[node] / gains[previous]
    return ratios


def gain_error_db(model_db, transistors_db):
    for name, value in (("model", model_db), ("transistors", transistors_db)):
        if not math.isfinite(value):
            raise ValueError(f"{name} gain {value!r} dB is not finite")
    return abs(model_db - transistors_db)


def level_errors(model_db, transistors_db):
    if sorted(model_db) != sorted(transistors_db):
        raise ValueError(f"the model holds levels {sorted(model_db)} and the transistors {sorted(transistors_db)}")
    return {level: gain_error_db(model_db[level], transistors_db[level]) for level in sorted(model_db)}


def describe(ratio):
    return f"{20 * math.log10(abs(ratio)):+7.2f} dB {math.degrees(cmath.phase(ratio)):+7.1f} deg"


def write_band(path, model):
    s = model.cascade.s
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("frequency_hz", "model_s21_db", "model_s11_db"))
        for index, frequency in enumerate(model.frequency):
            writer.writerow((f"{frequency:.6g}", f"{20 * math.log10(abs(s[index, 1, 0])):.4f}",
                             f"{20 * math.log10(abs(s[index, 0, 0])):.4f}"))
    return path


def write_levels(path, model_db, transistors_db, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("level", "model_gain_db", "transistors_gain_db", "error_db"))
        for level in sorted(errors):
            writer.writerow((level, f"{model_db[level]:.4f}", f"{transistors_db[level]:.4f}", f"{errors[level]:.4f}"))
    return path


# MAIN

def run():
    settings = hqspice.read_environment()
    fixture, _ = hqspice.read_fixture()
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and {settings['vdd']:g} V")

    model = chain.build(settings, lower_levels=True)
    transistors = chain_ac(settings, fixture)
    transistors_db = hqspice.transducer_gain_db(transistors["output"])

    print("stage ratios at 2.45 GHz, model against the transistors' chain .ac")
    model_ratios = stage_ratios(model.node_gains)
    transistor_ratios = stage_ratios(transistors)
    for node in NODES:
        print(f"  {node:10s} model {describe(model_ratios[node])}   transistors {describe(transistor_ratios[node])}")

    path = write_band(settings["work"] / BAND_NAME, model)
    print(f"model: gain and input match across the band written to {path}")

    figures = {
        "gain_db": model.gain_db,
        "transistors_gain_db": transistors_db,
        "gain_error_db": gain_error_db(model.gain_db, transistors_db),
    }
    print("gain_db is the model's small-signal gain, transistors_gain_db the chain .ac on the transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # POWER LADDER
    # The chain .ac above runs at level 3, so only the lower levels run again on the transistors.
    model_levels = chain.level_gains_db(model.networks)
    transistor_levels = {level: hqspice.small_signal_gain(settings, fixture, level=level, name=f"ac_level{level}")
                         for level in model_levels if level != TOP_LEVEL}
    transistor_levels[TOP_LEVEL] = transistors_db
    errors = level_errors(model_levels, transistor_levels)

    print("gain at 2.45 GHz at each level, the model's whole chain against the transistors' .ac")
    print("  level  model (dB)  transistors (dB)  error (dB)")
    for level, error in errors.items():
        print(f"  {level:5d}  {model_levels[level]:10.4f}  {transistor_levels[level]:16.4f}  {error:9.4f}")
    print(f"level {TOP_LEVEL} in the model: {model_levels[TOP_LEVEL]:.4f} dB with every block in its place, "
          f"{model.gain_db:.4f} dB by the even share, {abs(model_levels[TOP_LEVEL] - model.gain_db):.1e} dB apart")
    path = write_levels(settings["work"] / LEVELS_NAME, model_levels, transistor_levels, errors)
    print(f"model: gain at each level written to {path}")
    for error in errors.values():
        print(f"level_gain_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("model", run))
