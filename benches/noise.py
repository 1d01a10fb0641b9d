import csv
import math
import sys

import numpy

import hqspice
from model import blocks, chain, noise

SOURCE_RESISTORS = ("rp", "rn")
BAND_ROWS = 6
TABLE_NAME = "noise.csv"

# Stage names in the figures, for the block runs that stand for them
STAGES = {
    "source": "source",
    "match": "match",
    "splitter_1": "splitter_1",
    "stage_1a": "interstages_15nh",
    "splitter_2a": "splitters_2",
    "stage_1": "interstages_11nh",
    "unit_1": "units",
    "combiner": "combiner",
}


# TRANSISTORS

def chain_deck(settings, fixture, name):
    points, start, stop = blocks.BAND
    contributions = [f"onoise_{resistor}" for resistor in SOURCE_RESISTORS]
    lines = [
        *hqspice.fixture_lines(settings, fixture, name, hqspice.AC_SOURCES),
        "",
        "* LOAD",
        "* The load makes no noise, so that the noise across it is that of the chain and the source.",
        "rlp outp 0 25 noisy=0",
        "rln outn 0 25 noisy=0",
        "",
        "* KLU breaks .noise",
        ".options sparse",
        "",
        ".control",
        "set num_threads=1",
        f"noise v(outp,outn) vp lin {points} {start:g} {stop:g} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {name}.txt onoise_spectrum " + " ".join(contributions),
        ".endc",
        ".end",
    ]
    return hqspice.save_deck(settings, name, lines), ["onoise_spectrum"] + contributions


def chain_noise(settings, fixture, kelvin):
    """Output density into the load (W/Hz) and the noise factor, from .noise of the whole chain."""
    deck, names = chain_deck(settings, fixture, "chain_noise")
    table = hqspice.simulate(settings, deck, "frequency", names)
    noise.check_solver(settings, deck)
    for name in names:
        values = table[name]
        if numpy.iscomplexobj(values) or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
            raise ValueError(f"{deck.stem}: {name} is not a real, finite, positive density")
    total = table["onoise_spectrum"] ** 2 / hqspice.LOAD_OHMS
    source = sum(table[name] ** 2 for name in names[1:]) / hqspice.LOAD_OHMS
    if not numpy.all(source > 0):
        raise ValueError(f"{deck.stem}: the source resistors make no noise at the output")
    return table["frequency"], total, noise_factor(total, source, kelvin)


def noise_factor(total, source, kelvin):
    # The source's own share is scaled from the circuit's temperature to the standard 290 K.
    return 1 + (total - source) / (source * noise.STANDARD_KELVIN / kelvin)


def decibels(factor):
    return 10 * numpy.log10(factor)


def widest(differences):
    """The difference of largest magnitude, with its sign."""
    differences = numpy.asarray(differences, dtype=float)
    if differences.size < 1 or not numpy.all(numpy.isfinite(differences)):
        raise ValueError(f"differences {differences!r} are empty or not finite")
    return float(differences[numpy.argmax(numpy.abs(differences))])


# REPORT

def stage_table(estimate, centre):
    total = estimate.density[centre]
    print("share of the output noise at 2.45 GHz by stage, from the model")
    print(f"  {'stage':16s} {'copies':>6s} {'dBm/Hz':>8s} {'share':>7s}")
    for stage, density in estimate.stages.items():
        print(f"  {STAGES[stage]:16s} {estimate.counts[stage]:6d} {noise.dbm_per_hz(density[centre]):8.2f} "
              f"{100 * density[centre] / total:6.2f}%")


def band_table(frequency, model, transistors, model_factor, transistors_factor):
    print("across the band, output density and noise figure, model and transistors")
    print(f"  {'GHz':>6s} {'model dBm/Hz':>13s} {'transistors':>12s} {'model NF dB':>12s} {'transistors':>12s}")
    for index in numpy.linspace(0, frequency.size - 1, BAND_ROWS).round().astype(int):
        print(f"  {frequency[index] / 1e9:6.3f} {noise.dbm_per_hz(model[index]):13.2f} "
              f"{noise.dbm_per_hz(transistors[index]):12.2f} {decibels(model_factor[index]):12.2f} "
              f"{decibels(transistors_factor[index]):12.2f}")


