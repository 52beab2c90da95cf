#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_PATTERN = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ANTENNA_PATTERN = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNANNOTATED_PATTERN = re.compile(r"^Found (\d+) unannotated drivers\.\s*$", re.MULTILINE)
PARTIAL_PATTERN = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$", re.MULTILINE)
SETUP_WARNING_PATTERN = re.compile(r"^Warning: There (?:is|are) .*$", re.MULTILINE)
DRC_KEY = "detailedroute__route__drc_errors"

# Clock tree dummy loads drive nothing, so their outputs carry no parasitics.
DUMMY_LOAD_PATTERN = re.compile(r"^\s*clkload\d+/\w+\s*$")


class FlowError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def one_match(pattern, text, what, path):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} lines of {what}, expected one")
    return found[0]


def worst_slack(text, path):
    slacks = {}
    for kind, value in WORST_PATTERN.findall(text):
        if kind in slacks:
            raise FlowError(f"{path}: worst {kind} slack given twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{path}: worst {kind} slack '{value}' is not a number")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{path}: no worst {kind} slack")
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"{path}: worst {kind} slack is not finite")
    return min(slacks["max"], slacks["min"])


def unloaded_outputs(netlist_path):
    """Output pins of the routed netlist whose net reaches no other pin, as inst/pin."""
    text = read_text(netlist_path)
    instances = re.findall(r"^\s*sky130_fd_sc_\w+\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL)
    if not instances:
        raise FlowError(f"{netlist_path}: no cell instances")
    uses = {}
    pins = []
    for name, body in instances:
        for pin, net in re.findall(r"\.(\w+)\(\s*([^()\s]+(?:\s*\[\d+\])?)\s*\)", body):
            net = net.replace(" ", "")
            uses[net] = uses.get(net, 0) + 1
            pins.append((name.lstrip("\\"), pin, net))
    ports = set(re.findall(r"^\s*(?:input|output)\s+(?:\[[^]]*\]\s*)?(\w+)", text, re.MULTILINE))
    return {f"{name}/{pin}" for name, pin, net in pins
            if uses[net] == 1 and net.lstrip("\\").split("[")[0] not in ports}


def check_session(text, path, unloaded=frozenset()):
    warnings = SETUP_WARNING_PATTERN.findall(text)
    if warnings:
        raise FlowError(f"{path}: {warnings[0]}")
    if int(one_match(PARTIAL_PATTERN, text, "partial annotation", path)) != 0:
        raise FlowError(f"{path}: partially unannotated drivers")
    match = UNANNOTATED_PATTERN.search(text)
    if not match:
        raise FlowError(f"{path}: no parasitic annotation report")
    count = int(match.group(1))
    listed = text[match.end():].lstrip("\n").splitlines()[:count]
    if len(listed) != count or not all(DUMMY_LOAD_PATTERN.match(line) or line.strip() in unloaded
                                       for line in listed):
        raise FlowError(f"{path}: unannotated drivers other than clock tree dummy loads and unloaded outputs")


def corner_slack(path, unloaded=frozenset()):
    text = read_text(path)
    check_session(text, path, unloaded)
    return worst_slack(text, path)


def antenna_violations(path):
    text = read_text(path)
    return int(one_match(ANTENNA_PATTERN, text, "antenna net violations", path))


def drc_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    value = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: no count {DRC_KEY}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed trim_sar")
    parser.add_argument("--slow", required=True, help="timing log of the slow corner")
    parser.add_argument("--fast", required=True, help="timing log of the fast corner")
    parser.add_argument("--route", required=True, help="metrics of detailed routing (JSON)")
    parser.add_argument("--netlist", help="routed Verilog, whose unloaded cell outputs carry no parasitics")
    args = parser.parse_args(argv)
    try:
        unloaded = unloaded_outputs(args.netlist) if args.netlist else frozenset()
        slow = corner_slack(args.slow, unloaded)
        fast = corner_slack(args.fast, unloaded)
        violations = drc_violations(args.route) + antenna_violations(args.slow)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
