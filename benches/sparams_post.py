import os
import sys

import numpy

from hqmeasure import mixedmode

CENTRE = 2.45e9
CENTRE_TOLERANCE = 1e3


def table(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise ValueError(f"{path} does not exist, did the .sp run write it?")
    return mixedmode.read_four_port(path)


def db(values):
    return 20.0 * numpy.log10(numpy.abs(values))


def least(values, frequency):
    index = int(numpy.argmin(values))
    return float(values[index]), float(frequency[index]) / 1e9


def figures():
    band = table("band.txt")
    wide = table("wide.txt")
    band_dd, band_cc = mixedmode.mixed_mode(band)
    wide_dd, wide_cc = mixedmode.mixed_mode(wide)

    # BAND
    frequency = band.frequency.f
    centre = numpy.flatnonzero(numpy.abs(frequency - CENTRE) <= CENTRE_TOLERANCE)
    if centre.size != 1:
        raise ValueError(f"band.txt holds {centre.size} points at {CENTRE / 1e9:g} GHz, one is needed")
    gain = db(band_dd.s[:, 1, 0])
    results = {
        "gain_db": float(gain[centre[0]]),
        "flatness_db": float(numpy.max(numpy.abs(gain - gain[centre[0]]))),
        "s11_max_db": float(numpy.max(db(band_dd.s[:, 0, 0]))),
    }

    # STABILITY
    both = numpy.concatenate([wide.frequency.f, frequency])
    for mode, wide_mode, band_mode in (("dm", wide_dd, band_dd), ("cm", wide_cc, band_cc)):
        for figure, function in (("k", mixedmode.rollett_k), ("mu", mixedmode.mu)):
            values = numpy.concatenate([function(wide_mode), function(band_mode)])
            value, where = least(values, both)
            results[f"{figure}_min_{mode}"] = value
            results[f"{figure}_min_{mode}_ghz"] = where

    for name, value in results.items():
        if not numpy.isfinite(value):
            raise ValueError(f"{name} is not finite ({value})")
    return results


def main():
    try:
        results = figures()
    except ValueError as error:
        print(f"sparams_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
