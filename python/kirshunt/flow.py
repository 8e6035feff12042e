"""The SAR logic through the stock OpenROAD flow, with its routing violations and worst slacks.

Usage: python3 -m kirshunt.flow [--reports-only]
"""

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time

from .ngspice import ROOT

WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "kirshunt_sar" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "kirshunt_sar" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LARGEST_SLACK_NS = 1e3  # beyond this a corner has no constrained path


class FlowError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# REPORT PARSING
def route_violations(text):
    """Count the violations in the detailed router's DRC report, which is empty when there are none."""
    count = 0
    located = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not located:
                raise FlowError(f"route DRC report: violation before line {number} has no bbox")
            count += 1
            located = False
        elif line[0].isspace() and count:
            if re.match(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$", line):
                located = True
        else:
            raise FlowError(f"route DRC report: line {number} not understood: {line.strip()!r}")
    if not located:
        raise FlowError("route DRC report: last violation has no bbox")
    return count


def route_errors_metric(text):
    """The router's own count of violations after its last iteration, from the step's metrics."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics: no violation count ({error})") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics: violation count {value!r} is not a count")
    return value


def corner_slacks(text):
    """Worst setup and hold slack in ns at each corner, from the corner report of the final step."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup|hold) (\S+) (\S+)", line.strip())
        if not match or match[1] not in CHECKS:
            continue
        key = (match[1], match[2])
        if key in slacks:
            raise FlowError(f"corner report: {match[1]} slack at {match[2]} is given twice")
        try:
            value = float(match[3])
        except ValueError:
            raise FlowError(f"corner report: {line.strip()!r} has no number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"corner report: {match[1]} slack at {match[2]} is {match[3]}, so no path is timed")
        slacks[key] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in slacks]
    if missing:
        raise FlowError("corner report: no slack for " + ", ".join(missing))
    return slacks


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path.relative_to(ROOT)}: {error.strerror}") from None


def figures():
    violations = route_violations(read(REPORTS / "5_route_drc.rpt"))
    counted = route_errors_metric(read(LOGS / "5_2_route.json"))
    if counted != violations:
        raise FlowError(f"route DRC report lists {violations} violations, the router counted {counted}")
    return violations, corner_slacks(read(REPORTS / "6_finish_corners.rpt"))


# FLOW RUN
def run_flow():
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
        f"log in {log.relative_to(ROOT)}")
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        say("\n".join(tail))
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    args = parser.parse_args(argv)
    try:
        if not args.reports_only:
            run_flow()
        violations, slacks = figures()
    except FlowError as error:
        say(f"flow: {error}")
        return 1
    print(f"violations = {violations}", flush=True)
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[check, corner]:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
