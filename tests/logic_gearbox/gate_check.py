#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_check.py: gates between flops of the 800 MHz domains
# ---------------------------------------------------------------------------
"""Counts the gates on every path into a flop of the strobe and transmit clocks.

The RTL is synthesized by Yosys to its generic gates, and every flop whose
clock is one of the given ports is traced back through gates to flops or
ports.  A flop's own enable or synchronous reset counts as a gate of its
input.  Asynchronous resets are no data path.  The rule is one gate at most.
The module ports that reach these flops are listed, because a port counts
as a flop here and must be one at the top, and so are the paths from a flop
on the other edge of the same clock, which have half a period.

usage: gate_check.py TOP CLOCK[,CLOCK...] FILE.sv...
"""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

FLOP = re.compile(r"^\$_(S?DFF(C?E)?)_([NP])([NP01]*)_$")
LATCH = re.compile(r"^\$_DLATCH_([NP])([NP01]*)_$")
DATA_PINS = ("D", "E", "R")


def synthesize(top, files):
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not on PATH")
    with tempfile.TemporaryDirectory() as work:
        netlist = os.path.join(work, "netlist.json")
        script = f"read_slang {' '.join(files)}; synth -top {top} -flatten; write_json {netlist}"
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.isfile(netlist):
            raise RuntimeError(f"yosys exited {result.returncode}: {result.stderr[-2000:]}")
        with open(netlist) as handle:
            return json.load(handle)["modules"][top]


def flop_kind(cell_type):
    """(clock edge, pins that are data, gates built into the flop) or None.

    A latch counts as a flop on the edge that closes it: one open while its
    enable is low takes its data at the rising edge, a full period after a
    flop on that edge, however early it opens.
    """
    latch = LATCH.match(cell_type)
    if latch:
        return ("P" if latch.group(1) == "N" else "N"), ["D"], 0
    match = FLOP.match(cell_type)
    if not match:
        return None
    name, enable, edge, rest = match.groups()
    synchronous = name.startswith("SDFF")
    pins = ["D"]
    if enable:
        pins.append("E")
    if synchronous:
        pins.append("R")
    del rest
    return edge, pins, len(pins) - 1


def clock_pin(cell):
    """The bit on a flop's clock or a latch's enable."""
    return cell["connections"]["E" if cell["type"].startswith("$_DLATCH") else "C"][0]


GATES = {
    "$_NOT_": lambda p: 1 - p["A"],
    "$_BUF_": lambda p: p["A"],
    "$_AND_": lambda p: p["A"] & p["B"],
    "$_NAND_": lambda p: 1 - (p["A"] & p["B"]),
    "$_OR_": lambda p: p["A"] | p["B"],
    "$_NOR_": lambda p: 1 - (p["A"] | p["B"]),
    "$_XOR_": lambda p: p["A"] ^ p["B"],
    "$_XNOR_": lambda p: 1 - (p["A"] ^ p["B"]),
    "$_ANDNOT_": lambda p: p["A"] & (1 - p["B"]),
    "$_ORNOT_": lambda p: p["A"] | (1 - p["B"]),
    "$_MUX_": lambda p: p["B"] if p["S"] else p["A"],
}


def enable_clock(bit, driver, clock_bits):
    """The clock port in a latch enable's gates, and the enable with that clock at 0 and at 1.

    Every other input of the gates is taken as 1: in this logic they are
    active-low resets, released while the clock runs.
    """
    clocks = set()

    def value(b, clock_value):
        if isinstance(b, str):
            return int(b == "1")
        if b in clock_bits:
            clocks.add(b)
            return clock_value
        cell = driver.get(b)
        if cell is None or cell["type"] not in GATES:
            return 1
        pins = {pin: value(cell["connections"][pin][0], clock_value)
                for pin, direction in cell["port_directions"].items() if direction == "input"}
        return GATES[cell["type"]](pins)

    levels = (value(bit, 0), value(bit, 1))
    return (clocks.pop() if len(clocks) == 1 else None), levels


