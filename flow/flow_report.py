#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_report.py: figures of the logic routed by the stock OpenROAD flow
# ---------------------------------------------------------------------------
"""Prints the flow bench's figures from the routed design's reports.

The violations are the detailed router's DRC count, the nets still over the
antenna ratio after the repair of flow/post_detail_route.tcl, and, at each
corner, every pin or port that the timer's check_setup lists (unclocked register and latch
pins, unconstrained endpoints, ports without a delay), so that a lost clock
can never read as clean (design review, finding V2).  Two names are listed on
purpose and are not counted: the reset input, which has a false path and is
synchronized in every domain, and ser2's forwarded clock output, which is the
source of its own generated clock and is timed through the transmit outputs
checked against it.  The slacks are the worst of every path group of every
clock, setup with recovery and bounded crossings, hold with removal, each
corner timed alone by flow/flow_sta.tcl.

A missing report, an unparsed line, a clock with no timed path or a flow
that stopped fails the bench.

usage: flow_report.py FLOW_BUILD
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sta_report import ReportError, emit, parse_checks, parse_paths, read  # noqa: E402

CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
CHECKS = ("setup", "hold")

# names that check_setup lists on purpose, by the start of its warning
LISTED = {
    "input port missing set_input_delay": {"rst_n"},
    "output port missing set_output_delay": {"tx_clk_out"},
    "unconstrained endpoint": {"tx_clk_out"},
}

# clocks that must have timed paths at both corners: the core, transmit and
# forwarded clocks, the eight strobes and the 24 word clocks
CLOCKS = (("clk", "tx_clk", "tx_clk_out") + tuple(f"sclk[{slice}]" for slice in range(8))
          + tuple(f"{name}_word[{slice}]" for name in ("even", "odd", "lane") for slice in range(8)))

DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
COUNT = re.compile(r"^(logic_cells|physical_cells|cell_area_um2|core_area_um2) ([0-9]+)$")
TIME = re.compile(r"^([0-9.]+) ([0-9.]+) ([0-9.]+)$")
ANTENNA = re.compile(r"^(antenna_nets|repair_passes) ([0-9]+)$")


def drc_count(text):
    """Violations in the detailed router's report."""
    count = 0
    for line in text.splitlines():
        if DRC_ENTRY.match(line):
            count += 1
    return count


def parse_antennas(text):
    """Nets over the antenna ratio and the repair passes, from the hook's summary."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ANTENNA.match(line.strip())
        if not match:
            raise ReportError(f"antenna summary line unparsed: {line.strip()!r}")
        found[match.group(1)] = int(match.group(2))
    missing = [key for key in ("antenna_nets", "repair_passes") if key not in found]
    if missing:
        raise ReportError(f"antenna summary without {' '.join(missing)}")
    return found


def listed_violations(warnings):
    """Every name check_setup lists, but the two listed on purpose."""
    found = []
    for kind, names in warnings.items():
        allowed = set()
        for start, names_allowed in LISTED.items():
            if kind.startswith(start):
                allowed = names_allowed
        found += [f"{kind}: {name}" for name in names if name not in allowed]
    return found


def worst(report, clocks):
    """Worst slack over every clock and path group, and each clock's own worst."""
    missing = [clock for clock in clocks if clock not in report]
    if missing:
        raise ReportError(f"clocks missing: {' '.join(missing)}")
    empty = [clock for clock, groups in report.items() if not groups]
    if empty:
        raise ReportError(f"clocks with no timed path: {' '.join(empty)}")
    by_clock = {clock: min(groups.values()) for clock, groups in report.items()}
    return min(by_clock.values()), by_clock


def parse_design(text):
    figures = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif line.strip():
            raise ReportError(f"design report line unparsed: {line!r}")
    for key in ("logic_cells", "physical_cells", "cell_area_um2", "core_area_um2"):
        if key not in figures:
            raise ReportError(f"design report has no {key}")
    if figures["core_area_um2"] <= 0:
        raise ReportError("design report gives no core area")
    figures["utilization_pct"] = 100.0 * figures["cell_area_um2"] / figures["core_area_um2"]
    return figures


LATENCY_CLOCK = re.compile(r"^Clock (\S+)$")
LATENCY = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+) latency$")
SETUP_SKEW = re.compile(r"^\s*(-?[0-9.]+) setup skew$")

# clock families of the records: name and the clocks in it
FAMILIES = (
    ("core", ("clk",)),
    ("transmit", ("tx_clk",)),
    ("strobe", tuple(f"sclk[{slice}]" for slice in range(8))),
    ("receive_word", tuple(f"{name}_word[{slice}]" for name in ("even", "odd") for slice in range(8))),
    ("transmit_word", tuple(f"lane_word[{slice}]" for slice in range(8))),
)


def parse_latency(text):
    """Least and greatest latency of each clock's registers, same sense only.

    The blocks "rise -> rise" and "fall -> fall" are read; the crossed ones
    of a clock whose registers hang on both senses gave negative latencies.
    """
    clocks = {}
    clock = None
    block = None
    for line in text.splitlines():
        match = LATENCY_CLOCK.match(line.strip())
        if match:
            clock, block = match.group(1), None
            continue
        if line.strip() in ("rise -> rise", "fall -> fall", "rise -> fall", "fall -> rise"):
            block = line.strip()
            continue
        match = LATENCY.match(line)
        if match and clock is not None and block in ("rise -> rise", "fall -> fall"):
            low, high = (float(value) for value in match.groups())
            old = clocks.get(clock, (low, high))
            clocks[clock] = (min(old[0], low), max(old[1], high))
    return clocks


