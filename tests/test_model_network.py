import cmath
import math

import numpy
import pytest
import skrf

import hqspice
from model import blocks, chain, netlist, network

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
FREQUENCY = skrf.Frequency.from_f([2.4e9, 2.45e9, 2.5e9], unit="hz")
Z0 = 50.0


# KNOWN NETWORKS

def series(impedance, z0=Z0):
    s11 = impedance / (impedance + 2 * z0)
    s21 = 2 * z0 / (impedance + 2 * z0)
    s = numpy.array([[s11, s21], [s21, s11]], dtype=complex)
    return skrf.Network(frequency=FREQUENCY, s=numpy.repeat(s[None], FREQUENCY.npoints, axis=0), z0=z0)


def shunt(impedance, z0=Z0):
    admittance = z0 / impedance
    s11 = -admittance / (2 + admittance)
    s21 = 2 / (2 + admittance)
    s = numpy.array([[s11, s21], [s21, s11]], dtype=complex)
    return skrf.Network(frequency=FREQUENCY, s=numpy.repeat(s[None], FREQUENCY.npoints, axis=0), z0=z0)


def constant(matrix, z0=Z0):
    matrix = numpy.asarray(matrix, dtype=complex)
    return skrf.Network(frequency=FREQUENCY, s=numpy.repeat(matrix[None], FREQUENCY.npoints, axis=0), z0=z0)


def star(impedances, z0=Z0):
    """S-parameters of ports that each reach one common node through a series impedance."""
    impedances = numpy.asarray(impedances, dtype=complex)
    count = impedances.size
    s = numpy.zeros((count, count), dtype=complex)
    for driven in range(count):
        # EMF of 2 sqrt(z0) behind z0 at the driven port, so that its incident wave is 1
        branch = 1 / (impedances + z0)
        node = 2 * math.sqrt(z0) * branch[driven] / numpy.sum(branch)
        for port in range(count):
            current = ((2 * math.sqrt(z0) if port == driven else 0) - node) * branch[port]
            voltage = node + current * impedances[port]
            incident = (voltage + z0 * current) / (2 * math.sqrt(z0))
            s[port, driven] = (voltage - z0 * current) / (2 * math.sqrt(z0)) / (incident if port == driven else 1)
    return constant(s)


# JOINTS

def test_node_transfer_of_a_series_and_a_shunt_impedance_is_the_divider():
    left_impedance = 30 + 40j
    right_impedance = 20 - 70j
    transfer = network.node_transfer(series(left_impedance), shunt(right_impedance))
    loaded = right_impedance * Z0 / (right_impedance + Z0)
    expected = loaded / (Z0 + left_impedance + loaded)
    assert transfer == pytest.approx(numpy.full(3, expected), rel=1e-9)


def test_node_transfer_at_a_matched_joint_is_half_the_through():
    transfer = network.node_transfer(series(0.0), series(0.0))
    assert transfer == pytest.approx(numpy.full(3, 0.5), rel=1e-12)


def test_terminate_closes_the_named_port():
    # Ports 2 and 3 reach the node through unequal impedances, so closing the wrong one shows.
    junction = star([10.0, 20.0, 200.0])
    short = network.terminate(junction, 2, numpy.full(3, -1.0))
    two_port = skrf.network.connect(star([10.0, 20.0, 200.0]), 2, constant([[-1.0]]), 0)
    assert short.s == pytest.approx(two_port.s, rel=1e-12)

    # Closed form: port 3 shorted through 200 ohm, port 2 into its 50 ohm reference
    node_load = 1 / (1 / 200.0 + 1 / (20.0 + Z0))
    node = node_load / (Z0 + 10.0 + node_load)
    expected = 2 * node * Z0 / (20.0 + Z0)
    assert short.s[1, 1, 0] == pytest.approx(expected, rel=1e-9)

    other = network.terminate(junction, 1, numpy.full(3, -1.0))
    assert abs(other.s[1, 1, 0] - expected) > 0.1


def test_terminate_refuses_a_load_of_the_wrong_length():
    with pytest.raises(ValueError, match="one reflection a frequency"):
        network.terminate(star([10.0, 20.0, 30.0]), 2, numpy.zeros(2))


# MODES

