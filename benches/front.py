# ---------------------------------------------------------------------------
# front.py: slicer thresholds and idle exit of the receive path
# ---------------------------------------------------------------------------
"""Transistor decks of the receive path that the model takes at each corner.

Slicer thresholds: the pad ramps slowly up and back down through the level
at which the attenuator meets Vref, twice, and each slicer's threshold is
read in the attenuated domain as the mean of its up and down switching
points, less Vref.  A slicer decides one when att > vref + threshold.  The
amplifier's DC gain is the slope of its output on the first ramp.

Idle exit: rx_en and the strobe path are switched on together with the pad
and DQS toggling, and the receive path counts as settled once the amplifier
output and the slicer clock have reached their steady behaviour.
"""

import os
import re

import numpy as np

from spicerun import FAILED, FAILED_ON_ERROR, crossings, pwl, run_deck
import wire


UI = 625e-12
TCLK = 2 * UI
EDGE = 50e-12
STEP = 10e-12
SOURCE_OHM = 100
VREF_OHM = 10e3               # the DAC's output at code 64 is 10.7 kohm at typical

RAMP_MV = 40                  # pad swing each way about the crossing, 22 mV at att
RAMP_CYCLES = 80              # decisions each way, 0.55 mV of att apart
RAMP_START = 4 * TCLK
RAMP_GAP = 4 * TCLK           # between the two ramps, while the clocks change over
CHATTER = 4                   # decisions about the threshold that may disagree

SLICERS = ("even", "odd", "monitor")
THRESHOLD_PROBES = ["v(att)", "v(vref)", "v(clk)", "v(clk_b)", "v(mclk)", "v(even)", "v(odd)",
                    "v(monitor)", "v(ampp)", "v(ampn)"]


# ---------------------------------------------------------------- thresholds

# The data slicers are measured on the first ramp with the monitor's clock
# held low, where the gated ring holds it in mission mode, because a monitor
# clocked beside them kicks their inputs and put 1.8 mV on the even slicer.
# The monitor is measured on the second ramp with clk low and clk_b high,
# where the strobe path holds them while a histogram sweep runs, because
# clocked beside the data slicers it read 0.8 mV lower at typical.
def ramp_window(index):
    """Start, turn and end of ramp 0 (data slicers) or ramp 1 (monitor)."""
    start = RAMP_START + index * (2 * RAMP_CYCLES * TCLK + RAMP_GAP)
    return start, start + RAMP_CYCLES * TCLK, start + 2 * RAMP_CYCLES * TCLK


