import math
from dataclasses import dataclass

import numpy
from scipy.optimize import brentq

from .laws import Law, gain

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0


class Cascade:
    def __init__(self, transfers, laws):
        try:
            transfers = numpy.asarray(transfers, dtype=complex)
        except (TypeError, ValueError) as error:
            raise ValueError(f"transfers are not complex numbers ({error})") from None
        laws = list(laws)
        if transfers.ndim != 1:
            raise ValueError(f"transfers must be a flat list, got shape {transfers.shape}")
        if transfers.size != len(laws) + 1:
            raise ValueError(f"{len(laws)} stage laws need {len(laws) + 1} transfers (one more for the output), "
                             f"got {transfers.size}")
        if not numpy.all(numpy.isfinite(transfers)) or not numpy.all(numpy.abs(transfers) > 0):
            raise ValueError("transfers hold a zero, NaN or infinite value")
        for index, law in enumerate(laws, start=1):
            if not isinstance(law, Law):
                raise ValueError(f"stage {index} law is a {type(law).__name__}, not a Law")
        self.transfers = transfers
        self.laws = tuple(laws)

    @property
    def small_signal(self):
        return complex(numpy.prod(self.transfers))


def respond(cascade, emf):
    signal = numpy.asarray(emf, dtype=complex)
    for transfer, law in zip(cascade.transfers[:-1], cascade.laws):
        drive = transfer * signal
        signal = drive * gain(law, numpy.abs(drive))
    return cascade.transfers[-1] * signal


# LEVELS

def emf(available_watts):
    available_watts = numpy.asarray(available_watts, dtype=float)
    if not numpy.all(numpy.isfinite(available_watts)) or numpy.any(available_watts < 0):
        raise ValueError("available power must be finite and not negative")
    return numpy.sqrt(8.0 * SOURCE_OHMS * available_watts)


def levels(dbm):
    dbm = numpy.asarray(dbm, dtype=float)
    if not numpy.all(numpy.isfinite(dbm)):
        raise ValueError("power levels hold NaN or infinite values")
    return dbm


def source_emf(pin_dbm):
    return emf(1e-3 * 10.0 ** (levels(pin_dbm) / 10.0))


def output_dbm(voltage):
    watts = numpy.abs(voltage) ** 2 / (2.0 * LOAD_OHMS)
    with numpy.errstate(divide="ignore"):
        return 10.0 * numpy.log10(watts / 1e-3)


def small_signal_db(cascade):
    return 20.0 * math.log10(abs(cascade.small_signal)) + 10.0 * math.log10(4.0 * SOURCE_OHMS / LOAD_OHMS)


# COMPRESSION

def curve(cascade, pin_dbm):
    pin_dbm = levels(pin_dbm)
    source = source_emf(pin_dbm)
    output = respond(cascade, source)
    pout_dbm = output_dbm(output)
    phase_deg = numpy.degrees(numpy.angle(output / (cascade.small_signal * source)))
    return pout_dbm, pout_dbm - pin_dbm, phase_deg


def op1db(cascade):
    # Scan from far below the first stage to saturate to far above the last, then take the root
    # between the points around the first fall through -1 dB.
    if not cascade.laws:
        raise ValueError("a cascade without stages does not compress")
    through = numpy.abs(numpy.cumprod(cascade.transfers[:-1]))
    saturating_dbm = [10.0 * math.log10((law.saturation / scale) ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)
                      for law, scale in zip(cascade.laws, through)]
    grid = numpy.arange(min(saturating_dbm) - 40.0, max(saturating_dbm) + 40.0, 0.05)
    reference_db = small_signal_db(cascade)

    def compression(pin_dbm):
        return curve(cascade, pin_dbm)[1] - reference_db + 1.0

    below = numpy.flatnonzero(compression(grid) <= 0)
    if below.size == 0:
        raise ValueError(f"the cascade does not compress by 1 dB up to {grid[-1]:.1f} dBm in")
    index = below[0]
    if index == 0:
        raise ValueError(f"the cascade is already compressed by 1 dB at {grid[0]:.1f} dBm in")
    pin_dbm = brentq(lambda level: float(compression(level)), grid[index - 1], grid[index], xtol=1e-9)
    return pin_dbm, float(curve(cascade, pin_dbm)[0])


# TWO TONES

@dataclass(frozen=True)
class TwoTone:
    pout_lower_dbm: float
    pout_upper_dbm: float
    im3_lower_dbm: float
    im3_upper_dbm: float

    @property
    def im3_dbc(self):
        return max(self.im3_lower_dbm, self.im3_upper_dbm) - min(self.pout_lower_dbm, self.pout_upper_dbm)


def two_tone(cascade, tone_dbm, upper_offset_db=0.0, samples=1024):
    """Tones and IM3 products at the output for two tones of tone_dbm available each.

    The envelope runs over one period of the tone spacing, so the lower tone is
    bin -1, the upper +1 and the IM3 products -3 and +3. upper_offset_db raises
    the upper tone above the lower.
    """
    tone_dbm = float(levels(tone_dbm))
    upper_offset_db = float(levels(upper_offset_db))
    if int(samples) != samples or samples < 16:
        raise ValueError(f"samples must be a whole number of 16 or more, got {samples!r}")
    samples = int(samples)

    angle = 2.0 * numpy.pi * numpy.arange(samples) / samples
    lower = source_emf(tone_dbm)
    upper = source_emf(tone_dbm + upper_offset_db)
    output = respond(cascade, lower * numpy.exp(-1j * angle) + upper * numpy.exp(1j * angle))
    spectrum = numpy.fft.fft(output) / samples

    return TwoTone(
        pout_lower_dbm=float(output_dbm(spectrum[-1])),
        pout_upper_dbm=float(output_dbm(spectrum[1])),
        im3_lower_dbm=float(output_dbm(spectrum[-3])),
        im3_upper_dbm=float(output_dbm(spectrum[3])),
    )
