import math
import re
from dataclasses import dataclass

import numpy

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")
PAIRS = ("d-g", "d-s", "d-b", "g-s", "g-b", "s-b")
DEPTH_LIMIT = 64


@dataclass(frozen=True)
class Device:
    path: str
    drain: str
    gate: str
    source: str
    body: str

    def node(self, terminal):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}[terminal]


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


# PARSING

def _strip_comment(line):
    # ngspice takes '$' and ';' as comments only at the start of a word, so a
    # net name such as a$b survives.
    match = re.search(r"(^|\s)[$;]", line)
    return line[:match.start()] if match else line


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = _strip_comment(raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation line with nothing to continue: {raw.strip()!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    depth = 0
    current = ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def _positional(tokens):
    names = []
    for token in tokens:
        if token == "params:" or "=" in token:
            break
        names.append(token)
    return names


def _instance(line):
    names = _positional(_tokens(line))
    if len(names) < 2:
        raise ValueError(f"instance line names no subcircuit: {line!r}")
    return names[0], names[1:-1], names[-1]


def _parse(text):
    subcircuits = {}
    stack = []
    globals_ = set()
    for line in _lines(text):
        words = _tokens(line)
        card = words[0]
        if card == ".subckt":
            names = _positional(words[1:])
            if not names:
                raise ValueError(f".subckt without a name: {line!r}")
            stack.append(Subcircuit(names[0], names[1:], []))
        elif card == ".ends":
            if not stack:
                raise ValueError(f".ends without .subckt: {line!r}")
            done = stack.pop()
            if done.name in subcircuits:
                raise ValueError(f"subcircuit {done.name} is defined twice")
            subcircuits[done.name] = done
        elif card == ".global":
            globals_.update(words[1:])
        elif card.startswith("x") and stack:
            stack[-1].instances.append(_instance(line))
    if stack:
        raise ValueError(f"subcircuit {stack[-1].name} has no .ends")
    return subcircuits, globals_


# FLATTENING

def _expand(subcircuits, globals_, body, nets, prefix, depth, devices):
    if depth > DEPTH_LIMIT:
        raise ValueError(f"hierarchy deeper than {DEPTH_LIMIT} levels at {prefix}, recursive subcircuit?")

    def resolve(net):
        net = "0" if net in GROUND else net
        if net == "0" or net in globals_:
            return net
        if net in nets:
            return nets[net]
        return f"{prefix}.{net}" if prefix else net

    for instance, connections, model in body.instances:
        path = f"{prefix}.{instance}" if prefix else instance
        connected = [resolve(net) for net in connections]

        if model.startswith(KIT_PREFIX):
            if model in MOSFETS:
                if len(connected) != 4:
                    raise ValueError(f"{path}: {model} needs 4 nodes, got {len(connected)}")
                devices.append(Device(path, *connected))
            continue

        if model not in subcircuits:
            raise ValueError(f"{path}: subcircuit {model} is not defined")
        child = subcircuits[model]
        if len(connected) != len(child.ports):
            raise ValueError(f"{path}: {model} has {len(child.ports)} ports, "
                             f"the instance connects {len(connected)}")
        _expand(subcircuits, globals_, child, dict(zip(child.ports, connected)), path, depth + 1, devices)


def mosfets(netlist_text, top_lines):
    subcircuits, globals_ = _parse(netlist_text)
    if isinstance(top_lines, str):
        top_lines = top_lines.splitlines()

    top = Subcircuit("", [], [])
    for line in _lines("\n".join(top_lines)):
        if line.startswith("x"):
            top.instances.append(_instance(line))

    devices = []
    _expand(subcircuits, globals_, top, {}, "", 0, devices)
    return devices


def nodes(devices):
    return sorted({device.node(terminal) for device in devices for terminal in TERMINALS} - {"0"})


# STRESS

def worst_pair(waveforms, devices, start=None):
    if not devices:
        raise ValueError("no devices to check")
    if "time" not in waveforms:
        raise ValueError("waveforms hold no time axis")
    time = numpy.asarray(waveforms["time"], dtype=float)
    window = time >= start if start is not None else numpy.ones(time.size, dtype=bool)
    if not numpy.any(window):
        raise ValueError(f"no time points at or after {start:g} s")

    cache = {}

    def trace(node):
        if node == "0":
            return numpy.zeros(numpy.count_nonzero(window))
        if node not in cache:
            if node not in waveforms:
                raise ValueError(f"node {node} is missing from the waveforms")
            value = numpy.asarray(waveforms[node], dtype=float)
            if value.shape != time.shape:
                raise ValueError(f"node {node} has {value.size} points, time has {time.size}")
            if not numpy.all(numpy.isfinite(value[window])):
                raise ValueError(f"node {node} holds NaN or infinite values")
            cache[node] = value[window]
        return cache[node]

    worst = (-1.0, None, None)
    for device in devices:
        for pair in PAIRS:
            first, second = pair.split("-")
            volts = float(numpy.max(numpy.abs(trace(device.node(first)) - trace(device.node(second)))))
            if volts > worst[0]:
                worst = (volts, device.path, pair)
    return worst


def worst_in_table(table, devices, start=None):
    """worst_pair over a simulation table that holds v(node) of every device terminal."""
    waveforms = {"time": table["time"]}
    for node in nodes(devices):
        waveforms[node] = table[f"v({node})"]
    return worst_pair(waveforms, devices, start)


# STRESS FROM PAIR MAXIMA
# A long run keeps its waveforms in the simulator, which hands back the largest voltage of each
# node pair instead.

def _pair_key(device, pair):
    """The device's two nodes of a terminal pair in the order node_pairs keys them, or None if they are one node."""
    first, second = (device.node(terminal) for terminal in pair.split("-"))
    if first == second:
        return None
    if first == "0" or (second != "0" and second < first):
        first, second = second, first
    return first, second


def node_pairs(devices):
    """Every distinct pair of nodes that some terminal pair of a device spans, ground last in a pair."""
    keys = {_pair_key(device, pair) for device in devices for pair in PAIRS}
    return sorted(keys - {None})


def worst_from_maxima(devices, maxima):
    """worst_pair from the largest voltage of each node pair over a run, keyed as node_pairs gives them."""
    if not devices:
        raise ValueError("no devices to check")
    worst = (-1.0, None, None)
    for device in devices:
        for pair in PAIRS:
            key = _pair_key(device, pair)
            if key is None:
                volts = 0.0
            else:
                if key not in maxima:
                    raise ValueError(f"no maximum for the nodes {key[0]} and {key[1]} of {device.path}")
                volts = float(maxima[key])
                if not math.isfinite(volts) or volts < 0:
                    raise ValueError(f"the maximum across {key[0]} and {key[1]} is {volts!r}, not a voltage")
            if volts > worst[0]:
                worst = (volts, device.path, pair)
    return worst