def clock_points(vdd, first, last, inverted=False):
    """Clock with rising edges from first to last on the TCLK grid, held low
    outside them; inverted, it falls there and is held high."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start in np.arange(first, last + TCLK / 2, TCLK):
        points += [(start, low), (start + EDGE, high),
                   (start + TCLK / 2, high), (start + TCLK / 2 + EDGE, low)]
    return points


def fine_pwl(points):
    return "PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in points) + ")"


def threshold_deck(vdd, header, netlist, vref, pad_centre, data):
    """Two pad ramps through the pin's attenuator and amplifier into three
    slicers, the data slicers clocked on the first and the monitor on the
    second."""
    ramp = RAMP_MV * 1e-3
    data_start, data_turn, data_end = ramp_window(0)
    monitor_start, monitor_turn, monitor_end = ramp_window(1)
    stop = monitor_end + TCLK
    pad = [(0.0, pad_centre - ramp), (data_start, pad_centre - ramp),
           (data_turn, pad_centre + ramp), (data_end, pad_centre - ramp),
           (monitor_start, pad_centre - ramp), (monitor_turn, pad_centre + ramp),
           (monitor_end, pad_centre - ramp)]
    data_clock = (TCLK, data_end + TCLK)
    monitor_clock = (monitor_start - 2 * TCLK, stop)
    return [
        "* slicer thresholds through the receive path",
        f".include {header}",
        f".include {netlist}",
        *wire.levels(netlist),
        f"Vdd vdd 0 {vdd}",
        f"Vpad pad_s 0 {pwl(pad)}",
        "Rpad pad_s pad 22",
        "xpad pad vdd 0 pad",
        "xatt pad vdd att vdd 0 rx_atten",
        f"Vref vref_s 0 {vref:.5f}",
        f"Rref vref_s vref {VREF_OHM}",
        "xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=4",
        "xamp att vref vdd ampp ampn vdd 0 rx_amp",
        f"Vclk clk_s 0 {fine_pwl(clock_points(vdd, *data_clock))}",
        f"Rclk clk_s clk {SOURCE_OHM}",
        f"Vclkb clkb_s 0 {fine_pwl(clock_points(vdd, *data_clock, inverted=True))}",
        f"Rclkb clkb_s clk_b {SOURCE_OHM}",
        f"Vmclk mclk_s 0 {fine_pwl(clock_points(vdd, *monitor_clock))}",
        f"Rmclk mclk_s mclk {SOURCE_OHM}",
        "xeven ampp ampn clk even even_b vdd 0 slicer",
        "xodd ampp ampn clk_b odd odd_b vdd 0 slicer",
        "xmon ampp ampn mclk monitor monitor_b vdd 0 slicer",
        ".options method=trap trtol=14 reltol=1e-3 klu",
        ".save " + " ".join(THRESHOLD_PROBES),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.3e} {stop:.4e}",
        "linearize",
        f"wrdata {data} " + " ".join(THRESHOLD_PROBES),
        "quit",
        ".endc",
        ".end",
    ]


def switching_points(t, att, clock, output, vdd, start, middle, stop):
    """att where the slicer switches to one on the way up and to zero on the
    way down, each the mean of att at two clock edges.

    Near its threshold a slicer can chatter for a few decisions (a slow
    sample did at 0.28 mV a decision), so the switch is placed after as many
    decisions as there are of the old value, which is the first changed
    decision when there is no chatter.  Chatter over more than CHATTER
    decisions is refused.
    """
    if not all(np.isfinite(np.asarray(vector, dtype=float)).all() for vector in (t, att, clock, output)):
        raise ValueError("the ramp's vectors hold NaN or infinity")
    edges = crossings(t, clock, vdd / 2, True)
    points = []
    for first, last, value in ((start, middle, 1), (middle, stop, 0)):
        window = edges[(edges > first) & (edges < last - TCLK)]
        if len(window) < 3:
            raise ValueError("too few clock edges in a ramp")
        decisions = (np.interp(window + 0.9 * TCLK, t, output) > vdd / 2).astype(int)
        changed = np.nonzero(decisions == value)[0]
        unchanged = np.nonzero(decisions != value)[0]
        if len(changed) == 0 or changed[0] == 0 or decisions[-1] != value:
            raise ValueError(f"the slicer never switched to {value} inside the ramp")
        if unchanged[-1] - changed[0] >= CHATTER:
            raise ValueError(f"the slicer's decisions are not monotonic on the ramp to {value}")
        index = len(unchanged)
        points.append(0.5 * (np.interp(window[index], t, att) + np.interp(window[index - 1], t, att)))
    return points


def amplifier_gain(t, att, amp, clock, vdd, start, stop):
    """Slope of the amplifier's differential output against att, each read
    one clock edge's length ahead of the rising clock edges on a ramp."""
    if not all(np.isfinite(np.asarray(vector, dtype=float)).all() for vector in (t, att, amp, clock)):
        raise ValueError("the ramp's vectors hold NaN or infinity")
    edges = crossings(t, clock, vdd / 2, True)
    edges = edges[(edges > start) & (edges < stop)] - EDGE
    if len(edges) < 3:
        raise ValueError("too few clock edges in a ramp")
    inputs = np.interp(edges, t, att)
    if np.ptp(inputs) <= 0:
        raise ValueError("att does not move on the ramp")
    gain = float(np.polyfit(inputs, np.interp(edges, t, amp), 1)[0])
    if not gain > 0:
        raise ValueError(f"the amplifier's gain is {gain:.3g}, not positive")
    return gain