def test_differential_of_a_series_resistor_pair():
    # Each line holds 30 ohm, so the pair holds 60 ohm in series with the 50 ohm differential reference.
    line = 30.0
    single = numpy.zeros((4, 4), dtype=complex)
    through = 2 * 25.0 / (line + 2 * 25.0)
    reflect = line / (line + 2 * 25.0)
    for p, q in ((0, 2), (1, 3)):
        single[p, p] = single[q, q] = reflect
        single[p, q] = single[q, p] = through
    differential = network.differential(constant(single, z0=25.0))
    assert differential.nports == 2
    assert differential.s[:, 1, 0] == pytest.approx(numpy.full(3, 2 * 50.0 / (2 * line + 2 * 50.0)), rel=1e-9)


def test_differential_needs_pairs_and_25_ohm_ports():
    with pytest.raises(ValueError, match="pairs of ports"):
        network.differential(constant(numpy.eye(3) * 0.1, z0=25.0))
    with pytest.raises(ValueError, match="25 ohm"):
        network.differential(constant(numpy.eye(4) * 0.1, z0=50.0))


# COMBINER SHARE

@pytest.mark.parametrize("inputs", [2, 4])
def test_even_share_of_a_star_combiner_against_its_closed_form(inputs):
    arm = 15 + 25j
    combiner = star([arm] * inputs + [0.0])
    share = network.even_share(combiner, inputs)

    # With every input driven alike, each input sees its arm and N times the load.
    seen = arm + inputs * Z0
    assert share.s[:, 0, 0] == pytest.approx(numpy.full(3, (seen - Z0) / (seen + Z0)), rel=1e-9)
    node = Z0 / ((Z0 + arm) / inputs + Z0)
    assert share.s[:, 1, 0] == pytest.approx(numpy.full(3, 2 * node), rel=1e-9)


def test_even_share_needs_one_more_port_than_inputs():
    with pytest.raises(ValueError, match="5 ports"):
        network.even_share(star([1.0, 2.0, 3.0]), 4)


# ASSEMBLY

def test_assemble_gives_back_the_whole_from_groups():
    rng = numpy.random.default_rng(7)
    whole = rng.normal(size=(5, 5)) + 1j * rng.normal(size=(5, 5))
    parts = [(group, constant(whole[numpy.ix_(group, group)])) for group in blocks.groups(5)]
    assembled = network.assemble(parts, 5)
    assert assembled.s[0] == pytest.approx(whole, rel=1e-12)


def test_assemble_refuses_parts_that_disagree_or_leave_a_gap():
    whole = numpy.arange(25, dtype=complex).reshape(5, 5)
    parts = [(group, constant(whole[numpy.ix_(group, group)])) for group in blocks.groups(5)]
    changed = whole.copy()
    changed[0, 0] += 0.5
    parts[1] = (parts[1][0], constant(changed[numpy.ix_(parts[1][0], parts[1][0])]))
    with pytest.raises(ValueError, match="S11 differs"):
        network.assemble(parts, 5)
    with pytest.raises(ValueError, match="no part holds"):
        network.assemble([((0, 1, 2), constant(whole[:3, :3]))], 5)


@pytest.mark.parametrize("pairs", [1, 3, 4, 5, 7])
def test_groups_hold_every_two_pairs_together(pairs):
    chosen = blocks.groups(pairs)
    assert all(len(group) <= blocks.GROUP_PAIRS for group in chosen)
    for left in range(pairs):
        for right in range(pairs):
            assert any(left in group and right in group for group in chosen)


# TABLES

