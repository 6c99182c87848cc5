import argparse
import json
import math
import pathlib
import re
import sys

DESIGN = pathlib.Path("sky130hd") / "tap_control" / "base"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")

# the corner report has four digits, the metric full precision
ROUNDING_NS = 0.0006


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def setup_slacks(path):
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unreadable line '{line}'")
        corner, check, value = match.groups()
        if check != "setup":
            continue
        if corner in slacks:
            raise ReportError(f"{path}: two setup slacks for the {corner} corner")
        slacks[corner] = number(value, path)
    for corner in CORNERS:
        if corner not in slacks:
            raise ReportError(f"{path}: no setup slack for the {corner} corner")
    return slacks


def read(work):
    reports = pathlib.Path(work) / "reports" / DESIGN
    logs = pathlib.Path(work) / "logs" / DESIGN

    slacks = setup_slacks(reports / "6_corner_slack.rpt")

    # the stock metric is the worst over both corners, so it must equal the lesser one
    final_path = logs / "6_report.json"
    worst = metric(read_metrics(final_path), "finish__timing__setup__ws", final_path)
    if abs(worst - min(slacks.values())) > ROUNDING_NS:
        raise ReportError(f"{final_path}: worst setup slack {worst} ns matches neither corner "
                          f"({slacks['slow']} and {slacks['fast']} ns)")

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(route, key, route_path)
        if count != int(count) or count < 0:
            raise ReportError(f"{route_path}: {key} is {count}, not a count")
        violations += int(count)

    return {"slack_slow_ns": slacks["slow"], "slack_fast_ns": slacks["fast"], "violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the tap_control flow run")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = read(args.work)
    except ReportError as error:
        print(f"flow results: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