def thresholds(vdd, header, netlist, folder, vref, pad_centre):
    """Threshold of each slicer in volts of att against Vref, the amplifier's
    DC gain, and the att span of a ramp, which a threshold must lie well
    inside."""
    name = "thresholds"
    data = os.path.join(folder, name, "data.txt")
    run_deck(folder, name, threshold_deck(vdd, header, netlist, vref, pad_centre, data), "front.py",
             FAILED)
    if not os.path.isfile(data):
        raise SystemExit(f"front.py: ngspice wrote no {data}")
    table = np.loadtxt(data, skiprows=1)
    columns = len(THRESHOLD_PROBES) + 1
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise SystemExit(f"front.py: {data} is not {columns} finite columns")
    t, att, ref, clk, clk_b, mclk, even, odd, monitor, ampp, ampn = table.T
    result = {}
    for name, clock, output, ramp in (("even", clk, even, 0), ("odd", clk_b, odd, 0),
                                      ("monitor", mclk, monitor, 1)):
        start, middle, stop = ramp_window(ramp)
        try:
            up, down = switching_points(t, att, clock, output, vdd, start, middle, stop)
        except ValueError as error:
            raise SystemExit(f"front.py: {name} slicer: {error}")
        reference = float(np.interp(0.5 * (start + stop), t, ref))
        result[name] = 0.5 * (up + down) - reference
        result[name + "_hysteresis"] = up - down
    start, _, stop = ramp_window(0)
    result["att_span"] = float(np.ptp(att[(t > start) & (t < stop)]))
    try:
        result["gain"] = amplifier_gain(t, att, ampp - ampn, clk, vdd, start, stop)
    except ValueError as error:
        raise SystemExit(f"front.py: amplifier gain: {error}")
    return result


# ---------------------------------------------------------------- idle exit

IDLE_EN_AT = 3e-9             # rx_en rises; the path was idle before
IDLE_RUN = 30e-9              # after rx_en, longer than any settling seen
IDLE_DQS_CODE = 26
AMP_TOLERANCE = 0.1           # of the settled swing at the data slicers' inputs
STROBE_TOLERANCE = 5e-12      # of the settled strobe delay
PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]
PATTERN_BITS = len(PATTERN)


