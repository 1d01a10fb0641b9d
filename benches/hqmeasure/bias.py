import math
import re

from .waveform import read_lines

# ngspice's print writes one "name = value" line for each vector of length one
LINE = re.compile(r"^(\S+) = (\S+)$")


def read_printed(path):
    lines = read_lines(path)

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match[1].lower(), match[2]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is {text}, not a finite value")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} appears twice")
        values[name] = value
    if not values:
        raise ValueError(f"{path}: empty table")
    return values


def largest_error(operating, settled, nodes):
    """The node furthest from its operating point, and every node's distance in volts."""
    if not nodes:
        raise ValueError("no bias nodes given")
    for table, name in ((operating, "operating point"), (settled, "transient")):
        missing = [node for node in nodes if node not in table]
        if missing:
            raise ValueError(f"the {name} lacks {', '.join(missing)}")

    errors = {node: abs(settled[node] - operating[node]) for node in nodes}
    worst = max(nodes, key=lambda node: errors[node])
    return worst, errors
