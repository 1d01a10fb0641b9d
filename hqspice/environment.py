import math
import os
from pathlib import Path

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")

# signoff hands the corner parameter step_scale (--at step_scale=0.5) to command benches as this variable.
STEP_SCALE = "SIGNOFF_STEP_SCALE"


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

    # The step is read again for each deck, and checked here so that a garbled value fails first.
    settings["step_scale"] = step_scale()
    return settings


def step_scale():
    if STEP_SCALE not in os.environ:
        return 1.0
    text = os.environ[STEP_SCALE]
    try:
        scale = float(text)
    except ValueError:
        raise BenchError(f"{STEP_SCALE} is {text!r}, not a number") from None
    if not math.isfinite(scale) or not scale > 0:
        raise BenchError(f"{STEP_SCALE} is {text!r}, not a positive finite number")
    return scale
