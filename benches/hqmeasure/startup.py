import numpy

from .fourier import check_trace, check_window, resample


def level_dbm(time, value, start, stop, resistance):
    time, value = check_trace(time, value)
    check_window(time, start, stop)
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance!r}")

    # Take a sample value off before resampling, so that a constant trace comes out
    # exactly zero rather than at the round-off of its offset.
    inside = (time >= start) & (time <= stop)
    if numpy.any(inside):
        value = value - numpy.median(value[inside])

    # Only samples inside the window feed the spline, so that a kick just after the
    # window cannot ring back into it. The ends extrapolate by one step at most.
    grid, samples = resample(time, value, start, stop, max(4096, 8 * numpy.count_nonzero(inside)), margin=0)

    # Take off the window's straight-line fit, not only its mean. A bias that still settles after
    # the ramp (the cascode gate divider has 80 ns) is then no residual signal, while a tone of
    # 100 MHz or more keeps nearly all of its power.
    centred = grid - numpy.mean(grid)
    slope, offset = numpy.polyfit(centred, samples, 1)
    power = numpy.mean((samples - slope * centred - offset) ** 2) / resistance
    if power == 0:
        return -numpy.inf
    return float(10.0 * numpy.log10(power / 1e-3))


def growth_db(time, value, early, late):
    # The resistance cancels in the difference, so 1 ohm stands in for it.
    before = level_dbm(time, value, early[0], early[1], 1.0)
    after = level_dbm(time, value, late[0], late[1], 1.0)

    # A signal that is exactly zero in both windows has not grown.
    if before == after == -numpy.inf:
        return 0.0
    return after - before
