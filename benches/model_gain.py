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


# MAIN

def run():
    settings = hqspice.read_environment()
    fixture, _ = hqspice.read_fixture()
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and {settings['vdd']:g} V")

    model = chain.build(settings)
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
    return 0


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("model", run))
