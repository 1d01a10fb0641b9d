import math

import numpy
import pytest

from model import laws
from model.laws import Law


# AM-AM

@pytest.mark.parametrize("saturation, smoothness", [(0.4, 2.0), (0.4, 4.0), (1.3, 1.0), (0.05, 6.0)])
def test_plain_rapp_falls_one_db_at_its_closed_form(saturation, smoothness):
    law = Law(saturation=saturation, smoothness=smoothness)
    expected = saturation * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    assert laws.input_1db(law) == pytest.approx(expected, rel=1e-6)


def test_twice_the_smoothness_moves_the_one_db_point():
    # 0.350 V at p = 2 and 0.421 V at p = 4
    soft = laws.input_1db(Law(saturation=0.4, smoothness=2.0))
    hard = laws.input_1db(Law(saturation=0.4, smoothness=4.0))
    assert hard / soft == pytest.approx(1.2041, rel=1e-3)


@pytest.mark.parametrize("expansion", [0.1, -0.1])
def test_expansion_moves_the_one_db_point_its_own_way(expansion):
    # At p = 1 the -1 dB point solves e^2 u^2 + (2e - r) u + 1 - r = 0 in u = x^2, with r = 10^(-0.1).
    # The smaller root is x = 0.5900 for e = 0.1 and 0.4553 for e = -0.1, against 0.5088 for e = 0.
    ratio = 10 ** -0.1
    quadratic = numpy.roots([expansion ** 2, 2 * expansion - ratio, 1 - ratio])
    x = math.sqrt(min(root.real for root in quadratic if root.real > 0))
    law = Law(saturation=0.8, smoothness=1.0, expansion=expansion)
    assert laws.input_1db(law) == pytest.approx(0.8 * x, rel=1e-6)
    assert abs(x - 0.5088) > 0.04


def test_gain_is_one_at_small_signal_and_falls_as_rapp():
    law = Law(saturation=0.5, smoothness=2.0)
    values = laws.gain(law, numpy.array([0.0, 1e-6, 0.5, 1.0]))
    assert values[0] == pytest.approx(1.0, abs=1e-15)
    assert values[1] == pytest.approx(1.0, abs=1e-12)
    assert values[2] == pytest.approx(2 ** -0.25, rel=1e-12)
    assert values[3] == pytest.approx(17 ** -0.25, rel=1e-12)


def test_expansion_lifts_the_gain_below_saturation():
    # (1 + 0.2 / 4) / (1 + 1/16)^(1/4) at half the saturation
    law = Law(saturation=1.0, smoothness=2.0, expansion=0.2)
    assert abs(laws.gain(law, 0.5)) == pytest.approx(1.05 / (17 / 16) ** 0.25, rel=1e-12)


# AM-PM

@pytest.mark.parametrize("alpha", [0.8, -0.8])
def test_phase_follows_the_modified_rapp_law_with_its_sign(alpha):
    law = Law(saturation=1.0, smoothness=2.0, phase_alpha=alpha, phase_beta=0.3, phase_order=2.0)
    amplitudes = numpy.array([0.1, 0.3, 0.9])
    # alpha A^2 / (1 + (A / 0.3)^2): 0.8 * 0.01 / (1 + 1/9), 0.8 * 0.09 / 2, 0.8 * 0.81 / 10
    expected = numpy.sign(alpha) * numpy.array([0.0072, 0.036, 0.0648])
    assert numpy.angle(laws.gain(law, amplitudes)) == pytest.approx(expected, rel=1e-12)


def test_phase_order_shapes_the_rise():
    law = Law(saturation=1.0, smoothness=2.0, phase_alpha=2.0, phase_beta=0.5, phase_order=3.0)
    # 2 * 0.25^3 / (1 + 0.5^3)
    assert numpy.angle(laws.gain(law, 0.25)) == pytest.approx(2 * 0.015625 / 1.125, rel=1e-12)


