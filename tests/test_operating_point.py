import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
BLOCKS = ["hq_inductor", "hq_input_match", "hq_splitter", "hq_interstage", "hq_unit", "hq_combiner", "hq_bias"]
TAILS = {"xsplit_1": 4e-3, "xsplit_2a": 6.5e-3, "xsplit_2b": 6.5e-3}

# CORNERS
# The kit pairs its passive corners with typical transistors only, so the section's passive
# files are swapped for the corner's own, as the locked corners ask.
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.71, -40, "high"),
}


def models(process, passives):
    text = LIBRARY.read_text()
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text)[1]
    lines = []
    for line in section.splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            name = name.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
            name = name.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}".replace("nom", "typical"))
            lines.append(f".include {LIBRARY.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def operating_point(folder, corner):
    process, vdd, temperature, passives = CORNERS[corner]
    probes = []
    for splitter in TAILS:
        probes += [f"@m.xdut.{splitter}.xtail.msky130_fd_pr__nfet_01v8[id]", f"v(xdut.{splitter}.tail)"]
    deck = [f"* operating point at {corner}", *models(process, passives), f".temp {temperature}", f".param vdd={vdd}"]
    deck += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace('"../spice/', f'"{ROOT}/spice/')
    deck += [fixture, "vsupply supply 0 dc {vdd}", "iiref iref 0 dc 50u"]
    deck += ["rsource_p inp 0 25", "rsource_n inn 0 25", "rload_p outp 0 25", "rload_n outn 0 25"]
    deck += [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes), ".endc", ".end"]
    path = folder / f"op_{corner}.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder)
    log = done.stdout + done.stderr
    values = {}
    for probe in probes:
        match = re.search(rf"^{re.escape(probe)} = (\S+)", log, re.M)
        assert match, f"{probe} missing from the log at {corner}:\n{log[-2000:]}"
        values[probe] = float(match[1])
    return log, done.returncode, values


@pytest.mark.parametrize("corner", CORNERS)
def test_operating_point_converges_and_tails_hold(tmp_path, corner):
    log, code, values = operating_point(tmp_path, corner)
    assert code == 0, log[-2000:]
    assert "Transient op finished" not in log
    assert not re.search(r"(?m)^(Error|Fatal)", log), log[-2000:]
    for splitter, planned in TAILS.items():
        current = values[f"@m.xdut.{splitter}.xtail.msky130_fd_pr__nfet_01v8[id]"]
        across = values[f"v(xdut.{splitter}.tail)"]
        assert current == pytest.approx(planned, rel=0.05), f"{splitter} tail {current * 1e3:.3f} mA at {corner}"
        assert across >= 0.2, f"{splitter} tail has {across:.3f} V across it at {corner}"
