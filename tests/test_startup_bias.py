import pytest

from hqmeasure.bias import largest_error, read_printed

NODES = ["v(iref)", "v(xdut.bias_1)", "v(xdut.xu1.gate_cascode)"]
OPERATING = {"v(iref)": 0.6076, "v(xdut.bias_1)": 1.2829, "v(xdut.xu1.gate_cascode)": 1.5317}


def test_known_answer():
    settled = {"v(iref)": 0.6081, "v(xdut.bias_1)": 1.2791, "v(xdut.xu1.gate_cascode)": 1.5309}
    worst, errors = largest_error(OPERATING, settled, NODES)

    assert worst == "v(xdut.bias_1)"
    assert errors["v(xdut.bias_1)"] == pytest.approx(3.8e-3, abs=1e-9)
    assert errors["v(iref)"] == pytest.approx(0.5e-3, abs=1e-9)
    assert errors["v(xdut.xu1.gate_cascode)"] == pytest.approx(0.8e-3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.002, -0.007), (-0.007, 0.002)])
def test_worst_is_taken_in_either_order(first, second):
    # A node below its operating point counts as much as one above it
    settled = dict(OPERATING)
    settled["v(iref)"] += first
    settled["v(xdut.xu1.gate_cascode)"] += second
    worst, errors = largest_error(OPERATING, settled, NODES)

    expected = "v(iref)" if abs(first) > abs(second) else "v(xdut.xu1.gate_cascode)"
    assert worst == expected
    assert errors[worst] == pytest.approx(0.007, abs=1e-9)
    assert errors["v(xdut.bias_1)"] == 0.0


@pytest.mark.parametrize("table", ["operating", "settled"])
def test_missing_node_fails(table):
    settled = dict(OPERATING)
    operating = dict(OPERATING)
    {"operating": operating, "settled": settled}[table].pop("v(xdut.bias_1)")

    with pytest.raises(ValueError, match=r"v\(xdut.bias_1\)"):
        largest_error(operating, settled, NODES)


def test_no_nodes_fails():
    with pytest.raises(ValueError, match="no bias nodes"):
        largest_error(OPERATING, OPERATING, [])


def test_printed_table_is_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(iref) = 6.075688945106e-01\nconst.kick_time = 1.4e-07\n\nV(XDUT.BIAS_1) = 1.28\n")

    assert read_printed(path) == {"v(iref)": pytest.approx(0.6075688945106), "const.kick_time": 1.4e-7,
                                  "v(xdut.bias_1)": 1.28}


@pytest.mark.parametrize("line, message", [
    ("v(iref) = 6.07x-01", "not a number"),
    ("v(iref) 6.07e-01", "not a 'name = value' line"),
    ("v(iref) = nan", "not a finite value"),
    ("v(iref) = inf", "not a finite value"),
    ("v(iref) = 1.0\nv(iref) = 1.0", "appears twice"),
])
def test_garbled_table_fails(tmp_path, line, message):
    path = tmp_path / "op.txt"
    path.write_text(f"v(xdut.bias_1) = 1.28\n{line}\n")

    with pytest.raises(ValueError, match=message):
        read_printed(path)


def test_empty_or_missing_table_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("\n\n")
    with pytest.raises(ValueError, match="empty table"):
        read_printed(path)
    with pytest.raises(ValueError, match="cannot read table"):
        read_printed(tmp_path / "absent.txt")
