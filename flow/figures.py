"""Figures of the flow bench, read from one run of the OpenROAD flow."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = ("sky130hd", "nahla_ctl", "base")
LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(path.read_text())
    except OSError:
        raise FlowError(f"{path}: cannot be read")
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def read_report(path):
    try:
        text = path.read_text()
    except OSError:
        raise FlowError(f"{path}: cannot be read")
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: line '{line}' is not 'name = value'")
        values[match.group(1)] = match.group(2)
    return values


def number(table, key, source):
    if key not in table:
        raise FlowError(f"{source}: no {key}")
    try:
        value = float(table[key])
    except (TypeError, ValueError):
        raise FlowError(f"{source}: {key} is '{table[key]}', not a number")
    if not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value}, not a finite number")
    return value


def count(table, key, source):
    value = number(table, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {key} is {table[key]}, not a count")
    return int(value)


def figures(work):
    logs = Path(work, "logs", *RUN)
    reports = Path(work, "reports", *RUN)
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")
    report_path = reports / "6_figures.rpt"
    report = read_report(report_path)

    # Slack at each corner, and the flow's own worst over both
    values = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_{corner}_ns"
            values[name] = number(report, name, report_path)
    flow_setup = number(final, "finish__timing__setup__ws", logs / "6_report.json")
    flow_hold = number(final, "finish__timing__hold__ws", logs / "6_report.json")
    worst = min(flow_setup, flow_hold, *values.values())

    # Routing
    drc_errors = count(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    unrouted = count(report, "unrouted_nets", report_path)

    lines = [f"{name} = {value:.4f}" for name, value in values.items()]
    lines += [
        f"drc_errors = {drc_errors}",
        f"unrouted_nets = {unrouted}",
        f"worst_slack_ns = {worst:.4f}",
        f"violations = {drc_errors + unrouted}",
    ]
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("error: usage: figures.py FLOW_WORK_HOME", file=sys.stderr)
        return 1
    try:
        lines = figures(arguments[0])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
