from dataclasses import dataclass

import numpy
import skrf

from . import blocks, network

FREQUENCY = 2.45e9
UNITS = 4


@dataclass
class Chain:
    networks: dict
    cascade: object
    node_transfers: dict
    centre: int

    @property
    def frequency(self):
        return self.cascade.frequency.f

    @property
    def gain_db(self):
        return float(20 * numpy.log10(abs(self.cascade.s[self.centre, 1, 0])))

    @property
    def node_gains(self):
        return {node: complex(values[self.centre]) for node, values in self.node_transfers.items()}

    def stage_transfers(self):
        """Small-signal transfers into each active stage's gate and from the last to the load."""
        node = self.node_gains
        return stage_transfers(node)


def stage_transfers(node):
    for name in ("gate_1", "gate_2", "gate_unit"):
        if not abs(node[name]) > 0:
            raise ValueError(f"no signal at {name}")
    return [node["gate_1"], node["gate_2"] / node["gate_1"], node["gate_unit"] / node["gate_2"],
            node["output"] / node["gate_unit"]]


def centre_index(frequency):
    index = int(numpy.argmin(numpy.abs(frequency - FREQUENCY)))
    if abs(frequency[index] - FREQUENCY) > 1e3:
        raise ValueError(f"the block runs hold no point at {FREQUENCY / 1e9:g} GHz")
    return index


# CASCADE
# One path from the source to one unit, with each splitter's other output closed by the same
# branch and the combiner seen as one unit's share when all four drive in phase.

BLOCKS = ("match", "splitter_1", "stage_1a", "splitter_2a", "stage_1", "unit_1", "combiner")
PORTS = {"match": 2, "splitter_1": 3, "stage_1a": 2, "splitter_2a": 3, "stage_1": 2, "unit_1": 2, "combiner": UNITS + 1,
         "unit_off": 2, "unit_low": 2, "splitter_2b_off": 3}


def check_networks(networks, names=BLOCKS):
    for name in names:
        if name not in networks:
            raise ValueError(f"no block run for {name}")
        if networks[name].nports != PORTS[name]:
            raise ValueError(f"block run {name} has {networks[name].nports} differential ports, "
                             f"{PORTS[name]} are needed")
    frequency = networks[names[0]].frequency
    for name in names[1:]:
        if networks[name].frequency != frequency:
            raise ValueError(f"block run {name} differs in frequency from {names[0]}")


def cascade(networks):
    check_networks(networks)
    share = network.even_share(networks["combiner"], UNITS)
    unit_branch = networks["stage_1"] ** networks["unit_1"] ** share
    splitter_2 = network.terminate(networks["splitter_2a"], 2, network.input_reflection(unit_branch))
    branch = networks["stage_1a"] ** splitter_2 ** unit_branch
    splitter_1 = network.terminate(networks["splitter_1"], 2, network.input_reflection(branch))

    front = networks["match"]
    to_gate_2 = front ** splitter_1 ** networks["stage_1a"]
    to_unit = to_gate_2 ** splitter_2 ** networks["stage_1"]
    whole = front ** splitter_1 ** branch

    transfers = {
        "gate_1": network.node_transfer(front, splitter_1 ** branch),
        "gate_2": network.node_transfer(to_gate_2, splitter_2 ** unit_branch),
        "gate_unit": network.node_transfer(to_unit, networks["unit_1"] ** share),
        "output": whole.s[:, 1, 0] / 2,
    }
    return whole, transfers


# LEVELS
# The block runs that stand for U1 to U4 and for SP2b at each level of the power ladder. SP2b's
# on run is SP2a's.

LEVEL_UNITS = {
    0: ("unit_low", "unit_off", "unit_off", "unit_off"),
    1: ("unit_1", "unit_off", "unit_off", "unit_off"),
    2: ("unit_1", "unit_1", "unit_off", "unit_off"),
    3: ("unit_1", "unit_1", "unit_1", "unit_1"),
}
LEVEL_SPLITTER_2B = {0: "splitter_2b_off", 1: "splitter_2b_off", 2: "splitter_2b_off", 3: "splitter_2a"}


def level_cascade(networks, level):
    """The whole chain at one level as a two-port from the source to the load.

    Every block stands in its own place, so the combiner sees the output reflection of each unit
    that is off, and splitter_1's second output the branch behind it, on or off.
    """
    if level not in LEVEL_UNITS:
        raise ValueError(f"level {level!r} is not one of the power ladder's levels {', '.join(map(str, LEVEL_UNITS))}")
    check_networks(networks, BLOCKS + tuple(sorted(set(LEVEL_UNITS[level]) | {LEVEL_SPLITTER_2B[level]})))

    def place(name, run):
        placed = networks[run].copy()
        placed.name = name
        return placed

    match = place("match", "match")
    splitter_1 = place("splitter_1", "splitter_1")
    stage_1a = place("stage_1a", "stage_1a")
    stage_1b = place("stage_1b", "stage_1a")
    splitter_2a = place("splitter_2a", "splitter_2a")
    splitter_2b = place("splitter_2b", LEVEL_SPLITTER_2B[level])
    stage = {number: place(f"stage_{number}", "stage_1") for number in range(1, UNITS + 1)}
    unit = {number: place(f"unit_{number}", run) for number, run in enumerate(LEVEL_UNITS[level], start=1)}
    combiner = place("combiner", "combiner")

    frequency = match.frequency
    source = skrf.circuit.Circuit.Port(frequency, "source", z0=network.DIFFERENTIAL_Z0)
    load = skrf.circuit.Circuit.Port(frequency, "load", z0=network.DIFFERENTIAL_Z0)

    connections = [
        [(source, 0), (match, 0)],
        [(match, 1), (splitter_1, 0)],
        [(splitter_1, 1), (stage_1a, 0)],
        [(splitter_1, 2), (stage_1b, 0)],
        [(stage_1a, 1), (splitter_2a, 0)],
        [(stage_1b, 1), (splitter_2b, 0)],
        [(splitter_2a, 1), (stage[1], 0)],
        [(splitter_2a, 2), (stage[2], 0)],
        [(splitter_2b, 1), (stage[3], 0)],
        [(splitter_2b, 2), (stage[4], 0)],
        *[[(stage[number], 1), (unit[number], 0)] for number in unit],
        *[[(unit[number], 1), (combiner, number - 1)] for number in unit],
        [(combiner, UNITS), (load, 0)],
    ]
    return skrf.circuit.Circuit(connections).network


def through_gain_db(whole, centre):
    gain = abs(whole.s[centre, 1, 0])
    if not gain > 0 or not numpy.isfinite(gain):
        raise ValueError(f"the chain's gain {gain!r} is not a finite nonzero value")
    return float(20 * numpy.log10(gain))


def level_gains_db(networks):
    """Small-signal gain at 2.45 GHz at every level of the power ladder."""
    gains = {}
    for level in LEVEL_UNITS:
        whole = level_cascade(networks, level)
        gains[level] = through_gain_db(whole, centre_index(whole.frequency.f))
    return gains


def build(settings, lower_levels=False):
    networks = blocks.run_all(settings, lower_levels=lower_levels)
    whole, transfers = cascade(networks)
    return Chain(networks, whole, transfers, centre_index(whole.frequency.f))
