import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK = re.compile(rf"\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*")
WORST = re.compile(rf"worst slack (max|min) ({NUMBER})\s*")
VIOLATION = re.compile(r"\s*violation type:")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def count(metrics, key, path):
    value = metrics.get(key)
    if type(value) is not int or value < 0:
        raise FlowError(f"{path} gives no count for {key}")
    return value


def route_violations(metrics_path, drc_path):
    """Design-rule and antenna violations left by the detailed router."""
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{metrics_path} holds no metrics")
    drc = count(metrics, "detailedroute__route__drc_errors", metrics_path)
    antenna = count(metrics, "detailedroute__antenna__violating__nets", metrics_path)

    # the router's own list must agree with its count
    listed = sum(1 for line in read(drc_path).splitlines() if VIOLATION.match(line))
    if listed != drc:
        raise FlowError(f"{drc_path} lists {listed} violations where the metrics count {drc}")
    return drc + antenna


def worst_slack(path, delay):
    """The least slack of every path in one report_checks report, checked against report_worst_slack."""
    slacks, worst = [], []
    for line in read(path).splitlines():
        if "slack" not in line:
            continue
        if match := SLACK.fullmatch(line):
            slacks.append(float(match[1]))
        elif match := WORST.fullmatch(line):
            worst.append((match[1], float(match[2])))
        else:
            raise FlowError(f"{path} has a slack line that can't be read: {line.strip()!r}")
    if not slacks:
        raise FlowError(f"{path} reports no path")
    if len(worst) != 1 or worst[0][0] != delay:
        raise FlowError(f"{path} needs exactly one 'worst slack {delay}' line")
    least = min(slacks)
    if not math.isclose(least, worst[0][1], abs_tol=1e-4):
        raise FlowError(f"{path}: the worst path gives {least} ns and report_worst_slack {worst[0][1]} ns")
    return least


def unconstrained(path):
    text = read(path).strip()
    if text:
        raise FlowError(f"check_setup is not clean in {path}: {text.splitlines()[0]}")


def figures(metrics_path, drc_path, timing):
    timing = Path(timing)
    values = {"route_violations": route_violations(metrics_path, drc_path)}
    for corner in CORNERS:
        unconstrained(timing / f"{corner}_check.rpt")
        for check, delay in CHECKS.items():
            values[f"{check}_slack_{corner}_ns"] = worst_slack(timing / f"{corner}_{check}.rpt", delay)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("metrics", help="metrics JSON of the detailed route step")
    parser.add_argument("drc", help="violation report of the detailed router")
    parser.add_argument("timing", help="folder of the per-corner timing reports")
    args = parser.parse_args(argv)
    try:
        values = figures(args.metrics, args.drc, args.timing)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
