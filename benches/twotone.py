import csv
import math
import os
import sys

import numpy

import hqspice
from hqmeasure import fourier
from model import chain, envelope, fits

DEFAULT_OFFSET_MHZ = 24.5


# TONES
# Each tone sits one offset from 2.45 GHz, so every product sits on a multiple of the offset and
# the carrier is the CARRIER-th. A window of CARRIER carrier cycles holds whole cycles of them all.

def tone_offset():
    text = os.environ.get("HQ_TONE_OFFSET_MHZ", "").strip()
    if not text:
        return DEFAULT_OFFSET_MHZ * 1e6
    try:
        offset = float(text) * 1e6
    except ValueError:
        raise hqspice.BenchError(f"HQ_TONE_OFFSET_MHZ is {text!r}, not a number of MHz") from None
    carrier_multiple(offset)
    return offset


def carrier_multiple(offset):
    if not math.isfinite(offset) or not offset > 0:
        raise hqspice.BenchError(f"a tone offset of {offset!r} Hz is not a positive frequency")
    multiple = round(hqspice.FREQUENCY / offset)
    if multiple < 10 or abs(multiple * offset - hqspice.FREQUENCY) > 1.0:
        raise hqspice.BenchError(f"2.45 GHz is not a whole multiple of 10 or more of a {offset / 1e6:g} MHz offset")
    return multiple


OFFSET = tone_offset()
CARRIER = carrier_multiple(OFFSET)
MULTIPLES = {
    "im3_lower_dbm": CARRIER - 3,
    "pout_lower_dbm": CARRIER - 1,
    "pout_upper_dbm": CARRIER + 1,
    "im3_upper_dbm": CARRIER + 3,
}
WINDOW = CARRIER

# The AC-coupled gate bias moves when the tones start and settles with 11 to 16 ns, less than half of
# the shortest window, so we run two windows and measure the second alone.
WINDOWS = 2

DEFAULT_TONE_DBM = -10.0
SAVED = ["v(outp)", "v(outn)"]

# The model's sweep of tone levels, and the odd products of the transistors' spectrum that the
# table keeps for the plot
MODEL_TONES_DBM = numpy.arange(-30.0, -3.0, 2.0)
SPECTRUM_MULTIPLES = range(CARRIER - 9, CARRIER + 10, 2)
TABLE_NAME = "twotone.csv"


# LEVEL

def tone_level():
    text = os.environ.get("HQ_TONE_DBM", "").strip()
    if not text:
        return DEFAULT_TONE_DBM
    try:
        level = float(text)
    except ValueError:
        raise hqspice.BenchError(f"HQ_TONE_DBM is {text!r}, not a number of dBm") from None
    if not math.isfinite(level):
        raise hqspice.BenchError(f"HQ_TONE_DBM is {text!r}, not a finite level")
    return level


# MEASUREMENT

def spectrum(table, start):
    """Output power in dBm of each tone and IM3 product over one window from start."""
    missing = [column for column in ["time"] + SAVED if column not in table]
    if missing:
        raise hqspice.BenchError(f"trace lacks {', '.join(missing)}")
    difference = table["v(outp)"] - table["v(outn)"]
    powers = {}
    for name, multiple in MULTIPLES.items():
        peak = fourier.fundamental(table["time"], difference, multiple * OFFSET, start, multiple)
        powers[name] = float(fourier.power_dbm(peak, hqspice.LOAD_OHMS))
    return powers


def last_window(table, name):
    return hqspice.window_start(table, name, WINDOWS * WINDOW, WINDOW)


def figures(tone_dbm, powers):
    weaker = min(powers["pout_lower_dbm"], powers["pout_upper_dbm"])
    worse = max(powers["im3_lower_dbm"], powers["im3_upper_dbm"])
    result = {"tone_dbm": tone_dbm, **powers, "im3_dbc": worse - weaker}
    for figure, value in result.items():
        if not math.isfinite(value):
            raise hqspice.BenchError(f"{figure} is not finite ({value!r})")
    return result


# RUN

