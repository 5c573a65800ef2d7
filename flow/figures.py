import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FigureError(Exception):
    pass


WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: {text} is not finite")
    return value


def worst_slack(log):
    slacks = {}
    for line in log.splitlines():
        line = line.strip()
        # a warning in this session means a constraint or parasitic was dropped
        if line.startswith(("[WARNING", "[ERROR", "Error")):
            raise FigureError(f"timing session: {line}")
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.fullmatch(line)
        if not match:
            raise FigureError(f"timing session: unparsed line '{line}'")
        check = match.group(1)
        if check in slacks:
            raise FigureError(f"timing session: worst {check} slack given twice")
        slacks[check] = number(match.group(2), f"worst {check} slack")
    for check in ("max", "min"):
        if check not in slacks:
            raise FigureError(f"timing session: no worst {check} slack")
    return min(slacks.values())


def route_violations(log, report):
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FigureError("detailed routing log: no violation count")
    count = int(counts[-1])

    listed = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FigureError(f"routing DRC report: unparsed line '{line}'")
    if listed != count:
        raise FigureError(f"routing DRC report lists {listed} violations, the log {count}")
    return count


def antenna_violations(log):
    counts = {}
    for value, kind in ANTENNA_COUNT.findall(log):
        counts[kind] = int(value)
    for kind in ("net", "pin"):
        if kind not in counts:
            raise FigureError(f"antenna check: no {kind} count")
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FigureError(f"antenna check: {counts['net']} nets but {counts['pin']} pins")
    return counts["net"]


def is_density_rule(description):
    text = description.lower()
    return "density" in text or "coverage" in text


def layout_violations(report):
    try:
        database = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise FigureError(f"KLayout DRC report: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FigureError("KLayout DRC report: not a report database")

    # density and coverage rules are judged on the chip after its fill, not on a block
    density = set()
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name is None:
            raise FigureError("KLayout DRC report: a rule without a name")
        if is_density_rule(category.findtext("description") or ""):
            density.add(name)

    count = 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        multiplicity = number(item.findtext("multiplicity") or "1", f"markers of {name}")
        if name not in density:
            count += int(multiplicity)
    return count


def main(arguments):
    parser = argparse.ArgumentParser(prog="figures.py")
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--klayout-drc", required=True)
    options = parser.parse_args(arguments)

    # violations: the detailed router's DRC, check_antennas on the final database,
    # and the markers of the flow's KLayout deck less its density rules
    try:
        figures = {
            "slack_slow_ns": worst_slack(read(options.sta_slow)),
            "slack_fast_ns": worst_slack(read(options.sta_fast)),
            "violations": route_violations(read(options.route_log), read(options.route_drc))
            + antenna_violations(read(options.antenna))
            + layout_violations(read(options.klayout_drc)),
        }
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name in ("slack_slow_ns", "slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
