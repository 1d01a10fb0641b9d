import pathlib

import numpy
import pytest

from hqmeasure.waveform import read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_real_table():
    vectors = read_wrdata(CASES / "wrdata_tran.txt")

    assert list(vectors) == ["time", "v(outp)", "v(xdut.xu1.dp)"]
    assert not numpy.iscomplexobj(vectors["v(outp)"])
    numpy.testing.assert_array_equal(vectors["time"], [0.0, 2e-13, 6e-13])
    numpy.testing.assert_array_equal(vectors["v(outp)"], [0.0, 1.25663673e-03, -2.51327148e-03])
    numpy.testing.assert_array_equal(vectors["v(xdut.xu1.dp)"], [1.8, 1.79, 1.78])


def test_complex_table():
    vectors = read_wrdata(CASES / "wrdata_sp.txt")

    assert list(vectors) == ["frequency", "s_1_1", "s_2_1"]
    assert not numpy.iscomplexobj(vectors["frequency"])
    numpy.testing.assert_array_equal(vectors["frequency"], [1e9, 2e9])
    assert vectors["s_1_1"][0] == 2.24046118e-01 - 6.62391205e-02j
    assert vectors["s_2_1"][1] == 8.06255976e-01 - 1.47754125e-01j


@pytest.mark.parametrize("name, where", [
    ("wrdata_short_row.txt", ":3:"),
    ("wrdata_text.txt", ":3:"),
    ("wrdata_nan.txt", ":3:"),
    ("wrdata_header_only.txt", ":2:"),
])
def test_garbled_tables_raise(name, where):
    with pytest.raises(ValueError, match=name) as caught:
        read_wrdata(CASES / name)
    assert where in str(caught.value)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty table"):
        read_wrdata(path)
