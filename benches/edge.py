#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# edge.py: far-end rise and fall skew through the line
# ---------------------------------------------------------------------------
"""Command bench `edge` of signoff/dataslice.toml.

The slice's write path at the corner's ZQ code drives the victim line into
the far-end pad and a 120 ohm odt.  Both edges are timed at the midpoint of
the settled levels, from the clock edge that launches their bit.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import lane  # noqa: E402
import odt_trim  # noqa: E402
from lane import T_FIRST, UI  # noqa: E402

# ---------------------------------------------------------------- pattern

# Both edges are launched by even bits, so the serializer's duty error stays
# out of the skew.  The serializer may start low, so the lead is long enough
# for the line to settle high after its first rise.
LEAD = 8
LOW_RUN = 8
TAIL = 6
BITS = [1] * LEAD + [0] * LOW_RUN + [1] * TAIL
FALL_BIT = LEAD
RISE_BIT = LEAD + LOW_RUN

STEP = 5e-12                  # output grid and largest time step
SEARCH_UI = 4                 # crossing must come within this many UI of launch
LEVEL_UI = 1                  # window that averages a settled level
MIN_SWING = 0.2               # levels closer than this, in volts, are no edge
TERMINATION = 120


# ---------------------------------------------------------------- measurement

def settled_level(t, v, end, span):
    """Mean of v over the span that ends at end."""
    window = (t >= end - span) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"edge.py: no samples in the level window ending at {end:.4e}")
    return float(np.mean(v[window]))


def edge_times(t, v, fall_launch, rise_launch, ui=UI):
    """Far-end fall and rise delays from their launches, at the settled midpoint.

    The high level is the far end over the UI before the fall is launched and
    the low level over the UI before the rise is launched, so each level has
    settled through the line's delay.  Returns (rise, fall, high, low).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("edge.py: time and voltage are not two equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("edge.py: waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("edge.py: time does not increase")
    if not fall_launch < rise_launch:
        raise ValueError("edge.py: the fall must be launched before the rise")
    if rise_launch + SEARCH_UI * ui > t[-1] or fall_launch - LEVEL_UI * ui < t[0]:
        raise ValueError("edge.py: waveform does not span both edges")

    high = settled_level(t, v, fall_launch, LEVEL_UI * ui)
    low = settled_level(t, v, rise_launch, LEVEL_UI * ui)
    if high - low < MIN_SWING:
        raise ValueError(f"edge.py: high {high:.3f} V and low {low:.3f} V are no swing")
    middle = 0.5 * (high + low)

    delays = []
    for launch, rising in ((rise_launch, True), (fall_launch, False)):
        window = (t >= launch) & (t <= launch + SEARCH_UI * ui)
        edges = lane.crossings(t[window], v[window], middle, rising)
        if len(edges) == 0:
            kind = "rise" if rising else "fall"
            raise ValueError(f"edge.py: no {kind} through {middle:.3f} V within {SEARCH_UI} UI")
        delays.append(float(edges[0] - launch))
    return delays[0], delays[1], high, low


# ---------------------------------------------------------------- deck

def odt_ports():
    """Ports of the odt cell in the netlist, in order."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "odt":
                return words[2:]
    raise SystemExit("edge.py: no odt cell in the netlist")


def odt_line(name, pad, supply, trim):
    """An odt at 120 ohm at the given trim code."""
    ports = odt_ports()
    enables = [port for port in ports if port.startswith("en_b")]
    trims = [port for port in ports if port.startswith("trim")]
    levels = {"pad": pad, "vdd": supply, "vss": "0"}
    levels.update(zip(enables, lane.tie(lane.TERMINATIONS[TERMINATION], supply).split()))
    levels.update(zip(trims, lane.tie(lane.bits_of(trim, 4), supply).split()))
    if len(enables) != 3 or len(trims) != 4 or set(ports) - set(levels):
        raise SystemExit(f"edge.py: odt ports {' '.join(ports)} are not pad, en_b[2:0], "
                         "trim[3:0], vdd and vss")
    return f"{name} {' '.join(levels[port] for port in ports)} odt"


def edge_body(corner, zq, trim):
    vdd = corner.vdd
    code = lane.bits_of(zq, 5)
    return [
        f"Vdrv vdd_v 0 {vdd}",
        f"Vquiet vdd_a 0 {vdd}",
        f"Vfar vdd_c 0 {vdd}",
        *lane.clock_sources(vdd),
        *lane.serial_sources("v", BITS, vdd),
        "xwrite v_even v_odd clk clk_b v_d",
        f"+ {lane.tie(code, 'vdd_v')} vdd_v 0 write_lane",
        "xch a1_d v_d a2_d a1_c dq a2_c dq_channel",
        "* far end of the victim",
        "xpad dq vdd_c 0 pad",
        odt_line("xodt", "dq", "vdd_c", trim),
        "* quiet aggressors, held high by a 40 ohm driver and terminated",
        "Ra1 a1_d vdd_a 40",
        "xa1np a1_d vdd_a 0 pad",
        "xa1fp a1_c vdd_a 0 pad",
        odt_line("xa1odt", "a1_c", "vdd_a", trim),
        "Ra2 a2_d vdd_a 40",
        "xa2np a2_d vdd_a 0 pad",
        "xa2fp a2_c vdd_a 0 pad",
        odt_line("xa2odt", "a2_c", "vdd_a", trim),
    ]


def main():
    corner = lane.Corner()
    corner.check_header()
    zq, leg_ohm = lane.zq_code(corner)
    trim = odt_trim.trim_code(corner.vdd, corner.header, corner.netlist, corner.folder,
                                   zq)["code"]

    tstop = T_FIRST + len(BITS) * UI
    columns = lane.run_deck(corner, "edge", edge_body(corner, zq, trim), tstop, STEP,
                            ["v(dq)", "v(v_d)"])
    fall_launch = T_FIRST + FALL_BIT * UI
    rise_launch = T_FIRST + RISE_BIT * UI
    try:
        rise, fall, high, low = edge_times(columns["time"], columns["v(dq)"],
                                           fall_launch, rise_launch)
    except ValueError as error:
        raise SystemExit(str(error))

    figures = {
        "zq_code": zq,
        "zq_leg_ohm": leg_ohm,
        "odt_trim_code": trim,
        "high_v": high,
        "low_v": low,
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "skew_ps": abs(rise - fall) * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import cputime
    cputime.report_at_exit()
    main()
