import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# TRANSIENT BENCHES
# Each bench whose figures come from a transient, with the configuration that holds it.
BENCHES = [
    ("signoff/horizon_quad.toml", "drive"),
    ("signoff/horizon_quad.toml", "startup"),
    ("signoff/hq_unit.toml", "unit"),
    ("sweeps/model.toml", "curve"),
    ("sweeps/model.toml", "twotone"),
    ("signoff/horizon_quad.toml", "ramp"),
    ("signoff/horizon_quad.toml", "level_startup"),
]
# The longest benches start first, in this order.
LONG = ("curve", "twotone", "ramp")
CORNER = "tt"
TIGHTER = 10.0
STEP_SCALE = 0.5

# TOLERANCES
# 0.01 dB is the aim for every level. A power or an efficiency moves 0.23 % for 0.01 dB and a
# voltage 0.115 %, so those are held to the same step. A count must not move at all.
TOLERANCE_DB = 0.01
POWER_FRACTION = 10.0 ** (TOLERANCE_DB / 10.0) - 1.0
VOLTAGE_FRACTION = 10.0 ** (TOLERANCE_DB / 20.0) - 1.0
LEVEL_SUFFIXES = ("_db", "_dbm", "_dbc")
POWER_SUFFIXES = ("_mw", "_pct")
VOLTAGE_SUFFIXES = ("_v", "_mv")

# A bias error is the difference of two node voltages near 1.3 V, so a fraction of the error itself
# means nothing. It may move by a hundredth of its row's 10 mV.
ERROR_SUFFIX = "_error_mv"
ERROR_TOLERANCE_MV = 0.1

# The start-up bench counts a mode as signal only 10 dB above its solver floor. Below that a level
# is round-off, which a tighter tolerance moves by design, so its change is shown and not judged.
FLOOR_MARGIN_DB = 10.0
FLOOR_FIGURE = "floor_dbm"
RESIDUAL = re.compile(r"^residual_\w+_dbm$")

# A figure is read as signoff reads it, so a line may carry words after the number (where the ramp
# bench says which change and node a value belongs to).
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
LOGS = ("command.log", "post.log")


class ConvergenceError(Exception):
    pass


# CONFIGURATION

