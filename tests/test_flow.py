"""Flow script tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "flow.py"

specification = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    print(f"reading {name}", flush=True)
    return (CASES / name).read_text()


# Slack report

def test_slack_with_a_known_answer():
    assert flow.read_slack(case("flow_slack.rpt")) == {"setup": 48.91, "hold": 0.10}


def test_slack_worst_corner_in_either_order():
    # worst setup at fast and a negative hold at slow, sections fast first
    assert flow.read_slack(case("flow_slack_reversed.rpt")) == {"setup": 12.50, "hold": -0.04}


def test_slack_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="no hold paths at the fast corner"):
        flow.read_slack(case("flow_slack_no_fast_hold.rpt"))


def test_slack_garbled_row_fails():
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.read_slack(case("flow_slack_garbled.rpt"))


def test_slack_in_other_unit_fails():
    text = case("flow_slack.rpt").replace("time_unit ns", "time_unit ps")
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.read_slack(text)


def test_slack_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack("")


# Derate from the session's constraints

def test_derate_with_a_known_answer():
    assert flow.read_derate(case("flow_derate.sdc")) == pytest.approx(5.0)


def test_derate_least_in_either_order():
    # nets early is the least in one file, cells late in the other
    assert flow.read_derate(case("flow_derate_net_early.sdc")) == pytest.approx(3.0)
    assert flow.read_derate(case("flow_derate_cell_late.sdc")) == pytest.approx(2.0)


def test_derate_on_cells_alone_fails():
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.read_derate(case("flow_derate_cells_only.sdc"))


def test_derate_missing_fails():
    text = "".join(line for line in case("flow_derate.sdc").splitlines(True) if "derate" not in line)
    with pytest.raises(flow.FlowError, match="no cell_delay"):
        flow.read_derate(text)


def test_derate_garbled_fails():
    text = case("flow_derate.sdc").replace("-late 1.0500", "-late")
    with pytest.raises(flow.FlowError, match="unparsed derate line"):
        flow.read_derate(text)


# Route violations

def test_violations_last_iteration():
    assert flow.read_violations(case("flow_route.log")) == 0


def test_violations_last_count_not_least():
    assert flow.read_violations(case("flow_route_unfinished.log")) == 3


def test_violations_missing_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_violations(case("flow_route_no_count.log"))


# Whole reading and running

def test_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_figures(tmp_path)


def test_command_output_goes_to_its_log(tmp_path):
    log = tmp_path / "echo.log"
    flow.run(["echo", "Running floorplan.tcl, stage 2_1_floorplan"], log)
    assert "stage 2_1_floorplan" in log.read_text()


def test_failing_command_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log")


def test_script_without_flow_home_fails(tmp_path):
    print("running the flow script without FLOW_HOME", flush=True)
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "setup_slack_ns" not in result.stdout
