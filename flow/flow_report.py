#!/usr/bin/env python3
"""Routing violations and worst slacks of the sequencer from an ORFS build folder."""
import argparse
import json
import pathlib
import re
import sys

STAGE = pathlib.Path("sky130hd") / "annexrail_seq" / "base"
SLACK_REPORT = pathlib.Path("reports") / STAGE / "6_corner_slack.rpt"
ROUTE_METRICS = pathlib.Path("logs") / STAGE / "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
CHECKS = {"max": "max_delay/setup", "min": "min_delay/hold"}

NUMBER = r"-?\d+\.\d+"
HEADER = re.compile(r"finish report_checks -path_delay (max|min) -corner (\w+)")
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group \S+")
ENDPOINT = re.compile(rf"(\S+)(?: \(\S+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")
TABLE_HEAD = re.compile(r"Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+")


class ReportError(Exception):
    pass


def decimals(text):
    return len(text.partition(".")[2])


def endpoint_slack(line, delay):
    """Slack of one endpoint line, checked against its own required and actual times."""
    match = ENDPOINT.fullmatch(line)
    if not match:
        return None
    _, required, actual, slack, verdict = match.groups()
    value = float(slack)
    expected = float(required) - float(actual) if delay == "max" else float(actual) - float(required)
    # The three columns are rounded apart, so they may disagree by up to one and a half units in the last place.
    step = 10.0 ** -max(decimals(required), decimals(actual), decimals(slack))
    if abs(expected - value) > 1.5 * step:
        raise ReportError(f"slack {slack} does not follow from its required and actual times: {line}")
    if (verdict == "MET" and value < 0) or (verdict == "VIOLATED" and value > 0):
        raise ReportError(f"slack {slack} is marked {verdict}: {line}")
    return value


def split_sections(text):
    """{(delay, corner): [lines]} of the report's framed sections."""
    lines = [line.strip() for line in text.splitlines()]
    sections = {}
    current = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("==="):
            header = HEADER.fullmatch(lines[index + 1]) if index + 1 < len(lines) else None
            framed = index + 2 < len(lines) and lines[index + 2].startswith("---")
            if not (header and framed and set(line) == {"="}):
                raise ReportError(f"unreadable section header after line {index + 1}")
            current = header.groups()
            if current in sections:
                raise ReportError(f"section {' '.join(current)} appears twice")
            sections[current] = []
            index += 3
            continue
        if line:
            if current is None:
                raise ReportError(f"line outside any section: {line}")
            sections[current].append(line)
        index += 1
    return sections


def section_slacks(lines, delay, corner, group_name):
    slacks = []
    for line in lines:
        group = GROUP.fullmatch(line)
        if group:
            if group[1] != group_name:
                raise ReportError(f"{group[1]} group in the {delay} section of corner {corner}")
            continue
        if TABLE_HEAD.fullmatch(line):
            continue
        slack = endpoint_slack(line, delay)
        if slack is None:
            raise ReportError(f"unparsed line in the {delay} section of corner {corner}: {line}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"no endpoint in the {delay} section of corner {corner}")
    return slacks


def worst_slack(path):
    """{"max": setup slack, "min": hold slack}, each the lowest over every corner and path group."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    sections = split_sections(text)
    unexpected = set(sections) - {(delay, corner) for delay in CHECKS for corner in CORNERS}
    if unexpected:
        raise ReportError(f"unexpected section {' '.join(sorted(unexpected)[0])}")
    worst = {}
    for delay, group_name in CHECKS.items():
        slacks = []
        for corner in CORNERS:
            if (delay, corner) not in sections:
                raise ReportError(f"no section for -path_delay {delay} at corner {corner} in {path}")
            slacks += section_slacks(sections[(delay, corner)], delay, corner, group_name)
        worst[delay] = min(slacks)
    return worst


def route_violations(path):
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ReportError(f"no count {ROUTE_KEY} in {path}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=pathlib.Path, help="the flow's build folder (its WORK_HOME)")
    build = parser.parse_args(argv).build

    failed = False
    try:
        print(f"route_violations = {route_violations(build / ROUTE_METRICS)}")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        failed = True
    try:
        worst = worst_slack(build / SLACK_REPORT)
        print(f"setup_slack_ns = {worst['max']:.4f}")
        print(f"hold_slack_ns = {worst['min']:.4f}")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
