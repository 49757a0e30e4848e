#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# edge.py: far-end edges, isolated bits and gate overlap
# ---------------------------------------------------------------------------
"""Command bench `edge` of signoff/dataslice.toml.

The slice's write path at the corner's codes drives the victim line into the
whole far-end pin (pad, released write path, odt, attenuator and amplifier),
once for each termination.  An isolated zero after a long high and an
isolated one after a long low are compared at the far-end pad, their leading
edges give the rise and fall skew at 120 ohm, and the write path's own gate
lines give the pull-up and pull-down overlap at both edges.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import lane  # noqa: E402
import odt_trim  # noqa: E402
import zq as zq_bench  # noqa: E402
from lane import T_FIRST, UI  # noqa: E402
from model import histogram  # noqa: E402

# ---------------------------------------------------------------- pattern

# Each isolated bit follows a run of RUN bits, so its leading edge is also a
# long-run edge.  The serializer may start low, so the line starts from two
# low bits whatever its first state.
RUN = 7
BITS = [0] * 2 + [1] * RUN + [0] + [1] * 2 + [0] * RUN + [1] + [0] * 4
ZERO_BIT = 2 + RUN
ONE_BIT = ZERO_BIT + 3 + RUN

# A 10 ps grid came within 0.1 % of the swing, 0.3 ps of width and skew and
# 0.7 ps of overlap of a 5 ps run at typical, in two thirds of its CPU.
STEP = 10e-12                 # output grid and largest time step
SEARCH_UI = 4                 # crossing must come within this many UI of launch
LEVEL_UI = 1                  # window that averages a settled level
MIN_SWING = 0.2               # levels closer than this, in volts, are no edge
SKEW_OHM = 120                # termination of the skew figure
GATE_UI = 1                   # a gate line crosses within this many UI of launch
OVERLAP_LOW = 0.0             # overlap window in ps, for picking the worse edge
OVERLAP_HIGH = 20.0
PARALLEL = 3


# ---------------------------------------------------------------- measurement

def settled_level(t, v, end, span):
    """Mean of v over the span that ends at end."""
    window = (t >= end - span) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"edge.py: no samples in the level window ending at {end:.4e}")
    return float(np.mean(v[window]))


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("edge.py: time and voltage are not two equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("edge.py: waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("edge.py: time does not increase")
    return t, v


def edge_times(t, v, fall_launch, rise_launch, ui=UI):
    """Far-end fall and rise delays from their launches, at the settled midpoint.

    The high level is the far end over the UI before the fall is launched and
    the low level over the UI before the rise is launched, so each level has
    settled through the line's delay.  Returns (rise, fall, high, low).
    """
    t, v = check_waveform(t, v)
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


def isolated_bits(t, v, zero_launch, one_launch, ui=UI):
    """An isolated zero after a long high and an isolated one after a long low.

    Each excursion is taken from the long-run level before it (the one's peak
    above the low, the zero's trough below the high) in % of the long-run
    swing, and each width between its two crossings of the midpoint.
    """
    rise, fall, high, low = edge_times(t, v, zero_launch, one_launch, ui)
    t, v = check_waveform(t, v)
    swing = high - low
    middle = 0.5 * (high + low)
    figures = {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "high_v": high, "low_v": low}
    for name, launch, first in (("one", one_launch, True), ("zero", zero_launch, False)):
        start = launch + (rise if first else fall)
        window = (t > start) & (t <= launch + SEARCH_UI * ui)
        back = lane.crossings(t[window], v[window], middle, not first)
        if len(back) == 0:
            raise ValueError(f"edge.py: the isolated {name} does not come back through "
                             f"{middle:.3f} V within {SEARCH_UI} UI")
        inside = (t >= start) & (t <= back[0])
        if first:
            excursion = float(np.max(v[inside])) - low
        else:
            excursion = high - float(np.min(v[inside]))
        figures[f"{name}_pct"] = 100.0 * excursion / swing
        figures[f"{name}_width_ps"] = (back[0] - start) * 1e12
    figures["amplitude_pct"] = figures["one_pct"] - figures["zero_pct"]
    figures["width_ps"] = figures["one_width_ps"] - figures["zero_width_ps"]
    return figures


def gate_crossing(t, v, level, rising, launch, ui=UI):
    """First crossing of a gate line in the given direction within GATE_UI of launch."""
    window = (t >= launch) & (t <= launch + GATE_UI * ui)
    found = lane.crossings(t[window], v[window], level, rising)
    if len(found) == 0:
        kind = "rise" if rising else "fall"
        raise ValueError(f"edge.py: a gate line does not {kind} within {GATE_UI} UI "
                         f"of the edge launched at {launch:.4e}")
    return float(found[0])


def badness(overlap):
    """How far an overlap lies outside the window, in ps; negative inside it."""
    return max(OVERLAP_LOW - overlap, overlap - OVERLAP_HIGH)


def worst(values):
    if len(values) == 0:
        raise ValueError("edge.py: no overlap to judge")
    return max(values, key=badness)


def overlaps(t, pull_down, pull_up, vdd, rise_launches, fall_launches, ui=UI):
    """Pull-up and pull-down overlap at the write path's rising and falling pad edges.

    pull_down and pull_up hold the waveforms of the enabled gate lines.  On a
    rising pad edge the pull-up gates fall (on) and the pull-down gates fall
    (off); on a falling one both rise.  Each pair of gate lines gives one
    overlap at mid-supply, positive while both devices are on; the worst pair
    of each edge is returned as (rise, fall) in ps.
    """
    if not pull_down or not pull_up:
        raise ValueError("edge.py: no gate lines to time")
    t = np.asarray(t, dtype=float)
    level = vdd / 2
    result = []
    for launches, rising_pad in ((rise_launches, True), (fall_launches, False)):
        values = []
        for launch in launches:
            down = [gate_crossing(t, v, level, not rising_pad, launch, ui) for v in pull_down]
            up = [gate_crossing(t, v, level, not rising_pad, launch, ui) for v in pull_up]
            for off_or_on in down:
                for on_or_off in up:
                    # rising pad: pull-down off minus pull-up on; falling: pull-up off minus pull-down on
                    values.append((off_or_on - on_or_off if rising_pad else on_or_off - off_or_on) * 1e12)
        result.append(worst(values))
    return result[0], result[1]


# ---------------------------------------------------------------- deck

def odt_ports():
    """Ports of the odt cell in the netlist, in order."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "odt":
                return words[2:]
    raise SystemExit("edge.py: no odt cell in the netlist")


def odt_line(name, pad, supply, trim, termination=SKEW_OHM):
    """An odt at a termination setting and trim code."""
    ports = odt_ports()
    enables = [port for port in ports if port.startswith("en_b")]
    trims = [port for port in ports if port.startswith("trim")]
    levels = {"pad": pad, "vdd": supply, "vss": "0"}
    levels.update(zip(enables, lane.tie(lane.TERMINATIONS[termination], supply).split()))
    levels.update(zip(trims, lane.tie(lane.bits_of(trim, 4), supply).split()))
    if len(enables) != 3 or len(trims) != 4 or set(ports) - set(levels):
        raise SystemExit(f"edge.py: odt ports {' '.join(ports)} are not pad, en_b[2:0], "
                         "trim[3:0], vdd and vss")
    return f"{name} {' '.join(levels[port] for port in ports)} odt"


def gate_probes(zq, pu):
    """The write path's base gate lines and the trim lines that the codes enable."""
    down = [0] + [bit + 1 for bit in range(5) if (zq >> bit) & 1]
    up = [0] + [bit + 1 for bit in range(5) if (pu >> bit) & 1]
    return ([f'"xwrite.pd_g[{bit}]"' for bit in down], [f'"xwrite.pu_g[{bit}]"' for bit in up])


def edge_body(corner, zq, pu, trim, termination=SKEW_OHM):
    vdd = corner.vdd
    return [
        f"Vdrv vdd_v 0 {vdd}",
        f"Vquiet vdd_a 0 {vdd}",
        f"Vfar vdd_c 0 {vdd}",
        *lane.clock_sources(vdd),
        *lane.serial_sources("v", BITS, vdd),
        "xwrite v_even v_odd clk clk_b v_d",
        f"+ {lane.write_codes(zq, pu, 'vdd_v')} vdd_v 0 write_lane",
        "xch a1_d v_d a2_d a1_c dq a2_c dq_channel",
        "* far end of the victim: the whole pin, slicers in reset as the amplifier's load",
        f"Vref vref 0 {histogram.dac_vref(64, vdd):.4f}",
        "xs dq 0 0 0 vdd_c 0",
        f"+ {lane.write_codes(zq, pu, 'vdd_c')} {lane.tie(lane.TERMINATIONS[termination], 'vdd_c')}",
        f"+ {lane.tie(lane.bits_of(trim, 4), 'vdd_c')} vdd_c vref 0 0 0 rx_even rx_odd mon vdd_c 0 dq_front",
        "* quiet aggressors, held high by a 40 ohm driver and terminated",
        "Ra1 a1_d vdd_a 40",
        "xa1np a1_d vdd_a 0 pad",
        "xa1fp a1_c vdd_a 0 pad",
        odt_line("xa1odt", "a1_c", "vdd_a", trim, termination),
        "Ra2 a2_d vdd_a 40",
        "xa2np a2_d vdd_a 0 pad",
        "xa2fp a2_c vdd_a 0 pad",
        odt_line("xa2odt", "a2_c", "vdd_a", trim, termination),
    ]


def run_termination(corner, zq, pu, trim, termination):
    """One deck; returns the isolated-bit figures and the two overlaps."""
    down, up = gate_probes(zq, pu)
    tstop = T_FIRST + len(BITS) * UI
    columns = lane.run_deck(corner, f"edge_{termination}", edge_body(corner, zq, pu, trim, termination),
                            tstop, STEP, ["v(dq)"] + down + up)
    zero_launch = T_FIRST + ZERO_BIT * UI
    one_launch = T_FIRST + ONE_BIT * UI
    t = columns["time"]
    try:
        figures = isolated_bits(t, columns["v(dq)"], zero_launch, one_launch)
        # rising pad edges: the one's leading edge and the zero's trailing one
        figures["overlap_rise_ps"], figures["overlap_fall_ps"] = overlaps(
            t, [columns[name] for name in down], [columns[name] for name in up], corner.vdd,
            [one_launch, zero_launch + UI], [zero_launch, one_launch + UI])
    except ValueError as error:
        raise SystemExit(f"{error} ({termination} ohm)")
    return figures


def main():
    corner = lane.Corner()
    corner.check_header()
    zq, leg_ohm = lane.zq_code(corner)
    pu = zq_bench.find_pullup_code(corner.vdd, corner.header, corner.netlist,
                                   os.path.join(corner.folder, "pullup"), zq)["code"]
    trim = odt_trim.trim_code(corner.vdd, corner.header, corner.netlist, corner.folder,
                              zq)["code"]

    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {ohm: pool.submit(run_termination, corner, zq, pu, trim, ohm)
                for ohm in lane.TERMINATIONS}
        results = {ohm: job.result() for ohm, job in jobs.items()}

    figures = {"zq_code": zq, "zq_leg_ohm": leg_ohm, "pullup_code": pu, "odt_trim_code": trim}
    for ohm, found in results.items():
        for name in ("high_v", "low_v", "rise_ps", "fall_ps", "one_pct", "zero_pct",
                     "one_width_ps", "zero_width_ps", "amplitude_pct", "width_ps",
                     "overlap_rise_ps", "overlap_fall_ps"):
            figures[f"{name}_{ohm}"] = found[name]
    skew = results[SKEW_OHM]
    figures["rise_ps"] = skew["rise_ps"]
    figures["fall_ps"] = skew["fall_ps"]
    figures["skew_ps"] = abs(skew["rise_ps"] - skew["fall_ps"])
    figures["isolated_amplitude_pct"] = max(abs(found["amplitude_pct"]) for found in results.values())
    figures["isolated_width_ps"] = max(abs(found["width_ps"]) for found in results.values())
    rise = worst([found["overlap_rise_ps"] for found in results.values()])
    fall = worst([found["overlap_fall_ps"] for found in results.values()])
    figures["overlap_rise_ps"] = rise
    figures["overlap_fall_ps"] = fall
    figures["overlap_ps"] = worst([rise, fall])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import cputime
    cputime.report_at_exit()
    main()
