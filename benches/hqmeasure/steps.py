import math

import numpy

from .fourier import check_trace, check_window, power_dbm, resample

POINTS_PER_CYCLE = 256


# WHOLE CYCLES

def cycle_grid(time, frequency, start, stop):
    """Starts of the whole RF cycles, counted from t = 0, that lie inside start to stop."""
    if not frequency > 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be positive and finite, got {frequency!r}")
    check_window(time, start, stop)
    period = 1.0 / frequency
    # A change time a hair past a cycle start still takes that cycle
    slack = 1e-6
    first = math.ceil(start / period - slack)
    last = math.floor(stop / period + slack)
    if last <= first:
        raise ValueError(f"no whole RF cycle lies between {start:g} s and {stop:g} s")
    return first * period, last - first


def cycles(time, value, frequency, start, stop):
    """Samples of each whole cycle between start and stop, one row a cycle, and the row's times."""
    time, value = check_trace(time, value)
    first, count = cycle_grid(time, frequency, start, stop)
    grid, samples = resample(time, value, first, first + count / frequency, count * POINTS_PER_CYCLE)
    return grid.reshape(count, POINTS_PER_CYCLE), samples.reshape(count, POINTS_PER_CYCLE)


def envelope(time, value, frequency, start, stop):
    """Start time and peak of the fundamental of each whole cycle between start and stop."""
    grid, samples = cycles(time, value, frequency, start, stop)
    rotation = numpy.exp(-2j * numpy.pi * frequency * grid)
    peaks = numpy.abs(2.0 / POINTS_PER_CYCLE * numpy.sum(samples * rotation, axis=1))
    return grid[:, 0] - 0.5 / (frequency * POINTS_PER_CYCLE), peaks


def cycle_means(time, value, frequency, start, stop):
    """Start time and mean of each whole cycle between start and stop."""
    grid, samples = cycles(time, value, frequency, start, stop)
    return grid[:, 0] - 0.5 / (frequency * POINTS_PER_CYCLE), numpy.mean(samples, axis=1)


def last_outside(starts, distances, tolerance, frequency):
    """End of the last whole cycle whose distance exceeds tolerance, or the first start if none does."""
    starts = numpy.asarray(starts, dtype=float)
    distances = numpy.asarray(distances, dtype=float)
    if starts.size == 0 or starts.shape != distances.shape:
        raise ValueError(f"{starts.size} cycle starts and {distances.size} distances do not pair up")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    outside = numpy.nonzero(distances > tolerance)[0]
    if outside.size == 0:
        return float(starts[0])
    return float(starts[outside[-1]] + 1.0 / frequency)


# OUTPUT SETTLING

def settle_error_db(time, value, frequency, start, stop, static_dbm, resistance):
    """Largest distance of the envelope from a static output, over the whole cycles from start to stop.

    Returns the distance in dB, the start of the cycle that set it and the
    envelope there in dBm.
    """
    if not math.isfinite(static_dbm):
        raise ValueError(f"static output {static_dbm!r} dBm is not finite")
    starts, peaks = envelope(time, value, frequency, start, stop)
    if not numpy.all(peaks > 0):
        raise ValueError(f"the envelope falls to zero between {start:g} s and {stop:g} s")
    levels = power_dbm(peaks, resistance)
    errors = numpy.abs(levels - static_dbm)
    worst = int(numpy.argmax(errors))
    return float(errors[worst]), float(starts[worst]), float(levels[worst])


# BIAS SETTLING

def bias_errors(time, traces, nodes, frequency, start, stop, settled_cycles, tolerance):
    """Largest distance of each node's cycle mean from its settled value, over the whole cycles from start to stop.

    The settled value is the mean over the last settled_cycles whole cycles
    before stop. Returns the worst node and, for every node, its distance in
    volts, the start of the cycle that set it, the settled value and the time
    from which it stays within tolerance.
    """
    if not nodes:
        raise ValueError("no bias nodes given")
    if int(settled_cycles) != settled_cycles or settled_cycles < 1:
        raise ValueError(f"settled_cycles must be a whole positive number, got {settled_cycles!r}")
    missing = [node for node in nodes if node not in traces]
    if missing:
        raise ValueError(f"the transient lacks {', '.join(missing)}")

    errors = {}
    for node in nodes:
        try:
            starts, means = cycle_means(time, traces[node], frequency, start, stop)
        except ValueError as error:
            raise ValueError(f"{node}: {error}") from None
        if means.size < settled_cycles:
            raise ValueError(f"the window from {start:g} s to {stop:g} s holds {means.size} whole cycles, "
                             f"fewer than the {settled_cycles} that the settled value needs")
        settled = float(numpy.mean(means[-int(settled_cycles):]))
        distance = numpy.abs(means - settled)
        index = int(numpy.argmax(distance))
        within = last_outside(starts, distance, tolerance, frequency)
        errors[node] = (float(distance[index]), float(starts[index]), settled, within)
    worst = max(nodes, key=lambda node: errors[node][0])
    return worst, errors


# RESIDUAL BESIDE THE CARRIER

def carrier_residual_dbm(time, value, frequency, start, stop, harmonics, resistance, points_per_cycle=64):
    """Power of what is left of a trace once the carrier and its harmonics are fitted over a window.

    Each harmonic up to the given order and the DC term are fitted with an amplitude that may
    change linearly across the window, so that an envelope still settling slowly leaves little,
    while a tone away from the harmonics keeps its power. Returns dBm into resistance, or -inf
    for a trace that the fit takes whole.
    """
    time, value = check_trace(time, value)
    if not frequency > 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be positive and finite, got {frequency!r}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole positive number, got {harmonics!r}")
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance!r}")
    first, count = cycle_grid(time, frequency, start, stop)
    if 2 * harmonics + 1 >= points_per_cycle:
        raise ValueError(f"{points_per_cycle} points a cycle cannot hold {harmonics} harmonics")
    grid, samples = resample(time, value, first, first + count / frequency, count * points_per_cycle)

    centred = (grid - numpy.mean(grid)) / (grid[-1] - grid[0])
    columns = [numpy.ones_like(grid), centred]
    for order in range(1, int(harmonics) + 1):
        angle = 2 * numpy.pi * order * frequency * grid
        for wave in (numpy.cos(angle), numpy.sin(angle)):
            columns += [wave, wave * centred]
    basis = numpy.column_stack(columns)
    coefficients, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    power = float(numpy.mean(residual ** 2)) / resistance
    if power == 0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)