def write_table(path, frequency, model, transistors, model_factor, transistors_factor):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("frequency_hz", "model_dbm_hz", "transistors_dbm_hz", "model_nf_db", "transistors_nf_db"))
        for index in range(frequency.size):
            writer.writerow((f"{frequency[index]:.6g}", f"{noise.dbm_per_hz(model[index]):.4f}",
                             f"{noise.dbm_per_hz(transistors[index]):.4f}", f"{decibels(model_factor[index]):.4f}",
                             f"{decibels(transistors_factor[index]):.4f}"))
    return path


# MAIN

def run():
    settings = hqspice.read_environment()
    fixture, _ = hqspice.read_fixture()
    kelvin = noise.kelvin(settings)
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and {settings['vdd']:g} V")

    poly = noise.poly_noise_ratio(settings)
    print(f"poly resistor: .noise gives {poly:.4f} of 4kTR")
    if abs(poly - 1) > noise.POLY_TOLERANCE:
        raise ValueError(f"a poly resistor makes {poly:.3f} of its thermal noise in .noise")

    estimate = noise.estimate(settings)
    unnamed = sorted(set(estimate.stages) - set(STAGES))
    if unnamed:
        raise ValueError(f"no figure name for the stages {', '.join(unnamed)}")
    for name, error in estimate.loss_errors.items():
        print(f"{name}: its .noise is within {error:.2e} kT of the noise of its loss")
    print(f"the model's gain from its noise connection is within {estimate.gain_error_db:.2e} dB of its cascade")

    frequency, transistors, transistors_factor = chain_noise(settings, fixture, kelvin)
    if numpy.max(numpy.abs(frequency - estimate.frequency)) > 1.0:
        raise ValueError("the chain's .noise and the block runs differ in frequency")
    centre = chain.centre_index(frequency)
    model = estimate.density
    model_factor = estimate.noise_factor

    stage_table(estimate, centre)
    band_table(frequency, model, transistors, model_factor, transistors_factor)
    path = write_table(settings["work"] / TABLE_NAME, frequency, model, transistors, model_factor, transistors_factor)
    print(f"noise: band written to {path}")
    print(f"output noise across the 50 ohm load at 2.45 GHz: model {noise.nanovolts(model[centre]):.4f} nV/sqrt(Hz), "
          f"transistors {noise.nanovolts(transistors[centre]):.4f} nV/sqrt(Hz)")

    difference = noise.dbm_per_hz(model) - noise.dbm_per_hz(transistors)
    figures = {
        "model_noise_dbm_hz": noise.dbm_per_hz(model[centre]),
        "transistors_noise_dbm_hz": noise.dbm_per_hz(transistors[centre]),
        "noise_difference_db": difference[centre],
        "model_nf_db": decibels(model_factor[centre]),
        "transistors_nf_db": decibels(transistors_factor[centre]),
        "model_noise_band_dbm_hz": numpy.max(noise.dbm_per_hz(model)),
        "transistors_noise_band_dbm_hz": numpy.max(noise.dbm_per_hz(transistors)),
        "noise_difference_band_db": widest(difference),
        "model_nf_band_db": numpy.max(decibels(model_factor)),
        "transistors_nf_band_db": numpy.max(decibels(transistors_factor)),
    }
    for stage, density in estimate.stages.items():
        figures[f"model_{STAGES[stage]}_dbm_hz"] = noise.dbm_per_hz(density[centre])
    for figure, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{figure} is not finite ({value!r})")
    print("model_ figures are the model's estimate from .noise of each block, cascaded; transistors_ figures are "
          ".noise of the whole chain; differences are the model's less the transistors'; band figures are the "
          "highest (or the largest difference) from 2.2 to 2.7 GHz; model_STAGE figures are each stage's share of the "
          "model's output density at 2.45 GHz")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("noise", run))
