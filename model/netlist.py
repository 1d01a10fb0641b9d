import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict

    def line(self, rename):
        nodes = [rename.get(node, node) for node in self.nodes]
        parameters = [f"{key}={value}" for key, value in self.parameters.items()]
        return " ".join([self.name, *nodes, self.cell, *parameters])


@dataclass
class TopLevel:
    path: Path
    ports: list
    instances: dict = field(default_factory=dict)
    wire_loads: dict = field(default_factory=dict)

    def instance(self, name):
        if name not in self.instances:
            raise ValueError(f"{self.path}: no instance {name} in the top level")
        return self.instances[name]

    def wire_load(self, node):
        return self.wire_loads.get(node, 0.0)


def number(text, where):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"{where}: {text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def logical_lines(path):
    lines = []
    for number_, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number_}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number_, text.strip()))
    return lines


def read_top_level(path, name="horizon_quad"):
    """Instances and wire loads of one subcircuit, as written in its netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is not a file")
    top = None
    for line_number, text in logical_lines(path):
        where = f"{path}:{line_number}"
        words = text.split()
        card = words[0].lower()
        if card == ".subckt" and len(words) > 1 and words[1].lower() == name:
            top = TopLevel(path, [word.lower() for word in words[2:] if "=" not in word])
            continue
        if top is None:
            continue
        if card.startswith(".ends"):
            return top
        if card.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ValueError(f"{where}: instance {words[0]} has no cell")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    if not key or not value:
                        raise ValueError(f"{where}: garbled parameter {word!r}")
                    number(value, where)
                    parameters[key.lower()] = value
            top.instances[card] = Instance(card, [node.lower() for node in positional[:-1]],
                                           positional[-1].lower(), parameters)
        elif card.startswith("cwire"):
            if len(words) != 4:
                raise ValueError(f"{where}: wire load {words[0]} needs two nodes and a value")
            node, ground = words[1].lower(), words[2].lower()
            if ground != "vss":
                raise ValueError(f"{where}: wire load {words[0]} returns to {ground}, not vss")
            top.wire_loads[node] = top.wire_loads.get(node, 0.0) + number(words[3], where)
    if top is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    raise ValueError(f"{path}: subcircuit {name} has no .ends")
