import math
from dataclasses import dataclass

import numpy

import hqspice

from . import blocks, chain, netlist, network

BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0
BIAS = "xbias"

# The quadrature probe drives 1 S into this inductor, so its node carries j f / f0 times the
# port voltage, which is j at 2.45 GHz.
TURN_HENRY = 1.0 / (2 * math.pi * chain.FREQUENCY)

# A correlation matrix may go this far below zero, as a share of its trace, before the table is
# taken for garbled. A passive two-port's waves are fully correlated, and its matrix rounds to
# about -1e-10 of its trace.
NEGATIVE_SHARE = 1e-4

# Largest difference between a passive block's own .noise and its loss, as a share of kT
LOSS_TOLERANCE = 0.02

# The connection of every block and the cascade of one path must agree in gain, since the
# branches are equal.
GAIN_TOLERANCE_DB = 0.01

# Termination segment of the input match, held to 4kTR in .noise
POLY_CHECK = "sky130_fd_pr__res_high_po w=5.73 l=0.5"
POLY_TOLERANCE = 0.05


def kelvin(settings):
    try:
        celsius = float(settings["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ValueError(f"SIGNOFF_TEMP is {settings.get('SIGNOFF_TEMP')!r}, not a temperature") from None
    if not math.isfinite(celsius) or celsius < -273.15:
        raise ValueError(f"SIGNOFF_TEMP is {celsius!r}, not a temperature")
    return celsius + 273.15


# NOISE WAVES
# The estimate cascades noise wave correlation matrices, each block's from its own .noise, through
# the connection of every block in the top level. Each block is b = S a + c in differential mode at 50 ohm, where c holds the waves that its own
# noise sends out of its ports into matched loads, and C = E[c c^H] in W/Hz is its noise wave
# correlation matrix. With every port closed in noiseless 25 ohm a side, a port's differential
# voltage is sqrt(50) c, so C follows from the densities of the port voltages, of each two
# ports' sum, and of each sum with the second port turned by 90 degrees.

def pairs(ports):
    return [(first, second) for first in range(1, ports + 1) for second in range(first + 1, ports + 1)]


def vector_names(ports):
    names = [f"port_{index}" for index in range(1, ports + 1)]
    for first, second in pairs(ports):
        names += [f"sum_{first}_{second}", f"turn_{first}_{second}"]
    return names


def turn(frequency):
    return 2 * math.pi * numpy.asarray(frequency) * TURN_HENRY


def correlation(table, ports, path):
    """Noise wave correlation matrices (frequency, port, port) in W/Hz from a block's .noise table."""
    if "frequency" not in table:
        raise ValueError(f"{path}: no frequency column in the .noise table")
    frequency = numpy.real(table["frequency"])
    if frequency.size < 1 or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(frequency <= 0):
        raise ValueError(f"{path}: frequency is empty, not positive or not strictly increasing")

    density = {}
    for name in vector_names(ports):
        if name not in table:
            raise ValueError(f"{path}: no column {name}, the .noise table is incomplete")
        values = table[name]
        if numpy.iscomplexobj(values) or values.shape != frequency.shape:
            raise ValueError(f"{path}: {name} is not one real noise density a frequency")
        if not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
            raise ValueError(f"{path}: {name} holds a negative or non-finite noise density")
        density[name] = values ** 2

    # E|v_i + v_j|^2 = S_i + S_j + 2 Re R_ij and E|v_i + j k v_j|^2 = S_i + k^2 S_j + 2 k Im R_ij,
    # with R_ij = E[v_i v_j*].
    k = turn(frequency)
    product = numpy.zeros((frequency.size, ports, ports), dtype=complex)
    for index in range(ports):
        product[:, index, index] = density[f"port_{index + 1}"]
    for first, second in pairs(ports):
        own = density[f"port_{first}"]
        other = density[f"port_{second}"]
        real = (density[f"sum_{first}_{second}"] - own - other) / 2
        imaginary = (density[f"turn_{first}_{second}"] - own - k ** 2 * other) / (2 * k)
        product[:, first - 1, second - 1] = real + 1j * imaginary
        product[:, second - 1, first - 1] = real - 1j * imaginary

    for point, matrix in enumerate(product):
        lowest = numpy.min(numpy.linalg.eigvalsh(matrix))
        if lowest < -NEGATIVE_SHARE * numpy.real(numpy.trace(matrix)):
            raise ValueError(f"{path}: the port densities at {frequency[point] / 1e9:.4g} GHz make no "
                             f"correlation matrix (eigenvalue {lowest:.3g} V^2/Hz), the table is garbled")
    return frequency, product / network.DIFFERENTIAL_Z0


def loss_correlation(s, kelvin):
    """Bosma's theorem: a passive block at one temperature has C = k T (I - S S^H)."""
    identity = numpy.eye(s.shape[-1])
    return BOLTZMANN * kelvin * (identity - s @ numpy.conj(numpy.swapaxes(s, -1, -2)))


# BLOCK NOISE RUNS
# The block runs of the .sp, with every port closed in a noiseless 25 ohm a side and probes that
# add and turn the port voltages. The probes are controlled sources and an inductor, which make
# no noise.

def outside_pairs(block):
    if not block.biased:
        return list(block.ports)
    return [(f"port_{index}p", f"port_{index}n") for index in range(1, len(block.ports) + 1)]


def probe_lines(block):
    lines = ["* NOISE PROBES", "vnoise noise_input 0 dc 0 ac 1"]
    for index, (positive, negative) in enumerate(outside_pairs(block), start=1):
        lines += [
            f"eport_{index} port_{index} 0 {positive} {negative} 1",
            f"gturn_{index} 0 turned_{index} port_{index} 0 1",
            f"lturn_{index} turned_{index} 0 {TURN_HENRY:.9g}",
        ]
    for first, second in pairs(len(block.ports)):
        lines += [
            f"bsum_{first}_{second} sum_{first}_{second} 0 v=v(port_{first})+v(port_{second})",
            f"bturn_{first}_{second} turn_{first}_{second} 0 v=v(port_{first})+v(turned_{second})",
        ]
    return lines


def noise_control(label, names):
    points, start, stop = blocks.BAND
    lines = [".control", "set num_threads=1"]
    lines += [f"noise v({name}) vnoise lin {points} {start:g} {stop:g}" for name in names]
    # Each noise analysis adds a plot of densities and one of totals, so the k-th densities are in
    # noise(2k - 1).
    lines += ["setplot noise1"]
    lines += [f"let {name} = noise{2 * number - 1}.onoise_spectrum" for number, name in enumerate(names, start=1)]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {label}.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return lines


def write_noise_deck(settings, top, block):
    label = f"noise_{block.name}"
    ports, _ = blocks.port_lines(block, ())
    # The closing resistors are made noiseless, so that a port's noise is the block's own.
    ports = [f"{line} noisy=0" if line.startswith("rclose_") else line for line in ports]
    names = vector_names(len(block.ports))
    lines = blocks.circuit_lines(settings, top, block, label) + ports + [""] + probe_lines(block) + [
        "",
        "* KLU breaks .noise",
        ".options sparse",
        "",
    ] + noise_control(label, names)
    return hqspice.save_deck(settings, label, lines), names


def check_solver(settings, deck):
    log = (settings["work"] / f"{deck.stem}.log").read_text()
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise ValueError(f"{deck.stem}: the .noise run did not use the sparse solver, see its log")


def run_block(settings, top, block):
    deck, names = write_noise_deck(settings, top, block)
    table = hqspice.simulate(settings, deck, "frequency", names)
    check_solver(settings, deck)
    return correlation(table, len(block.ports), deck.with_suffix(".txt"))


def poly_noise_ratio(settings):
    """Density of a poly resistor's noise in .noise against 4kTR, at 1 MHz and 10 uA."""
    label = "noise_poly"
    lines = [
        "* horizon_quad model, poly resistor noise",
        f'.include "{settings["SIGNOFF_HEADER"]}"',
        "",
        "ibias 0 end dc 10u ac 1",
        f"xpoly end 0 0 {POLY_CHECK}",
        "",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "op",
        "let ohms = v(end) / 10u",
        "noise v(end) ibias lin 1 1meg 1meg",
        "setplot noise1",
        "let ohms = op1.ohms",
        "let density = onoise_spectrum",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {label}.txt density ohms",
        ".endc",
        ".end",
    ]
    deck = hqspice.save_deck(settings, label, lines)
    table = hqspice.simulate(settings, deck, "frequency", ["density", "ohms"])
    check_solver(settings, deck)
    ohms = float(table["ohms"][0])
    if not ohms > 0:
        raise ValueError(f"{label}: the poly resistor reads {ohms!r} ohm")
    return float(table["density"][0]) ** 2 / (4 * BOLTZMANN * kelvin(settings) * ohms)


# CONNECTION
# The blocks join port to port, a = Gamma b, so b = S Gamma b + c gives b = (I - S Gamma)^-1 c,
# and the wave into the load is a row t of Gamma (I - S Gamma)^-1. Its noise density is the sum of
# t_k C_k t_k^H over the blocks, which counts the branches as the separate sources that they are.
# The source is a matched 50 ohm at the circuit's temperature and the load a noiseless 50 ohm.

@dataclass
class Part:
    name: str
    stage: str
    ports: list
    s: numpy.ndarray
    c: numpy.ndarray


def join(parts, source, load):
    """Transfer from each part's noise waves to the wave into the load, a frequency a row."""
    names = [part.name for part in parts]
    if len(set(names)) != len(names):
        raise ValueError("two parts share a name")
    for name in (source, load):
        if name not in names:
            raise ValueError(f"no part is named {name}")
    points = parts[0].s.shape[0]
    offsets = {}
    where = {}
    count = 0
    for part in parts:
        if part.s.shape != (points, len(part.ports), len(part.ports)) or part.c.shape != part.s.shape:
            raise ValueError(f"{part.name}: S and C must be {points} matrices of its {len(part.ports)} ports")
        offsets[part.name] = count
        for index, pair in enumerate(part.ports):
            where.setdefault(tuple(pair), []).append(count + index)
        count += len(part.ports)

    gamma = numpy.zeros((count, count))
    for pair, indices in where.items():
        if len(indices) != 2:
            raise ValueError(f"node pair {pair[0]} {pair[1]} joins {len(indices)} ports, two are needed")
        first, second = indices
        gamma[first, second] = gamma[second, first] = 1

    s = numpy.zeros((points, count, count), dtype=complex)
    for part in parts:
        start = offsets[part.name]
        s[:, start:start + len(part.ports), start:start + len(part.ports)] = part.s
    into_load = offsets[load]
    rows = numpy.array([(gamma @ numpy.linalg.inv(numpy.eye(count) - s[point] @ gamma))[into_load]
                        for point in range(points)])
    return {part.name: rows[:, offsets[part.name]:offsets[part.name] + len(part.ports)] for part in parts}


def densities(parts, transfers):
    """Noise density that each part delivers to the load, W/Hz."""
    return {part.name: numpy.real(numpy.einsum("fi,fij,fj->f", transfers[part.name], part.c,
                                               numpy.conj(transfers[part.name])))
            for part in parts}


def terminal(name, pair, points, kelvin):
    density = BOLTZMANN * kelvin
    return Part(name, name, [pair], numpy.zeros((points, 1, 1), dtype=complex),
                numpy.full((points, 1, 1), density, dtype=complex))


# CHAIN

def copies(top):
    """Every top-level block instance with the block run that stands for it."""
    runs = blocks.blocks(top)
    found = {}
    for name, instance in top.instances.items():
        if name == BIAS:
            continue
        same = [block for block in runs.values()
                if top.instance(block.instance).cell == instance.cell
                and top.instance(block.instance).parameters == instance.parameters]
        if len(same) != 1:
            raise ValueError(f"{name} matches {len(same)} block runs, one is needed")
        block = same[0]
        model = top.instance(block.instance)
        positions = [(model.nodes.index(positive), model.nodes.index(negative)) for positive, negative in block.ports]
        found[name] = (block, [(instance.nodes[first], instance.nodes[second]) for first, second in positions])
    return found


def connect(top, networks, correlations, kelvin):
    points = next(iter(networks.values())).frequency.npoints
    parts = [Part(name, block.name, ports, networks[block.name].s, correlations[block.name])
             for name, (block, ports) in copies(top).items()]
    parts.append(terminal("source", tuple(top.ports[0:2]), points, kelvin))
    parts.append(terminal("load", tuple(top.ports[2:4]), points, 0.0))
    return parts


@dataclass
class Estimate:
    frequency: numpy.ndarray
    gain: numpy.ndarray
    stages: dict
    counts: dict
    loss_errors: dict
    gain_error_db: float

    @property
    def density(self):
        return sum(self.stages.values())

    @property
    def noise_factor(self):
        added = self.density - self.stages["source"]
        return 1 + added / (BOLTZMANN * STANDARD_KELVIN * self.gain)


def loss_error(networks, correlations, name, kelvin):
    difference = correlations[name] - loss_correlation(networks[name].s, kelvin)
    return float(numpy.max(numpy.abs(difference)) / (BOLTZMANN * kelvin))


def estimate(settings, top_level=blocks.TOP_LEVEL):
    top = netlist.read_top_level(top_level)
    blocks.check_symmetry(top)
    temperature = kelvin(settings)

    networks = blocks.run_all(settings, top_level)
    correlations = {}
    for name, block in blocks.blocks(top).items():
        frequency, correlations[name] = run_block(settings, top, block)
        if numpy.max(numpy.abs(frequency - networks[name].frequency.f)) > 1.0:
            raise ValueError(f"{name}: the .noise and .sp runs differ in frequency")

    # Passive blocks must make the noise of their loss, which also shows that the poly
    # resistors and inductor losses make noise in .noise.
    loss_errors = {name: loss_error(networks, correlations, name, temperature)
                   for name, block in blocks.blocks(top).items() if not block.biased}
    for name, error in loss_errors.items():
        if error > LOSS_TOLERANCE:
            raise ValueError(f"{name}: its .noise differs from the noise of its loss by {error:.3g} kT")

    parts = connect(top, networks, correlations, temperature)
    transfers = join(parts, "source", "load")
    gain = numpy.abs(transfers["source"][:, 0]) ** 2
    whole, _ = chain.cascade(networks)
    gain_error_db = float(numpy.max(numpy.abs(10 * numpy.log10(gain / numpy.abs(whole.s[:, 1, 0]) ** 2))))
    if not gain_error_db <= GAIN_TOLERANCE_DB:
        raise ValueError(f"the noise connection's gain differs from the cascade's by {gain_error_db:.3g} dB")

    # Branches are separate sources, so their densities add.
    delivered = densities(parts, transfers)
    stages = {}
    counts = {}
    for part in sorted(parts, key=lambda item: item.name != "source"):
        if part.name == "load":
            continue
        stages[part.stage] = stages.get(part.stage, 0.0) + delivered[part.name]
        counts[part.stage] = counts.get(part.stage, 0) + 1
    return Estimate(networks["match"].frequency.f, gain, stages, counts, loss_errors, gain_error_db)


# LEVELS

def dbm_per_hz(watts_per_hz):
    watts_per_hz = numpy.asarray(watts_per_hz, dtype=float)
    if numpy.any(~numpy.isfinite(watts_per_hz)) or numpy.any(watts_per_hz <= 0):
        raise ValueError(f"noise density {watts_per_hz!r} W/Hz is not positive and finite")
    return 10 * numpy.log10(watts_per_hz / 1e-3)


def nanovolts(watts_per_hz, ohms=network.DIFFERENTIAL_Z0):
    return 1e9 * numpy.sqrt(numpy.asarray(watts_per_hz) * ohms)
