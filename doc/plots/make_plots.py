import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from hqmeasure import mixedmode  # noqa: E402

RUNS = ROOT / "build/signoff/horizon_quad/spec/sparams"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HERE = pathlib.Path(__file__).resolve().parent


def decibels(values):
    return 20 * numpy.log10(numpy.abs(values))


def networks(corner):
    folder = RUNS / corner
    if not (folder / "wide.txt").is_file():
        raise SystemExit(f"{folder}/wide.txt is missing: run signoff first")
    return mixedmode.mixed_mode(mixedmode.read_four_port(folder / "wide.txt"))


def gain_plot():
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        dd, _ = networks(corner)
        axis.plot(dd.f / 1e9, decibels(dd.s[:, 1, 0]), label=f"Sdd21 {corner}")
    dd, _ = networks("tt")
    axis.plot(dd.f / 1e9, decibels(dd.s[:, 0, 0]), "k--", label="Sdd11 tt")
    axis.axvspan(2.2, 2.7, color="0.9")
    axis.set_xlim(0.5, 6)
    axis.set_ylim(-30, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("Small-signal gain, extracted unit, sparams bench")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "gain.png")


def stability_plot():
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    dd, cc = networks("tt")
    for name, network in (("dm", dd), ("cm", cc)):
        axis.semilogx(network.f / 1e9, numpy.clip(mixedmode.rollett_k(network), 0.1, 1e3), label=f"k {name}")
        axis.semilogx(network.f / 1e9, mixedmode.mu(network), label=f"mu {name}")
    axis.axhline(1.0, color="k", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_title("Stability at tt, extracted unit, sparams bench (k clipped to 0.1 to 1000)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "stability.png")


if __name__ == "__main__":
    gain_plot()
    stability_plot()
