from dataclasses import dataclass
from pathlib import Path

import hqspice

from . import netlist, network

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "spice" / "horizon_quad.spice"

BAND = (51, 2.2e9, 2.7e9)

# ngspice 45 hung in the .sp of the 10-port combiner, and took 14 s of CPU for 8 of its ports
# against 0.6 s for 6. A block of more than three port pairs is therefore run in groups of three
# pairs, with the pairs left out closed in the ports' own 25 ohm, which leaves each S-parameter
# of a group that of the whole.
GROUP_PAIRS = 3

# Ideal bias tees of the block runs: 1 uF and 1 mH are a few milliohm and megohm at 2.45 GHz.
BLOCKING = "1u"
FEED = "1m"


@dataclass
class Block:
    """One block run: a top-level instance, its ports as (p, n) node pairs, and its extras."""
    name: str
    instance: str
    ports: list
    grounded: tuple = ()
    biased: bool = False
    feeds: dict = None
    wired: tuple = ()
    level: int = None


# BLOCK RUNS
# Each block keeps its top-level node names. Supply and bias pins that carry no differential
# signal are grounded in a passive block's run, since the differential mode holds them at a
# virtual ground. An active block gets the bias block, the supply and ideal bias tees at its
# ports, so that its operating point is its own. A net's wire load goes with the block whose
# input it is.

def pair(instance, first):
    return (instance.nodes[first], instance.nodes[first + 1])


def splitter(top, name, instance, level=None):
    found = top.instance(instance)
    return Block(name, instance, [pair(found, 0), pair(found, 2), pair(found, 4)], biased=True,
                 feeds={node: found.nodes[8] for node in found.nodes[2:6]}, wired=found.nodes[0:2], level=level)


def unit(top, name, instance, level=None):
    found = top.instance(instance)
    return Block(name, instance, [pair(found, 0), pair(found, 2)], biased=True,
                 feeds={node: found.nodes[5] for node in found.nodes[2:4]}, wired=found.nodes[0:2], level=level)


def blocks(top):
    match = top.instance("xmatch")
    stage_1a = top.instance("xstage_1a")
    stage_1 = top.instance("xstage_1")
    combine = top.instance("xcombine")
    return {
        "match": Block("match", "xmatch", [pair(match, 0), pair(match, 2)], grounded=(match.nodes[4],)),
        "splitter_1": splitter(top, "splitter_1", "xsplit_1"),
        "stage_1a": Block("stage_1a", "xstage_1a", [pair(stage_1a, 0), pair(stage_1a, 2)],
                          grounded=(stage_1a.nodes[4],), wired=stage_1a.nodes[0:2]),
        "splitter_2a": splitter(top, "splitter_2a", "xsplit_2a"),
        "stage_1": Block("stage_1", "xstage_1", [pair(stage_1, 0), pair(stage_1, 2)],
                         grounded=(stage_1.nodes[4],), wired=stage_1.nodes[0:2]),
        "unit_1": unit(top, "unit_1", "xu1"),
        "combiner": Block("combiner", "xcombine", [pair(combine, index) for index in range(0, 10, 2)],
                          grounded=(combine.nodes[10],), wired=combine.nodes[0:10]),
    }


# LOWER LEVELS
# The power ladder switches three kinds of block. U3 at level 2 stands for every unit that is off,
# U1 at level 0 for U1 at its lower bias, and SP2b at level 2 for SP2b with its tail off. Every
# other block runs as at level 3.

def level_blocks(top):
    return {
        "unit_off": unit(top, "unit_off", "xu3", level=2),
        "unit_low": unit(top, "unit_low", "xu1", level=0),
        "splitter_2b_off": splitter(top, "splitter_2b_off", "xsplit_2b", level=2),
    }


def check_symmetry(top):
    # The cascade follows one path and takes every branch beside it to be equal.
    for first, others in (("xsplit_2a", ["xsplit_2b"]),
                          ("xstage_1a", ["xstage_1b"]),
                          ("xstage_1", ["xstage_2", "xstage_3", "xstage_4"]),
                          ("xu1", ["xu2", "xu3", "xu4"])):
        reference = top.instance(first)
        for other in others:
            instance = top.instance(other)
            if instance.cell != reference.cell or instance.parameters != reference.parameters:
                raise ValueError(f"{other} differs from {first}, so the branches are not equal")


# DECKS