def idle_deck(vdd, header, netlist, root, vref, data):
    """Pad and strobe toggling from bench sources, the receive and strobe
    paths switched on from idle.  Odt is off on DQ so the source sets the
    40 ohm POD levels; the strobe keeps its own 120 ohm legs."""
    stop = IDLE_EN_AT + IDLE_RUN
    bits = int(stop / UI) + 1
    pattern = PATTERN * (bits // PATTERN_BITS + 1)
    high, low = vdd, 0.5 * vdd
    points = [(0.0, high)]
    for index in range(1, bits):
        if pattern[index] != pattern[index - 1]:
            start = index * UI
            points += [(start - EDGE / 2, high if pattern[index - 1] else low),
                       (start + EDGE / 2, high if pattern[index] else low)]
    width = TCLK / 2 - EDGE
    code = " ".join("vdd" if (IDLE_DQS_CODE >> bit) & 1 else "0" for bit in reversed(range(8)))
    return [
        "* receive and strobe paths leaving idle",
        f".include {header}",
        f".include {netlist}",
        *wire.levels(netlist),
        f".include {root}/spice/dataslice.spice",
        f"Vdd vdd 0 {vdd}",
        f"Ven en_s 0 PWL(0 0 {IDLE_EN_AT:.4e} 0 {IDLE_EN_AT + EDGE:.4e} {vdd})",
        "Ren en_s rx_en 1k",
        f"Vdq dq_s 0 {pwl(points)}",
        "Rdq dq_s dq 50",
        f"Vdqst dqst_s 0 PULSE({0.4 * vdd} {vdd} {TCLK:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {TCLK:.4e})",
        "Rdqst dqst_s dqs_t 50",
        f"Vdqsc dqsc_s 0 PULSE({vdd} {0.4 * vdd} {TCLK:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {TCLK:.4e})",
        "Rdqsc dqsc_s dqs_c 50",
        f"Vref vref_s 0 {vref:.5f}",
        f"Rref vref_s vref {VREF_OHM}",
        "xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=4",
        "xstrobe dqs_t dqs_c rx_en " + code + " vdd 0 0 0 sclk sclk_b vdd 0 strobe_path",
        "xs dq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 rx_en",
        "+ vref sclk sclk_b 0 rx_even rx_odd mon vdd 0 dq_front",
        ".options method=trap trtol=14 reltol=1e-3 klu",
        ".save v(dqs_t) v(dqs_c) v(sclk) v(xs.ampp) v(xs.ampn) v(dq)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.3e} {stop:.4e}",
        "linearize",
        f"wrdata {data} v(dqs_t) v(dqs_c) v(sclk) v(xs.ampp) v(xs.ampn) v(dq)",
        "quit",
        ".endc",
        ".end",
    ]


def settled_from(values, final, tolerance):
    """Index from which every value lies within tolerance of final."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.isnan(values).any() or np.isnan(final):
        raise ValueError("values must be a non-empty sequence without NaN")
    outside = np.nonzero(np.abs(np.asarray(values) - final) > tolerance)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(values) - 1:
        raise ValueError("the last value is not settled")
    return int(outside[-1] + 1)


def idle_exit(vdd, header, netlist, root, folder, vref):
    """Settling after idle exit, in seconds from rx_en, of the amplifier at
    the even slicer's sampling edges and of the strobe delay, and the strobe
    edges lost (positive) or added (negative) against the DQS pad edges."""
    name = "idle_exit"
    data = os.path.join(folder, name, "data.txt")
    # The deck holds the strobe path, whose operating point at the fast corner
    # can start from an iterate with an isolated delay-line node (spicerun.py).
    # That warning passes only when gmin stepping then completed.
    path, text = run_deck(folder, name, idle_deck(vdd, header, netlist, root, vref, data),
                          "front.py", FAILED_ON_ERROR)
    if re.search(r"singular matrix", text, re.IGNORECASE) and \
            not re.search(r"gmin stepping completed", text, re.IGNORECASE):
        raise SystemExit(f"front.py: singular matrix in {name} with no completed gmin stepping, "
                         f"see {path}/run.log")
    if not os.path.isfile(data):
        raise SystemExit(f"front.py: ngspice wrote no {data}")
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 7 or not np.all(np.isfinite(table)):
        raise SystemExit(f"front.py: {data} is not seven finite columns")
    t, dqs_t, dqs_c, sclk, ampp, ampn, dq = table.T
    try:
        return exit_figures(t, dqs_t - dqs_c, sclk, ampp - ampn, vdd)
    except ValueError as error:
        raise SystemExit(f"front.py: idle exit: {error}")


def exit_figures(t, strobe, sclk, amp, vdd):
    if not all(np.isfinite(np.asarray(vector, dtype=float)).all() for vector in (t, strobe, sclk, amp)):
        raise ValueError("the idle-exit vectors hold NaN or infinity")
    pads = crossings(t, strobe, 0.0, True)
    pads = pads[pads > IDLE_EN_AT]
    clocks = crossings(t, sclk, vdd / 2, True)
    clocks = clocks[clocks > IDLE_EN_AT]
    if len(pads) < 16 or len(clocks) < 16:
        raise ValueError(f"{len(pads)} DQS and {len(clocks)} slicer clock edges after rx_en")

    # strobe: each clock edge against the latest pad edge a settled delay before it
    delays = []
    for edge in clocks:
        before = pads[pads < edge]
        delays.append(edge - before[-1] if len(before) else np.inf)
    final = float(np.median(delays[-8:]))
    first = settled_from(delays, final, STROBE_TOLERANCE)
    strobe_settle = clocks[first] - IDLE_EN_AT
    expected = np.count_nonzero((pads > IDLE_EN_AT) & (pads < clocks[first] - final + TCLK / 2))
    lost = int(expected - (first + 1))

    # receive path: the amplifier output at each bit centre against its value
    # at the same place of the pattern's last period
    centres = np.arange(IDLE_EN_AT + UI / 2, t[-1] - UI / 2, UI)
    centres = centres[:len(centres) // PATTERN_BITS * PATTERN_BITS]
    swing = np.interp(centres, t, amp).reshape(-1, PATTERN_BITS)
    tolerance = AMP_TOLERANCE * float(np.ptp(swing[-1]))
    if tolerance <= 0:
        raise ValueError("the amplifier output does not follow the pad")
    error = np.abs(swing - swing[-1]).max(axis=1)
    first_amp = settled_from(error[:-1], 0.0, tolerance)
    amp_settle = first_amp * PATTERN_BITS * UI
    return {"strobe_settle": float(strobe_settle), "strobe_edges_lost": lost,
            "amp_settle": float(amp_settle), "strobe_delay": final}
