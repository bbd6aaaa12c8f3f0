"""Slack and routing figures from the OpenROAD flow's reports."""
import re
import sys

from .table import MeasureError, read_text

CORNERS = ("slow", "fast")
CORNER = re.compile(r"^corner (\S+)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def number(text, path, line):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{path}: no number in '{line}'") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{path}: value not finite in '{line}'")
    return value


def corner_slacks(path):
    """Setup (max) and hold (min) worst slack of each corner, in ns, keyed by corner."""
    slacks = {}
    corner = None
    for line in read_text(path).splitlines():
        line = line.strip()
        if not line:
            continue
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            if corner not in CORNERS:
                raise MeasureError(f"{path}: unknown corner '{corner}'")
            if corner in slacks:
                raise MeasureError(f"{path}: corner {corner} appears twice")
            slacks[corner] = {}
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"{path}: cannot read '{line}'")
        if corner is None:
            raise MeasureError(f"{path}: slack before any corner line")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slacks[corner]:
            raise MeasureError(f"{path}: corner {corner} gives its {kind} slack twice")
        slacks[corner][kind] = number(match.group(2), path, line)
    for name in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in slacks.get(name, {}):
                raise MeasureError(f"{path}: no {kind} slack at corner {name}")
    return slacks


def worst_slacks(path):
    """Worst setup and hold slack over the slow and fast corners, with the corner of each."""
    slacks = corner_slacks(path)
    setup_corner = min(CORNERS, key=lambda name: slacks[name]["setup"])
    hold_corner = min(CORNERS, key=lambda name: slacks[name]["hold"])
    return {"setup": (slacks[setup_corner]["setup"], setup_corner),
            "hold": (slacks[hold_corner]["hold"], hold_corner)}


def route_violations(path):
    """Violations left after the last detailed-routing iteration, from the route log."""
    count = None
    done = False
    for line in read_text(path).splitlines():
        line = line.strip()
        if line.startswith("[INFO DRT-0199]"):
            match = ROUTE_COUNT.match(line)
            if not match:
                raise MeasureError(f"{path}: cannot read '{line}'")
            value = number(match.group(1), path, line)
            if value < 0 or value != int(value):
                raise MeasureError(f"{path}: violation count is not a count in '{line}'")
            count = int(value)
            done = False
        elif line == ROUTE_DONE:
            done = True
    if count is None:
        raise MeasureError(f"{path}: no violation count from the detailed router")
    if not done:
        raise MeasureError(f"{path}: detailed routing did not complete after its last count")
    return count


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m measure.flow_reports REPORTS_DIR LOGS_DIR")
    reports, logs = arguments
    try:
        slacks = worst_slacks(f"{reports}/6_corner_slack.rpt")
        violations = route_violations(f"{logs}/5_2_route.log")
    except MeasureError as error:
        raise SystemExit(f"flow_reports: {error}")
    for kind, (value, corner) in slacks.items():
        print(f"flow_reports: worst {kind} slack at the {corner} corner")
    print(f"setup_slack_ns = {slacks['setup'][0]:.4f}")
    print(f"hold_slack_ns = {slacks['hold'][0]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv[1:])