def bias_lines(top, block, instance):
    # The bias block's outputs that feed other blocks go to ground, which leaves the copies
    # that this block uses unchanged.
    bias = top.instance("xbias")
    used = set(instance.nodes)
    rename = {"vss": "0"}
    for node in bias.nodes[3:]:
        if node not in used and node not in hqspice.ENABLE_PORTS:
            rename[node] = "0"
    return [
        "* SUPPLY AND BIAS",
        "vsupply vdd 0 dc {vdd}",
        *hqspice.REFERENCE,
        *hqspice.enable_lines("vdd", "0"),
        *hqspice.level_lines(block.level),
        bias.line(rename),
    ]


def port_lines(block, group):
    lines = ["* PORTS"]
    feeds = block.feeds or {}
    number = 0
    for index, pair in enumerate(block.ports):
        for side, node in enumerate(pair):
            outside = f"port_{index + 1}{'pn'[side]}" if block.biased else node
            if index in group:
                number += 1
                lines.append(f"vport{number} {outside} 0 dc 0 ac 1 portnum {number} z0 {network.SINGLE_Z0:g}")
            else:
                lines.append(f"rclose_{index + 1}{'pn'[side]} {outside} 0 {network.SINGLE_Z0:g}")
            if block.biased:
                lines.append(f"cblock_{index + 1}{'pn'[side]} {outside} {node} {BLOCKING}")
                if node in feeds:
                    lines.append(f"lfeed_{index + 1}{'pn'[side]} {feeds[node]} {node} {FEED}")
    return lines, number


def groups(pairs):
    """Groups of at most GROUP_PAIRS port pairs that hold every two pairs together at least once."""
    if pairs <= GROUP_PAIRS:
        return [tuple(range(pairs))]
    chosen = []
    for left in range(pairs):
        for right in range(left, pairs):
            if any(left in group and right in group for group in chosen):
                continue
            group = [left] if left == right else [left, right]
            for candidate in range(pairs):
                if len(group) == GROUP_PAIRS:
                    break
                if candidate not in group:
                    group.append(candidate)
            chosen.append(tuple(sorted(group)))
    return chosen


def circuit_lines(settings, top, block, label):
    """Title, includes, supply and bias, the block and its wire loads, without ports or analysis."""
    instance = top.instance(block.instance)
    rename = {"vss": "0"}
    for node in block.grounded:
        rename[node] = "0"

    lines = [
        f"* horizon_quad model, block run {label}",
        f'.include "{settings["SIGNOFF_HEADER"]}"',
        f'.include "{settings["SIGNOFF_NETLIST"]}"',
        "",
    ]
    if block.biased:
        lines += bias_lines(top, block, instance) + [""]
    lines += ["* BLOCK", instance.line(rename), ""]

    loads = [(node, top.wire_load(node)) for node in block.wired if top.wire_load(node) > 0]
    if loads:
        lines += ["* WIRE LOADS"]
        lines += [f"cwire_{node} {node} 0 {farads:.6g}" for node, farads in loads]
        lines += [""]
    return lines


def write_deck(settings, top, block, group, label):
    lines = circuit_lines(settings, top, block, label)
    ports, count = port_lines(block, group)
    vectors = [f"s_{i}_{j}" for i in range(1, count + 1) for j in range(1, count + 1)]
    points, start, stop = BAND
    lines += ports + [
        "",
        ".control",
        "set num_threads=1",
        f"sp lin {points} {start:g} {stop:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata block_{label}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return hqspice.save_deck(settings, f"block_{label}", lines), vectors, count


# RUNS

def run(settings, top, block):
    pairs = len(block.ports)
    parts = []
    for number, group in enumerate(groups(pairs), start=1):
        label = block.name if pairs <= GROUP_PAIRS else f"{block.name}_{number}"
        deck, vectors, count = write_deck(settings, top, block, group, label)
        table = hqspice.simulate(settings, deck, "frequency", vectors)
        parts.append((group, network.differential(network.single_ended(table, count, deck.with_suffix(".txt")))))
    return network.assemble(parts, pairs)


def run_all(settings, top_level=TOP_LEVEL, lower_levels=False):
    top = netlist.read_top_level(top_level)
    check_symmetry(top)
    chosen = blocks(top)
    if lower_levels:
        chosen.update(level_blocks(top))
    return {name: run(settings, top, block) for name, block in chosen.items()}