def through_gates(flops, driver, clock_bits):
    """Each flop with its clock bit; a latch with the clock that its enable follows.

    A latch counts as a flop on the edge that closes it: one open while its
    clock is low takes its data at the rising edge.
    """
    found = []
    for cell_name, cell, (edge, pins, builtin) in flops:
        bit = clock_pin(cell)
        if cell["type"].startswith("$_DLATCH"):
            clock, (low, high) = enable_clock(bit, driver, clock_bits)
            open_level = 1 if LATCH.match(cell["type"]).group(1) == "P" else 0
            if clock is not None and low != high:
                bit = clock
                edge = "P" if low == open_level else "N"
        found.append((cell_name, cell, (edge, pins, builtin), bit))
    return found


def check(module, clocks):
    """Worst gate count by clock and edge, and the paths over one gate."""
    ports = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            ports[bit] = f"{name}[{index}]" if len(port["bits"]) > 1 else name
    clock_bits = {bit: label for bit, label in ports.items() if label.split("[")[0] in clocks}

    driver = {}
    flops = []
    flop_of = {}
    for cell_name, cell in module["cells"].items():
        kind = flop_kind(cell["type"])
        if kind:
            flops.append((cell_name, cell, kind))
            continue
        if cell["type"].startswith("$_DFF") or cell["type"].startswith("$_DLATCH"):
            raise ValueError(f"{cell_name}: flop type {cell['type']} not understood")
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    driver[bit] = cell

    flops = through_gates(flops, driver, clock_bits)
    for cell_name, cell, kind, clock in flops:
        for bit in cell["connections"]["Q"]:
            flop_of[bit] = (cell_name, clock, kind[0])

    memo = {}

    def depth(bit):
        if isinstance(bit, str) or bit not in driver:
            return 0
        if bit not in memo:
            memo[bit] = -1
            cell = driver[bit]
            inputs = [b for pin, d in cell["port_directions"].items() if d == "input"
                      for b in cell["connections"][pin]]
            memo[bit] = 1 + max((depth(b) for b in inputs), default=0)
        if memo[bit] < 0:
            raise ValueError("combinational loop")
        return memo[bit]

    def reached_ports(bit, seen):
        if isinstance(bit, str) or bit in seen:
            return set()
        seen.add(bit)
        if bit in ports and bit not in driver:
            return {ports[bit].split("[")[0]}
        cell = driver.get(bit)
        if cell is None:
            return set()
        found = set()
        for pin, direction in cell["port_directions"].items():
            if direction == "input":
                for b in cell["connections"][pin]:
                    found |= reached_ports(b, seen)
        return found

    def source_flops(bit, seen):
        if isinstance(bit, str) or bit in seen:
            return set()
        seen.add(bit)
        if bit in flop_of:
            return {flop_of[bit]}
        cell = driver.get(bit)
        if cell is None:
            return set()
        found = set()
        for pin, direction in cell["port_directions"].items():
            if direction == "input":
                for b in cell["connections"][pin]:
                    found |= source_flops(b, seen)
        return found

    worst = {}
    violations = []
    inputs = set()
    half_period = []
    for cell_name, cell, (edge, pins, builtin), clock in flops:
        if clock not in clock_bits:
            continue
        domain = f"{clock_bits[clock]} {'rising' if edge == 'P' else 'falling'}"
        gates = builtin + max(depth(b) for pin in pins for b in cell["connections"][pin])
        for pin in pins:
            for b in cell["connections"][pin]:
                inputs |= reached_ports(b, set())
                for source, source_clock, source_edge in source_flops(b, set()):
                    if source_clock == clock and source_edge != edge:
                        half_period.append(f"{source} -> {cell_name} ({domain})")
        worst[domain] = max(worst.get(domain, 0), gates)
        worst.setdefault("flops", 0)
        worst["flops"] += 1
        if gates > 1:
            violations.append(f"{cell_name} ({domain}): {gates} gates")
    return worst, violations, inputs, sorted(set(half_period))


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    top, clocks, files = argv[1], argv[2].split(","), argv[3:]
    worst, violations, inputs, half_period = check(synthesize(top, files), clocks)
    for domain, gates in sorted(worst.items()):
        if domain != "flops":
            print(f"{domain}: at most {gates} gate(s)")
    print(f"ports into these flops: {', '.join(sorted(inputs)) or 'none'}")
    print(f"half-period paths = {len(half_period)}")
    for line in half_period:
        print(f"  {line}")
    print(f"flops checked = {worst.get('flops', 0)}")
    print(f"violations = {len(violations)}")
    for line in violations:
        print(line)
    return 0 if worst.get("flops", 0) > 0 and not violations else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