def parse_skew(text):
    """Set-up skew of each clock, between the registers of its worst path."""
    skews = {}
    clock = None
    for line in text.splitlines():
        match = LATENCY_CLOCK.match(line.strip())
        if match:
            clock = match.group(1)
            continue
        match = SETUP_SKEW.match(line)
        if match and clock is not None:
            skews[clock] = float(match.group(1))
    return skews


def family_lines(clocks, skews, corner):
    lines = []
    for family, members in FAMILIES:
        missing = [member for member in members if member not in clocks or member not in skews]
        if missing:
            raise ReportError(f"no tree latency or skew for {' '.join(missing)}")
        low = min(clocks[member][0] for member in members)
        high = max(clocks[member][1] for member in members)
        skew = max(skews[member] for member in members)
        lines.append(f"tree_latency_{corner}_ns.{family} = {low:.3f}")
        lines.append(f"tree_latency_max_{corner}_ns.{family} = {high:.3f}")
        lines.append(f"tree_skew_{corner}_ns.{family} = {skew:.3f}")
    return lines


def parse_time(text):
    """Seconds on the clock and CPU seconds of the flow's run."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not TIME.match(lines[0]):
        raise ReportError(f"flow time unparsed: {text.strip()!r}")
    wall, user, system = (float(value) for value in TIME.match(lines[0]).groups())
    return wall, user + system


def figures(build):
    """Output lines and failures of one flow build folder."""
    lines = []
    failures = []
    reports = os.path.join(build, "sta")
    flow_reports = os.path.join(build, "reports", "sky130hd", "dataslice", "base")

    try:
        drc = drc_count(read(os.path.join(flow_reports, "5_route_drc.rpt")))
        lines.append(f"drc_violations = {drc}")
    except ReportError as error:
        failures.append(f"routing: {error}")
        drc = None

    try:
        antennas = parse_antennas(read(os.path.join(flow_reports, "antenna_nets.txt")))
        lines.append(f"antenna_nets = {antennas['antenna_nets']}")
        lines.append(f"antenna_repair_passes = {antennas['repair_passes']}")
        antenna_nets = antennas["antenna_nets"]
    except ReportError as error:
        failures.append(f"antennas: {error}")
        antenna_nets = None

    listed = {}
    for corner, library in CORNERS.items():
        try:
            found = listed_violations(parse_checks(read(os.path.join(reports, f"checks_{corner}.rpt"))))
            listed[corner] = found
            lines.append(f"check_setup_{corner} = {len(found)}")
            for name in found[:10]:
                lines.append(f"  {corner}: {name}")
        except ReportError as error:
            failures.append(f"check_setup {corner}: {error}")
        for check in CHECKS:
            try:
                report = parse_paths(read(os.path.join(reports, f"{check}_{corner}.rpt")), library)
                value, by_clock = worst(report, CLOCKS)
                lines.append(f"{check}_slack_{corner}_ns = {value:.3f}")
                for clock, slack in by_clock.items():
                    lines.append(f"{check}_slack_{corner}_ns.{clock} = {slack:.3f}")
            except ReportError as error:
                failures.append(f"{check} at {corner}: {error}")
        try:
            lines += family_lines(parse_latency(read(os.path.join(reports, f"latency_{corner}.rpt"))),
                                  parse_skew(read(os.path.join(reports, f"skew_{corner}.rpt"))),
                                  corner)
        except ReportError as error:
            failures.append(f"tree at {corner}: {error}")
        try:
            design = parse_design(read(os.path.join(reports, f"design_{corner}.rpt")))
            if corner == "slow":
                lines.append(f"logic_cells = {design['logic_cells']}")
                lines.append(f"physical_cells = {design['physical_cells']}")
                lines.append(f"cell_area_um2 = {design['cell_area_um2']}")
                lines.append(f"core_area_um2 = {design['core_area_um2']}")
                lines.append(f"utilization_pct = {design['utilization_pct']:.1f}")
        except ReportError as error:
            failures.append(f"design at {corner}: {error}")

    if drc is not None and antenna_nets is not None and len(listed) == len(CORNERS):
        lines.insert(0, f"violations = {drc + antenna_nets + max(len(found) for found in listed.values())}")

    # the flow, then the two corners' timing runs, one after the other
    try:
        wall, cpu = parse_time(read(os.path.join(build, "flow.time")))
        lines.append(f"flow_minutes = {wall / 60:.1f}")
        lines.append(f"flow_cpu_minutes = {cpu / 60:.1f}")
        for corner in CORNERS:
            corner_wall, corner_cpu = parse_time(read(os.path.join(reports, f"time_{corner}.txt")))
            wall += corner_wall
            cpu += corner_cpu
        lines.append(f"wall_seconds = {wall:.1f}")
        lines.append(f"cpu_seconds = {cpu:.1f}")
    except ReportError as error:
        failures.append(f"time: {error}")

    return lines, failures


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    return emit(*figures(argv[1]), "flow")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
