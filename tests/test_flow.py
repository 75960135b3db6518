import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def case(name):
    return (CASES / name).read_text()


# routing reports

def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(case("route.log"), "") == 3


def test_route_violations_count_the_report_when_it_lists_more():
    assert flow.route_violations(case("route.log").replace("= 3.", "= 1."), case("drc.rpt")) == 3
    assert flow.route_violations(case("route.log").replace("= 3.", "= 0."), case("drc.rpt")) == 3
    assert flow.route_violations(case("route.log").replace("= 3.", "= 7."), case("drc.rpt")) == 7


def test_route_violations_need_a_finished_router():
    with pytest.raises(FlowError):
        flow.route_violations(case("route.log").replace("Complete detail routing", "Detail routing stopped"), "")


def test_route_violations_refuse_a_garbled_count():
    garbled = "\n".join(line for line in case("route.log").splitlines() if "Number of violations" not in line)
    with pytest.raises(FlowError):
        flow.route_violations(garbled + "\n[INFO DRT-0199]   Number of violations = many.\n", "")


def test_antenna_violations_are_nets_after_routing():
    assert flow.antenna_violations(case("route.log")) == 2


def test_antenna_check_before_routing_does_not_count():
    log = case("route.log")
    moved = log.replace("[INFO ANT-0002] Found 2 net violations.\n", "")
    moved = "[INFO ANT-0002] Found 0 net violations.\n" + moved
    with pytest.raises(FlowError):
        flow.antenna_violations(moved)


# timing report

def test_timing_figures_from_a_known_report():
    figures = flow.timing_figures(case("sta.log"))
    assert figures["setup"] == pytest.approx(0.2256)
    assert figures["hold"] == pytest.approx(-0.0412)
    assert figures["cells"] == 882
    assert figures["area_um2"] == pytest.approx(14908.9)
    assert figures["setup_path"] == ("q[1]", "bubble")
    assert figures["hold_path"] == ("target[7]", "code[4]")


def test_timing_figures_refuse_a_missing_line():
    for line in ("slack hold -0.0412\n", "slack setup 0.2256\n", "cells 882\n"):
        with pytest.raises(FlowError):
            flow.timing_figures(case("sta.log").replace(line, ""))


def test_timing_figures_refuse_garbled_or_infinite_slack():
    with pytest.raises(FlowError):
        flow.timing_figures(case("sta.log").replace("slack setup 0.2256", "slack setup INF"))
    with pytest.raises(FlowError):
        flow.timing_figures(case("sta.log").replace("slack setup 0.2256", "slack setup 1e30"))


def test_timing_figures_refuse_a_worst_slack_that_no_path_shows():
    with pytest.raises(FlowError):
        flow.timing_figures(case("sta.log").replace("slack hold -0.0412", "slack hold -0.0824"))


def test_timing_figures_refuse_a_report_without_paths():
    text = case("sta.log")
    with pytest.raises(FlowError):
        flow.timing_figures(text[:text.index("Startpoint:")])


# worst over corners

def test_worst_slack_in_both_orders():
    slow_worse = {"slow": {"setup": -0.2, "hold": 0.3}, "fast": {"setup": 1.5, "hold": 0.1}}
    fast_worse = {"slow": {"setup": 0.4, "hold": 0.3}, "fast": {"setup": 1.5, "hold": -0.05}}
    assert flow.worst_slack(slow_worse) == (-0.2, "slow", "setup")
    assert flow.worst_slack(fast_worse) == (-0.05, "fast", "hold")
    assert flow.worst_slack(dict(reversed(list(slow_worse.items())))) == (-0.2, "slow", "setup")


def test_worst_slack_needs_a_corner():
    with pytest.raises(FlowError):
        flow.worst_slack({})


# whole script

def test_script_fails_without_a_flow_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_timing_run_needs_the_final_design(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError):
        flow.time_corner("slow")
