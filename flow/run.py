import math
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
FLOW_MINUTES = 20
CHECK_MINUTES = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# A slack this large means that no path was timed.
LARGEST_SLACK_NS = 1e3


class FlowError(Exception):
    pass


# REPORTS

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} reads {text!r}, not a count")
    return int(text)


def finished(text, what):
    if not re.search(r"(?m)^check done$", text):
        raise FlowError(f"{what} stopped before its end")


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what} is {'missing' if not found else 'reported more than once'}")
    return found[0]


def parse_slack(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack."""
    finished(text, "the timing check")
    slack = {}
    for kind in ("max", "min"):
        what = f"worst {kind} slack"
        slack[kind] = number(one_match(rf"^worst slack {kind} (\S+)\s*$", text, what), what)
        if abs(slack[kind]) >= LARGEST_SLACK_NS:
            raise FlowError(f"{what} is {slack[kind]:g} ns: no path is constrained")
    return slack["max"], slack["min"]


def parse_route(report, log):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"the router's report holds an unknown line: {line[:80]!r}")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    logged = count(counts[-1], "the router's last count")
    if logged != entries:
        raise FlowError(f"the router's log counts {logged} violations and its report lists {entries}")
    return entries


def parse_antennas(text):
    """Antenna violations, as gate pins, from check_antennas."""
    finished(text, "the layout check")
    nets = count(one_match(r"^\[INFO ANT-0002\] Found (\S+) net violations\.", text, "the antenna net count"),
                 "the antenna net count")
    pins = count(one_match(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.", text, "the antenna pin count"),
                 "the antenna pin count")
    if pins < nets:
        raise FlowError(f"check_antennas found {nets} nets but only {pins} pins in violation")
    return pins


def parse_layout(text):
    """Core area in um2 and the count of cells with a signal pin."""
    finished(text, "the layout check")
    area = number(one_match(r"^core_area_um2 (\S+)\s*$", text, "the core area"), "the core area")
    cells = count(one_match(r"^cells (\S+)\s*$", text, "the cell count"), "the cell count")
    if area <= 0 or cells == 0:
        raise FlowError(f"the layout holds {cells} cells in {area:g} um2")
    return area, cells


# RUNS

def run(command, log, minutes, env):
    # The tool runs in a session of its own, so that a time-out ends the flow's children too.
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {minutes} minutes, see {log}") from None
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return log.read_text(errors="replace")


def openroad(script, log, env):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    return run(command, log, CHECK_MINUTES, env)


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def flow_variables(make, env, names):
    done = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True, env=env)
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    if done.returncode != 0 or set(found) != set(names):
        raise FlowError(f"the flow's Makefile did not give {', '.join(names)}: {done.stderr.strip()[:200]}")
    return found


def main(argv):
    out = pathlib.Path(argv[1] if len(argv) > 1 else ROOT / "build/flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Yosys's abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "--no-print-directory", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}"]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    folders = {name: pathlib.Path(value) for name, value in flow_variables(make, env, names[:3]).items()}
    libraries = flow_variables(make, env, names[3:])
    for name, files in libraries.items():
        if not files.split():
            raise FlowError(f"{name} is empty")
        for path in files.split():
            existing(pathlib.Path(path))

    # FLOW
    # Every run starts empty, so that no stage is taken from an earlier RTL.
    out.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
    start = time.monotonic()
    run(make, out / "flow.log", FLOW_MINUTES, env)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU")

    results = folders["RESULTS_DIR"]
    odb = existing(results / "6_final.odb")
    check = dict(env, CHECK_ODB=str(odb), CHECK_SPEF=str(existing(results / "6_final.spef")),
                 CHECK_SDC=str(existing(FLOW / "hq_ladder.sdc")))

    # TIMING
    # One session a corner with only its own Liberty, as sign-off times it.
    figures = []
    slacks = {}
    for corner in ("slow", "fast"):
        text = openroad(FLOW / "timing.tcl", out / f"check_{corner}.log",
                        dict(check, CHECK_LIBERTY=libraries[f"{corner.upper()}_LIB_FILES"]))
        slacks[corner] = parse_slack(text)
    for corner, (setup, hold) in slacks.items():
        figures += [(f"setup_slack_{corner}_ns", f"{setup:.4f}"), (f"hold_slack_{corner}_ns", f"{hold:.4f}")]

    # The rows judge every value printed under a name, so each corner's slack is printed under
    # the shared names too.
    figures += [("setup_slack_ns", f"{setup:.4f}") for setup, _ in slacks.values()]
    figures += [("hold_slack_ns", f"{hold:.4f}") for _, hold in slacks.values()]

    # LAYOUT
    report = existing(folders["REPORTS_DIR"] / "5_route_drc.rpt").read_text(errors="replace")
    route_log = existing(folders["LOG_DIR"] / "5_2_route.log").read_text(errors="replace")
    text = openroad(FLOW / "layout.tcl", out / "check_layout.log", check)
    area, cells = parse_layout(text)
    figures += [("route_violations", parse_route(report, route_log)), ("antenna_violations", parse_antennas(text)),
                ("area_um2", f"{area:.1f}"), ("cells", cells)]

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"flow check failed: {error}", file=sys.stderr)
        sys.exit(1)
