import numpy
import pytest
import skrf

from hqmeasure.mixedmode import mixed_mode, mu, read_four_port, rollett_k

FREQUENCY = numpy.array([1e9, 2.45e9, 5e9])

# Mode values of a hand-built 4-port: forward and reverse transmission and
# reflection for the differential and the common mode, all distinct.
DM_FORWARD = 0.5 * numpy.exp(-0.3j)
CM_FORWARD = -0.2j
DM_REVERSE = 0.05
CM_REVERSE = 0.01 + 0.02j
DM_REFLECTION = 0.1 + 0.05j
CM_REFLECTION = -0.3


def single_ended():
    # Differential wave (a_p - a_n)/sqrt(2), common wave (a_p + a_n)/sqrt(2)
    def block(differential, common):
        return numpy.array([[common + differential, common - differential],
                            [common - differential, common + differential]]) / 2

    s = numpy.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    s[:, 0:2, 0:2] = block(DM_REFLECTION, CM_REFLECTION)
    s[:, 2:4, 2:4] = block(DM_REFLECTION, CM_REFLECTION)
    s[:, 2:4, 0:2] = block(DM_FORWARD, CM_FORWARD)
    s[:, 0:2, 2:4] = block(DM_REVERSE, CM_REVERSE)
    return s


def write_table(path, s, skip=None):
    names = ["frequency"]
    columns = [FREQUENCY]
    for i in range(1, 5):
        for j in range(1, 5):
            if (i, j) == skip:
                continue
            names += [f"S_{i}_{j}", f"S_{i}_{j}"]
            columns += [s[:, i - 1, j - 1].real, s[:, i - 1, j - 1].imag]
    rows = numpy.column_stack(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def network(source, tmp_path):
    if source == "table":
        path = tmp_path / "four.txt"
        write_table(path, single_ended())
        return read_four_port(path)

    plain = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=single_ended(), z0=25.0)
    if source == "plain":
        return plain
    shuffled = plain.subnetwork([2, 0, 3, 1])
    shuffled.port_names = ["outp", "inp", "outn", "inn"]
    return shuffled


@pytest.mark.parametrize("source", ["table", "plain", "shuffled"])
def test_read_and_convert(source, tmp_path):
    four_port = network(source, tmp_path)
    dd, cc = mixed_mode(four_port)

    numpy.testing.assert_allclose(four_port.z0, 25.0)
    numpy.testing.assert_allclose(dd.z0, 50.0)
    numpy.testing.assert_allclose(cc.z0, 12.5)
    numpy.testing.assert_allclose(dd.f, FREQUENCY)
    expected_dd = [[DM_REFLECTION, DM_REVERSE], [DM_FORWARD, DM_REFLECTION]]
    expected_cc = [[CM_REFLECTION, CM_REVERSE], [CM_FORWARD, CM_REFLECTION]]
    for index in range(FREQUENCY.size):
        numpy.testing.assert_allclose(dd.s[index], expected_dd, atol=1e-8)
        numpy.testing.assert_allclose(cc.s[index], expected_cc, atol=1e-8)


def test_crossed_line():
    # inp to outn and inn to outp: the differential mode flips, the common mode does not
    s = numpy.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    s[:, 3, 0] = s[:, 0, 3] = s[:, 2, 1] = s[:, 1, 2] = numpy.exp(-0.4j)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=25.0)

    dd, cc = mixed_mode(network)

    numpy.testing.assert_allclose(dd.s[:, 1, 0], -numpy.exp(-0.4j), atol=1e-12)
    numpy.testing.assert_allclose(cc.s[:, 1, 0], numpy.exp(-0.4j), atol=1e-12)
    numpy.testing.assert_allclose(dd.s[:, 0, 0], 0.0, atol=1e-12)


def test_missing_parameter_raises(tmp_path):
    path = tmp_path / "four.txt"
    write_table(path, single_ended(), skip=(3, 2))
    with pytest.raises(ValueError, match="s_3_2"):
        read_four_port(path)


def test_k_and_mu_by_hand():
    s11, s12, s21, s22 = 0.5j, 0.1, 2.0, 0.3
    s = numpy.array([[[s11, s12], [s21, s22]]])
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.45e9], unit="hz"), s=s, z0=50.0)

    # delta = 0.15j - 0.2, |delta|^2 = 0.0625
    # k = (1 - 0.25 - 0.09 + 0.0625) / (2 * 0.2) = 1.80625
    # s22 - delta * conj(s11) = 0.3 - (0.075 + 0.1j) = 0.225 - 0.1j, magnitude sqrt(0.060625)
    # mu = 0.75 / (0.2462214 + 0.2) = 1.680780
    assert rollett_k(network)[0] == pytest.approx(1.80625, abs=1e-9)
    assert mu(network)[0] == pytest.approx(1.680780, abs=1e-6)
