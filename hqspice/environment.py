import math
import os
from pathlib import Path

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


class BenchError(Exception):
    pass


def read_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
        settings[name] = os.environ.get(name) or "none"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names {settings[name]}, which is not a file")
    work = Path(settings["SIGNOFF_DIR"])
    if not work.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {work}, which is not a folder")
    try:
        vdd = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
    if not math.isfinite(vdd) or not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g}, not a positive voltage")
    settings["vdd"] = vdd
    settings["work"] = work
    return settings

