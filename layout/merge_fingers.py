import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


# PARSING

def parse_mosfet(line):
    words = line.split()
    if len(words) < 7 or not words[0].upper().startswith("X") or not MOSFET.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"unreadable parameter {word!r} in {line.strip()!r}")
        try:
            parameters[match[1].lower()] = float(match[2])
        except ValueError:
            raise NetlistError(f"parameter {word!r} is not a number in {line.strip()!r}") from None
    missing = [name for name in SUMMED + ("l",) if name not in parameters]
    if missing:
        raise NetlistError(f"{words[0]} lacks {', '.join(missing)}")
    if "nf" in parameters or "m" in parameters:
        raise NetlistError(f"{words[0]} already carries nf or m, so it is not one finger")
    drain, gate, source, body = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": words[5], "parameters": parameters}


# MERGING

def group_key(finger):
    # Drain and source are interchangeable, so a finger drawn the other way round joins the group.
    ends = tuple(sorted((finger["drain"], finger["source"])))
    return finger["model"], finger["parameters"]["l"], finger["gate"], finger["body"], ends


def merge_group(fingers):
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        flipped = finger["drain"] != first["drain"]
        for name in SUMMED:
            totals[name] += finger["parameters"][SWAPPED.get(name, name) if flipped else name]
    terminals = " ".join(first[terminal] for terminal in ("drain", "gate", "source", "body"))
    values = " ".join(f"{name}={totals[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
    return f"{first['name']} {terminals} {first['model']} {values} l={first['parameters']['l']:g} nf={len(fingers)}"


def merge(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one subcircuit")

    groups = {}
    kept = []
    for index, line in enumerate(lines):
        finger = parse_mosfet(line) if starts[0] < index < ends[0] else None
        if finger is None:
            kept.append(line)
            continue
        key = group_key(finger)
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(finger)
    if not groups:
        raise NetlistError("the subcircuit holds no MOSFET")

    merged = [merge_group(groups[entry]) if isinstance(entry, tuple) else entry for entry in kept]
    return "\n".join(["* parallel fingers merged by layout/merge_fingers.py"] + merged) + "\n"


# MAIN

def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        merged = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(merged)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