def write_table(path, ports, values=None, frequency=(2.4e9, 2.45e9)):
    names = [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = []
    for index, value in enumerate(frequency):
        row = [value]
        for name in names:
            number = (values or {}).get(name, 0.1 * (index + 1))
            row += [complex(number).real, complex(number).imag]
        rows.append(" ".join(f"{item:.9e}" for item in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


def test_read_ports_reads_a_known_table(tmp_path):
    path = write_table(tmp_path / "block.txt", 2, {"s_2_1": 0.5 - 0.25j})
    read = network.read_ports(path, 2)
    assert read.s[:, 1, 0] == pytest.approx([0.5 - 0.25j] * 2)
    assert read.z0[0, 0] == 25.0


def test_read_ports_fails_on_a_missing_or_garbled_block_run(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        network.read_ports(tmp_path / "absent.txt", 2)
    short = write_table(tmp_path / "short.txt", 1)
    with pytest.raises(ValueError, match="no column s_1_2"):
        network.read_ports(short, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency s_1_1 s_1_1\n2.4e9 0.1 zero\n")
    with pytest.raises(ValueError):
        network.read_ports(garbled, 1)
    backwards = write_table(tmp_path / "backwards.txt", 1, frequency=(2.45e9, 2.4e9))
    with pytest.raises(ValueError, match="strictly increasing"):
        network.read_ports(backwards, 1)


# CASCADE

def chain_networks(first=0.8, second=0.3):
    match = series(0.0)
    splitter = constant([[0, 0, 0], [first, 0, 0], [second, 0, 0]])
    stage = constant([[0, 0], [0.5, 0]])
    unit = constant([[0, 0], [3.0j, 0]])
    combiner = star([0.0, 0.0, 0.0, 0.0, 0.0])
    return {"match": match, "splitter_1": splitter, "stage_1a": stage, "splitter_2a": splitter,
            "stage_1": stage, "unit_1": unit, "combiner": combiner}


def test_cascade_follows_the_first_output_of_each_splitter():
    networks = chain_networks(0.8, 0.3)
    whole, transfers = chain.cascade(networks)
    share = network.even_share(networks["combiner"], 4)
    expected = 0.8 * 0.5 * 0.8 * 0.5 * 3.0j * share.s[0, 1, 0]
    assert whole.s[:, 1, 0] == pytest.approx(numpy.full(3, expected), rel=1e-9)

    swapped, _ = chain.cascade(chain_networks(0.3, 0.8))
    assert abs(swapped.s[0, 1, 0] - expected) > 0.1 * abs(expected)
    assert transfers["output"] == pytest.approx(whole.s[:, 1, 0] / 2)


def test_cascade_fails_clearly_on_a_missing_or_wrong_block_run():
    networks = chain_networks()
    del networks["combiner"]
    with pytest.raises(ValueError, match="no block run for combiner"):
        chain.cascade(networks)
    networks = chain_networks()
    networks["unit_1"] = star([1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="unit_1 has 3"):
        chain.cascade(networks)


# TOP LEVEL

def test_top_level_instances_and_wire_loads():
    top = netlist.read_top_level(CASES / "model_top_level.spice", "top")
    first = top.instance("xfirst")
    assert first.nodes == ["inp", "inn", "mid_p", "mid_n", "vdd", "vss"]
    assert first.cell == "stage"
    assert first.parameters == {"l": "15n", "length": "5.5", "couple": "22.2"}
    assert top.wire_load("mid_p") == pytest.approx(20e-15)
    assert top.wire_load("outp") == 0.0


def test_top_level_fails_on_a_missing_instance_or_garbled_value(tmp_path):
    top = netlist.read_top_level(CASES / "model_top_level.spice", "top")
    with pytest.raises(ValueError, match="no instance xthird"):
        top.instance("xthird")
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.read_top_level(CASES / "model_top_level.spice", "absent")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top a b\nx1 a b stage l=fifteen\n.ends top\n")
    with pytest.raises(ValueError, match="not a SPICE number"):
        netlist.read_top_level(garbled, "top")
    unended = tmp_path / "unended.spice"
    unended.write_text(".subckt top a b\nx1 a b stage\n")
    with pytest.raises(ValueError, match="no .ends"):
        netlist.read_top_level(unended, "top")


def test_spice_numbers_keep_their_suffix():
    assert netlist.number("15n", "here") == pytest.approx(15e-9)
    assert netlist.number("2meg", "here") == pytest.approx(2e6)
    assert netlist.number("1.5M", "here") == pytest.approx(1.5e-3)
    assert cmath.isclose(netlist.number("-4e-3", "here"), -4e-3)


def test_stage_transfers_multiply_back_to_each_node():
    node = {"gate_1": 0.5j, "gate_2": 2.0 + 1.0j, "gate_unit": -3.0 + 0.5j, "output": 4.0 - 2.0j}
    first, second, third, last = chain.stage_transfers(node)
    assert first == node["gate_1"]
    assert first * second == pytest.approx(node["gate_2"])
    assert first * second * third == pytest.approx(node["gate_unit"])
    assert first * second * third * last == pytest.approx(node["output"])
    with pytest.raises(ValueError, match="no signal at gate_2"):
        chain.stage_transfers({**node, "gate_2": 0.0})


# LEVELS

def divider():
    """Matched and isolated two-way divider, lossless for in-phase outputs."""
    half = 1 / math.sqrt(2)
    return constant([[0, half, half], [half, 0, 0], [half, 0, 0]])


def four_way_combiner():
    """Matched and isolated four-way combiner, lossless for in-phase inputs."""
    s = numpy.zeros((5, 5), dtype=complex)
    s[4, :4] = s[:4, 4] = 0.5
    return constant(s)


def amplifier(gain, output_reflection=0.0):
    return constant([[0, 0], [gain, output_reflection]])


def ladder_networks(gain=4.0j, combiner=None, off_reflection=0.0, off_branch_reflection=0.0, first=None):
    through = series(0.0)
    return {"match": through, "splitter_1": first or divider(), "stage_1a": through, "splitter_2a": divider(),
            "stage_1": through, "unit_1": amplifier(gain), "combiner": combiner or four_way_combiner(),
            "unit_off": amplifier(0.0, off_reflection), "unit_low": amplifier(gain / 2),
            "splitter_2b_off": constant([[off_branch_reflection, 0, 0], [0, 0, 0], [0, 0, 0]])}


def through_gain(whole):
    return whole.s[:, 1, 0]


def test_levels_of_matched_units_into_a_matched_combiner_step_by_6_02_db():
    gain = 4.0j
    gains = chain.level_gains_db(ladder_networks(gain))
    # Each on unit takes a quarter of the input wave's power and its combiner input passes half
    # its wave to the load, so level 3 gives the unit's gain and each lower level half the wave.
    top = 20 * math.log10(abs(gain))
    step = 20 * math.log10(2)
    assert step == pytest.approx(6.0206, abs=1e-4)
    for level, below in ((3, 0), (2, 1), (1, 2), (0, 3)):
        assert gains[level] == pytest.approx(top - below * step, abs=1e-9)


def test_each_unit_takes_its_own_splitter_output_and_combiner_input():
    # Unequal splitter outputs and combiner inputs, so that a unit in the wrong place shows
    gain = 4.0j
    splitter = constant([[0, 0, 0], [0.8, 0, 0], [0.3, 0, 0]])
    combiner = numpy.zeros((5, 5), dtype=complex)
    combiner[4, :4] = [0.5, 0.4, 0.3, 0.2]
    networks = ladder_networks(gain, combiner=constant(combiner), first=splitter)
    networks["splitter_2a"] = splitter
    expected = {
        0: 0.8 * 0.8 * gain / 2 * 0.5,
        1: 0.8 * 0.8 * gain * 0.5,
        2: 0.8 * (0.8 * 0.5 + 0.3 * 0.4) * gain,
        3: 0.8 * (0.8 * 0.5 + 0.3 * 0.4) * gain + 0.3 * (0.8 * 0.3 + 0.3 * 0.2) * gain,
    }
    for level, value in expected.items():
        assert through_gain(chain.level_cascade(networks, level)) == pytest.approx(numpy.full(3, value), rel=1e-9)


def test_level_3_with_every_block_in_place_is_the_even_share_cascade():
    # A star combiner and reflective units make the branches interact, which the even share
    # accounts for only while the branches are equal.
    networks = ladder_networks(combiner=star([15 + 25j] * 4 + [0.0]))
    networks["unit_1"] = constant([[0.2, 0.01], [3.0 - 1.0j, 0.4j]])
    networks["stage_1"] = series(10 - 30j)
    networks["stage_1a"] = shunt(40 + 60j)
    whole, _ = chain.cascade(networks)
    placed = chain.level_cascade(networks, 3)
    assert through_gain(placed) == pytest.approx(through_gain(whole), rel=1e-9)
    assert placed.s[:, 0, 0] == pytest.approx(whole.s[:, 0, 0], rel=1e-9, abs=1e-12)


def test_off_units_load_the_combiner_with_their_output_reflection():
    # Five 50 ohm ports meeting at one node. The two on units are matched sources of EMF
    # 2 sqrt(Z0) a behind Z0, each off unit an impedance Z0 (1 + G) / (1 - G), and the load's wave
    # is the node voltage over sqrt(Z0).
    gain = 4.0j
    reflection = 0.6j
    networks = ladder_networks(gain, combiner=star([0.0] * 5), off_reflection=reflection)
    wave = gain / 2
    off_admittance = (1 - reflection) / (1 + reflection)
    expected = 2 * 2 * wave / (3 + 2 * off_admittance)
    placed = chain.level_cascade(networks, 2)
    assert through_gain(placed) == pytest.approx(numpy.full(3, expected), rel=1e-9)

    matched = chain.level_cascade(ladder_networks(gain, combiner=star([0.0] * 5)), 2)
    assert abs(through_gain(matched)[1] - expected) > 0.1 * abs(expected)


def test_the_off_branch_closes_the_first_splitter():
    # splitter_1 is a junction of three 50 ohm ports, so branch b's input reflection G moves the
    # node that drives branch a: V / sqrt(Z0) = 2 / (2 + (1 - G) / (1 + G)).
    gain = 4.0j
    reflection = -0.5
    networks = ladder_networks(gain, off_branch_reflection=reflection, first=star([0.0] * 3))
    node_wave = 2 / (2 + (1 - reflection) / (1 + reflection))
    expected = node_wave / math.sqrt(2) * gain * 0.5
    assert node_wave == pytest.approx(0.4)
    placed = chain.level_cascade(networks, 1)
    assert through_gain(placed) == pytest.approx(numpy.full(3, expected), rel=1e-9)


def test_level_cascade_fails_on_a_missing_block_run_or_level():
    networks = ladder_networks()
    del networks["unit_off"]
    with pytest.raises(ValueError, match="no block run for unit_off"):
        chain.level_cascade(networks, 2)
    with pytest.raises(ValueError, match="no block run for unit_off"):
        chain.level_gains_db(networks)
    assert chain.level_cascade(networks, 3).nports == 2

    networks = ladder_networks()
    networks["splitter_2b_off"] = amplifier(0.0)
    with pytest.raises(ValueError, match="splitter_2b_off has 2"):
        chain.level_cascade(networks, 0)
    with pytest.raises(ValueError, match="not one of the power ladder's levels"):
        chain.level_cascade(ladder_networks(), 4)


def test_level_gains_refuse_a_chain_without_signal():
    networks = ladder_networks()
    networks["unit_low"] = amplifier(0.0)
    with pytest.raises(ValueError, match="not a finite nonzero value"):
        chain.level_gains_db(networks)


def test_levels_follow_the_enables_of_the_fixture():
    for level in chain.LEVEL_UNITS:
        enables = {port: bool(eval(value.strip("{}"), {}, {"level": level})) for port, value in hqspice.ENABLES}
        on = [enables[f"unit_en_{index}"] for index in range(4)]
        assert [run != "unit_off" for run in chain.LEVEL_UNITS[level]] == on
        assert (chain.LEVEL_UNITS[level][0] == "unit_low") == enables["unit_1_low"]
        assert (chain.LEVEL_SPLITTER_2B[level] != "splitter_2b_off") == enables["branch_b_en"]


def test_a_block_run_at_a_level_sets_it_after_the_enables():
    top = netlist.read_top_level(blocks.TOP_LEVEL)
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    for name, block in blocks.level_blocks(top).items():
        lines = blocks.circuit_lines(settings, top, block, name)
        levels = [index for index, line in enumerate(lines) if line.startswith(".param level=")]
        assert [lines[index] for index in levels] == [".param level=3", f".param level={block.level}"]
        assert levels[1] < lines.index(next(line for line in lines if line.startswith("xbias ")))
    assert {name: (block.instance, block.level) for name, block in blocks.level_blocks(top).items()} == {
        "unit_off": ("xu3", 2), "unit_low": ("xu1", 0), "splitter_2b_off": ("xsplit_2b", 2)}
    for name, block in blocks.blocks(top).items():
        lines = blocks.circuit_lines(settings, top, block, name)
        assert [line for line in lines if line.startswith(".param level=")] == ([".param level=3"] if block.biased else [])
