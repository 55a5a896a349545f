import argparse
import json
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
VIOLATION = re.compile(r"^\s*violation type:")
ROUTER_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$")
METRICS = {
    "area_um2": "finish__design__core__area",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "cell_count": "finish__design__instance__count__stdcell",
}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable ({error})") from error


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{where}: expected a number, read {text!r}")
    return float(text)


def corner_slacks(path):
    """Worst setup (max) and hold (min) slack of one corner's report_checks output."""
    lines = read(path).splitlines()
    if not lines or not CORNER.match(lines[0]):
        raise ReportError(f"{path}: no corner line at the top")
    corner = CORNER.match(lines[0]).group(1)
    worst = {}
    path_type = None
    for index, line in enumerate(lines, start=1):
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match or path_type not in ("max", "min"):
            raise ReportError(f"{path}:{index}: unparsed slack line {line.strip()!r}")
        slack = number(match.group(1), f"{path}:{index}")
        worst[path_type] = min(slack, worst.get(path_type, math.inf))
        path_type = None
    for path_type, check in (("max", "setup"), ("min", "hold")):
        if path_type not in worst:
            raise ReportError(f"{path}: no {check} path at the {corner} corner")
    return corner, worst["max"], worst["min"]


def route_violations(drc_report, route_log):
    """Violations in the detailed router's report, which must agree with its last count."""
    count = 0
    for index, line in enumerate(read(drc_report).splitlines(), start=1):
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{drc_report}:{index}: unparsed line {line.strip()!r}")
    counts = [match.group(1) for match in map(ROUTER_COUNT.search, read(route_log).splitlines()) if match]
    if not counts:
        raise ReportError(f"{route_log}: the router never reported its violations")
    last = number(counts[-1], route_log)
    if last != count:
        raise ReportError(f"{drc_report}: {count} violations, but the router's last count is {last:g}")
    return count


def metrics(report_json):
    try:
        values = json.loads(read(report_json))
    except json.JSONDecodeError as error:
        raise ReportError(f"{report_json}: unreadable ({error})") from error
    figures = {}
    for name, key in METRICS.items():
        value = values.get(key) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{report_json}: {key} is missing or not a number")
        figures[name] = value
    return figures


def figures(results, reports, logs, timing):
    for path in (results / "6_final.odb", results / "6_final.spef", reports / "6_finish.rpt"):
        if not path.is_file():
            raise ReportError(f"{path}: missing, so the flow stopped early")
    corners = [corner_slacks(path) for path in timing]
    names = [corner for corner, _, _ in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"a corner was timed twice: {' '.join(names)}")
    area = metrics(logs / "6_report.json")
    return {
        "setup_slack_ns": min(setup for _, setup, _ in corners),
        "hold_slack_ns": min(hold for _, _, hold in corners),
        "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
        "area_um2": area["area_um2"],
        "cell_area_um2": area["cell_area_um2"],
        "cell_count": int(area["cell_count"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the figures of the decimator's flow.")
    parser.add_argument("--results", type=Path, required=True, help="the flow's RESULTS_DIR")
    parser.add_argument("--reports", type=Path, required=True, help="the flow's REPORTS_DIR")
    parser.add_argument("--logs", type=Path, required=True, help="the flow's LOG_DIR")
    parser.add_argument("--timing", type=Path, nargs="+", required=True, help="one report for each corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.results, args.reports, args.logs, args.timing)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
