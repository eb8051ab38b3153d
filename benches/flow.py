#!/usr/bin/env python3
# ============================================================================
# flow.py : routed violations and corner slack of hb_testctrl
# ============================================================================

import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

FLOW_SCRIPT = "syn/flow.sh"
TIME_LIMIT_S = 15 * 60
RUN_PATH = Path("ihp-sg13g2/hb_testctrl/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"(\S+)\s+(\S+)\s+(\S+)")


class BenchError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def parse_violations(route_log):
    # The router prints a count after every iteration and the antenna check
    # runs more than once, so the last of each is the routed state.
    text = read_text(route_log)
    drc = DRC_LINE.findall(text)
    antenna = ANTENNA_LINE.findall(text)
    if not drc:
        raise BenchError(f"no detailed-routing violation count in {route_log}")
    if not antenna:
        raise BenchError(f"no antenna violation count in {route_log}")
    return int(drc[-1]) + int(antenna[-1])


def parse_slack(slack_report):
    text = read_text(slack_report)
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if match is None:
            raise BenchError(f"{slack_report}:{number}: unreadable line '{line}'")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise BenchError(f"{slack_report}:{number}: unknown corner or check in '{line}'")
        if (corner, check) in slacks:
            raise BenchError(f"{slack_report}:{number}: {corner} {check} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"{slack_report}:{number}: '{value}' is not a number") from None

        # An unconstrained check reports an infinite slack
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise BenchError(f"{slack_report}:{number}: {corner} {check} has no constrained path ({value})")
        slacks[corner, check] = slack

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise BenchError(f"{slack_report} lacks {', '.join(missing)}")
    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}


def figures(work):
    work = Path(work)
    violations = parse_violations(work / "logs" / RUN_PATH / "5_2_route.log")
    if not (work / "reports" / RUN_PATH / "5_route_drc.rpt").is_file():
        raise BenchError(f"router report 5_route_drc.rpt not found in {work / 'reports' / RUN_PATH}")
    slacks = parse_slack(work / "reports" / RUN_PATH / "6_corner_slack.rpt")
    return violations, slacks


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_flow(work):
    if not Path(FLOW_SCRIPT).is_file():
        raise BenchError(f"{FLOW_SCRIPT} not found (run from the project root)")

    # The flow runs in its own process group so that a time-out also stops
    # the make and OpenROAD processes below the script.
    process = subprocess.Popen(["sh", FLOW_SCRIPT, str(work)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.communicate()
        raise BenchError(f"the flow took longer than {TIME_LIMIT_S} s, see {work}/flow.log") from None
    if process.returncode != 0:
        raise BenchError(f"{FLOW_SCRIPT} exited with {process.returncode}\n{output}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else Path("build/flow")
    run_flow(work.resolve())
    violations, slacks = figures(work)

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow.py: error: {error}", file=sys.stderr)
        sys.exit(1)
