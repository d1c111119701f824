"""Flow figures for the flow bench, read from the reports of one run."""

import json
import math
import re
import sys
from pathlib import Path

RUN_PATH = "sky130hd/elast_flow/base"
CORNERS = ("slow", "fast")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\w+)\s*$", re.MULTILINE)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_metrics(path):
    # A key written twice (check_antennas after each repair) keeps its last value
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error.msg}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric_count(metrics, key, path):
    value = metrics.get(key)
    # bool is an int in Python, and a flag is no count
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path} has no count {key}")
    return value


def route_violations(path):
    return metric_count(route_metrics(path), "detailedroute__route__drc_errors", path)


def antenna_violations(path):
    return metric_count(route_metrics(path), "detailedroute__antenna__violating__nets", path)


def worst_slacks(text, corner, name="report"):
    """Worst setup and hold slack in ns of one corner's STA log."""
    corners = CORNER_LINE.findall(text)
    if corners != [corner]:
        raise ReportError(f"{name} is not the {corner} corner's report (corner lines {corners})")
    if "No paths found." in text:
        raise ReportError(f"{name} has unconstrained checks (No paths found)")
    warning = SETUP_WARNING.search(text)
    if warning:
        raise ReportError(f"{name}: check_setup says {warning.group(0)!r}")

    slacks = {"max": [], "min": []}
    for kind, value in WORST_SLACK.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst slack {kind} reads {value!r}") from None
        if not math.isfinite(slack):
            raise ReportError(f"{name}: worst slack {kind} is {value}, so nothing is constrained")
        slacks[kind].append(slack)

    for kind in slacks:
        if not slacks[kind]:
            raise ReportError(f"{name} has no worst slack {kind} line")
    return min(slacks["max"]), min(slacks["min"])


def flow_figures(build):
    build = Path(build)
    route_json = build / "logs" / RUN_PATH / "5_2_route.json"
    figures = {
        "route_violations": route_violations(route_json),
        "antenna_violations": antenna_violations(route_json),
    }
    for corner in CORNERS:
        log = build / f"sta_{corner}.log"
        setup, hold = worst_slacks(read_text(log), corner, str(log))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: flow_reports.py BUILD_DIR", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
