import numpy
import skrf

from hqmeasure.waveform import read_wrdata

SINGLE_Z0 = 25.0
DIFFERENTIAL_Z0 = 2 * SINGLE_Z0
COMMON_Z0 = SINGLE_Z0 / 2


# READING

def read_ports(path, ports):
    """Single-ended S-parameters of an ngspice .sp run that wrote S_i_j for ports 1 to N."""
    return single_ended(read_wrdata(path), ports, path)


def single_ended(vectors, ports, path):
    if "frequency" not in vectors:
        raise ValueError(f"{path}: no frequency column")
    frequency = numpy.real(vectors["frequency"])
    if numpy.iscomplexobj(vectors["frequency"]) and numpy.any(numpy.imag(vectors["frequency"]) != 0):
        raise ValueError(f"{path}: frequency column is complex")
    if frequency.size < 1 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is empty or not strictly increasing")

    s = numpy.zeros((frequency.size, ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            name = f"s_{i + 1}_{j + 1}"
            if name not in vectors:
                raise ValueError(f"{path}: no column {name}")
            if not numpy.iscomplexobj(vectors[name]):
                raise ValueError(f"{path}: {name} has one column, a complex vector needs two")
            s[:, i, j] = vectors[name]
    if not numpy.all(numpy.isfinite(s)):
        raise ValueError(f"{path}: S-parameters hold NaN or infinite values")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=SINGLE_Z0)


def assemble(parts, ports, tolerance=1e-6):
    """Whole N-port from (ports, network) parts whose other ports were closed in the reference.

    An entry found in more than one part must agree in all of them.
    """
    if not parts:
        raise ValueError("no parts to assemble")
    frequency = parts[0][1].frequency
    s = numpy.full((frequency.npoints, ports, ports), numpy.nan, dtype=complex)
    for group, part in parts:
        if part.nports != len(group):
            raise ValueError(f"a part of {part.nports} ports stands for {len(group)}")
        if part.frequency != frequency:
            raise ValueError("the parts differ in frequency")
        for row, i in enumerate(group):
            for column, j in enumerate(group):
                value = part.s[:, row, column]
                known = s[:, i, j]
                if numpy.all(numpy.isfinite(known)) and numpy.max(numpy.abs(known - value)) > tolerance:
                    raise ValueError(f"S{i + 1}{j + 1} differs between parts by "
                                     f"{numpy.max(numpy.abs(known - value)):.3g}")
                s[:, i, j] = value
    missing = [(i + 1, j + 1) for i in range(ports) for j in range(ports) if not numpy.all(numpy.isfinite(s[:, i, j]))]
    if missing:
        raise ValueError(f"no part holds S{missing[0][0]}{missing[0][1]}")
    return skrf.Network(frequency=frequency, s=s, z0=parts[0][1].z0[0, 0])


# MODES

def differential(network):
    """Differential-mode N-port of a 2N-port whose ports run p1 n1 p2 n2 ..."""
    if network.nports % 2:
        raise ValueError(f"a differential network needs pairs of ports, got {network.nports}")
    if not numpy.allclose(network.z0, SINGLE_Z0):
        raise ValueError(f"single-ended ports must all be {SINGLE_Z0:g} ohm")
    pairs = network.nports // 2
    mixed = network.copy()
    mixed.se2gmm(p=pairs, z0_mm=numpy.array([DIFFERENTIAL_Z0] * pairs + [COMMON_Z0] * pairs))
    return mixed.subnetwork(list(range(pairs)))


def even_share(combiner, inputs):
    """Two-port that one of `inputs` equal branches sees, from its port to the last port.

    With the same wave a on every input, one input reflects sum_j S_1j a and the
    output takes sum_j S_oj a, so the share is [[sum_j S_1j, S_1o], [sum_j S_oj, S_oo]].
    """
    if combiner.nports != inputs + 1:
        raise ValueError(f"a combiner of {inputs} inputs needs {inputs + 1} ports, got {combiner.nports}")
    s = combiner.s
    share = numpy.empty((s.shape[0], 2, 2), dtype=complex)
    share[:, 0, 0] = numpy.sum(s[:, 0, :inputs], axis=1)
    share[:, 0, 1] = s[:, 0, inputs]
    share[:, 1, 0] = numpy.sum(s[:, inputs, :inputs], axis=1)
    share[:, 1, 1] = s[:, inputs, inputs]
    return skrf.Network(frequency=combiner.frequency, s=share, z0=combiner.z0[:, [0, inputs]])


# LOADING

def terminate(network, port, reflection):
    """Network with one port closed by a load of the given reflection at each frequency."""
    reflection = numpy.asarray(reflection, dtype=complex)
    if reflection.shape != (network.frequency.npoints,):
        raise ValueError(f"a load needs one reflection a frequency, got shape {reflection.shape}")
    load = skrf.Network(frequency=network.frequency, s=reflection.reshape(-1, 1, 1), z0=network.z0[:, [port]])
    return skrf.network.connect(network, port, load, 0)


def input_reflection(network):
    """Reflection at port 1 of a two-port whose port 2 sees its reference impedance."""
    return network.s[:, 0, 0]


def node_transfer(left, right):
    """Voltage at the joint of left ** right per volt of source EMF.

    The source and the far load are the reference impedance. The joint's voltage
    is sqrt(Z0) (a + b), with a = S21 a_s / (1 - S22 G), b = G a, G the right-hand
    input reflection and a_s = E / (2 sqrt(Z0)).
    """
    reflection = input_reflection(right)
    incident = left.s[:, 1, 0] / (1 - left.s[:, 1, 1] * reflection)
    return incident * (1 + reflection) / 2
