import csv
import pathlib
import re
import sys
import tomllib

import matplotlib
import numpy

from hqmeasure import mixedmode

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = pathlib.Path(__file__).resolve().parents[2]

BUILD = ROOT / "build"
SMALL_SIGNAL = BUILD / "plots/spec"
CURVES = {
    "tt, 1.8 V": BUILD / "curve_tt/spec/curve/tt/curve.csv",
    "ff_hot_high, 1.89 V": BUILD / "curve_ff_hot_high/spec/curve/ff_hot_high_vdd_1.89/curve.csv",
}
TWO_TONES = {-16.0: BUILD / "twotone_m16dbm/spec/twotone/tt/twotone.csv",
             -10.0: BUILD / "twotone_m10dbm/spec/twotone/tt/twotone.csv"}
NARROW_TWO_TONE = (-16.0, BUILD / "twotone_m16dbm_narrow/spec/twotone/tt/twotone.csv")
NOISE = BUILD / "noise/spec/noise"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LADDER_RECORDS = (ROOT / "doc/records/ladder.md", ROOT / "doc/records/ladder_supply_ends.md")
LADDER_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low"]
LADDER_LEVELS = [0, 1, 2, 3]
LADDER_RUN = re.compile(r"^ladder (\S+?)(?: vdd=(\S+))?: (.+)$")
RAMP = BUILD / "ramp/spec/ramp/tt"
RAMP_ENABLES = ["bias_en", "unit_1_low", "unit_en_0", "unit_en_1", "unit_en_2", "unit_en_3", "branch_b_en"]
STATIC = re.compile(r"^pout_level(\d)_dbm = (\S+)$", re.MULTILINE)
CONFIGURATIONS = [ROOT / "signoff/corners.limits.toml", ROOT / "signoff/horizon_quad_crossings.toml"]
HERE = pathlib.Path(__file__).resolve().parent


# INPUTS

def required(path, how):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run {how} first")
    return path


def table(path, how):
    with open(required(path, how), newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def column(rows, name, kind=None):
    chosen = [row for row in rows if kind is None or row["kind"] == kind]
    try:
        return numpy.array([float(row[name]) for row in chosen])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"column {name} is missing or garbled: {error}") from None


def decibels(values):
    return 20 * numpy.log10(numpy.abs(values))


def networks(corner):
    path = required(SMALL_SIGNAL / "sparams" / corner / "wide.txt", "make plots")
    return mixedmode.mixed_mode(mixedmode.read_four_port(path))


def finish(figure, axis, name):
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / name)
    pyplot.close(figure)


# SMALL SIGNAL

def gain_plot():
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        dd, _ = networks(corner)
        line, = axis.plot(dd.f / 1e9, decibels(dd.s[:, 1, 0]), label=f"Sdd21 {corner}, transistors")
        rows = table(SMALL_SIGNAL / "model" / corner / "model_band.csv", "make plots")
        axis.plot(column(rows, "frequency_hz") / 1e9, column(rows, "model_s21_db"), ":", color=line.get_color(),
                  linewidth=2.5, label=f"S21 {corner}, model")
    dd, _ = networks("tt")
    axis.plot(dd.f / 1e9, decibels(dd.s[:, 0, 0]), "k--", label="Sdd11 tt, transistors")
    axis.axvspan(2.2, 2.7, color="0.9")
    axis.set_xlim(0.5, 6)
    axis.set_ylim(-30, 28)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("Gain and input match, sparams and model benches, extracted unit", fontsize=9)
    finish(figure, axis, "gain.png")


