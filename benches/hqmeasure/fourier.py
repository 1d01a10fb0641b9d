import numpy
from scipy.interpolate import CubicSpline


def check_trace(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 4:
        raise ValueError(f"trace holds {time.size} points, at least 4 are needed")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(value)):
        raise ValueError("trace holds NaN or infinite values")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def resample(time, value, start, stop, count, margin=3):
    # Grid points sit at the middle of count equal steps, so that the mean of the
    # samples is the midpoint-rule integral over [start, stop].
    first = max(numpy.searchsorted(time, start, side="left") - margin, 0)
    last = min(numpy.searchsorted(time, stop, side="right") + margin, time.size)
    if last - first < 4:
        raise ValueError(f"window {start:g} s to {stop:g} s holds {last - first} samples, at least 4 are needed")
    spline = CubicSpline(time[first:last], value[first:last])
    step = (stop - start) / count
    grid = start + (numpy.arange(count) + 0.5) * step
    return grid, spline(grid)


def check_window(time, start, stop):
    if not stop > start:
        raise ValueError(f"empty window from {start:g} s to {stop:g} s")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:g} s to {stop:g} s is not inside the data "
                         f"({time[0]:g} s to {time[-1]:g} s)")


def fundamental(time, value, frequency, start, cycles, points_per_cycle=256):
    time, value = check_trace(time, value)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole positive number, got {cycles!r}")
    if int(points_per_cycle) != points_per_cycle or points_per_cycle < 8:
        raise ValueError(f"points_per_cycle must be a whole number of 8 or more, got {points_per_cycle!r}")

    stop = start + cycles / frequency
    check_window(time, start, stop)

    count = int(cycles) * int(points_per_cycle)
    grid, samples = resample(time, value, start, stop, count)

    # The phase is referred to t = 0, not to the window start.
    return complex(2.0 / count * numpy.sum(samples * numpy.exp(-2j * numpy.pi * frequency * grid)))


def power_dbm(peak_volts, resistance):
    peak = numpy.abs(peak_volts)
    with numpy.errstate(divide="ignore"):
        return 10.0 * numpy.log10(peak ** 2 / (2.0 * resistance) / 1e-3)
