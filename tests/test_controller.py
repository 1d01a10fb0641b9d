import shutil
import subprocess
from pathlib import Path

import pytest

import controller

TESTS = Path(__file__).parent
LEVELS = TESTS / "cases" / "ladder_levels.txt"
RAMP_JUMP = TESTS / "faults" / "ladder_ramp_jump.patch"

LOG = """FAIL clock 56: level 1 from off: state 2 reached 6 clocks after the request was registered, expected 10
FAIL clock 57: level moved from state 0 to 2 in one clock
failures = 2
/work/rtl/hq_ladder_tb.sv:391: $finish called at 22921875 (1ps)
"""

RESET_LOG = """UNKNOWN clock 1 rising edge: ready x
NONZERO IN RESET clock 3 falling edge: unit_en 0001
STUCK clock 90: the bias off never came
unknown_outputs = 17
/work/rtl/hq_ladder_reset_tb.sv:102: $finish called at 17187500 (1ps)
"""


def rtl_copy(tmp_path, testbench=None):
    rtl = tmp_path / "rtl"
    shutil.copytree(controller.RTL, rtl)
    if testbench is not None:
        (rtl / "hq_ladder_tb.sv").write_text(testbench)
    return rtl


def work(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


# SUMMARY

def test_summary_reads_the_count():
    assert controller.summary(LOG, "failures") == 2
    assert controller.summary(RESET_LOG, "unknown_outputs") == 17


def test_summary_reads_zero():
    assert controller.summary("failures = 0\n", "failures") == 0


def test_missing_summary_fails():
    with pytest.raises(controller.ControllerError, match="no 'failures = N'"):
        controller.summary("FAIL clock 3: something\n", "failures")


def test_another_figure_is_not_taken():
    with pytest.raises(controller.ControllerError, match="no 'unknown_outputs = N'"):
        controller.summary(LOG, "unknown_outputs")


@pytest.mark.parametrize("line", [
    "failures = ", "failures = 2x", "failures = -1", "failures = 2.0", "failures=2", "failures = 0x1",
])
def test_garbled_summary_fails(line):
    with pytest.raises(controller.ControllerError, match="garbled"):
        controller.summary(f"FAIL clock 3: something\n{line}\n", "failures")


def test_repeated_summary_fails():
    with pytest.raises(controller.ControllerError, match="2 'failures = ' lines"):
        controller.summary("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("line", [
    "ERROR: rtl/hq_ladder_tb.sv:12: table",
    "FATAL: rtl/hq_ladder_tb.sv:12: table",
    "VVP error: out of memory",
    "rtl/hq_ladder.sv:40: error: Unable to bind wire/reg/memory `goal'",
    "rtl/hq_ladder.sv:40: sorry: constant selects are not supported",
])
def test_errors_are_found(line):
    assert controller.errors(LOG + line + "\n") == [line]


def test_failure_lines_are_no_errors():
    assert controller.errors(LOG) == []
    assert controller.errors(RESET_LOG) == []


# RUNS

def test_testbench_passes(tmp_path):
    log, value = controller.simulate("testbench", work(tmp_path), LEVELS)
    assert value == 0
    assert "FAIL" not in log


def test_reset_test_passes(tmp_path):
    log, value = controller.simulate("reset", work(tmp_path), LEVELS)
    assert value == 0
    assert "UNKNOWN" not in log and "NONZERO" not in log


# Unequal values show a bias wait, a first step and a ramp step taken for one another.
@pytest.mark.parametrize("bias_wait, first_step, ramp_step", [(7, 2, 3), (2, 9, 5), (1, 1, 1), (3, 4, 6)])
def test_testbench_passes_at_other_parameters(tmp_path, bias_wait, first_step, ramp_step):
    parameters = tmp_path / "parameters.sv"
    parameters.write_text(
        "module parameters;\n"
        f"    defparam hq_ladder_tb.dut.BIAS_WAIT = {bias_wait};\n"
        f"    defparam hq_ladder_tb.dut.FIRST_STEP = {first_step};\n"
        f"    defparam hq_ladder_tb.dut.RAMP_STEP = {ramp_step};\n"
        "endmodule\n")
    _, value = controller.simulate("testbench", work(tmp_path), LEVELS, extra=[parameters], roots=["parameters"])
    assert value == 0


