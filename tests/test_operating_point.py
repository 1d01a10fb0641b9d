import concurrent.futures
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "horizon_quad.toml"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
BLOCKS = ["hq_inductor", "hq_input_match", "hq_splitter", "hq_interstage", "hq_unit", "hq_combiner", "hq_bias"]
DEVICE = "msky130_fd_pr__nfet_01v8"
WORKERS = 2

TAILS = {"xsplit_1": 4e-3, "xsplit_2a": 6.5e-3, "xsplit_2b": 6.5e-3}
TAIL_TOLERANCE = 0.05
LEAST_TAIL_VOLTAGE = 0.2
LEAST_HEADROOM = 0.1

# SIGNAL PATH
SPLITTER_DEVICES = ["xinput_p", "xinput_n", "xcascode_ap", "xcascode_bp", "xcascode_an", "xcascode_bn"]
UNIT_DEVICES = ["xinput_p", "xinput_n", "xcascode_p", "xcascode_n"]
SIGNAL_PATH = [f"{splitter}.{device}" for splitter in TAILS for device in SPLITTER_DEVICES]
SIGNAL_PATH += [f"xu{unit}.{device}" for unit in (1, 2, 3, 4) for device in UNIT_DEVICES]

# KNOWN MISSES
# Cases that fail on the circuit as it stands, with the figure that the test read. Each one is a
# strict xfail, so that the test fails once the circuit meets it and the entry must go.
MISSES = {}


# CORNERS

def read_corners(path, seen=()):
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(path, "rb") as handle:
        configuration = tomllib.load(handle)
    corners = {}
    include = configuration.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        corners.update(read_corners(ROOT / name, seen + (path,)))
    for corner in configuration.get("corner", []):
        if corner["name"] in corners:
            raise ValueError(f"corner {corner['name']} appears twice")
        corners[corner["name"]] = corner
    return corners


CORNERS = read_corners(CONFIGURATION)


def passives(corner):
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if res != cap:
        raise ValueError(f"corner {corner['name']} pairs res {res} with cap {cap}, which the kit has no file for")
    return res


def models(process, level):
    # The kit pairs its passive corners with typical transistors only, so the section's passive
    # files are swapped for the corner's own, as the locked corners ask.
    text = LIBRARY.read_text()
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text)[1]
    combined = {"nom": "typical"}.get(level, level)
    lines = []
    for line in section.splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            name = name.replace("res_nom", f"res_{level}").replace("cap_nom", f"cap_{level}")
            name = name.replace("res_typical__cap_typical", f"res_{combined}__cap_{combined}")
            if not (LIBRARY.parent / name).is_file():
                raise FileNotFoundError(f"the kit has no {LIBRARY.parent / name}")
            lines.append(f".include {LIBRARY.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    return lines


# OPERATING POINT

def probes():
    names = []
    for splitter in TAILS:
        names += [f"@m.xdut.{splitter}.xtail.{DEVICE}[id]", f"v(xdut.{splitter}.tail)"]
    for device in SIGNAL_PATH:
        names += [f"@m.xdut.{device}.{DEVICE}[vds]", f"@m.xdut.{device}.{DEVICE}[vdsat]"]
    return names


def operating_point(folder, name):
    corner = CORNERS[name]
    deck = [f"* operating point at {name}", *models(corner["process"], passives(corner)),
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    deck += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace('"../spice/', f'"{ROOT}/spice/')
    deck += [fixture, "vsupply supply 0 dc {vdd}", "iiref iref 0 dc 50u"]
    deck += ["rsource_p inp 0 25", "rsource_n inn 0 25", "rload_p outp 0 25", "rload_n outn 0 25"]
    deck += [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes()), ".endc", ".end"]
    path = folder / f"op_{name}.sp"
    path.write_text("\n".join(deck) + "\n")

    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"op_{name}.log").write_text(log)
    values = {}
    for probe in probes():
        match = re.search(rf"^{re.escape(probe)} = (\S+)", log, re.M)
        if match:
            values[probe] = float(match[1])
    return {"log": log, "code": done.returncode, "values": values}


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_point")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {name: pool.submit(operating_point, folder, name) for name in CORNERS}
        return {name: run.result() for name, run in runs.items()}


def solved(points, corner):
    point = points[corner]
    log = point["log"]
    assert point["code"] == 0, log[-2000:]
    assert "Transient op finished" not in log, f"the operating point fell back to a transient at {corner}"
    assert not re.search(r"(?m)^(Error|Fatal)", log), log[-2000:]
    missing = [probe for probe in probes() if probe not in point["values"]]
    assert not missing, f"{', '.join(missing[:4])} missing from the log at {corner}:\n{log[-2000:]}"
    return point["values"]


def cases(items):
    # Every corner against every item, with the listed misses as strict xfails
    params = []
    for corner in CORNERS:
        for item in items:
            reason = MISSES.get((corner, item))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            params.append(pytest.param(corner, item, marks=marks, id=f"{corner}-{item}"))
    return params


# TESTS

def test_corners_are_read():
    assert {"tt", "ss_hot", "ss_cold", "ff_cold"} <= set(CORNERS)
    assert all(passives(corner) in ("nom", "low", "high") for corner in CORNERS.values())


@pytest.mark.parametrize("corner", CORNERS)
def test_operating_point_converges(points, corner):
    solved(points, corner)


@pytest.mark.parametrize("corner, splitter", cases(TAILS))
def test_splitter_tail_holds(points, corner, splitter):
    values = solved(points, corner)
    current = values[f"@m.xdut.{splitter}.xtail.{DEVICE}[id]"]
    across = values[f"v(xdut.{splitter}.tail)"]
    planned = TAILS[splitter]
    assert current == pytest.approx(planned, rel=TAIL_TOLERANCE), \
        f"{splitter} tail {current * 1e3:.3f} mA against {planned * 1e3:g} mA at {corner}"
    assert across >= LEAST_TAIL_VOLTAGE, f"{splitter} tail has {across:.3f} V across it at {corner}"


@pytest.mark.parametrize("corner, device", cases(SIGNAL_PATH))
def test_signal_path_headroom(points, corner, device):
    values = solved(points, corner)
    vds = values[f"@m.xdut.{device}.{DEVICE}[vds]"]
    vdsat = values[f"@m.xdut.{device}.{DEVICE}[vdsat]"]
    assert vds - vdsat >= LEAST_HEADROOM, \
        f"{device} has {vds - vdsat:.3f} V above saturation (vds {vds:.3f} V, vdsat {vdsat:.3f} V) at {corner}"
