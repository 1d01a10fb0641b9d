import numpy

from .fourier import check_trace, fundamental


def settling_db(time, value, frequency, start, cycles, span=20):
    """Change of the fundamental from the first span cycles of the window to its last, in dB.

    The window runs whole cycles from start. A positive figure means that the
    amplitude still rises across the window.
    """
    time, value = check_trace(time, value)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if int(span) != span or span < 1:
        raise ValueError(f"span must be a whole positive number of cycles, got {span!r}")
    if int(cycles) != cycles or cycles < 2 * span:
        raise ValueError(f"window of {cycles!r} cycles is too short for two spans of {span} cycles")

    first = abs(fundamental(time, value, frequency, start, int(span)))
    last = abs(fundamental(time, value, frequency, start + (cycles - span) / frequency, int(span)))
    # A constant trace leaves round-off in the bin, so a fundamental is taken as absent
    # below a billionth of the trace's largest value.
    least = 1e-9 * float(numpy.max(numpy.abs(value)))
    if not first > least or not last > least:
        raise ValueError(f"no fundamental at {frequency:g} Hz in the first or last {span} cycles of the window")
    return float(20.0 * numpy.log10(last / first))
