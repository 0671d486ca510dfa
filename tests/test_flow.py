import subprocess
import sys
from pathlib import Path

import pytest

from sram_meas.flow import FlowError, read_slacks, read_violations, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def slacks(name):
    return read_slacks((CASES / name).read_text())


def run(environment, *args):
    return subprocess.run([sys.executable, "-m", "sram_meas.flow", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ROUTER VIOLATIONS

def test_clean_route():
    assert read_violations(CASES / "route_clean.json", CASES / "route_clean.log") == 0


def test_violations_of_the_last_iteration():
    assert read_violations(CASES / "route_three.json", CASES / "route_three.log") == 3


@pytest.mark.parametrize("metrics, log, reason", [
    ("route_no_metric.json", "route_clean.log", "no detailedroute__route__drc_errors"),
    ("route_text_metric.json", "route_clean.log", "not a count"),
    ("route_negative_metric.json", "route_clean.log", "not a count"),
    ("route_truncated.json", "route_clean.log", "cannot be read as JSON"),
    ("route_missing.json", "route_clean.log", "cannot be read as JSON"),
    ("route_clean.json", "route_unfinished.log", "did not complete"),
    ("route_clean.json", "route_no_count.log", "no violation count"),
    ("route_clean.json", "route_three.log", "last violation count 3 differs from the metric 0"),
    ("route_three.json", "route_clean.log", "last violation count 0 differs from the metric 3"),
    ("route_clean.json", "route_missing.log", "cannot be read"),
])
def test_garbled_route_reports_fail(metrics, log, reason):
    with pytest.raises(FlowError, match=reason):
        read_violations(CASES / metrics, CASES / log)


# SLACK

@pytest.mark.parametrize("name", ["slack_slow_worse.txt", "slack_fast_worse.txt"])
def test_worst_slack_over_both_corners(name):
    found = slacks(name)
    assert worst(found, "setup") == pytest.approx(3.875)
    assert worst(found, "hold") == pytest.approx(0.1127)


def test_slack_keeps_its_sign():
    found = slacks("slack_negative.txt")
    assert found["slow", "setup"] == pytest.approx(-0.042)
    assert worst(found, "setup") == pytest.approx(-0.042)
    assert worst(found, "hold") == pytest.approx(-0.015)


@pytest.mark.parametrize("name, reason", [
    ("slack_garbled.txt", "garbled slack line"),
    ("slack_missing.txt", "no slack for hold at fast"),
    ("slack_twice.txt", "hold slack at fast given twice"),
    ("slack_unconstrained.txt", "no constrained path"),
    ("slack_unknown_corner.txt", "unknown corner"),
])
def test_garbled_slack_output_fails(name, reason):
    with pytest.raises(FlowError, match=reason):
        slacks(name)


def test_empty_slack_output_fails():
    with pytest.raises(FlowError, match="no slack for setup at slow"):
        read_slacks("")


# COMMAND LINE

def test_command_fails_without_the_flow(tmp_path):
    result = run({"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)}, "--work", str(tmp_path / "run"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr


def test_command_refuses_a_run_folder_in_the_sources(tmp_path):
    (tmp_path / "Makefile").write_text("")
    result = run({"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)}, "--work", str(ROOT / "flow" / "run"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "source tree" in result.stderr
    assert not (ROOT / "flow" / "run").exists()


def test_command_refuses_a_bad_core_count(tmp_path):
    result = run({"PATH": "/usr/bin:/bin", "NUM_CORES": "two"}, "--work", str(tmp_path / "run"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "NUM_CORES" in result.stderr
