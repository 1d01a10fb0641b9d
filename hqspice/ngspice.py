import re
import resource
import subprocess

from hqmeasure import waveform

from .deck import PERIOD, time_step
from .environment import BenchError

FAILURES = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def simulate(settings, deck, scale, saved):
    work = settings["work"]
    name = deck.stem
    log = work / f"{name}.log"
    table_path = work / f"{name}.txt"
    table_path.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    output = result.stdout + result.stderr
    log.write_text(output)
    print(f"{name}: ngspice used {cpu:.1f} s of CPU")

    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with code {result.returncode}, see {log}")
    for line in output.splitlines():
        if FAILURES.search(line):
            raise BenchError(f"{name}: ngspice reported {line.strip()!r}, see {log}")

    table = waveform.read_wrdata(table_path)
    missing = [vector for vector in [scale] + saved if vector not in table]
    if missing:
        raise BenchError(f"{name}: {table_path} lacks {', '.join(missing)}")
    return table


def window_start(table, name, cycles_run, cycles):
    # Anchor the window on the last time point, which must be the requested
    # stop time, so that a run cut short fails instead of measuring less.
    end = float(table["time"][-1])
    stop = cycles_run * PERIOD
    if abs(end - stop) > time_step():
        raise BenchError(f"{name}: transient ends at {end:.6e} s, not at {stop:.6e} s")
    return end - cycles * PERIOD
