# ------------------------------------------------------------------------------
# test_flow.py
# Flow bench: slack, route violation and step time readers
# ------------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

# flow/ is no package, so its script is loaded from its path
_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_is_read_in_ns():
    assert run.parse_slack(case("timing_slow.log")) == pytest.approx({"setup": 0.04127, "hold": 0.0125})


def test_repeated_slack_keeps_the_worse_in_either_order():
    assert run.parse_slack(case("timing_setup_twice.log")) == pytest.approx({"setup": -0.0034, "hold": 0.00725})
    assert run.parse_slack(case("timing_hold_twice.log")) == pytest.approx({"setup": 0.12, "hold": -0.00175})


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log", "timing_unconstrained.log"])
def test_missing_garbled_or_unconstrained_slack_raises(name):
    with pytest.raises(run.FlowError):
        run.parse_slack(case(name))


def test_empty_timing_output_raises():
    with pytest.raises(run.FlowError):
        run.parse_slack("")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_violations_are_read():
    assert run.parse_violations(case("route_clean.json")) == 0
    assert run.parse_violations(case("route_dirty.json")) == 14


def test_repeated_violation_count_keeps_the_larger_in_either_order():
    for first, second in ((3, 9), (9, 3)):
        text = json.dumps([{run.DRC_METRIC: first}, {"nested": {run.DRC_METRIC: second}}])
        assert run.parse_violations(text) == 9


@pytest.mark.parametrize("name", ["route_no_count.json", "route_garbled.json", "route_text_count.json"])
def test_missing_or_garbled_violation_count_raises(name):
    with pytest.raises(run.FlowError):
        run.parse_violations(case(name))


def test_missing_route_metrics_raise(tmp_path):
    with pytest.raises(run.FlowError):
        run.route_violations(tmp_path)


# ------------------------------------------------------------------------------
# Step time
# ------------------------------------------------------------------------------

def test_step_time_is_read_in_seconds():
    wall, cpu = run.parse_step_time(case("route_step.log"))
    assert wall == pytest.approx(264.71)
    assert cpu == pytest.approx(883.52)


def test_step_time_over_an_hour():
    line = "Elapsed time: 1:02:03[h:]min:sec. CPU time: user 7000.5 sys 12.5 (188%). Peak memory: 1KB.\n"
    assert run.parse_step_time(line) == pytest.approx((3723.0, 7013.0))


@pytest.mark.parametrize("name", ["route_step_unfinished.log", "route_step_twice.log", "route_step_garbled.log"])
def test_missing_repeated_or_garbled_step_time_raises(name):
    with pytest.raises(run.FlowError):
        run.parse_step_time(case(name))


def test_missing_route_log_raises(tmp_path):
    with pytest.raises(run.FlowError):
        run.route_time(tmp_path)


# ------------------------------------------------------------------------------
# Threads and route passes
# ------------------------------------------------------------------------------

def test_only_the_route_takes_more_than_one_thread(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    arguments = run.make_arguments(tmp_path)
    assert "NUM_CORES=1" in arguments
    assert f"ROUTE_THREADS={run.ROUTE_THREADS}" in arguments


def test_route_passes_are_few_and_whole():
    text = (ROOT / "flow" / "route_steps.tcl").read_text()
    block = text[text.index("set route_passes {"):]
    block = block[block.index("{") + 1:block.index("\n}")]
    passes = [line.strip().strip("{}").split() for line in block.strip().splitlines()]
    assert 0 < len(passes) <= 10
    for fields in passes:
        assert len(fields) == 9
        assert fields[7] in ("0", "1")
        assert fields[8] in ("true", "false")
