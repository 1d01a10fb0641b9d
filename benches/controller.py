import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parent.parent
RTL = ROOT / "rtl"
LEVELS = RTL / "hq_ladder_levels.txt"
SECONDS = 300

RUNS = {
    "testbench": {"top": "hq_ladder_tb", "files": ("hq_ladder.sv", "hq_ladder_tb.sv"), "figure": "failures"},
    "reset": {"top": "hq_ladder_reset_tb", "files": ("hq_ladder.sv", "hq_ladder_reset_tb.sv"),
              "figure": "unknown_outputs"},
}

# Icarus's own messages, and the lines of $error and $fatal. The testbenches print their failures
# as FAIL, UNKNOWN, NONZERO IN RESET or STUCK lines, which count in the figure and are no errors.
ERROR = re.compile(r"^\s*(ERROR|FATAL|VVP error|Error|error)\b|: (error|internal error|sorry):|"
                   r"\bSegmentation fault\b|\bAssertion failed\b")


class ControllerError(Exception):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


# LOG

def summary(log, figure):
    lines = [line for line in log.splitlines() if line.strip().startswith(figure)]
    lines = [line for line in lines if re.match(rf"^\s*{re.escape(figure)}\s*=", line)]
    if not lines:
        raise ControllerError(f"the log has no '{figure} = N' line")
    if len(lines) > 1:
        raise ControllerError(f"the log has {len(lines)} '{figure} = ' lines: " + " | ".join(lines))
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", lines[0].strip())
    if not match:
        raise ControllerError(f"the summary line '{lines[0].strip()}' is garbled")
    return int(match.group(1))


def errors(log):
    return [line for line in log.splitlines() if ERROR.search(line)]


# RUN

def run_tool(command, work, what):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError:
        raise ControllerError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ControllerError(f"{what} took longer than {SECONDS} s") from None
    return result


def simulate(kind, work, levels=LEVELS, rtl=RTL, extra=(), roots=()):
    # Returns the simulation's log and its figure, and raises when either tool fails. Extra files may
    # hold more root modules, such as defparams, named in roots.
    if kind not in RUNS:
        raise ControllerError(f"no run named {kind!r}; the runs are {', '.join(RUNS)}")
    run = RUNS[kind]
    work = Path(work).resolve()
    if not work.is_dir():
        raise ControllerError(f"work folder {work} is not a folder")
    sources = [Path(rtl) / name for name in run["files"]] + [Path(path) for path in extra]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ControllerError(f"missing sources: {', '.join(missing)}")

    image = work / f"{run['top']}.vvp"
    log_file = work / f"{run['top']}.log"
    for stale in (image, log_file):
        stale.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(image),
                       *[option for root in (run["top"], *roots) for option in ("-s", root)],
                       *[str(path.resolve()) for path in sources]]
    compiled = run_tool(compile_command, work, "iverilog")
    if compiled.returncode != 0:
        raise ControllerError(f"iverilog exited with {compiled.returncode}", compiled.stdout + compiled.stderr)

    # The level table is handed over by its absolute path, since vvp runs in the work folder.
    simulation = run_tool(["vvp", "-n", str(image), f"+levels={Path(levels).resolve()}"], work, "vvp")
    log = compiled.stdout + compiled.stderr + simulation.stdout + simulation.stderr
    log_file.write_text(log)
    if simulation.returncode != 0:
        raise ControllerError(f"vvp exited with {simulation.returncode}", log)
    found = errors(log)
    if found:
        raise ControllerError("vvp reported errors: " + " | ".join(found), log)
    try:
        return log, summary(log, run["figure"])
    except ControllerError as error:
        raise ControllerError(str(error), log) from None


def work_folder(given):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise ControllerError("no work folder: give --work or run under signoff, which sets SIGNOFF_DIR")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the level controller's testbench or reset test in Icarus")
    parser.add_argument("kind", choices=sorted(RUNS))
    parser.add_argument("--work", help="folder for the compiled image and the log (default: $SIGNOFF_DIR)")
    parser.add_argument("--levels", default=str(LEVELS), help="the model's per-level table")
    options = parser.parse_args(arguments)

    try:
        log, value = simulate(options.kind, work_folder(options.work), options.levels)
    except ControllerError as error:
        sys.stderr.write(error.log)
        print(f"controller: {error}", file=sys.stderr)
        return 1

    # The log goes to stderr, so that signoff reads the figure from the one line on stdout.
    sys.stderr.write(log)
    print(f"{RUNS[options.kind]['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
