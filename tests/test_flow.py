# -----------------------------------------------------------------------------
# test_flow.py   Tests of the flow bench's report parsers
# -----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
BENCH = ROOT / "benches" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# Known answers

def test_violations_take_last_counts():
    assert flow.parse_violations(CASES / "route.log") == 3


def test_negative_slack_is_kept():
    assert flow.parse_slack(CASES / "slack.rpt") == {"slow": -0.042, "fast": 0.1205}


def test_swapped_corners_swap_answers():
    assert flow.parse_slack(CASES / "slack_swapped.rpt") == {"slow": 0.1205, "fast": -0.042}


# Missing or garbled reports

@pytest.mark.parametrize("name", ["slack_garbled.rpt", "slack_no_hold.rpt",
                                  "slack_unconstrained.rpt", "absent.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_slack(CASES / name)


@pytest.mark.parametrize("name", ["route_no_antenna.log", "absent.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_violations(CASES / name)


def test_slack_report_with_extra_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text((CASES / "slack.rpt").read_text() + "typ    setup 40.0\n")
    with pytest.raises(flow.BenchError):
        flow.parse_slack(report)


# Whole bench on a broken flow

def test_bench_fails_without_flow(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "syn").mkdir()
    shutil.copy(BENCH, tmp_path / "benches" / "flow.py")
    (tmp_path / "syn" / "flow.sh").write_text("exit 3\n")
    result = subprocess.run([sys.executable, "benches/flow.py"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow.py: error" in result.stderr
