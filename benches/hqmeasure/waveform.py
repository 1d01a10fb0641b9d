import re

import numpy

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _columns(names, path):
    # ngspice writes a complex vector as two adjacent columns of the same name
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, index + 1))
            index += 2
        else:
            groups.append((name, index, None))
            index += 1

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise ValueError(f"{path}:1: vector {name!r} appears more than once in the header")
        seen.add(name)
    return groups


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read table ({error.strerror})") from None


def read_wrdata(path):
    lines = read_lines(path)

    # HEADER
    header_number = None
    for number, line in enumerate(lines, start=1):
        if line.strip():
            header_number = number
            break
    if header_number is None:
        raise ValueError(f"{path}:1: empty table, no header line")
    names = lines[header_number - 1].lower().split()
    if any(NUMBER.fullmatch(name) for name in names):
        raise ValueError(f"{path}:{header_number}: header line holds a number, "
                         "write the table with 'set wr_vecnames'")
    groups = _columns(names, path)

    # ROWS
    rows = []
    for number, line in enumerate(lines[header_number:], start=header_number + 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise ValueError(f"{path}:{number}: {len(tokens)} columns where the header has {len(names)}")
        row = []
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise ValueError(f"{path}:{number}: {token!r} is not a finite number")
            row.append(float(token))
        if not all(numpy.isfinite(row)):
            raise ValueError(f"{path}:{number}: value out of floating-point range")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}:{header_number + 1}: empty table, no data rows after the header")

    table = numpy.array(rows, dtype=float)
    vectors = {}
    for name, real, imaginary in groups:
        if imaginary is None:
            vectors[name] = table[:, real].copy()
        else:
            vectors[name] = table[:, real] + 1j * table[:, imaginary]
    return vectors
