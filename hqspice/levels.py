import math

import numpy

from hqmeasure import fourier

from .deck import PERIOD

LOAD_OHMS = 50.0
SOURCE_OHMS = 50.0


def source_amplitude(pin_dbm):
    # Available power of a differential source of 2a peak behind 50 ohm.
    if not math.isfinite(pin_dbm):
        raise ValueError(f"available power {pin_dbm!r} dBm is not finite")
    available_watts = 1e-3 * 10.0 ** (pin_dbm / 10.0)
    return math.sqrt(8.0 * SOURCE_OHMS * available_watts) / 2.0


def milliwatts(dbm):
    return 10.0 ** (dbm / 10.0)


def transducer_gain_db(output, source=1.0):
    # Source and load are both 50 ohm differential, so the gain is the voltage
    # ratio against the half of the source voltage that a matched load sees.
    if not abs(source) > 0 or not math.isfinite(abs(source)):
        raise ValueError(f"source voltage {source!r} is not a finite nonzero value")
    if not abs(output) > 0 or not math.isfinite(abs(output)):
        raise ValueError(f"output voltage {output!r} is not a finite nonzero value")
    return 20.0 * math.log10(2.0 * abs(output) / abs(source))


def added_efficiency_pct(pout_dbm, pin_dbm, pdc_mw):
    if not pdc_mw > 0 or not math.isfinite(pdc_mw):
        raise ValueError(f"DC power {pdc_mw!r} mW is not a positive finite value")
    return 100.0 * (milliwatts(pout_dbm) - milliwatts(pin_dbm)) / pdc_mw


def supply_milliwatts(settings, table, start, cycles):
    time, current = fourier.check_trace(table["time"], table["i(vsupply)"])
    stop = start + cycles * PERIOD
    fourier.check_window(time, start, stop)
    _, samples = fourier.resample(time, current, start, stop, cycles * 256)
    return 1e3 * settings["vdd"] * abs(float(numpy.mean(samples)))
