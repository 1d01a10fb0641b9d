import math
import pathlib

import pytest

from stage_split import landing_run, source_amplitude, stage_compression

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STAGES = [("first", "source", "middle"), ("second", "middle", "out")]


def test_stages_add_up_to_the_chain():
    small = {"source": 1.0, "middle": 2.0, "out": 8.0}
    large = {"source": 1.0, "middle": 1.8, "out": 6.4}

    split = stage_compression(small, large, STAGES)

    assert split[0][3] == pytest.approx(20 * math.log10(2.0 / 1.8), abs=1e-9)
    assert split[1][3] == pytest.approx(20 * math.log10(4.0 / (6.4 / 1.8)), abs=1e-9)
    assert split[0][3] + split[1][3] == pytest.approx(20 * math.log10(8.0 / 6.4), abs=1e-9)


def test_expansion_is_negative_in_either_stage():
    small = {"source": 1.0, "middle": 2.0, "out": 4.0}
    first = stage_compression(small, {"source": 1.0, "middle": 2.2, "out": 4.0}, STAGES)
    second = stage_compression(small, {"source": 1.0, "middle": 2.0, "out": 4.4}, STAGES)

    assert first[0][3] == pytest.approx(-20 * math.log10(1.1), abs=1e-9)
    assert first[1][3] == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert second[0][3] == pytest.approx(0.0, abs=1e-12)
    assert second[1][3] == pytest.approx(-20 * math.log10(1.1), abs=1e-9)


@pytest.mark.parametrize("large", [
    {"source": 1.0, "middle": 1.8},
    {"source": 1.0, "middle": 0.0, "out": 6.4},
    {"source": 1.0, "middle": float("nan"), "out": 6.4},
])
def test_missing_or_bad_amplitude_fails(large):
    with pytest.raises(ValueError):
        stage_compression({"source": 1.0, "middle": 2.0, "out": 8.0}, large, STAGES)


def test_landing_run_is_the_last_drive_line():
    log = (CASES / "drive_command.log").read_text()

    assert landing_run(log) == ("drive3", 0.201, 9.968)


def test_landing_run_with_landing_and_settling():
    log = (CASES / "drive_command_settling.log").read_text()

    assert landing_run(log) == ("drive3", -13.396, 10.0)


def test_log_without_drive_runs_fails():
    with pytest.raises(ValueError, match="names no drive run"):
        landing_run("ac: small-signal gain 11.757 dB\ndrive1: ngspice used 10.7 s of CPU\n")


def test_amplitude_must_be_single_and_positive():
    assert source_amplitude("* deck\n.param amplitude=0.323640172\nvp sp 0 dc 0\n") == pytest.approx(0.323640172)
    with pytest.raises(ValueError, match="2 amplitude"):
        source_amplitude(".param amplitude=0.3\n.param amplitude=0.4\n")
    with pytest.raises(ValueError):
        source_amplitude(".param amplitude=-0.3\n")
    with pytest.raises(ValueError):
        source_amplitude(".param amplitude=abc\n")