def read_reltol(config, root):
    """The reltol entry of [vars] in config or in a file that it includes."""
    path = root / config
    seen = []
    while True:
        if path in seen:
            raise ConvergenceError(f"{config} includes itself through {path}")
        seen.append(path)
        if not path.is_file():
            raise ConvergenceError(f"{path} is not a file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ConvergenceError(f"{path} is not TOML: {error}") from None
        value = data.get("vars", {}).get("reltol")
        if value is not None:
            try:
                reltol = float(value)
            except (TypeError, ValueError):
                raise ConvergenceError(f"{path} sets reltol to {value!r}, not a number") from None
            if not (math.isfinite(reltol) and 0 < reltol < 1):
                raise ConvergenceError(f"{path} sets reltol to {value!r}, outside 0 to 1")
            return reltol
        include = data.get("include")
        if not include:
            raise ConvergenceError(f"{config} sets no reltol in [vars], nor does a file it includes")
        path = root / include


# FIGURES

def read_figures(folder):
    """{name: [values in the order printed]} of the lines 'name = number' of one run's command or post log.

    signoff judges every value printed under a name, so a name printed several times keeps all of
    its values.
    """
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise ConvergenceError(f"{folder} holds {len(logs)} of {', '.join(LOGS)}, one is expected")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text, _ = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ConvergenceError(f"{logs[0]}: {name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ConvergenceError(f"{logs[0]}: {name} is {text}")
        figures.setdefault(name.lower(), []).append(value)
    if not figures:
        raise ConvergenceError(f"{logs[0]} holds no figure")
    return figures


def point_name(folder_name):
    # signoff names a run folder after its corner and each --at value, so the half-step runs
    # carry a step_scale part that the other runs lack.
    words = re.sub(r"(^|_)step_scale_[0-9.eE+-]+(?=_|$)", "", folder_name)
    return words.strip("_")


def read_points(out, bench):
    folder = out / "spec" / bench
    if not folder.is_dir():
        raise ConvergenceError(f"{folder} does not exist, the run wrote nothing for {bench}")
    points = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        points[point_name(run.name)] = read_figures(run)
    if not points:
        raise ConvergenceError(f"{folder} holds no run")
    return points


# COMPARISON

def tolerance(name, value):
    """The largest change allowed in a figure, or None where the figure is not judged."""
    lowered = name.lower()
    if lowered.endswith(ERROR_SUFFIX):
        return ERROR_TOLERANCE_MV
    if lowered.endswith(LEVEL_SUFFIXES):
        return TOLERANCE_DB
    if lowered.endswith(POWER_SUFFIXES):
        return POWER_FRACTION * abs(value)
    if lowered.endswith(VOLTAGE_SUFFIXES):
        return VOLTAGE_FRACTION * abs(value)
    return 0.0


def compare(base, other, label):
    """Rows of (figure, base, other, change, allowed, judged) for one point, one for each value printed.

    The values of a name printed several times are paired in the order printed.
    """
    missing = sorted(set(base) ^ set(other))
    if missing:
        raise ConvergenceError(f"{label}: the runs differ in their figures ({', '.join(missing)})")
    for name in base:
        if len(base[name]) != len(other[name]):
            raise ConvergenceError(f"{label}: {name} is printed {len(base[name])} times in one run "
                                   f"and {len(other[name])} times in the other")
    floor = None
    if FLOOR_FIGURE in base:
        if len(base[FLOOR_FIGURE]) != 1:
            raise ConvergenceError(f"{label}: {FLOOR_FIGURE} is printed {len(base[FLOOR_FIGURE])} times, once is expected")
        floor = base[FLOOR_FIGURE][0]
    rows = []
    for name, values in base.items():
        count = len(values)
        for index, (first, second) in enumerate(zip(values, other[name])):
            shown = name if count == 1 else f"{name} ({index + 1} of {count})"
            judged = True
            if floor is not None and RESIDUAL.match(name):
                judged = max(first, second) > floor + FLOOR_MARGIN_DB
            rows.append((shown, first, second, second - first, tolerance(name, first), judged))
    return rows


def figure_converged(tight, step):
    """True or False for one figure's rows of the two comparisons, None where neither is judged."""
    if not (tight[5] or step[5]):
        return None
    return max(abs(tight[3]), abs(step[3])) <= tight[4]


def converged(rows):
    return all(figure_converged(row, row) is not False for row in rows)


# RUNS

def parse_reltol(text):
    """BENCH=VALUE from the command line, for a bench whose records run at their own reltol."""
    bench, _, value = text.partition("=")
    if bench not in [name for _, name in BENCHES]:
        raise ConvergenceError(f"--reltol {text!r} names no transient bench")
    try:
        reltol = float(value)
    except ValueError:
        raise ConvergenceError(f"--reltol {text!r} gives no number") from None
    if not (math.isfinite(reltol) and 0 < reltol < 1):
        raise ConvergenceError(f"--reltol {text!r} is outside 0 to 1")
    return bench, reltol


def select(names, given):
    """The entries of BENCHES named on the command line, in BENCHES' order, or all of them."""
    known = [name for _, name in BENCHES]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ConvergenceError(f"--bench {', '.join(unknown)}: not a transient bench, they are {', '.join(known)}")
    chosen = [(config, bench) for config, bench in BENCHES if not names or bench in names]
    unused = [bench for bench in given if bench not in [name for _, name in chosen]]
    if unused:
        raise ConvergenceError(f"--reltol names {', '.join(unused)}, which this run leaves out")
    return chosen


def commands(config, bench, reltol, out, given=False):
    common = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", "0", "-j", "1"]
    base = ["-D", f"reltol={reltol:g}"] if given else []
    return {
        "base": common + base + ["--out", str(out / "base")],
        "reltol": common + ["-D", f"reltol={reltol / TIGHTER:g}", "--out", str(out / "reltol")],
        "step": common + base + ["--at", f"step_scale={STEP_SCALE:g}", "--out", str(out / "step")],
    }


def run(command, log):
    """(exit status, CPU seconds, wall seconds) of one command, its output in log.

    The CPU is the command's own with that of every process it waited for, ngspice included.
    A command that can't start gets the status 127 and its error in the log.
    """
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            handle.write(f"{command[0]} did not start: {error}\n")
            return 127, 0.0, time.monotonic() - start
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


# RECORD

def number(value):
    return f"{value:.6g}"


def record_lines(results):
    lines = []
    failures = 0
    for config, bench, reltol, statuses, comparison, error in results:
        lines += [f"## {bench}", ""]
        lines.append(f"From {config}, base reltol {reltol:g}, tighter reltol {reltol / TIGHTER:g}, "
                     f"step scaled by {STEP_SCALE:g}.")
        lines.append("")
        for variant, (command, status, cpu, wall) in statuses.items():
            if status is None:
                lines.append(f"- {variant}: `{' '.join(command)}` (not run by this call, read from its folder)")
                continue
            lines.append(f"- {variant}: `{' '.join(command)}` (exit status {status}, "
                         f"{cpu:.0f} s of CPU, {wall:.0f} s of wall time)")
        lines.append("")
        if error:
            failures += 1
            lines += [f"Not compared: {error}", ""]
            continue
        lines += [
            "| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for point, (tight_rows, step_rows) in comparison.items():
            for tight, step in zip(tight_rows, step_rows):
                name, base, tight_value, tight_change, allowed, _ = tight
                _, _, step_value, step_change, _, _ = step
                verdict = {None: "round-off, not judged", True: "yes", False: "no"}[figure_converged(tight, step)]
                if verdict == "no":
                    failures += 1
                lines.append(f"| {point} | {name} | {number(base)} | {number(tight_value)} | "
                             f"{tight_change:+.4g} | {number(step_value)} | {step_change:+.4g} | "
                             f"{allowed:.3g} | {verdict} |")
        lines.append("")
    return lines, failures


def compare_bench(out, bench):
    """{point: (rows against the tighter reltol, rows against the half step)} of one bench's three runs."""
    base = read_points(out / "base", bench)
    tight = read_points(out / "reltol", bench)
    step = read_points(out / "step", bench)
    if not set(base) == set(tight) == set(step):
        raise ConvergenceError(f"the runs hold different points: {sorted(base)}, {sorted(tight)}, {sorted(step)}")
    return {point: (compare(base[point], tight[point], f"{bench} {point} reltol"),
                    compare(base[point], step[point], f"{bench} {point} step"))
            for point in sorted(base)}


def title(chosen):
    if len(chosen) == len(BENCHES):
        return "Convergence of the transient benches"
    names = [bench for _, bench in chosen]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"Convergence of the {listed} bench" + "es" * (len(names) > 1)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", required=True, type=Path)
    parser.add_argument("--out", default=Path("build/convergence"), type=Path)
    parser.add_argument("--jobs", default=3, type=int)
    parser.add_argument("--reltol", action="append", default=[], type=str)
    parser.add_argument("--bench", action="append", default=[], type=str)
    parser.add_argument("--compare-only", action="store_true",
                        help="compare the runs already in --out without running them again")
    options = parser.parse_args(arguments)
    root = Path.cwd()
    given = dict(parse_reltol(text) for text in options.reltol)
    chosen = select(options.bench, given)

    plans = []
    for config, bench in chosen:
        reltol = given.get(bench) or read_reltol(config, root)
        for variant, command in commands(config, bench, reltol, options.out / bench, bench in given).items():
            plans.append((config, bench, reltol, variant, command))

    order = sorted(range(len(plans)), key=lambda index: LONG.index(plans[index][1]) if plans[index][1] in LONG else len(LONG))
    outcomes = [(None, None, None)] * len(plans)
    if not options.compare_only:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            futures = {index: pool.submit(run, plans[index][4], options.out / plans[index][1] / f"{plans[index][3]}.log")
                       for index in order}
            for index, future in futures.items():
                outcomes[index] = future.result()

    results = []
    for config, bench in chosen:
        entries = [(plan, outcome) for plan, outcome in zip(plans, outcomes) if plan[1] == bench and plan[0] == config]
        reltol = entries[0][0][2]
        ran = {plan[3]: (plan[4], *outcome) for plan, outcome in entries}
        comparison = {}
        error = None
        try:
            failed = [variant for variant, (_, status, _, _) in ran.items() if status not in (0, None)]
            if failed:
                raise ConvergenceError(f"signoff sim failed for {', '.join(failed)}, see {options.out / bench}")
            comparison = compare_bench(options.out / bench, bench)
        except ConvergenceError as error_found:
            error = str(error_found)
        results.append((config, bench, reltol, ran, comparison, error))

    lines, failures = record_lines(results)
    verdict = ("Every judged figure moves by no more than it is allowed."
               if failures == 0 else f"{failures} figures or benches are not converged or not compared.")
    head = [
        f"# {title(chosen)}",
        "",
        f"Written by sweeps/convergence.py, which reran each transient bench at {CORNER} with a "
        f"reltol {TIGHTER:g} times tighter and with the transient step scaled by {STEP_SCALE:g}.",
        f"A level may move by {TOLERANCE_DB:g} dB, a power or efficiency by {100 * POWER_FRACTION:.3g} %, "
        f"a voltage by {100 * VOLTAGE_FRACTION:.3g} %, a bias error by {ERROR_TOLERANCE_MV:g} mV, "
        f"and any other figure not at all. "
        f"A start-up residual within {FLOOR_MARGIN_DB:g} dB of the solver floor is round-off and is not judged. "
        f"A figure printed several times is compared value by value in the order printed.",
        "",
    ]
    if options.compare_only:
        head += [f"This record compares runs made earlier in {options.out}, which this call did not run again.", ""]
    head += [
        verdict,
        "",
    ]
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text("\n".join(head + lines))
    print(verdict)
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        sys.exit(1)