def test_phase_settles_at_alpha_beta_to_the_q_far_above_beta():
    law = Law(saturation=1.0, smoothness=2.0, phase_alpha=0.5, phase_beta=0.4, phase_order=2.0)
    assert numpy.angle(laws.gain(law, 1e6)) == pytest.approx(0.5 * 0.16, rel=1e-6)


# FIT

KNOWN = Law(saturation=0.45, smoothness=2.5, expansion=0.15, phase_alpha=0.6, phase_beta=0.3, phase_order=2.0)


def test_fit_gives_back_the_law_it_was_drawn_from():
    amplitudes = numpy.geomspace(0.01, 1.2, 30)
    found = laws.fit(amplitudes, laws.gain(KNOWN, amplitudes))
    for name in ("saturation", "smoothness", "expansion", "phase_alpha", "phase_beta", "phase_order"):
        assert getattr(found, name) == pytest.approx(getattr(KNOWN, name), rel=1e-4), name


def test_fit_ignores_the_order_of_the_points():
    amplitudes = numpy.geomspace(0.01, 1.2, 30)[::-1]
    found = laws.fit(amplitudes, laws.gain(KNOWN, amplitudes))
    assert found.saturation == pytest.approx(KNOWN.saturation, rel=1e-4)
    assert found.phase_alpha == pytest.approx(KNOWN.phase_alpha, rel=1e-4)


def test_fit_keeps_a_negative_phase():
    known = Law(saturation=0.45, smoothness=2.5, phase_alpha=-0.6, phase_beta=0.3, phase_order=2.0)
    amplitudes = numpy.geomspace(0.01, 1.2, 30)
    found = laws.fit(amplitudes, laws.gain(known, amplitudes))
    assert found.phase_alpha == pytest.approx(-0.6, rel=1e-4)


@pytest.mark.parametrize("amplitudes, gains, message", [
    (numpy.geomspace(0.01, 1.0, 5), numpy.ones(5), "at least 6"),
    ([], [], "at least 6"),
    (numpy.geomspace(0.01, 1.0, 8), numpy.r_[numpy.ones(7), numpy.nan], "NaN"),
    (numpy.r_[numpy.geomspace(0.01, 1.0, 7), numpy.nan], numpy.ones(8), "NaN"),
    (numpy.geomspace(0.01, 1.0, 8), numpy.ones(7), "differ in shape"),
    (numpy.r_[0.0, numpy.geomspace(0.01, 1.0, 7)], numpy.ones(8), "positive"),
    (numpy.full(8, 0.3), numpy.ones(8), "distinct"),
    (numpy.geomspace(0.01, 1.0, 8), numpy.ones(8), "do not compress"),
])
def test_fit_refuses_points_it_cannot_fit(amplitudes, gains, message):
    with pytest.raises(ValueError, match=message):
        laws.fit(amplitudes, gains)


# GARBLED LAWS

@pytest.mark.parametrize("changes", [
    {"saturation": 0.0},
    {"smoothness": -1.0},
    {"phase_beta": float("nan")},
    {"phase_order": 0.0},
    {"expansion": float("inf")},
])
def test_a_garbled_law_is_refused(changes):
    values = {"saturation": 0.5, "smoothness": 2.0, **changes}
    with pytest.raises(ValueError):
        Law(**values)


@pytest.mark.parametrize("amplitude", [-0.1, float("nan")])
def test_gain_refuses_a_garbled_amplitude(amplitude):
    with pytest.raises(ValueError):
        laws.gain(Law(saturation=0.5, smoothness=2.0), numpy.array([0.1, amplitude]))


def test_a_law_that_never_falls_one_db_is_refused():
    # A strong expansion keeps the gain above -1 dB at every amplitude.
    with pytest.raises(ValueError, match="never falls"):
        laws.input_1db(Law(saturation=0.5, smoothness=1.0, expansion=2.0))
