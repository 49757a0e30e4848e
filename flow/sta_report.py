#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sta_report.py: slack, cell and CPU figures of the timing run
# ---------------------------------------------------------------------------

import os
import re
import sys

CLOCKS = (("clk", "tx_clk") + tuple(f"sclk[{slice}]" for slice in range(8))
          + tuple(f"{name}_word[{slice}]" for name in ("even", "odd", "lane") for slice in range(8)))

# clocks allowed to have no timed path
ABSENT = ()

CORNERS = {"setup": "ss_100C_1v60", "hold": "ff_n40C_1v95"}

# figure name of each path group beside the clock's own, by check
OTHER_GROUPS = {
    "setup": {"path delay": "crossing_slack_ns", "asynchronous": "recovery_slack_ns"},
    "hold":  {"path delay": "crossing_hold_slack_ns", "asynchronous": "removal_slack_ns"},
}
OWN_FIGURE = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}

CPU_FILES = ("synth.cpu", "sta_setup.cpu", "sta_hold.cpu")

FLOP = re.compile(r"^sky130_fd_sc_hd__(df|edf|sdf|sedf)[a-z]*_[0-9]+$")
DATA_PINS = {"D", "DE", "SCD", "SCE"}

SECTION = re.compile(r"^#### clock (\S+)$")
SLACK = re.compile(r"^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^Path Group: (.+?)\s*$")
WARNING = re.compile(r"^Warning: There (?:is|are) ([0-9]+) (.+)\.$")
STAT_TOTAL = re.compile(r"^\s*([0-9]+)\s+\S+\s+cells$")
STAT_CELL = re.compile(r"^\s*([0-9]+)\s+\S+\s+(sky130_\S+)$")
BORROW = re.compile(r"^(max|actual) time borrow\s+(-?[0-9]+\.[0-9]+)\s*$")
CPU = re.compile(r"^([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$")


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


# ---------------------------------------------------------------- timing reports

def parse_paths(text, corner):
    """Worst slack of each path group, by clock section."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"report is not of corner {corner}")

    sections = {}
    clock = None
    group = None
    for number, line in enumerate(lines[1:], start=2):
        section = SECTION.match(line)
        if section:
            clock = section.group(1)
            if clock in sections:
                raise ReportError(f"clock {clock} reported twice")
            sections[clock] = {"groups": {}, "no_paths": False, "open": False}
            continue
        if clock is None:
            if line.strip():
                raise ReportError(f"line {number} outside a clock section: {line!r}")
            continue
        current = sections[clock]
        if line.startswith("Startpoint:"):
            if current.get("borrow"):
                raise ReportError(f"line {number}: latch path without its borrow in {clock}")
            if current["open"]:
                raise ReportError(f"line {number}: path without a slack in {clock}")
            current["open"] = True
            group = None
        elif line.startswith("Path Group:"):
            match = GROUP.match(line)
            if not current["open"] or not match:
                raise ReportError(f"line {number}: unparsed {line!r}")
            group = match.group(1)
        elif "time borrowed from endpoint" in line:
            if not current["open"]:
                raise ReportError(f"line {number}: borrowed time outside a path")
            current["borrowed"] = True
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match or not current["open"] or group is None:
                raise ReportError(f"line {number}: unparsed {line!r}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0.0) and value != 0.0:
                raise ReportError(f"line {number}: slack sign disagrees with its state")
            current["open"] = False
            if current.pop("borrowed", False):
                # A latch that borrows ends its set-up path with no slack; its
                # margin is the borrow it has left, given below the path.
                current["borrow"] = {"group": group, "slack": value}
                continue
            groups = current["groups"]
            groups[group] = min(value, groups.get(group, value))
        elif BORROW.match(line):
            borrow = current.get("borrow")
            if borrow is None:
                raise ReportError(f"line {number}: time borrow outside a latch path")
            kind, value = BORROW.match(line).groups()
            borrow[kind] = float(value)
            if "max" in borrow and "actual" in borrow:
                margin = borrow["max"] - borrow["actual"]
                if borrow["slack"] < 0.0:
                    margin = min(margin, borrow["slack"])
                groups = current["groups"]
                groups[borrow["group"]] = min(margin, groups.get(borrow["group"], margin))
                del current["borrow"]
        elif line.strip() == "No paths found.":
            current["no_paths"] = True

    for clock, current in sections.items():
        if current.get("borrow"):
            raise ReportError(f"latch path without its borrow in {clock}")
        if current["open"]:
            raise ReportError(f"path without a slack in {clock}")
        if not current["groups"] and not current["no_paths"]:
            raise ReportError(f"clock {clock} has neither paths nor 'No paths found.'")
    return {clock: current["groups"] for clock, current in sections.items()}


# ---------------------------------------------------------------- check_setup

def parse_checks(text):
    """Names listed under each check_setup warning, by warning text."""
    warnings = {}
    names = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = WARNING.match(line)
        if match:
            names = []
            warnings[match.group(2)] = (int(match.group(1)), names)
        elif line.startswith("  ") and names is not None and line.strip():
            names.append(line.strip())
        elif line.strip():
            raise ReportError(f"check_setup line {number}: unparsed {line!r}")
    for kind, (count, listed) in warnings.items():
        if count != len(listed):
            raise ReportError(f"check_setup gives {count} {kind} but lists {len(listed)}")
    return {kind: listed for kind, (count, listed) in warnings.items()}


def unconstrained(warnings):
    for kind, names in warnings.items():
        if kind.startswith("unconstrained endpoint"):
            return names
    return []


def check_faults(warnings):
    """Unclocked flops and generated clocks without a source."""
    faults = []
    for kind, names in warnings.items():
        if kind.startswith("unclocked register"):
            faults.append(f"{len(names)} unclocked register pins, first {names[0]}")
        elif kind.startswith("generated clock"):
            faults.append(f"generated clocks without a source: {' '.join(names)}")
    data = [name for name in unconstrained(warnings) if name.rsplit("/", 1)[-1] in DATA_PINS
            and "/" in name]
    if data:
        faults.append(f"{len(data)} flop data pins unconstrained, first {data[0]}")
    return faults


# ---------------------------------------------------------------- synthesis and CPU

def parse_stat(text):
    """Cell and flop counts of the Yosys statistics."""
    total = None
    cells = 0
    flops = 0
    for line in text.splitlines():
        match = STAT_TOTAL.match(line)
        if match:
            if total is not None:
                raise ReportError("two cell totals in the statistics")
            total = int(match.group(1))
            continue
        match = STAT_CELL.match(line)
        if match:
            count = int(match.group(1))
            cells += count
            if FLOP.match(match.group(2)):
                flops += count
        elif "sky130_" in line:
            raise ReportError(f"statistics line unparsed: {line!r}")
    if total is None:
        raise ReportError("no cell total in the statistics")
    if cells != total:
        raise ReportError(f"cell types add to {cells}, total is {total}")
    if flops == 0:
        raise ReportError("no flops in the statistics")
    return total, flops


def parse_cpu(text):
    """User plus system seconds of one run."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not CPU.match(lines[0].strip()):
        raise ReportError(f"CPU time unparsed: {text.strip()!r}")
    user, system = CPU.match(lines[0].strip()).groups()
    return float(user) + float(system)


