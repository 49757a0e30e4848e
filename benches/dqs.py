#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dqs.py: strobe delay of all 256 codes at one corner
# ---------------------------------------------------------------------------
"""Command bench `dqs` of signoff/dataslice.toml.

The strobe path runs as the slice has it (pads with one 120 ohm odt leg each,
dqs_rx, dqs_delay, both data StrongARMs on sclk and sclk_b), driven by an
800 MHz differential strobe through 40 ohm.  The code steps once a strobe
period while the line runs, so every code is measured in one deck.
"""

import math
import os
import re
import sys

import numpy as np

from spicerun import FAILED_ON_ERROR, crossings, run_bypassed
import wire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- constants

TCLK = 1.25e-9
EDGE = 50e-12                 # strobe and code source edges
SOURCE_OHM = 40               # DRAM driver seen from the pads
CODE_OHM = 1000               # code outputs of the logic
T_FIRST = 2.0e-9              # first rising strobe crossing
# The code changes 60 ps after the rising crossing, between the end of the
# last falling edge in the fine stage and the start of the next rising one.
CODE_AFTER = 60e-12
SETTLE = 1                    # unmeasured periods after a coarse tap change
WARMUP = 3                    # unmeasured periods at the first code
TURN_BASE = 700e-12           # pad to the first turn NAND, slow corner and margin
TURN_PER_TAP = 80e-12         # forward NAND, slow corner and margin
FINE = 8
CODES = 256
ODT_TRIM = 8                  # mid-range odt trim code
CELLS = ["pad", "odt", "dqs_rx", "dqs_delay", "strongarm"]
DATASLICE = os.path.join(ROOT, "spice", "dataslice.spice")


# ---------------------------------------------------------------- corner

class Corner:
    """What signoff set for this run."""

    def __init__(self, environ=os.environ):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SystemExit(f"dqs.py: not run by signoff, missing {' '.join(missing)}")
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = environ["SIGNOFF_DIR"]


def check_netlist(path):
    """The netlist must define every cell of the strobe path."""
    with open(path) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise SystemExit(f"dqs.py: {path} lacks {' '.join(missing)}")


# ---------------------------------------------------------------- schedule

def schedule(first_tap=0, last_tap=31, settle=SETTLE):
    """Code held in each strobe period, and whether that period is measured.

    The fine code may change every period, because it acts ahead of the
    coarse line.  The last code of a tap is held until its falling edge has
    turned (hold_periods), so that no measured edge meets the tap change in
    the forward line.  A tap change is followed by unmeasured periods, because
    the tap decoder ripples and the turn point can send a runt back.
    """
    slots = [(first_tap * FINE, False)] * WARMUP
    for tap in range(first_tap, last_tap + 1):
        slots += [(tap * FINE, False)] * (settle if tap > first_tap else 0)
        slots += [(tap * FINE + step, True) for step in range(FINE)]
        if tap < last_tap:
            slots += [(tap * FINE + FINE - 1, False)] * hold_periods(tap)
    return slots


def hold_periods(tap, period=TCLK):
    """Periods until the falling edge of a tap's last code has turned.

    Bounded by the slow corner: 700 ps through the receiver and the fine
    stage, and at most 80 ps a tap in the forward line.
    """
    turn = period / 2 + TURN_BASE + TURN_PER_TAP * tap
    return max(0, math.ceil(turn / period) - 1)


