#!/usr/bin/env python3
import os
import re
import sys

DESIGN = "health_test"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
UNROUTED = re.compile(r"^unrouted_nets = (\d+)\s*$", re.M)
SLACK = re.compile(r"^slack (\w+) (\w+) = (-?\d+(?:\.\d+)?) from (\S+) to (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


def route_figures(log):
    done = log.rfind(ROUTE_DONE)
    if done < 0:
        raise FlowError("the route log has no completed detailed route")
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    antenna = ANTENNA_NETS.findall(log[done:])
    if not antenna:
        raise FlowError("the route log has no antenna check after detailed routing")
    return int(counts[-1]), int(antenna[-1])


def drc_report_count(text):
    count = sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))
    if text.strip() and not count:
        raise FlowError("the detailed route DRC report has no violation entries it can read")
    return count


def sta_figures(text):
    unrouted = UNROUTED.findall(text)
    if len(unrouted) != 1:
        raise FlowError("the timing report has no single count of unrouted nets")
    slacks = {}
    for check, corner, value, start, end in SLACK.findall(text):
        slacks[(check, corner)] = (float(value), start, end)
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError("the timing report lacks " + ", ".join(missing))
    return int(unrouted[0]), slacks


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    drc, antenna = route_figures(read(os.path.join(logs, "5_2_route.log")))
    listed = drc_report_count(read(os.path.join(reports, "5_route_drc.rpt")))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations and the route log {drc}")
    unrouted, slacks = sta_figures(read(os.path.join(work, "sta.rpt")))
    return drc, antenna, unrouted, slacks


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK", file=sys.stderr)
        return 2
    try:
        drc, antenna, unrouted, slacks = figures(argv[1])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    worst = min(slacks, key=lambda key: slacks[key][0])
    value, start, end = slacks[worst]
    print(f"flow: {drc} DRC, {antenna} antenna nets, {unrouted} unrouted nets", file=sys.stderr)
    for (check, corner), (slack, begin, finish) in sorted(slacks.items()):
        print(f"flow: {check} at {corner} {slack:.4f} ns, {begin} to {finish}", file=sys.stderr)
    print(f"violations = {drc + antenna + unrouted}")
    print(f"worst_slack_ns = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
