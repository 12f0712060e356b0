# ----------------------------------------------------------------------------
# figures.py    sign-off figures from the flow's reports
# ----------------------------------------------------------------------------

import json
import math
import re
import sys

# OpenSTA reports a slack of 1e30 where no path is constrained
LARGEST_SLACK   = 1e6     # ns
SLACK_TOLERANCE = 1e-4    # ns, the reports' last digit


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    try:
        count = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FigureError("the route metrics hold no violation count") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"route violation count {count!r} is not a count")
    return count


def slack(text):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK:
        raise FigureError(f"slack {text} belongs to no constrained path")
    return value


def worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's report_checks and
    report_worst_slack output."""
    paths = {"max": [], "min": []}
    for block in text.split("Startpoint:")[1:]:
        kinds = re.findall(r"^Path Type: (max|min)$", block, re.M)
        ends = re.findall(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$", block, re.M)
        if len(kinds) != 1 or len(ends) != 1:
            raise FigureError("a path report has no single type and slack")
        value = slack(ends[0][0])
        if (value < 0 and ends[0][1] == "MET") or (value > 0 and ends[0][1] == "VIOLATED"):
            raise FigureError(f"slack {ends[0][0]} is marked {ends[0][1]}")
        paths[kinds[0]].append(value)

    worst = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.M):
        if kind in worst:
            raise FigureError(f"the report has two worst {kind} slacks")
        worst[kind] = slack(value)

    for kind in ("max", "min"):
        if kind not in worst or not paths[kind]:
            raise FigureError(f"the report has no {kind} paths")
        if abs(min(paths[kind]) - worst[kind]) > SLACK_TOLERANCE:
            raise FigureError(f"worst {kind} slack {worst[kind]} is not that of the paths")
    return worst["max"], worst["min"]


def figures(route_metrics, slow_report, fast_report):
    found = {"route_violations": route_violations(read(route_metrics))}
    for corner, path in (("slow", slow_report), ("fast", fast_report)):
        setup, hold = worst_slacks(read(path))
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py ROUTE_METRICS SLOW_REPORT FAST_REPORT")
    try:
        found = figures(*sys.argv[1:])
    except FigureError as error:
        sys.exit(f"figures.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")