def transient(settings, fixture, name, tone_dbm):
    amplitude = hqspice.source_amplitude(tone_dbm)
    lower = MULTIPLES["pout_lower_dbm"] * OFFSET
    upper = MULTIPLES["pout_upper_dbm"] * OFFSET
    sources = [
        f".param amplitude={amplitude:.9g}",
        f"vp_lower sp tone_p dc 0 sin(0 {{amplitude}} {lower:.9g})",
        f"vp_upper tone_p 0 dc 0 sin(0 {{amplitude}} {upper:.9g})",
        f"vn_lower sn tone_n dc 0 sin(0 {{-amplitude}} {lower:.9g})",
        f"vn_upper tone_n 0 dc 0 sin(0 {{-amplitude}} {upper:.9g})",
    ]
    analysis = hqspice.tran_analysis(WINDOWS * WINDOW)
    deck = hqspice.write_deck(settings, fixture, name, sources, analysis, SAVED)
    return hqspice.simulate(settings, deck, "time", SAVED)


def run():
    settings = hqspice.read_environment()
    tone_dbm = tone_level()
    fixture, _ = hqspice.read_fixture()
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and {settings['vdd']:g} V, "
          f"two tones of {tone_dbm:g} dBm available each at {MULTIPLES['pout_lower_dbm'] * OFFSET / 1e9:.4f} "
          f"and {MULTIPLES['pout_upper_dbm'] * OFFSET / 1e9:.4f} GHz")

    name = "twotone"
    table = transient(settings, fixture, name, tone_dbm)
    start = last_window(table, name)
    powers = spectrum(table, start)

    first = spectrum(table, start - WINDOW * hqspice.PERIOD)
    for tone in ("pout_lower_dbm", "pout_upper_dbm"):
        print(f"{name}: {tone} moves {powers[tone] - first[tone]:+.3f} dB from the window before")

    transistors = figures(tone_dbm, powers)
    for figure, value in transistors.items():
        print(f"transistors_{figure} = {value:.4f}")
    lines = products(table, start)

    # MODEL
    built = chain.build(settings)
    fitted = fits.fit_laws(fits.sweep(settings, jobs=fits.parallel_runs()))
    for stage in fits.STAGES:
        print(fitted[stage].describe(stage))
    cascade = fits.cascade(built.stage_transfers(), fitted)
    model = envelope.two_tone(cascade, tone_dbm)
    model_figures = {"pout_lower_dbm": model.pout_lower_dbm, "pout_upper_dbm": model.pout_upper_dbm,
                     "im3_lower_dbm": model.im3_lower_dbm, "im3_upper_dbm": model.im3_upper_dbm,
                     "im3_dbc": model.im3_dbc}
    for figure, value in model_figures.items():
        print(f"model_{figure} = {value:.4f}")
    print(f"model_im3_difference_db = {model.im3_dbc - transistors['im3_dbc']:.4f}")

    sweep = [envelope.two_tone(cascade, level) for level in MODEL_TONES_DBM]
    print("model, two tones: tone dBm available, output tone dBm, IM3 dBm, IM3 dBc")
    for level, result in zip(MODEL_TONES_DBM, sweep):
        print(f"  {level:7.2f}  {result.pout_lower_dbm:8.3f}  {result.im3_lower_dbm:8.3f}  {result.im3_dbc:8.3f}")
    path = write_table(settings["work"] / TABLE_NAME, sweep, lines)
    print(f"twotone: written to {path}")
    return 0


def products(table, start):
    """Output dBm at each odd multiple of the spacing around the carrier, transistors."""
    difference = table["v(outp)"] - table["v(outn)"]
    result = {}
    for multiple in SPECTRUM_MULTIPLES:
        peak = fourier.fundamental(table["time"], difference, multiple * OFFSET, start, multiple)
        result[multiple] = float(fourier.power_dbm(peak, hqspice.LOAD_OHMS))
    return result


def write_table(path, sweep, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("kind", "tone_dbm_or_offset_mhz", "pout_dbm", "im3_dbm", "im3_dbc"))
        for level, result in zip(MODEL_TONES_DBM, sweep):
            writer.writerow(("model", f"{level:.2f}", f"{result.pout_lower_dbm:.4f}", f"{result.im3_lower_dbm:.4f}",
                             f"{result.im3_dbc:.4f}"))
        for multiple, dbm in lines.items():
            offset = (multiple * OFFSET - hqspice.FREQUENCY) / 1e6
            writer.writerow(("transistors", f"{offset:.2f}", f"{dbm:.4f}", "", ""))
    return path


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("twotone", run))
