import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"

# flow/ is no package, so its script is loaded from its path
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_slack_reads_setup_and_hold():
    assert flow_run.parse_slack(case("slack_slow.log")) == (8.83, 1.9661)


def test_slack_keeps_a_negative_setup():
    assert flow_run.parse_slack(case("slack_negative.log")) == (-0.421, 0.032)


@pytest.mark.parametrize("name", ["slack_no_hold.log", "slack_garbled.log", "slack_unconstrained.log",
                                  "slack_stopped.log"])
def test_slack_fails_without_a_figure(name):
    with pytest.raises(FlowError):
        flow_run.parse_slack(case(name))


def test_slack_fails_when_reported_twice():
    with pytest.raises(FlowError):
        flow_run.parse_slack(case("slack_slow.log") + "worst slack max 3.0000\n")


# ROUTE

def test_route_counts_the_report_against_the_last_count():
    assert flow_run.parse_route(case("route_drc.rpt"), case("route_two.log")) == 2
    assert flow_run.parse_route(case("route_drc.rpt"), case("route_rising.log")) == 2


def test_route_reads_an_empty_report_as_clean_only_with_the_log():
    assert flow_run.parse_route("", case("route_clean.log")) == 0
    with pytest.raises(FlowError):
        flow_run.parse_route("", case("route_no_count.log"))


def test_route_fails_when_report_and_log_disagree():
    with pytest.raises(FlowError):
        flow_run.parse_route("", case("route_two.log"))
    with pytest.raises(FlowError):
        flow_run.parse_route(case("route_drc.rpt"), case("route_clean.log"))


def test_route_fails_on_a_garbled_report():
    with pytest.raises(FlowError):
        flow_run.parse_route(case("route_drc_garbled.rpt"), case("route_rising.log"))


# LAYOUT

def test_layout_reads_antennas_area_and_cells():
    text = case("layout.log")
    assert flow_run.parse_antennas(text) == 3
    assert flow_run.parse_layout(text) == (2297.2, 97)


def test_antennas_fail_without_the_pin_count():
    with pytest.raises(FlowError):
        flow_run.parse_antennas(case("layout_no_pins.log"))


@pytest.mark.parametrize("name", ["layout_garbled.log", "layout_no_cells.log"])
def test_layout_fails_without_a_figure(name):
    with pytest.raises(FlowError):
        flow_run.parse_layout(case(name))


# TOOL RUNS

def test_a_failed_tool_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_run.run(["false"], tmp_path / "false.log", 1, None)


def test_a_tool_out_of_time_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_run.run(["sleep", "5"], tmp_path / "sleep.log", 0.01, None)


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_run.run(["no-such-tool-here"], tmp_path / "missing.log", 1, None)