def code_sources(slots, vdd):
    """One PWL source a code bit, through the logic's output resistance."""
    lines = []
    for bit in range(8):
        values = [(code >> bit) & 1 for code, _ in slots]
        points = [(0.0, vdd * values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                t = T_FIRST + index * TCLK + CODE_AFTER
                points += [(t - EDGE / 2, vdd * values[index - 1]), (t + EDGE / 2, vdd * values[index])]
        text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
        lines.append(f"Vc{bit} c{bit}s 0 PWL({text})")
        lines.append(f"Rc{bit} c{bit}s c{bit} {CODE_OHM}")
    return lines


def strobe_sources(vdd):
    """Differential strobe, low before T_FIRST, as a DRAM drives its preamble."""
    rise = T_FIRST - EDGE / 2
    width = TCLK / 2 - EDGE
    return [
        f"Vst dqst_s 0 PULSE(0 {vdd} {rise:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {TCLK:.5e})",
        f"Rst dqst_s dqs_t {SOURCE_OHM}",
        f"Vsc dqsc_s 0 PULSE({vdd} 0 {rise:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {TCLK:.5e})",
        f"Rsc dqsc_s dqs_c {SOURCE_OHM}",
    ]


def strobe_path_ports(path=None):
    """Ports of the slice's strobe_path subcircuit, continuation lines joined."""
    path = path or DATASLICE
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+strobe_path\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SystemExit(f"dqs.py: no strobe_path in {path}")
    return match.group(1).replace("\n+", " ").split()


def strobe_instance(ports):
    """Instance line of strobe_path, each port tied by its name."""
    nets = {"dqs_t": "dqs_t", "dqs_c": "dqs_c", "en": "vdd", "sclk": "sclk", "sclk_b": "sclk_b",
            "vdd": "vdd", "vss": "0"}
    tied = []
    for port in ports:
        bus = re.fullmatch(r"(code|odt_trim)\[(\d)\]", port)
        if bus and bus.group(1) == "code":
            tied.append(f"c{bus.group(2)}")
        elif bus:
            tied.append("vdd" if (ODT_TRIM >> int(bus.group(2))) & 1 else "0")
        elif port in nets:
            tied.append(nets[port])
        else:
            raise SystemExit(f"dqs.py: strobe_path port {port} has no bench net")
    return "xstrobe " + " ".join(tied) + " strobe_path"


def deck_text(corner, slots, data):
    vdd = corner.vdd
    strobe = strobe_sources(vdd)
    tstop = T_FIRST + len(slots) * TCLK + 6e-9
    probes = ["v(dqs_t)", "v(dqs_c)", "v(sclk)", "v(sclk_b)"]
    lines = [
        f"* dqs delay table at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *wire.levels(corner.netlist),
        f".include {DATASLICE}",
        f"Vdd vdd 0 {vdd}",
        *strobe,
        *code_sources(slots, vdd),
        strobe_instance(strobe_path_ports()),
        "* slicer clock loads, inputs held at the amplifier's common mode",
        f"Vbias bias_s 0 {0.75 * vdd}",
        "Rbias bias_s bias 1k",
        "xeven bias bias sclk even even_b vdd 0 slicer",
        "xodd bias bias sclk_b odd odd_b vdd 0 slicer",
        "* Device bypass moved no delay by more than 0.14 ps on four taps at each",
        "* corner and took 26 to 35 % less CPU, because taps past the selected one",
        "* and the tap decoder are static; delay_table finds the operating point",
        "* without it first.  The 20 ps grid reads the largest step 0.6 ps below",
        "* a 5 ps grid at typical and sets every delay 11 ps early.",
        ".options reltol=1e-3 klu vntol=1e-5 abstol=1e-11 bypass=1",
        f".save {' '.join(probes)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {tstop:.5e}",
        f"wrdata {data} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), probes


def read_columns(path, probes):
    if not os.path.isfile(path):
        raise SystemExit(f"dqs.py: ngspice wrote no {path}")
    with open(path) as handle:
        if sum(1 for line in handle if line.strip()) < 3:
            raise SystemExit(f"dqs.py: {path} holds fewer than two time points")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(probes) + 1 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise SystemExit(f"dqs.py: {path} is not {len(probes) + 1} finite columns")
    columns = {"time": table[:, 0]}
    for index, probe in enumerate(probes):
        columns[probe] = table[:, index + 1]
    return columns


# ---------------------------------------------------------------- measurement

def edge_in(edges, start, stop, what):
    found = edges[(edges >= start) & (edges < stop)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} edges of {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def delays(pad_rise, pad_fall, clk_rise, clk_b_rise, slots, period=TCLK):
    """Delay of each measured code from the pad crossings to sclk and sclk_b.

    The first clock edge after the strobe starts gives the absolute delay of
    the first code.  Every later delay is known modulo the period only, so
    each edge is looked for within half a period of the last delay found.
    Returns code -> (rise delay, fall delay, sclk to sclk_b spacing).
    """
    pad_rise = np.sort(np.asarray(pad_rise, dtype=float))
    pad_fall = np.sort(np.asarray(pad_fall, dtype=float))
    clk_rise = np.sort(np.asarray(clk_rise, dtype=float))
    clk_b_rise = np.sort(np.asarray(clk_b_rise, dtype=float))
    if len(pad_rise) < len(slots):
        raise ValueError(f"{len(pad_rise)} strobe periods for {len(slots)} codes")
    # Edges while the operating point settles are ignored, but the line must
    # be quiet for a period before the strobe starts.
    early = clk_rise[(clk_rise > pad_rise[0] - period) & (clk_rise < pad_rise[0])]
    if len(early):
        raise ValueError(f"sclk rises at {early[0] * 1e9:.3f} ns, before the strobe starts")
    clk_rise = clk_rise[clk_rise > pad_rise[0]]
    if len(clk_rise) == 0:
        raise ValueError("no sclk edge after the strobe starts")
    predicted = clk_rise[0] - pad_rise[0]
    table = {}
    for index, (code, measured) in enumerate(slots):
        start = pad_rise[index]
        falls = pad_fall[pad_fall > start]
        if len(falls) == 0:
            raise ValueError(f"no falling strobe crossing after {start * 1e9:.3f} ns")
        fall = falls[0]
        if not measured:
            continue
        centre = start + predicted
        rise_edge = edge_in(clk_rise, centre - period / 2, centre + period / 2, f"sclk (code {code})")
        rise_delay = rise_edge - start
        centre = fall + rise_delay
        fall_edge = edge_in(clk_b_rise, centre - period / 2, centre + period / 2, f"sclk_b (code {code})")
        table[code] = (rise_delay, fall_edge - fall, fall_edge - rise_edge)
        predicted = rise_delay
    return table


def figures(table, period=TCLK):
    """Monotonicity, largest step, range and duty error over consecutive codes."""
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("the table must hold consecutive codes")
    rise = np.array([table[code][0] for code in codes])
    fall = np.array([table[code][1] for code in codes])
    spacing = np.array([table[code][2] for code in codes])
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall)) and np.all(np.isfinite(spacing))):
        raise ValueError("the table holds a value that is not finite")
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    return {
        "monotonic": int(np.all(steps > 0)),
        "max_step_ps": float(np.max(steps)) * 1e12,
        "min_step_ps": float(np.min(steps)) * 1e12,
        "range_ps": float(rise[-1] - rise[0]) * 1e12,
        "duty_error_ps": float(np.max(np.abs(spacing - period / 2))) * 1e12,
        "rise_fall_skew_ps": float(np.max(np.abs(fall - rise))) * 1e12,
    }


# ---------------------------------------------------------------- table

def delay_table(corner, first_tap=0, last_tap=31, name="dqs_table"):
    """Delay from the DQS pad crossing to the slicer clock edges, per code.

    corner needs name, vdd, header, netlist and folder.  Returns a dict of
    code -> (sclk rise delay, sclk_b rise delay, sclk to sclk_b spacing) in
    seconds, for every code of taps first_tap to last_tap.
    """
    slots = schedule(first_tap, last_tap)
    data = os.path.join(corner.folder, name, "data.txt")
    text, probes = deck_text(corner, slots, data)
    # The operating point is found without bypass first (spicerun.run_bypassed).
    run_bypassed(corner.folder, name, text.split("\n"), "dqs.py", FAILED_ON_ERROR)
    columns = read_columns(data, probes)
    t = columns["time"]
    differential = columns["v(dqs_t)"] - columns["v(dqs_c)"]
    level = corner.vdd / 2
    try:
        return delays(crossings(t, differential, 0.0, True), crossings(t, differential, 0.0, False),
                      crossings(t, columns["v(sclk)"], level, True),
                      crossings(t, columns["v(sclk_b)"], level, True), slots)
    except ValueError as error:
        raise SystemExit(f"dqs.py: {error}")


# ---------------------------------------------------------------- main

def main():
    corner = Corner()
    check_netlist(corner.netlist)
    table = delay_table(corner)
    if sorted(table) != list(range(CODES)):
        raise SystemExit(f"dqs.py: {len(table)} of {CODES} codes measured")
    try:
        result = figures(table)
    except ValueError as error:
        raise SystemExit(f"dqs.py: {error}")
    for key, value in result.items():
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"delay_code0_ps = {table[0][0] * 1e12:.1f}")
    print(f"delay_code255_ps = {table[CODES - 1][0] * 1e12:.1f}")
    with open(os.path.join(corner.folder, "dqs_table.csv"), "w") as handle:
        handle.write("code,rise_ps,fall_ps,spacing_ps\n")
        for code in sorted(table):
            rise, fall, spacing = table[code]
            handle.write(f"{code},{rise * 1e12:.2f},{fall * 1e12:.2f},{spacing * 1e12:.2f}\n")


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import cputime
    cputime.report_at_exit()
    main()
