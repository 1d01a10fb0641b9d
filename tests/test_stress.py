import numpy
import pytest

from hqmeasure.stress import Device, mosfets, nodes, worst_in_table, worst_pair

CELL = """
* cascode cell
.subckt cell d g bias s b w=1 l=0.15
XM1 d bias mid b sky130_fd_pr__nfet_01v8 w = {w} l={ l }  $ cascode
+ nf=2 ; continued
xm2 mid g s b
+ sky130_fd_pr__nfet_01v8 w={2*w} l=l
xr1 d s sky130_fd_pr__res_high_po_0p35 l=2
.ends cell
"""

PAIR = """
.subckt pair outp outn gp gn vdd vss
xa outp gp vdd vss vss cell w=2
* second half
xb outn gn vdd GND vss cell
xp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""

TOP = ["xdut op on ip in vdd 0 pair", "vsupply vdd 0 1.8"]


@pytest.mark.parametrize("netlist", [CELL + PAIR, PAIR + CELL])
def test_flatten(netlist):
    devices = mosfets(netlist, TOP)

    assert sorted(devices, key=lambda device: device.path) == [
        Device("xdut.xa.xm1", "op", "vdd", "xdut.xa.mid", "0"),
        Device("xdut.xa.xm2", "xdut.xa.mid", "ip", "0", "0"),
        Device("xdut.xb.xm1", "on", "vdd", "xdut.xb.mid", "0"),
        Device("xdut.xb.xm2", "xdut.xb.mid", "in", "0", "0"),
        Device("xdut.xp", "op", "on", "vdd", "vdd"),
    ]
    assert nodes(devices) == ["in", "ip", "on", "op", "vdd", "xdut.xa.mid", "xdut.xb.mid"]


def test_undefined_subcircuit_raises():
    with pytest.raises(ValueError, match="cell"):
        mosfets(PAIR, TOP)


def waveforms():
    time = numpy.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    return {
        "time": time,
        "vdd": numpy.full(time.size, 1.8),
        "ip": numpy.full(time.size, 0.7),
        "in": numpy.full(time.size, 0.7),
        "op": 1.8 + 2.1 * ramp,
        "on": 1.8 + 1.9 * ramp,
        "xdut.xa.mid": numpy.full(time.size, 0.5),
        "xdut.xb.mid": numpy.full(time.size, 0.5),
    }


@pytest.mark.parametrize("netlist", [CELL + PAIR, PAIR + CELL])
def test_worst_pair_picks_larger(netlist):
    # op reaches 3.9 V and on 3.7 V, so xa.xm1 drain to body (ground) is the worst
    devices = mosfets(netlist, TOP)

    volts, path, pair = worst_pair(waveforms(), devices)

    assert (path, pair) == ("xdut.xa.xm1", "d-b")
    assert volts == pytest.approx(3.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_both_orders_of_devices(order):
    devices = [Device("x1", "op", "ip", "0", "0"), Device("x2", "on", "in", "0", "0")][::order]
    volts, path, pair = worst_pair(waveforms(), devices)
    assert (volts, path, pair) == (pytest.approx(3.9), "x1", "d-s")


def test_worst_pair_start():
    # before 5 ns a large spike on on, after it the ramp decides
    data = waveforms()
    data["on"][10] = 9.0
    devices = [Device("x1", "op", "ip", "0", "0"), Device("x2", "on", "in", "0", "0")]

    assert worst_pair(data, devices)[1] == "x2"
    assert worst_pair(data, devices, start=5e-9)[1] == "x1"


def test_missing_node_raises():
    data = waveforms()
    del data["xdut.xb.mid"]
    with pytest.raises(ValueError, match="xdut.xb.mid"):
        worst_pair(data, mosfets(CELL + PAIR, TOP))


def test_no_devices_raises():
    with pytest.raises(ValueError, match="no devices"):
        worst_pair(waveforms(), [])


# TABLES

def table():
    return {"time": waveforms()["time"], **{f"v({node})": value for node, value in waveforms().items() if node != "time"}}


def test_table_gives_the_worst_of_its_waveforms():
    devices = mosfets(CELL + PAIR, TOP)
    assert worst_in_table(table(), devices) == worst_pair(waveforms(), devices)
    assert worst_in_table(table(), devices)[:2] == (pytest.approx(3.9), "xdut.xa.xm1")


def test_table_from_the_start_leaves_out_what_comes_before():
    data = table()
    data["v(on)"][10] = 9.0
    devices = [Device("x1", "op", "ip", "0", "0"), Device("x2", "on", "in", "0", "0")]
    assert worst_in_table(data, devices)[1] == "x2"
    assert worst_in_table(data, devices, start=5e-9)[1] == "x1"


def test_table_without_a_terminal_raises():
    data = table()
    del data["v(xdut.xb.mid)"]
    with pytest.raises(KeyError, match="xdut.xb.mid"):
        worst_in_table(data, mosfets(CELL + PAIR, TOP))


# STRESS FROM PAIR MAXIMA

from hqmeasure.stress import node_pairs, worst_from_maxima  # noqa: E402

DEVICES = [
    Device("xdut.xn", "drain", "gate", "0", "0"),
    Device("xdut.xp", "drain", "gate", "vdd", "vdd"),
]


def test_node_pairs_hold_each_pair_once_with_ground_last():
    assert node_pairs(DEVICES) == [
        ("drain", "0"), ("drain", "gate"), ("drain", "vdd"), ("gate", "0"), ("gate", "vdd")]


@pytest.mark.parametrize("order", [DEVICES, DEVICES[::-1]])
def test_worst_from_maxima_picks_the_larger_pair(order):
    maxima = {pair: 0.5 for pair in node_pairs(DEVICES)}
    maxima[("drain", "vdd")] = 1.9
    maxima[("gate", "0")] = 1.2
    assert worst_from_maxima(order, maxima) == (1.9, "xdut.xp", "d-s")


def test_worst_from_maxima_agrees_with_the_waveforms():
    time = numpy.linspace(0, 1e-9, 201)
    waveforms = {
        "time": time,
        "drain": 0.9 + 0.8 * numpy.sin(2 * numpy.pi * 2.45e9 * time),
        "gate": numpy.full_like(time, 0.7),
        "vdd": numpy.full_like(time, 1.8),
    }
    maxima = {}
    for first, second in node_pairs(DEVICES):
        other = numpy.zeros_like(time) if second == "0" else waveforms[second]
        maxima[(first, second)] = float(numpy.max(numpy.abs(waveforms[first] - other)))
    assert worst_from_maxima(DEVICES, maxima) == pytest.approx(worst_pair(waveforms, DEVICES))


def test_worst_from_maxima_without_a_pair_raises():
    maxima = {pair: 0.5 for pair in node_pairs(DEVICES)[1:]}
    with pytest.raises(ValueError, match="no maximum"):
        worst_from_maxima(DEVICES, maxima)


@pytest.mark.parametrize("value", [-0.1, float("nan")])
def test_worst_from_maxima_refuses_what_is_no_voltage(value):
    maxima = {pair: 0.5 for pair in node_pairs(DEVICES)}
    maxima[("gate", "vdd")] = value
    with pytest.raises(ValueError, match="not a voltage"):
        worst_from_maxima(DEVICES, maxima)
