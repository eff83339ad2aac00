"""Routed figures of kimo_sequencer from the ORFS reports and the corner timing logs."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
BBOX = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
SLACK = re.compile(r"^kimo (\S+) (\S+) (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$", re.MULTILINE)
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$", re.MULTILINE)
UNANNOTATED_DRIVER = re.compile(r"^kimo (\S+) unannotated (\S+) loads (\d+)$")

# OpenSTA gives 1e30 for a check with no path.
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def route_violations(report, log):
    """Detailed-routing DRC violations in the route report, checked against the route log."""
    count = 0
    boxes = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"unexpected line in the route DRC report: {line!r}")
        elif BBOX.match(line):
            boxes += 1
    if boxes != count:
        raise ReportError(f"route DRC report has {count} violations but {boxes} boxes")

    totals = ROUTE_COUNT.findall(log)
    if not totals:
        raise ReportError("route log gives no violation count")
    if int(totals[-1]) != count:
        raise ReportError(f"route log ends with {totals[-1]} violations, report holds {count}")
    return count


def antenna_violations(log):
    """Pins that break the antenna rule, from one check_antennas run."""
    nets = ANTENNA_NETS.findall(log)
    pins = ANTENNA_PINS.findall(log)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"expected one antenna check, found {len(nets)} net and {len(pins)} pin counts")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise ReportError(f"antenna check gives {nets} nets but {pins} pins")
    return pins


def corner_slacks(log, corner):
    """Worst setup and hold slack (ns) of one corner's timing log."""
    slacks = {}
    for line in log.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        name, check, text = match.groups()
        if name != corner or check not in CHECKS:
            raise ReportError(f"unexpected slack line in the {corner} log: {line!r}")
        if check in slacks:
            raise ReportError(f"{corner} {check} slack given twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"unreadable {corner} {check} slack: {text!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{corner} {check} slack {text} means no path was timed")
        slacks[check] = value
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise ReportError(f"{corner} log has no {' or '.join(missing)} slack")
    return slacks


def unannotated_drivers(log, corner):
    """Unannotated drivers of one corner's timing log, all of which must drive no load."""
    totals = UNANNOTATED.findall(log)
    partial = PARTIAL.findall(log)
    if len(totals) != 1 or len(partial) != 1:
        raise ReportError(f"{corner} log has {len(totals)} unannotated and {len(partial)} partially"
                          " unannotated driver counts, not one each")
    if int(partial[0]):
        raise ReportError(f"{corner}: {partial[0]} drivers are partially unannotated")
    drivers = {}
    for line in log.splitlines():
        match = UNANNOTATED_DRIVER.match(line.strip())
        if not match:
            if line.strip().startswith(f"kimo {corner} unannotated"):
                raise ReportError(f"unreadable line in the {corner} log: {line!r}")
            continue
        name, pin, loads = match.groups()
        if name != corner or pin in drivers:
            raise ReportError(f"unexpected unannotated driver line in the {corner} log: {line!r}")
        drivers[pin] = int(loads)
    if len(drivers) != int(totals[0]):
        raise ReportError(f"{corner} log counts {totals[0]} unannotated drivers but lists {len(drivers)}")
    loaded = [f"{pin} ({loads} loads)" for pin, loads in drivers.items() if loads]
    if loaded:
        raise ReportError(f"{corner}: {len(loaded)} drivers with loads have no wire parasitics: "
                          + ", ".join(loaded[:5]) + (", ..." if len(loaded) > 5 else ""))
    return sorted(drivers)


def worst_slack(slacks):
    """Smallest slack over corners and checks, with where it was found."""
    return min((value, corner, check) for corner, checks in slacks.items() for check, value in checks.items())


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--antenna-log", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)

    try:
        drc = route_violations(read_text(args.route_drc), read_text(args.route_log))
        antenna = antenna_violations(read_text(args.antenna_log))
        logs = {corner: read_text(getattr(args, corner)) for corner in CORNERS}
        slacks = {corner: corner_slacks(logs[corner], corner) for corner in CORNERS}
        dangling = {corner: unannotated_drivers(logs[corner], corner) for corner in CORNERS}
    except ReportError as error:
        print(f"read_flow.py: {error}", file=sys.stderr)
        return 1

    print(f"route DRC violations {drc}")
    print(f"antenna violations {antenna}")
    for corner in CORNERS:
        pins = dangling[corner]
        print(f"{corner}: every driver with a load has wire parasitics; {len(pins)} without a load have none"
              + (f" ({', '.join(pins)})" if pins else ""))
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{corner} {check} slack {slacks[corner][check]:.3f} ns")
    value, corner, check = worst_slack(slacks)
    print(f"worst slack is {corner} {check}")
    print(f"violations = {drc + antenna}")
    print(f"slack_ns = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
