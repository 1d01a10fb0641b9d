from dataclasses import dataclass

import numpy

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
PORTS = {"match": 2, "splitter_1": 3, "stage_1a": 2, "splitter_2a": 3, "stage_1": 2, "unit_1": 2, "combiner": UNITS + 1}


def check_networks(networks):
    for name in BLOCKS:
        if name not in networks:
            raise ValueError(f"no block run for {name}")
        if networks[name].nports != PORTS[name]:
            raise ValueError(f"block run {name} has {networks[name].nports} differential ports, "
                             f"{PORTS[name]} are needed")
    frequency = networks[BLOCKS[0]].frequency
    for name in BLOCKS[1:]:
        if networks[name].frequency != frequency:
            raise ValueError(f"block run {name} differs in frequency from {BLOCKS[0]}")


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


def build(settings):
    networks = blocks.run_all(settings)
    whole, transfers = cascade(networks)
    return Chain(networks, whole, transfers, centre_index(whole.frequency.f))