def test_ramp_jump_counts_failures(tmp_path):
    rtl = rtl_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(RAMP_JUMP)], check=True)
    assert "state <= goal;" in (rtl / "hq_ladder.sv").read_text()

    log, value = controller.simulate("testbench", work(tmp_path), LEVELS, rtl=rtl)
    assert value > 10
    assert "more than one level" in log
    assert "in one clock" in log


# Without request_taken, ready rose for a clock after each reset release, before any request was registered.
def test_ready_before_the_first_request_counts(tmp_path):
    rtl = rtl_copy(tmp_path)
    source = (rtl / "hq_ladder.sv").read_text()
    taken = "ready       <= request_taken && (request ? state == goal : !bias_on && state == OFF);"
    assert taken in source
    (rtl / "hq_ladder.sv").write_text(source.replace(taken, "ready <= request ? state == goal : !bias_on && state == OFF;"))

    log, value = controller.simulate("testbench", work(tmp_path), LEVELS, rtl=rtl)
    assert value == 2
    assert log.count("ready 1 at state 0 with bias_en 0, target state none") == 2


# LEVEL TABLE
# A table that can't be read counts, and the run still ends with its count.

GOOD = LEVELS.read_text()


@pytest.mark.parametrize("table, count, message", [
    (GOOD.replace("3 402\n", ""), 1, "has no state 3"),
    (GOOD + "2 -195\n", 1, "repeats state 2"),
    (GOOD.replace("2 -195", "2 -1.95e2"), 2, "line 5 is garbled"),
    (GOOD.replace("2 -195", "2 -195 dBm"), 2, "line 5 is garbled"),
    (GOOD.replace("4 1000", "5 1000"), 2, "names state 5"),
    (GOOD.replace("4 1000", "4 400"), 1, "gives state 4 no more output than state 3"),
    ("# state output_cdbm\n", 5, "has no state 0"),
])
def test_bad_table_counts(tmp_path, table, count, message):
    levels = tmp_path / "levels.txt"
    levels.write_text(table)
    log, value = controller.simulate("testbench", work(tmp_path), levels)
    assert value == count
    assert message in log


def test_missing_table_counts(tmp_path):
    log, value = controller.simulate("testbench", work(tmp_path), tmp_path / "absent.txt")
    assert value == 1
    assert "can't be opened" in log


# BENCH

def test_main_prints_the_figure_alone(tmp_path, capsys):
    assert controller.main(["testbench", "--work", str(work(tmp_path)), "--levels", str(LEVELS)]) == 0
    assert capsys.readouterr().out == "failures = 0\n"


def test_main_takes_the_signoff_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(work(tmp_path)))
    assert controller.main(["reset"]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 0\n"
    assert (tmp_path / "work" / "hq_ladder_reset_tb.log").is_file()


def test_main_fails_without_a_work_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert controller.main(["testbench"]) == 1
    assert capsys.readouterr().out == ""


def test_compile_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path, testbench="module hq_ladder_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(controller.ControllerError, match="iverilog exited"):
        controller.simulate("testbench", work(tmp_path), LEVELS, rtl=rtl)


def test_simulation_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path, testbench=(
        "module hq_ladder_tb;\n"
        "    initial begin\n"
        "        $error(\"table\");\n"
        "        $display(\"failures = 0\");\n"
        "        $finish;\n"
        "    end\n"
        "endmodule\n"))
    with pytest.raises(controller.ControllerError, match="vvp reported errors"):
        controller.simulate("testbench", work(tmp_path), LEVELS, rtl=rtl)


def test_run_without_summary_fails(tmp_path):
    rtl = rtl_copy(tmp_path, testbench="module hq_ladder_tb;\n    initial $finish;\nendmodule\n")
    with pytest.raises(controller.ControllerError, match="no 'failures = N'"):
        controller.simulate("testbench", work(tmp_path), LEVELS, rtl=rtl)
