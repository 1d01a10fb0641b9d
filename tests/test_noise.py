import math
from pathlib import Path

import numpy
import pytest

from hqmeasure.waveform import read_wrdata
from model import noise

import noise as noise_bench

CASES = Path(__file__).parent / "cases"
KT0 = noise.BOLTZMANN * noise.STANDARD_KELVIN


def two_port(s, c):
    return numpy.array([s], dtype=complex), numpy.array([c], dtype=complex)


def chain_of(first, second, kelvin=noise.STANDARD_KELVIN):
    """Source, two two-ports and a load in a row, with their transfers to the load."""
    parts = [
        noise.terminal("source", ("in_p", "in_n"), 1, kelvin),
        noise.Part("first", "first", [("in_p", "in_n"), ("mid_p", "mid_n")], *first),
        noise.Part("second", "second", [("mid_p", "mid_n"), ("out_p", "out_n")], *second),
        noise.terminal("load", ("out_p", "out_n"), 1, 0.0),
    ]
    transfers = noise.join(parts, "source", "load")
    return noise.densities(parts, transfers), abs(transfers["source"][0, 0]) ** 2


def noise_factor(densities, gain):
    added = densities["first"][0] + densities["second"][0]
    return 1 + added / (KT0 * gain)


def amplifier(gain, factor):
    # matched, with all of its noise leaving its output
    return two_port([[0, 0], [math.sqrt(gain), 0]], [[0, 0], [0, (factor - 1) * KT0 * gain]])


# CASCADE

def test_two_matched_stages_follow_friis():
    densities, gain = chain_of(amplifier(10.0, 2.0), amplifier(5.0, 4.0))
    assert gain == pytest.approx(50.0, rel=1e-12, abs=0)
    assert densities["source"][0] == pytest.approx(KT0 * 50.0, rel=1e-12, abs=0)
    assert noise_factor(densities, gain) == pytest.approx(2.0 + (4.0 - 1) / 10.0, rel=1e-12, abs=0)


def test_mismatched_stages_follow_the_wave_formula():
    # The output wave is c_B2 + S21B (c_A2 + S22A c_B1) / (1 - S22A S11B), and c_A1 runs into the source.
    s_a = [[0.2 + 0.1j, 0.05], [2.0 - 1.0j, 0.4 - 0.3j]]
    c_a = [[3e-21, 1e-21 + 2e-21j], [1e-21 - 2e-21j, 8e-21]]
    s_b = [[-0.3 + 0.5j, 0.1j], [1.5 + 0.5j, 0.1]]
    c_b = [[5e-21, 2e-21 - 3e-21j], [2e-21 + 3e-21j, 9e-21]]
    densities, gain = chain_of(two_port(s_a, c_a), two_port(s_b, c_b))

    loop = 1 - s_a[1][1] * s_b[0][0]
    a_row = numpy.array([0, s_b[1][0] / loop])
    b_row = numpy.array([s_b[1][0] * s_a[1][1] / loop, 1])
    expected_a = numpy.real(a_row @ numpy.array(c_a) @ a_row.conj())
    expected_b = numpy.real(b_row @ numpy.array(c_b) @ b_row.conj())
    assert densities["first"][0] == pytest.approx(expected_a, rel=1e-9, abs=0)
    assert densities["second"][0] == pytest.approx(expected_b, rel=1e-9, abs=0)
    assert gain == pytest.approx(abs(s_a[1][0] * s_b[1][0] / loop) ** 2, rel=1e-9, abs=0)


def test_attenuator_noise_factor_is_its_loss():
    s = numpy.array([[0, 0.5], [0.5, 0]])
    pad = two_port(s, noise.loss_correlation(s, noise.STANDARD_KELVIN))
    through = two_port([[0, 1], [1, 0]], numpy.zeros((2, 2)))
    densities, gain = chain_of(pad, through)
    assert gain == pytest.approx(0.25, rel=1e-12, abs=0)
    assert noise_factor(densities, gain) == pytest.approx(4.0, rel=1e-9, abs=0)


def test_a_port_left_open_is_refused():
    parts = [
        noise.terminal("source", ("in_p", "in_n"), 1, 300.0),
        noise.Part("first", "first", [("in_p", "in_n"), ("mid_p", "mid_n")], *amplifier(10.0, 2.0)),
        noise.terminal("load", ("out_p", "out_n"), 1, 0.0),
    ]
    with pytest.raises(ValueError, match="mid_p mid_n joins 1 ports"):
        noise.join(parts, "source", "load")


# TRANSISTORS' NOISE FACTOR

def test_source_share_is_scaled_to_290_kelvin():
    # A source at 580 K into a gain of 1 gives 2 kT0, and a chain adding kT0 has F = 2.
    source = 2 * KT0
    factor = noise_bench.noise_factor(source + KT0, source, 2 * noise.STANDARD_KELVIN)
    assert factor == pytest.approx(2.0, rel=1e-9, abs=0)


def test_widest_difference_keeps_its_sign_in_either_order():
    assert noise_bench.widest([0.1, -0.3, 0.2]) == -0.3
    assert noise_bench.widest([-0.2, 0.3, -0.1]) == 0.3
    with pytest.raises(ValueError, match="not finite"):
        noise_bench.widest([0.1, float("nan")])


# .NOISE TABLES

def densities_table(product, frequency):
    k = noise.turn(frequency)
    own, other, cross = numpy.real(product[0, 0]), numpy.real(product[1, 1]), product[0, 1]
    return {
        "frequency": frequency,
        "port_1": numpy.full_like(frequency, numpy.sqrt(own)),
        "port_2": numpy.full_like(frequency, numpy.sqrt(other)),
        "sum_1_2": numpy.full_like(frequency, numpy.sqrt(own + other + 2 * numpy.real(cross))),
        "turn_1_2": numpy.sqrt(own + k ** 2 * other + 2 * k * numpy.imag(cross)),
    }


def test_port_densities_give_the_correlation():
    frequency = numpy.array([2.2e9, 2.45e9, 2.7e9])
    product = numpy.array([[4e-18, 1e-18 - 1.5e-18j], [1e-18 + 1.5e-18j, 2e-18]])
    _, correlation = noise.correlation(densities_table(product, frequency), 2, "case")
    for matrix in correlation:
        assert matrix == pytest.approx(product / 50.0, rel=1e-9, abs=0)


def test_missing_column_is_refused():
    path = CASES / "noise_missing_column.txt"
    with pytest.raises(ValueError, match="no column turn_1_2, the .noise table is incomplete"):
        noise.correlation(read_wrdata(path), 2, path)


def test_densities_that_no_correlation_gives_are_refused():
    path = CASES / "noise_uncorrelatable.txt"
    with pytest.raises(ValueError, match="make no correlation matrix.*garbled"):
        noise.correlation(read_wrdata(path), 2, path)


def test_negative_density_is_refused():
    path = CASES / "noise_negative.txt"
    with pytest.raises(ValueError, match="port_2 holds a negative or non-finite noise density"):
        noise.correlation(read_wrdata(path), 2, path)


def test_missing_table_is_refused():
    with pytest.raises(ValueError, match="cannot read table"):
        read_wrdata(CASES / "noise_absent.txt")
