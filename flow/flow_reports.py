"""Flow figures for the flow bench, read from the reports of one run."""

import json
import math
import re
import sys
from pathlib import Path

RUN_PATH = "sky130hd/elast_flow/base"
DESIGNS = ("elast_flow", "elast_logic")
# Each figure's corner takes the worst of its Liberty corners
CORNERS = {"slow": ("ss_100C_1v60", "ss_n40C_1v60"), "fast": ("ff_n40C_1v95",)}
CHECK_UNITS = {"min_pulse_width": "ns", "max_slew": "ns", "max_capacitance": "pF"}
CHECKS = tuple(CHECK_UNITS)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\w+)\s*$", re.MULTILINE)
DESIGN_LINE = re.compile(r"^design (\w+)\s*$", re.MULTILINE)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)
CHECK_LINE = re.compile(r"^check (\w+)\s*$")
CHECK_HEADING = re.compile(r"^(?:max slew|max capacitance|\s+Required\s+Actual|Pin\s+\w+\s+\w+\s+Slack|-+)\s*$")
CHECK_RESULT = re.compile(r"^(\S+)(?: \((?:high|low)\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")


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


def check_slacks(text, name="report"):
    """Worst slack of each pulse width, slew and capacitance section of one STA log."""
    sections = {}
    check = None
    for line in text.splitlines():
        header = CHECK_LINE.match(line)
        if header:
            check = header.group(1)
            if check not in CHECKS:
                raise ReportError(f"{name} has an unknown check section {check!r}")
            if check in sections:
                raise ReportError(f"{name} has two {check} sections")
            sections[check] = []
        elif check is None:
            continue
        elif WORST_SLACK.match(line):
            check = None
        elif line.strip() and not CHECK_HEADING.match(line):
            result = CHECK_RESULT.match(line)
            if not result:
                raise ReportError(f"{name}: unparsed line in {check}: {line.strip()!r}")
            sections[check].append(result)

    worst = {}
    for check in CHECKS:
        if check not in sections:
            raise ReportError(f"{name} has no {check} section")
        if not sections[check]:
            raise ReportError(f"{name}: the {check} section checks no pin")
        worst[check] = min(check_slack(result, check, name) for result in sections[check])
    return worst


def check_slack(result, check, name):
    pin, first, second, slack, status = result.groups()
    try:
        first, second, slack = float(first), float(second), float(slack)
    except ValueError:
        raise ReportError(f"{name}: {check} at {pin} reads {result.group(0).strip()!r}") from None
    # width is actual less required, slew and load are limit less value
    margin = second - first if check == "min_pulse_width" else first - second
    if not math.isfinite(slack) or abs(margin - slack) > 0.002:
        raise ReportError(f"{name}: {check} at {pin} gives slack {slack} for a margin of {margin:.3f}")
    if status == "VIOLATED" or slack < 0:
        raise ReportError(f"{name}: {check} violated at {pin} (slack {slack})")
    return slack


def sta_log(build, design, liberty):
    path = Path(build) / f"sta_{design}_{liberty}.log"
    text = read_text(path)
    designs = DESIGN_LINE.findall(text)
    if designs != [design]:
        raise ReportError(f"{path} is not the report of {design} (design lines {designs})")
    return text, str(path)


def flow_results(build):
    """The six flow figures, and the worst check slacks with the log of each."""
    build = Path(build)
    route_json = build / "logs" / RUN_PATH / "5_2_route.json"
    figures = {
        "route_violations": route_violations(route_json),
        "antenna_violations": antenna_violations(route_json),
    }
    checks = {}
    for corner, liberty_corners in CORNERS.items():
        setups, holds = [], []
        for design in DESIGNS:
            for liberty in liberty_corners:
                text, name = sta_log(build, design, liberty)
                setup, hold = worst_slacks(text, liberty, name)
                setups.append(setup)
                holds.append(hold)
                for check, slack in check_slacks(text, name).items():
                    if check not in checks or slack < checks[check][0]:
                        checks[check] = (slack, f"{design} at {liberty}")
        figures[f"setup_slack_{corner}_ns"] = min(setups)
        figures[f"hold_slack_{corner}_ns"] = min(holds)
    return figures, checks


def flow_figures(build):
    return flow_results(build)[0]


def main(argv):
    if len(argv) != 2:
        print("usage: flow_reports.py BUILD_DIR", file=sys.stderr)
        return 2
    try:
        figures, checks = flow_results(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    for check, (slack, where) in checks.items():
        print(f"flow reports: worst {check} slack {slack:.3f} {CHECK_UNITS[check]} ({where})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
