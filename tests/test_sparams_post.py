import pathlib

import numpy
import pytest

import postscript

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sparams_post.py"

BAND = 2.2e9 + 10e6 * numpy.arange(51)
WIDE = 10e6 * 10 ** (numpy.arange(166) / 50)
PEAK = WIDE[135]


def block(differential, common):
    return numpy.array([[common + differential, common - differential],
                        [common - differential, common + differential]]) / 2


def write(path, frequency, gain, common_reverse):
    # Differential: reflection 0.2, forward gain, reverse 0.01.
    # Common: reflection 0.5, forward 0.1, reverse common_reverse.
    names = ["frequency"]
    columns = [frequency]
    s = numpy.zeros((frequency.size, 4, 4), dtype=complex)
    for index in range(frequency.size):
        s[index, 0:2, 0:2] = s[index, 2:4, 2:4] = block(0.2, 0.5)
        s[index, 2:4, 0:2] = block(gain[index], 0.1)
        s[index, 0:2, 2:4] = block(0.01, common_reverse[index])
    for i in range(1, 5):
        for j in range(1, 5):
            names += [f"S_{i}_{j}", f"S_{i}_{j}"]
            columns += [s[:, i - 1, j - 1].real, s[:, i - 1, j - 1].imag]
    header = " ".join(f"{name:<15}" for name in names)
    numpy.savetxt(path, numpy.column_stack(columns), fmt="% .15e", header=header, comments=" ")


def tables(folder, band=BAND):
    # Band gain slopes from 8 to 12 across 2.2 to 2.7 GHz; the wide sweep holds 10.
    # The common mode is least isolated at one wide point near 5 GHz.
    write(folder / "band.txt", band, 10 * (1 + 0.2 * (band - 2.45e9) / 0.25e9), numpy.full(band.size, 0.01))
    write(folder / "wide.txt", WIDE, numpy.full(WIDE.size, 10.0), numpy.where(WIDE == PEAK, 0.05, 0.01))


def run(folder):
    return postscript.run(SCRIPT, folder)


def test_figures(tmp_path):
    tables(tmp_path)
    result, figures = run(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["flatness_db"] == pytest.approx(1.93820, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-13.9794, abs=1e-4)

    # dm at 2.7 GHz: delta = 0.04 - 0.12, k = 0.9264 / 0.24, mu = 0.96 / (0.216 + 0.12)
    assert figures["k_min_dm"] == pytest.approx(3.86, abs=1e-4)
    assert figures["k_min_dm_ghz"] == pytest.approx(2.7, abs=1e-6)
    assert figures["mu_min_dm"] == pytest.approx(2.857143, abs=1e-5)
    assert figures["mu_min_dm_ghz"] == pytest.approx(2.7, abs=1e-6)

    # cm at the peak: delta = 0.25 - 0.005, k = 0.560025 / 0.01, mu = 0.75 / (0.3775 + 0.005)
    assert figures["k_min_cm"] == pytest.approx(56.0025, abs=1e-3)
    assert figures["k_min_cm_ghz"] == pytest.approx(PEAK / 1e9, abs=1e-4)
    assert figures["mu_min_cm"] == pytest.approx(1.960784, abs=1e-5)
    assert figures["mu_min_cm_ghz"] == pytest.approx(PEAK / 1e9, abs=1e-4)


def test_missing_wide_sweep_fails(tmp_path):
    tables(tmp_path)
    (tmp_path / "wide.txt").unlink()
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "wide.txt" in result.stderr
    assert figures == {}


def test_band_without_centre_fails(tmp_path):
    tables(tmp_path, band=BAND[BAND != BAND[25]])
    result, figures = run(tmp_path)

    assert result.returncode != 0
    assert "2.45 GHz" in result.stderr
