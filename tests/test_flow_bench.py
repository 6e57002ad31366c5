import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from flow_bench import (Flow, FlowError, STAGE, antenna_nets, corner_slacks, electrical_violations, figures,
                        routing_violations, run_flow, size, worst)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# WORST SLACK OVER THE CORNERS

def test_worst_slack_where_slow_is_worse_for_setup():
    slacks = corner_slacks(case("flow_corners_slow_worse.rpt"))
    assert slacks["setup", "fast"] == pytest.approx(7.5)
    assert worst(slacks, "setup") == pytest.approx(-0.3125)
    assert worst(slacks, "hold") == pytest.approx(0.094)


def test_worst_slack_where_fast_is_worse_for_setup():
    slacks = corner_slacks(case("flow_corners_fast_worse.rpt"))
    assert worst(slacks, "setup") == pytest.approx(-1.25)
    assert worst(slacks, "hold") == pytest.approx(-0.05)


@pytest.mark.parametrize("name", ["flow_corners_no_fast.rpt", "flow_corners_untimed.rpt"])
def test_corner_report_missing_a_corner_or_a_path_fails(name):
    with pytest.raises(FlowError):
        corner_slacks(case(name))


@pytest.mark.parametrize("old, new", [("hold_slack fast 0.0940", "hold_slack fast 0.O940"),
                                      ("hold_slack fast 0.0940", "hold_slack fast nan"),
                                      ("hold_slack fast 0.0940", "hold_slack fast"),
                                      ("hold_slack fast 0.0940", "hold_slack fast 0.0940\nhold_slack fast 0.5000")])
def test_garbled_slack_fails(old, new):
    text = case("flow_corners_slow_worse.rpt")
    assert old in text
    with pytest.raises(FlowError):
        corner_slacks(text.replace(old, new))


# VIOLATIONS

def test_routing_violations_are_those_of_the_last_iteration():
    assert routing_violations(case("flow_route.log")) == 3


def test_routing_log_of_a_stopped_route_fails():
    with pytest.raises(FlowError):
        routing_violations(case("flow_route_stopped.log"))


def test_electrical_violations_of_the_final_report():
    assert electrical_violations(case("flow_finish.rpt")) == {"slew": 2, "capacitance": 1, "fanout": 0}


@pytest.mark.parametrize("old, new", [("max cap violation count 1\n", ""),
                                      ("max slew violation count 2", "max slew violation count two"),
                                      ("max fanout violation count 0", "max fanout violation count 0\nmax fanout violation count 0")])
def test_garbled_final_report_fails(old, new):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(FlowError):
        electrical_violations(text.replace(old, new))


def test_antennas_and_size():
    text = case("flow_corners_slow_worse.rpt")
    assert antenna_nets(text) == 2
    assert size(text) == (182, pytest.approx(63.94), pytest.approx(62.56))
    with pytest.raises(FlowError):
        antenna_nets(text.replace("antenna_nets 2\n", ""))


# PRINTED FIGURES

def lay_out(work, corners):
    flow = Flow(work)
    for folder in (flow.reports, flow.logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / corners, flow.reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_finish.rpt", flow.reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.log", flow.logs / "5_2_route.log")
    return flow


def test_figures_are_printed_once_each(tmp_path, capsys):
    figures(lay_out(tmp_path, "flow_corners_fast_worse.rpt"))
    lines = capsys.readouterr().out.splitlines()
    named = [line for line in lines if " = " in line]
    assert named == ["setup_slack_ns = -1.2500", "hold_slack_ns = -0.0500", "violations = 6"]


def test_figures_fail_without_the_final_report(tmp_path):
    flow = lay_out(tmp_path, "flow_corners_slow_worse.rpt")
    (flow.reports / "6_finish.rpt").unlink()
    with pytest.raises(FlowError):
        figures(flow)


def test_results_follow_the_work_folder(tmp_path):
    assert Flow(tmp_path).results == tmp_path / "results" / STAGE


# FLOW RUN

def test_flow_without_orfs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(FlowError):
        run_flow(tmp_path / "work")


def test_flow_that_stops_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo step failed\n\t@false\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match="step failed"):
        run_flow(tmp_path / "work")


def test_flow_that_writes_no_results_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("finish:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match="6_final"):
        run_flow(tmp_path / "work")
