import math

import numpy
import pytest

from model import envelope
from model.envelope import Cascade
from model.laws import Law


def dbm(peak_volts, ohms=50.0):
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


def available_emf(pin_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


# SMALL SIGNAL

TWO_STAGES = Cascade([0.8 * numpy.exp(0.4j), 3.0 * numpy.exp(-1.1j), 1.7j],
                     [Law(saturation=0.3, smoothness=2.0, phase_alpha=0.5, phase_beta=0.2),
                      Law(saturation=0.9, smoothness=3.0, expansion=0.1, phase_alpha=-0.2, phase_beta=0.5)])


def test_small_signal_is_the_product_of_the_transfers():
    product = 0.8 * numpy.exp(0.4j) * 3.0 * numpy.exp(-1.1j) * 1.7j
    assert TWO_STAGES.small_signal == pytest.approx(product, rel=1e-12)
    assert envelope.respond(TWO_STAGES, 1e-6) == pytest.approx(product * 1e-6, rel=1e-9)


def test_small_signal_gain_and_phase_on_the_curve():
    # 50 ohm source and load, so the transducer gain is |2 h|^2
    pin_dbm = numpy.array([-100.0, -90.0])
    pout, gain_db, phase_deg = envelope.curve(TWO_STAGES, pin_dbm)
    assert gain_db == pytest.approx(20 * math.log10(2 * 0.8 * 3.0 * 1.7), abs=1e-6)
    assert pout == pytest.approx(pin_dbm + gain_db, abs=1e-9)
    assert phase_deg == pytest.approx(0.0, abs=1e-6)


def test_phase_of_one_stage_follows_its_law_with_its_sign():
    law = Law(saturation=0.3, smoothness=2.0, phase_alpha=-0.5, phase_beta=0.2)
    cascade = Cascade([0.5, 2.0], [law])
    pin_dbm = 0.0
    stage_input = 0.5 * available_emf(pin_dbm)
    expected = math.degrees(-0.5 * stage_input ** 2 / (1 + (stage_input / 0.2) ** 2))
    assert envelope.curve(cascade, numpy.array([pin_dbm]))[2][0] == pytest.approx(expected, rel=1e-9)
    assert expected < -0.5


# COMPRESSION

@pytest.mark.parametrize("smoothness", [2.0, 4.0])
def test_op1db_of_one_plain_rapp_stage(smoothness):
    transfer_in = 0.5 * numpy.exp(0.3j)
    transfer_out = 3.0 * numpy.exp(-1.0j)
    cascade = Cascade([transfer_in, transfer_out], [Law(saturation=0.4, smoothness=smoothness)])
    stage_1db = 0.4 * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    source = stage_1db / 0.5
    expected_in = 10 * math.log10(source ** 2 / (8 * 50) / 1e-3)
    expected_out = dbm(3.0 * stage_1db * 10 ** (-1 / 20))

    pin_dbm, pout_dbm = envelope.op1db(cascade)

    assert pin_dbm == pytest.approx(expected_in, abs=1e-6)
    assert pout_dbm == pytest.approx(expected_out, abs=1e-6)


def test_curve_compresses_one_db_at_op1db():
    pin_dbm, pout_dbm = envelope.op1db(TWO_STAGES)
    small = envelope.curve(TWO_STAGES, numpy.array([-80.0]))[1][0]
    _, gain_db, _ = envelope.curve(TWO_STAGES, numpy.array([pin_dbm]))
    assert gain_db[0] == pytest.approx(small - 1.0, abs=1e-6)
    assert pout_dbm - pin_dbm == pytest.approx(small - 1.0, abs=1e-6)


# TWO TONES

# The band-pass equivalent of a1 x + a3 x^3 has the envelope gain a1 + (3/4) a3 |v|^2. A law whose
# saturation lies far above the drive keeps only its expansion term, so with an input transfer of 1
# and an output transfer of a1 it is that gain, for e = (3/4) (a3 / a1) saturation^2.
A1 = 4.0
A3 = -1.5
FAR = 100.0
CUBIC = Cascade([1.0, A1], [Law(saturation=FAR, smoothness=8.0, expansion=0.75 * A3 / A1 * FAR ** 2)])


def real_cubic_spectrum(lower, upper, bins=4096):
    # Tones on bins 99 and 101, so IM3 falls on 97 and 103
    time = numpy.arange(bins) / bins
    x = lower * numpy.cos(2 * numpy.pi * 99 * time) + upper * numpy.cos(2 * numpy.pi * 101 * time)
    y = A1 * x + A3 * x ** 3
    spectrum = numpy.abs(numpy.fft.rfft(y)) * 2 / bins
    return {"pout_lower": spectrum[99], "pout_upper": spectrum[101], "im3_lower": spectrum[97], "im3_upper": spectrum[103]}


def test_im3_of_the_cubic_matches_its_closed_form_and_the_real_fft():
    tone_dbm = -10.0
    amplitude = available_emf(tone_dbm)
    im3 = 0.75 * abs(A3) * amplitude ** 3
    tone = A1 * amplitude + A3 * (0.75 + 1.5) * amplitude ** 3
    real = real_cubic_spectrum(amplitude, amplitude)
    assert real["im3_lower"] == pytest.approx(im3, rel=1e-9)
    assert real["pout_lower"] == pytest.approx(abs(tone), rel=1e-9)

    result = envelope.two_tone(CUBIC, tone_dbm)

    assert result.im3_lower_dbm == pytest.approx(dbm(im3), abs=1e-6)
    assert result.im3_upper_dbm == pytest.approx(dbm(im3), abs=1e-6)
    assert result.pout_lower_dbm == pytest.approx(dbm(real["pout_lower"]), abs=1e-6)
    assert result.pout_upper_dbm == pytest.approx(dbm(real["pout_upper"]), abs=1e-6)
    assert result.im3_dbc == pytest.approx(20 * math.log10(im3 / abs(tone)), abs=1e-6)


@pytest.mark.parametrize("offset_db", [6.0, -6.0])
def test_unequal_tones_put_each_im3_in_its_place(offset_db):
    # 2 f1 - f2 carries (3/4) a3 A1^2 A2 and 2 f2 - f1 carries (3/4) a3 A1 A2^2, so the larger
    # product sits beside the larger tone.
    tone_dbm = -12.0
    lower = available_emf(tone_dbm)
    upper = available_emf(tone_dbm + offset_db)
    real = real_cubic_spectrum(lower, upper)
    assert real["im3_lower"] == pytest.approx(0.75 * abs(A3) * lower ** 2 * upper, rel=1e-9)
    assert real["im3_upper"] == pytest.approx(0.75 * abs(A3) * lower * upper ** 2, rel=1e-9)

    result = envelope.two_tone(CUBIC, tone_dbm, upper_offset_db=offset_db)

    for name in ("pout_lower", "pout_upper", "im3_lower", "im3_upper"):
        assert getattr(result, f"{name}_dbm") == pytest.approx(dbm(real[name]), abs=1e-6), name
    worse = max(real["im3_lower"], real["im3_upper"])
    weaker = min(real["pout_lower"], real["pout_upper"])
    assert result.im3_dbc == pytest.approx(20 * math.log10(worse / weaker), abs=1e-6)
    assert abs(result.im3_upper_dbm - result.im3_lower_dbm) == pytest.approx(abs(offset_db), abs=1e-6)


def test_two_tones_through_a_compressing_cascade_lose_gain():
    small = envelope.two_tone(TWO_STAGES, -60.0)
    large = envelope.two_tone(TWO_STAGES, -5.0)
    assert small.pout_lower_dbm == pytest.approx(-60.0 + 20 * math.log10(2 * 0.8 * 3.0 * 1.7), abs=1e-3)
    assert large.pout_lower_dbm - (-5.0) < small.pout_lower_dbm - (-60.0) - 3.0
    assert large.im3_dbc > small.im3_dbc + 60.0


# GARBLED INPUT

def test_negative_available_power_is_refused():
    with pytest.raises(ValueError, match="not negative"):
        envelope.emf(-1e-3)


@pytest.mark.parametrize("call", [
    lambda: envelope.curve(TWO_STAGES, numpy.array([-10.0, float("nan")])),
    lambda: envelope.two_tone(TWO_STAGES, float("nan")),
    lambda: envelope.two_tone(TWO_STAGES, -10.0, upper_offset_db=float("inf")),
    lambda: envelope.two_tone(TWO_STAGES, -10.0, samples=8),
])
def test_nan_or_garbled_levels_are_refused(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("transfers, stages", [
    ([1.0, 2.0], 2),
    ([1.0, 2.0, 3.0, 4.0], 2),
    ([1.0], 1),
])
def test_transfers_and_laws_of_different_lengths_are_refused(transfers, stages):
    with pytest.raises(ValueError, match="need"):
        Cascade(transfers, [Law(saturation=0.5, smoothness=2.0)] * stages)


@pytest.mark.parametrize("transfers", [[0.0, 2.0], [float("nan"), 2.0], [1.0, complex("inf")]])
def test_garbled_transfers_are_refused(transfers):
    with pytest.raises(ValueError):
        Cascade(transfers, [Law(saturation=0.5, smoothness=2.0)])


def test_a_law_that_is_not_a_law_is_refused():
    with pytest.raises(ValueError, match="not a Law"):
        Cascade([1.0, 2.0], [{"saturation": 0.5}])


def test_a_cascade_without_stages_has_no_op1db():
    with pytest.raises(ValueError):
        envelope.op1db(Cascade([2.0], []))
