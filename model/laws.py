import math
from dataclasses import dataclass, fields

import numpy
from scipy.optimize import brentq, least_squares

ONE_DB = 10.0 ** (-1.0 / 20.0)
MINIMUM_POINTS = 6


@dataclass(frozen=True)
class Law:
    saturation: float
    smoothness: float
    expansion: float = 0.0
    phase_alpha: float = 0.0
    phase_beta: float = 1.0
    phase_order: float = 2.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"law {field.name} is {value!r}, not a finite number")
        for name in ("saturation", "smoothness", "phase_beta", "phase_order"):
            if not getattr(self, name) > 0:
                raise ValueError(f"law {name} is {getattr(self, name)!r}, not a positive number")


# CURVES

def amplitude_array(amplitude):
    amplitude = numpy.asarray(amplitude, dtype=float)
    if not numpy.all(numpy.isfinite(amplitude)):
        raise ValueError("amplitudes hold NaN or infinite values")
    if numpy.any(amplitude < 0):
        raise ValueError("amplitudes hold a negative value")
    return amplitude


def magnitude(law, amplitude):
    x = amplitude_array(amplitude) / law.saturation
    p = law.smoothness
    with numpy.errstate(over="ignore"):
        return (1.0 + law.expansion * x ** 2) / (1.0 + x ** (2.0 * p)) ** (1.0 / (2.0 * p))


def phase(law, amplitude):
    amplitude = amplitude_array(amplitude)
    q = law.phase_order
    with numpy.errstate(over="ignore", invalid="ignore"):
        value = law.phase_alpha * amplitude ** q / (1.0 + (amplitude / law.phase_beta) ** q)
    # Far beyond beta both terms overflow, and the phase is its limit alpha beta^q.
    return numpy.where(numpy.isfinite(value), value, law.phase_alpha * law.phase_beta ** q)


def gain(law, amplitude):
    return magnitude(law, amplitude) * numpy.exp(1j * phase(law, amplitude))


def input_1db(law):
    # The first fall through -1 dB on a log grid of input amplitudes, then a root between its
    # neighbours. An expanding law rises first, and may come back above -1 dB far beyond it.
    grid = law.saturation * numpy.logspace(-3.0, 3.0, 6001)
    level = numpy.abs(magnitude(law, grid)) - ONE_DB
    below = numpy.flatnonzero(level <= 0)
    if below.size == 0:
        raise ValueError(f"{law} never falls 1 dB below its small-signal gain up to 1000 times its saturation")
    index = below[0]
    if index == 0:
        raise ValueError(f"{law} is already 1 dB down at a thousandth of its saturation")
    return brentq(lambda amplitude: abs(float(magnitude(law, amplitude))) - ONE_DB,
                  grid[index - 1], grid[index], xtol=1e-14 * law.saturation, rtol=1e-12)


# FIT

def fit(amplitudes, gains):
    amplitudes, gains = fit_points(amplitudes, gains)
    order = numpy.argsort(amplitudes)
    amplitudes = amplitudes[order]
    gains = gains[order]
    level_db = 20.0 * numpy.log10(numpy.abs(gains))
    angle = numpy.unwrap(numpy.angle(gains))

    smallest = amplitudes[0]
    largest = amplitudes[-1]
    scales = largest * numpy.array([0.3, 1.0, 3.0])
    if max(level_db) - level_db[-1] < 0.01 and abs(level_db[-1]) < 0.01:
        raise ValueError(f"the gains do not compress up to {largest:g} V, so no saturation can be fitted")

    # AM-AM and AM-PM share no parameter, so each is fitted alone.
    def level_error(values):
        saturation, smoothness, expansion = numpy.exp(values[0]), numpy.exp(values[1]), values[2]
        law = Law(saturation, smoothness, expansion)
        return 20.0 * numpy.log10(magnitude(law, amplitudes)) - level_db

    saturation_bounds = (math.log(smallest / 100.0), math.log(largest * 1000.0))
    level = best_fit(level_error,
                     [[math.log(scale), math.log(smoothness), 0.0] for scale in scales for smoothness in (1.0, 4.0)],
                     ([saturation_bounds[0], math.log(0.2), 0.0], [saturation_bounds[1], math.log(50.0), 10.0]),
                     "AM-AM")
    if level[0] >= saturation_bounds[1] - 1e-6:
        raise ValueError(f"the gains do not compress up to {largest:g} V, so no saturation can be fitted")

    # Fitted as the phase limit alpha beta^q, which keeps the parameters of one order.
    def phase_error(values):
        limit, beta, order = values[0], numpy.exp(values[1]), numpy.exp(values[2])
        ratio = (amplitudes / beta) ** order
        return limit * ratio / (1.0 + ratio) - angle

    limit_guess = 2.0 * angle[-1]
    shape = best_fit(phase_error,
                     [[limit_guess, math.log(scale), math.log(order)] for scale in scales for order in (1.0, 3.0)],
                     ([-numpy.inf, saturation_bounds[0], math.log(0.2)], [numpy.inf, saturation_bounds[1], math.log(20.0)]),
                     "AM-PM")

    beta = math.exp(shape[1])
    order = math.exp(shape[2])
    return Law(saturation=math.exp(level[0]), smoothness=math.exp(level[1]), expansion=float(level[2]),
               phase_alpha=float(shape[0] / beta ** order), phase_beta=beta, phase_order=order)


def fit_points(amplitudes, gains):
    try:
        amplitudes = numpy.asarray(amplitudes, dtype=float)
        gains = numpy.asarray(gains, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"fit points are not numbers ({error})") from None
    if amplitudes.ndim != 1 or amplitudes.shape != gains.shape:
        raise ValueError(f"amplitudes and gains differ in shape: {amplitudes.shape} and {gains.shape}")
    if amplitudes.size < MINIMUM_POINTS:
        raise ValueError(f"{amplitudes.size} fit points, at least {MINIMUM_POINTS} are needed for six parameters")
    if not numpy.all(numpy.isfinite(amplitudes)) or not numpy.all(numpy.isfinite(gains)):
        raise ValueError("fit points hold NaN or infinite values")
    if not numpy.all(amplitudes > 0):
        raise ValueError("fit amplitudes must all be positive")
    if not numpy.all(numpy.abs(gains) > 0):
        raise ValueError("fit gains hold a zero")
    if numpy.unique(amplitudes).size < MINIMUM_POINTS:
        raise ValueError(f"fit points hold fewer than {MINIMUM_POINTS} distinct amplitudes")
    return amplitudes, gains


def best_fit(error, starts, bounds, name):
    best = None
    for start in starts:
        start = numpy.clip(start, bounds[0], bounds[1])
        try:
            result = least_squares(error, start, bounds=bounds, x_scale="jac", max_nfev=2000)
        except ValueError:
            continue
        if result.status > 0 and numpy.all(numpy.isfinite(result.x)) and numpy.isfinite(result.cost):
            if best is None or result.cost < best.cost:
                best = result
    if best is None:
        raise ValueError(f"the {name} fit found no solution from any of its {len(starts)} starts")
    return best.x
