import pathlib

import pytest

import merge_fingers
from merge_fingers import NetlistError, merge

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            parameters = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {name: float(value) for name, value in parameters.items()})
    return found


@pytest.fixture
def merged():
    return merge((CASES / "extracted_fingers.spice").read_text())


# MERGING

def test_parallel_fingers_become_one_device(merged):
    terminals, parameters = devices(merged)["X0"]
    assert terminals == ["d", "g", "s", "vss"]
    assert parameters["nf"] == 3
    assert parameters["w"] == pytest.approx(15)
    assert parameters["l"] == pytest.approx(0.15)


def test_a_reversed_finger_brings_its_source_area_to_the_drain(merged):
    _, parameters = devices(merged)["X0"]
    assert parameters["ad"] == pytest.approx(1 + 7 + 1)
    assert parameters["as"] == pytest.approx(2 + 3 + 1)
    assert parameters["pd"] == pytest.approx(6 + 9 + 6)
    assert parameters["ps"] == pytest.approx(7 + 8 + 6)


def test_other_gate_or_length_stays_apart(merged):
    found = devices(merged)
    assert set(found) == {"X0", "X3", "X4"}
    assert found["X3"][1]["nf"] == 1 and found["X3"][0][1] == "b"
    assert found["X4"][1]["nf"] == 1 and found["X4"][1]["l"] == pytest.approx(0.18)


def test_other_elements_are_kept_as_they_are(merged):
    lines = merged.splitlines()
    assert "X5 a b vss sky130_fd_pr__res_high_po_1p41 l=20.6" in lines
    assert "Cw0 d s 6.6e-15" in lines
    assert ".subckt pair a b g d vss" in lines
    assert lines[-1] == ".ends pair"


# BAD INPUT

@pytest.mark.parametrize("line, message", [
    ("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=x ps=6 w=5 l=0.15", "not a number"),
    ("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as ps=6 w=5 l=0.15", "unreadable"),
    ("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 l=0.15", "lacks w"),
    ("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15 nf=2", "not one finger"),
])
def test_a_garbled_device_fails(line, message):
    with pytest.raises(NetlistError, match=message):
        merge(f".subckt cell d g s vss\n{line}\n.ends cell\n")


@pytest.mark.parametrize("text", [
    "",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15\n",
    ".subckt cell a b\nX5 a b vss sky130_fd_pr__res_high_po_1p41 l=20.6\n.ends cell\n",
    ".subckt one d\n.ends one\n.subckt two d\n.ends two\n",
])
def test_a_netlist_without_one_subcircuit_of_mosfets_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_a_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