# ---------------------------------------------------------------- figures

def figures(build, clocks=CLOCKS, absent=ABSENT):
    """Output lines and failures of one run folder."""
    lines = []
    failures = []

    reports = {}
    for check, corner in CORNERS.items():
        try:
            reports[check] = parse_paths(read(os.path.join(build, f"{check}.rpt")), corner)
        except ReportError as error:
            failures.append(f"{check}: {error}")

    names = list(clocks)
    for report in reports.values():
        names += [clock for clock in report if clock not in names]

    for check in CORNERS:
        if check not in reports:
            continue
        for clock in names:
            if clock not in reports[check]:
                failures.append(f"{check}: clock {clock} missing")
                continue
            groups = reports[check][clock]
            own = OWN_FIGURE[check]
            if clock in groups:
                lines.append(f"sta.{own}.{clock} = {groups[clock]:.3f}")
            else:
                lines.append(f"sta.{own}.{clock} = unconstrained")
                if clock not in absent:
                    failures.append(f"{check}: clock {clock} has no timed path")
            for group, figure in OTHER_GROUPS[check].items():
                if group in groups:
                    lines.append(f"sta.{figure}.{clock} = {groups[group]:.3f}")

    counts = []
    for check in CORNERS:
        try:
            warnings = parse_checks(read(os.path.join(build, f"checks_{check}.rpt")))
        except ReportError as error:
            failures.append(f"checks_{check}: {error}")
            continue
        counts.append(len(unconstrained(warnings)))
        failures += [f"checks_{check}: {fault}" for fault in check_faults(warnings)]
    if len(counts) == len(CORNERS):
        lines.append(f"sta.unconstrained_endpoints = {max(counts)}")

    try:
        cells, flops = parse_stat(read(os.path.join(build, "synth_stat.txt")))
        lines.append(f"sta.cells = {cells}")
        lines.append(f"sta.flops = {flops}")
    except ReportError as error:
        failures.append(f"synthesis: {error}")

    try:
        seconds = sum(parse_cpu(read(os.path.join(build, name))) for name in CPU_FILES)
        lines.append(f"sta.cpu_seconds = {seconds:.1f}")
    except ReportError as error:
        failures.append(f"cpu: {error}")

    return lines, failures


def emit(lines, failures, name):
    """Print the figures, then each failure; the exit status of a reader."""
    for line in lines:
        print(line)
    for failure in failures:
        print(f"{name}: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv, clocks=CLOCKS, absent=ABSENT):
    if len(argv) != 2:
        print("usage: sta_report.py BUILD_FOLDER", file=sys.stderr)
        return 2
    return emit(*figures(argv[1], clocks, absent), "sta")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
