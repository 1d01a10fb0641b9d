import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CSV_PATH = ROOT / "design" / "gmid.csv"
SUMMARY_PATH = ROOT / "design" / "gmid_summary.md"
PLOT_PATH = ROOT / "doc" / "plots" / "gmid.png"

CORNERS = [
    ("tt_27", "tt", 27.0),
    ("ss_85", "ss", 85.0),
    ("ss_m40", "ss", -40.0),
    ("ff_m40", "ff", -40.0),
]
DEVICES = ["nfet", "pfet"]
LENGTHS_UM = [0.15, 0.5, 1.0]
VDS_V = [0.6, 0.9]
WIDTH_UM = 5.0
DIFFUSION_UM = 0.29
VGS_STOP = 1.8
VGS_STEP = 0.01
POINTS = int(round(VGS_STOP / VGS_STEP)) + 1

# Overlap and junction terms are separate instance parameters in BSIM4, so
# Cgg and Cdd are summed from them to match the small-signal terminal values.
PARAMETERS = ["gm", "gds", "id", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd"]

SUMMARY_GMID = [6, 8, 10, 12, 15, 18]
SUMMARY_CORNER = "tt_27"
SUMMARY_VDS = 0.9
SPREAD_GMID = [8, 12]
SPREAD_LENGTH = 0.15
TIMEOUT_S = 600


# INSTANCES

def instances():
    result = []
    for device in DEVICES:
        for length in LENGTHS_UM:
            for vds in VDS_V:
                name = f"x{device[0]}{int(round(length * 100)):03d}v{int(round(vds * 10)):02d}"
                result.append({"name": name, "device": device, "length": length, "vds": vds})
    return result


def parameter_path(instance, parameter):
    model = f"sky130_fd_pr__{instance['device']}_01v8"
    return f"@m.{instance['name']}.m{model}[{parameter}]"


# DECK

def deck(section, temperature, data_path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"missing model library {library}")

    # The kit sets scale=1e-6, so geometry is given as bare numbers in um.
    w = WIDTH_UM
    diffusion_area = w * DIFFUSION_UM
    diffusion_perimeter = 2 * (w + DIFFUSION_UM)
    lines = [
        "gm/ID characterisation",
        f".lib {library} {section}",
        f".temp {temperature}",
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
    ]
    for instance in instances():
        sign = 1 if instance["device"] == "nfet" else -1
        gate = "gn" if sign > 0 else "gp"
        drain = f"d_{instance['name']}"
        lines.append(
            f"{instance['name']} {drain} {gate} 0 0 sky130_fd_pr__{instance['device']}_01v8 "
            f"w={w} l={instance['length']} nf=1 "
            f"ad={diffusion_area:.4f} as={diffusion_area:.4f} "
            f"pd={diffusion_perimeter:.4f} ps={diffusion_perimeter:.4f}"
        )
        lines.append(f"v_{instance['name']} {drain} 0 {sign * instance['vds']}")

    vectors = [parameter_path(i, p) for i in instances() for p in PARAMETERS]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vgn 0 {VGS_STOP} {VGS_STEP}",
        f"wrdata {data_path} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    jobs = []
    for corner, section, temperature in CORNERS:
        deck_path = folder / f"{corner}.sp"
        data_path = folder / f"{corner}.dat"
        log_path = folder / f"{corner}.log"
        deck_path.write_text(deck(section, temperature, data_path))
        log = open(log_path, "w")
        process = subprocess.Popen(
            ["ngspice", "-b", str(deck_path)],
            stdout=log, stderr=subprocess.STDOUT, cwd=folder, env=environment,
        )
        jobs.append((corner, process, log, log_path, data_path))

    tables = {}
    failures = []
    for corner, process, log, log_path, data_path in jobs:
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "timeout"
        log.close()
        text = log_path.read_text(errors="replace")
        if code != 0 or "error" in text.lower() or not data_path.is_file():
            failures.append(f"{corner}: ngspice exit {code}\n{text[-2000:]}")
            continue
        tables[corner] = read_table(corner, data_path)
    if failures:
        sys.exit("\n".join(failures))
    return tables


def read_table(corner, data_path):
    rows = data_path.read_text().splitlines()
    header = rows[0].split()
    expected = 1 + len(instances()) * len(PARAMETERS)
    if len(header) != expected:
        sys.exit(f"{corner}: {len(header)} columns in {data_path.name}, expected {expected}")
    data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    if data.shape != (POINTS, expected):
        sys.exit(f"{corner}: data shape {data.shape}, expected {(POINTS, expected)}")
    if not np.all(np.isfinite(data)):
        sys.exit(f"{corner}: non-finite values in {data_path.name}")
    return data


# FIGURES OF MERIT

def figures(tables):
    records = []
    for corner, section, temperature in CORNERS:
        data = tables[corner]
        vgs = data[:, 0]
        for index, instance in enumerate(instances()):
            start = 1 + index * len(PARAMETERS)
            value = {p: data[:, start + k] for k, p in enumerate(PARAMETERS)}
            current = np.abs(value["id"])
            gm = np.abs(value["gm"])
            gds = np.abs(value["gds"])
            cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
            cdd = value["cdd"] + value["cgdo"] + value["capbd"]
            if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
                sys.exit(f"{corner} {instance['name']}: zero current, gds or Cgg in the sweep")
            for k in range(POINTS):
                records.append({
                    "corner": corner,
                    "section": section,
                    "temp_c": temperature,
                    "device": instance["device"],
                    "l_um": instance["length"],
                    "w_um": WIDTH_UM,
                    "vds_v": instance["vds"],
                    "vgs_v": round(abs(vgs[k]), 4),
                    "gm_id_per_v": gm[k] / current[k],
                    "id_ua_per_um": current[k] * 1e6 / WIDTH_UM,
                    "gm_gds": gm[k] / gds[k],
                    "ft_ghz": gm[k] / (2 * math.pi * cgg[k]) * 1e-9,
                    "cgg_ff_per_um": cgg[k] * 1e15 / WIDTH_UM,
                    "cdd_ff_per_um": cdd[k] * 1e15 / WIDTH_UM,
                    "vth_v": abs(value["vth"][k]),
                    "vdsat_v": abs(value["vdsat"][k]),
                })
    return records


def select(records, corner, device, length, vds):
    rows = [r for r in records
            if r["corner"] == corner and r["device"] == device
            and r["l_um"] == length and r["vds_v"] == vds]
    rows.sort(key=lambda r: r["vgs_v"])
    return rows


def at_gmid(rows, target, field):
    # Interpolate on the strong-inversion branch only, from the last gm/ID
    # maximum up to VGS = 1.8 V. The short pfet has a second gm/ID hump in
    # weak inversion, so a target can also be met at a lower, leakage-limited
    # VGS that is of no use for sizing.
    gmid = np.array([r["gm_id_per_v"] for r in rows])
    start = len(gmid) - 1
    while start > 0 and gmid[start - 1] > gmid[start]:
        start -= 1
    branch = rows[start:]
    x = np.array([r["gm_id_per_v"] for r in branch])[::-1]
    y = np.array([r[field] for r in branch])[::-1]
    if not (x[0] <= target <= x[-1]):
        return None
    if field == "id_ua_per_um":
        return float(np.exp(np.interp(target, x, np.log(y))))
    return float(np.interp(target, x, y))


def branch_peak(rows):
    gmid = [r["gm_id_per_v"] for r in rows]
    start = len(gmid) - 1
    while start > 0 and gmid[start - 1] > gmid[start]:
        start -= 1
    return rows[start]


# OUTPUT

COLUMNS = ["corner", "section", "temp_c", "device", "l_um", "w_um", "vds_v", "vgs_v",
           "gm_id_per_v", "id_ua_per_um", "gm_gds", "ft_ghz", "cgg_ff_per_um",
           "cdd_ff_per_um", "vth_v", "vdsat_v"]


def write_csv(records):
    with open(CSV_PATH, "w", newline="") as handle:
        handle.write("# generated by design/gmid.py; remake with: python3 design/gmid.py "
                     "(voltages are magnitudes, body on source)\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for record in records:
            row = dict(record)
            for key in COLUMNS[8:]:
                row[key] = f"{record[key]:.5g}"
            writer.writerow(row)


def write_summary(records):
    lines = [
        "# gm/ID sizing summary",
        "",
        "This file is generated by design/gmid.py. Remake it with `python3 design/gmid.py` "
        "from the repository root.",
        "",
        f"We characterise sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at W = {WIDTH_UM:g} um, "
        "one finger, body on source, with the terminal VGS swept from 0 to 1.8 V in 10 mV steps. "
        "The full tables for all corners and both VDS values are in design/gmid.csv. "
        "For the pfet all voltages are magnitudes. "
        "Corners are named by model section and temperature, so ss_m40 is ss at -40 C.",
        "",
        "- Cgg is the intrinsic gate capacitance plus the gate overlap capacitances.",
        "- Cdd is the intrinsic drain capacitance plus the gate-drain overlap and the drain junction.",
        "- fT is gm / (2 pi Cgg).",
        "- Each value is read on the strong-inversion side of the last gm/ID maximum.",
        "",
        f"## Typical corner, 27 C, |VDS| = {SUMMARY_VDS} V",
        "",
        "| Device | L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | Cgg/W (fF/um) | gm/gds | VGS (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    unreached = {}
    for device in DEVICES:
        for length in LENGTHS_UM:
            rows = select(records, SUMMARY_CORNER, device, length, SUMMARY_VDS)
            peak = branch_peak(rows)
            for target in SUMMARY_GMID:
                values = [at_gmid(rows, target, f) for f in
                          ("id_ua_per_um", "ft_ghz", "cgg_ff_per_um", "gm_gds", "vgs_v")]
                if any(v is None for v in values):
                    if target <= peak["gm_id_per_v"]:
                        sys.exit(f"gm/ID {target} not found for {device} L={length}")
                    unreached[(device, length)] = peak
                    lines.append(f"| {device} | {length:g} | {target} | not reached | | | | |")
                    continue
                idw, ft, cgg, gain, vgs = values
                lines.append(f"| {device} | {length:g} | {target} | {idw:.3g} | {ft:.3g} | "
                             f"{cgg:.3g} | {gain:.3g} | {vgs:.3f} |")

    lines.append("")
    for (device, length), peak in unreached.items():
        lines.append(
            f"The {device} at L = {length:g} um has a second gm/ID hump in weak inversion. "
            f"Above it gm/ID peaks at {peak['gm_id_per_v']:.1f} 1/V "
            f"(VGS = {peak['vgs_v']:.2f} V), so higher targets are not reached in useful inversion."
        )
        lines.append("")

    spread = {}
    for device in DEVICES:
        for length in LENGTHS_UM:
            for target in SPREAD_GMID:
                values = {}
                for corner, _, _ in CORNERS:
                    value = at_gmid(select(records, corner, device, length, SUMMARY_VDS),
                                    target, "id_ua_per_um")
                    if value is None:
                        sys.exit(f"gm/ID {target} not reached at {corner} {device} L={length}")
                    values[corner] = value
                spread[(device, length, target)] = values
    ratios = [max(v.values()) / min(v.values()) for v in spread.values()]
    lows = sorted({min(v, key=v.get) for v in spread.values()})
    highs = sorted({max(v, key=v.get) for v in spread.values()})
    reference = [spread[("nfet", SPREAD_LENGTH, t)] for t in SPREAD_GMID]
    reference_text = " and ".join(
        f"{min(v.values()):.1f} to {max(v.values()):.1f} uA/um at {t} 1/V"
        for t, v in zip(SPREAD_GMID, reference))
    lines += [
        "## Corner spread",
        "",
        f"At fixed gm/ID of {SPREAD_GMID[0]} and {SPREAD_GMID[1]} 1/V and |VDS| = {SUMMARY_VDS} V, "
        f"ID/W moves by a factor of {min(ratios):.2f} to {max(ratios):.2f} between the four corners "
        f"over both devices and all lengths, lowest at {' or '.join(lows)} and highest at "
        f"{' or '.join(highs)}. For the nfet at L = {SPREAD_LENGTH:g} um it spans {reference_text}.",
        "",
    ]
    SUMMARY_PATH.write_text("\n".join(lines))


def write_plot(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100, layout="constrained")
    for corner, _, temperature in CORNERS:
        rows = select(records, corner, "nfet", 0.15, SUMMARY_VDS)
        gmid = [r["gm_id_per_v"] for r in rows]
        idw = [r["id_ua_per_um"] for r in rows]
        ft = [r["ft_ghz"] for r in rows]
        label = f"{corner.split('_')[0]} {temperature:g} C"
        left.semilogy(gmid, idw, label=label)
        right.plot(gmid, ft, label=label)
    left.set_xlabel("gm/ID (1/V)")
    left.set_ylabel("ID/W (uA/um)")
    left.set_ylim(0.01, 1000)
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (GHz)")
    for axis in (left, right):
        axis.set_xlim(2, 25)
        axis.grid(True, which="both", alpha=0.3)
    right.legend()
    figure.suptitle(f"nfet_01v8, L = 0.15 um, VDS = {SUMMARY_VDS} V")
    PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT_PATH)
    plt.close(figure)


# MAIN

def main():
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        tables = simulate(Path(scratch))
    records = figures(tables)
    write_csv(records)
    write_summary(records)
    write_plot(records)
    print(f"wrote {CSV_PATH.relative_to(ROOT)}, {SUMMARY_PATH.relative_to(ROOT)}, "
          f"{PLOT_PATH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