def stability_plot():
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    dd, cc = networks("tt")
    for name, network in (("dm", dd), ("cm", cc)):
        axis.semilogx(network.f / 1e9, numpy.clip(mixedmode.rollett_k(network), 0.1, 1e3), label=f"k {name}")
        axis.semilogx(network.f / 1e9, mixedmode.mu(network), label=f"mu {name}")
    axis.axhline(1.0, color="k", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_title("Stability at tt, sparams bench, extracted unit (k clipped to 0.1 to 1000)", fontsize=9)
    finish(figure, axis, "stability.png")


# LARGE SIGNAL

def compression_plot():
    figure, (gain_axis, efficiency_axis) = pyplot.subplots(1, 2, figsize=(9, 4), dpi=100)
    for label, path in CURVES.items():
        rows = table(path, "make curve")
        pin = column(rows, "pin_dbm")
        line, = gain_axis.plot(pin, column(rows, "transistors_gain_db"), "o-", markersize=3,
                               label=f"transistors, {label}")
        gain_axis.plot(pin, column(rows, "model_gain_db"), "--", color=line.get_color(), label=f"model, {label}")
        efficiency_axis.plot(column(rows, "transistors_pout_dbm"), column(rows, "transistors_pae_pct"), "o-",
                             markersize=3, color=line.get_color(), label=f"transistors, {label}")
    gain_axis.set_xlabel("available input (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title("Gain against drive, drive sweep and model", fontsize=9)
    efficiency_axis.axvline(10.0, color="k", linewidth=0.8)
    efficiency_axis.set_xlabel("output (dBm)")
    efficiency_axis.set_ylabel("PAE (%)")
    efficiency_axis.set_title("Power-added efficiency, drive sweep", fontsize=9)
    efficiency_axis.grid(True, alpha=0.4)
    efficiency_axis.legend(fontsize=7)
    finish(figure, gain_axis, "compression.png")


def phase_plot():
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for label, path in CURVES.items():
        rows = table(path, "make curve")
        line, = axis.plot(column(rows, "transistors_pout_dbm"), column(rows, "transistors_phase_deg"), "o-",
                          markersize=3, label=f"transistors, {label}")
        axis.plot(column(rows, "model_pout_dbm"), column(rows, "model_phase_deg"), "--", color=line.get_color(),
                  label=f"model, {label}")
    axis.set_xlabel("output (dBm)")
    axis.set_ylabel("output phase against -25 dBm in (degrees)")
    axis.set_title("AM-PM, drive sweep and model", fontsize=9)
    finish(figure, axis, "ampm.png")


def transistor_im3_dbc(rows):
    offset = column(rows, "tone_dbm_or_offset_mhz", "transistors")
    power = column(rows, "pout_dbm", "transistors")
    step = numpy.min(numpy.abs(offset))

    def at(multiple):
        index = numpy.flatnonzero(numpy.isclose(offset, multiple * step, rtol=1e-3))
        if index.size != 1:
            raise SystemExit(f"no single product at {multiple * step:g} MHz")
        return power[index[0]]

    return max(at(-3), at(3)) - min(at(-1), at(1))


def two_tone_plot():
    figure, (spectrum_axis, level_axis) = pyplot.subplots(1, 2, figsize=(9, 4), dpi=100)
    for index, (tone_dbm, path) in enumerate(TWO_TONES.items()):
        rows = table(path, "make twotone")
        offset = column(rows, "tone_dbm_or_offset_mhz", "transistors")
        colour = f"C{index}"
        spectrum_axis.vlines(offset + 3.0 * index - 1.5, -120, column(rows, "pout_dbm", "transistors"), linewidth=3,
                             color=colour, label=f"{tone_dbm:g} dBm a tone")
        level_axis.plot([tone_dbm], [transistor_im3_dbc(rows)], "o", color=colour,
                        label=f"transistors, {tone_dbm:g} dBm a tone, 49 MHz apart")
    tone_dbm, path = NARROW_TWO_TONE
    level_axis.plot([tone_dbm], [transistor_im3_dbc(table(path, "make twotone"))], "s", color="C2",
                    label=f"transistors, {tone_dbm:g} dBm a tone, 4.9 MHz apart")
    level_axis.plot(column(rows, "tone_dbm_or_offset_mhz", "model"), column(rows, "im3_dbc", "model"), "k",
                    label="model")
    spectrum_axis.set_ylim(bottom=-80)
    spectrum_axis.set_xlabel("offset from 2.45 GHz (MHz)")
    spectrum_axis.set_ylabel("output (dBm)")
    spectrum_axis.set_title("Two-tone output spectra at tt, tones 49 MHz apart, transistors", fontsize=9)
    spectrum_axis.grid(True, alpha=0.4)
    spectrum_axis.legend(fontsize=7)
    level_axis.set_xlabel("available power of each tone (dBm)")
    level_axis.set_ylabel("worse IM3 against the weaker tone (dBc)")
    level_axis.set_title("IM3 against tone level at tt", fontsize=9)
    finish(figure, level_axis, "twotone.png")


# NOISE

def noise_plot():
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        rows = table(NOISE / corner / "noise.csv", "make noise")
        frequency = column(rows, "frequency_hz") / 1e9
        line, = axis.plot(frequency, column(rows, "transistors_dbm_hz"), label=f"{corner}, transistors .noise")
        axis.plot(frequency, column(rows, "model_dbm_hz"), ":", linewidth=2.5, color=line.get_color(),
                  label=f"{corner}, model estimate")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output noise across 50 ohm (dBm/Hz)")
    axis.set_title("Output noise estimate, noise bench", fontsize=9)
    finish(figure, axis, "noise.png")


# POWER LADDER

def corner_supplies():
    supplies = {}
    for path in CONFIGURATIONS:
        with open(required(path, "a checkout of signoff/"), "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                supplies[corner["name"]] = corner["vdd"]
    return supplies


def ladder_runs():
    # Each record's log holds one line a run, its figures as name=value, and a name printed more
    # than once as the range least..greatest. A point that both records hold is the same run.
    supplies = corner_supplies()
    runs = {}
    for record in LADDER_RECORDS:
        for line in required(record, "make ladder").read_text().splitlines():
            match = LADDER_RUN.match(line)
            if not match:
                continue
            corner, vdd, figures = match.groups()
            if corner not in LADDER_CORNERS:
                raise SystemExit(f"{record}: run at {corner}, which is not a corner of the ladder's rows")
            values = dict(entry.split("=", 1) for entry in figures.split(", ") if "=" in entry)
            try:
                supply = float(vdd) if vdd else supplies[corner]
                pout = [float(values[f"pout_level{level}_dbm"]) for level in LADDER_LEVELS]
                pdc = [float(values[f"pdc_level{level}_mw"]) for level in LADDER_LEVELS]
            except (KeyError, ValueError) as error:
                raise SystemExit(f"{record}: run {corner} vdd={vdd} is missing or garbles {error}") from None
            runs[(corner, supply)] = (pout, pdc)
        missing = [corner for corner in LADDER_CORNERS if not any(run[0] == corner for run in runs)]
        if missing:
            raise SystemExit(f"{record} holds no run at {', '.join(missing)}: run make ladder")
    return runs


def ladder_plot():
    runs = ladder_runs()
    figure, (output_axis, power_axis) = pyplot.subplots(1, 2, figsize=(9, 4), dpi=100)
    styles = {1.71: "--", 1.89: "-"}
    for (corner, supply), (pout, pdc) in sorted(runs.items(), key=lambda run: (LADDER_CORNERS.index(run[0][0]),
                                                                                 run[0][1])):
        colour = f"C{LADDER_CORNERS.index(corner)}"
        style = styles.get(supply, ":")
        label = f"{corner}, {supply:g} V"
        output_axis.plot(LADDER_LEVELS, pout, style, marker="o", markersize=3, color=colour, label=label)
        power_axis.plot(LADDER_LEVELS, pdc, style, marker="o", markersize=3, color=colour, label=label)
    output_axis.set_xlabel("level")
    output_axis.set_ylabel("output (dBm)")
    output_axis.set_title("Output at the drive for 10 dBm at level 3, ladder bench", fontsize=9)
    output_axis.set_xticks(LADDER_LEVELS)
    output_axis.grid(True, alpha=0.4)
    output_axis.legend(fontsize=6)
    power_axis.set_xlabel("level")
    power_axis.set_ylabel("DC power (mW)")
    power_axis.set_title("DC power at that drive, extracted unit", fontsize=9)
    power_axis.set_xticks(LADDER_LEVELS)
    finish(figure, power_axis, "ladder.png")


def ramp_plot():
    from hqmeasure import fourier, steps, waveform

    output = waveform.read_wrdata(required(RAMP / "ramp.txt", "make ramp-plot"))
    enables = waveform.read_wrdata(required(RAMP / "ramp_grid.txt", "make ramp-plot"))
    log = required(RAMP / "command.log", "make ramp-plot").read_text()
    static = {int(level): float(value) for level, value in STATIC.findall(log)}
    if sorted(static) != LADDER_LEVELS:
        raise SystemExit(f"{RAMP / 'command.log'} gives no static output for every level")

    time = output["time"]
    starts, peaks = steps.envelope(time, output["v(outp)"] - output["v(outn)"], 2.45e9, 0.0, float(time[-1]))
    levels = numpy.maximum(fourier.power_dbm(numpy.maximum(peaks, 1e-12), 50.0), -60.0)

    figure, (output_axis, enable_axis) = pyplot.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True,
                                                         gridspec_kw={"height_ratios": [3, 2]})
    output_axis.plot(1e9 * starts, levels, color="C0", linewidth=1)
    for level, value in static.items():
        output_axis.axhline(value, color="grey", linestyle=":", linewidth=0.8)
        output_axis.text(0.0, value + 0.6, f"level {level}", fontsize=7)
    output_axis.set_ylabel("output envelope (dBm)")
    output_axis.set_ylim(-45, 14)
    output_axis.set_title("Ramp bench at tt, 1.8 V: the controller in Icarus drives the ladder, extracted unit",
                          fontsize=9)
    output_axis.grid(True, alpha=0.4)
    for index, name in enumerate(RAMP_ENABLES):
        trace = enables[f"v(logic_{name})"]
        enable_axis.plot(1e9 * enables["time"], 1.5 * index + 0.8 * trace, color=f"C{index}", linewidth=1)
    enable_axis.set_yticks([1.5 * index + 0.4 for index in range(len(RAMP_ENABLES))], RAMP_ENABLES, fontsize=7)
    enable_axis.set_xlabel("time (ns)")
    enable_axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(HERE / "ramp.png")
    pyplot.close(figure)


PLOTS = {
    "gain": gain_plot,
    "stability": stability_plot,
    "compression": compression_plot,
    "phase": phase_plot,
    "twotone": two_tone_plot,
    "noise": noise_plot,
    "ladder": ladder_plot,
    "ramp": ramp_plot,
}


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        raise SystemExit(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    for name in chosen:
        PLOTS[name]()
