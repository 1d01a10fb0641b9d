import numpy
import skrf

from .waveform import read_wrdata

PORTS = ("inp", "inn", "outp", "outn")
SINGLE_Z0 = 25.0
DIFFERENTIAL_Z0 = 50.0
COMMON_Z0 = 12.5


def read_four_port(path):
    vectors = read_wrdata(path)
    if "frequency" not in vectors:
        raise ValueError(f"{path}: no frequency column")
    frequency = vectors["frequency"]
    if numpy.iscomplexobj(frequency):
        if numpy.any(frequency.imag != 0):
            raise ValueError(f"{path}: frequency column is complex")
        frequency = frequency.real
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not strictly increasing")

    s = numpy.zeros((frequency.size, 4, 4), dtype=complex)
    for i in range(1, 5):
        for j in range(1, 5):
            name = f"s_{i}_{j}"
            if name not in vectors:
                raise ValueError(f"{path}: no column {name}")
            if not numpy.iscomplexobj(vectors[name]):
                raise ValueError(f"{path}: {name} has one column, a complex vector needs two")
            s[:, i - 1, j - 1] = vectors[name]

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=SINGLE_Z0)
    network.port_names = list(PORTS)
    return network


def mixed_mode(network):
    if network.nports != 4:
        raise ValueError(f"mixed mode needs a 4-port, got {network.nports} ports")
    if not numpy.allclose(network.z0, SINGLE_Z0):
        raise ValueError(f"single-ended ports must all be {SINGLE_Z0:g} ohm")

    # PORT ORDER
    # se2gmm pairs adjacent ports (0, 1) and (2, 3) and returns D1 D2 C1 C2, so the
    # ports are put in the order inp inn outp outn before the conversion.
    names = list(network.port_names or [])
    order = [names.index(port) for port in PORTS] if sorted(names) == sorted(PORTS) else [0, 1, 2, 3]
    mixed = network.subnetwork(order)
    mixed.se2gmm(p=2, z0_mm=numpy.array([DIFFERENTIAL_Z0, DIFFERENTIAL_Z0, COMMON_Z0, COMMON_Z0]))

    dd = mixed.subnetwork([0, 1])
    cc = mixed.subnetwork([2, 3])
    dd.port_names = ["d1", "d2"]
    cc.port_names = ["c1", "c2"]
    return dd, cc


def two_port(network):
    if network.nports != 2:
        raise ValueError(f"stability factors need a 2-port, got {network.nports} ports")
    s = network.s
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def rollett_k(network):
    s11, s12, s21, s22 = two_port(network)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + numpy.abs(delta) ** 2
    denominator = 2 * numpy.abs(s12 * s21)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        k = numerator / denominator
    if numpy.any(numpy.isnan(k)):
        raise ValueError("Rollett k is undefined (0/0) at some frequency")
    return k


def mu(network):
    # Edwards-Sinsky mu with |S11| in the numerator, the distance from the centre of
    # the load plane to its nearest load that makes |input reflection| reach 1.
    s11, s12, s21, s22 = two_port(network)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - numpy.abs(s11) ** 2
    denominator = numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        value = numerator / denominator
    if numpy.any(numpy.isnan(value)):
        raise ValueError("mu is undefined (0/0) at some frequency")
    return value
