#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py: read lane on transistors at one corner
# ---------------------------------------------------------------------------
"""Decks of the read lane that benches/dataslice.py runs: the corner's
checks, pulse decks for each termination, the strobe delay table and the
whole transistor lane with PRBS7 on the victim.
"""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import histogram, measure, prbs, waveform  # noqa: E402
import header  # noqa: E402
import zq as zq_bench  # noqa: E402
from spicerun import FAILED_ON_ERROR, crossings, run_bypassed  # noqa: E402
from spicerun import run_deck as run_deck_in  # noqa: E402
import wire  # noqa: E402

# ---------------------------------------------------------------- constants

CHANNEL = os.path.join(ROOT, "benches", "channel", "channel.spice")

UI = 625e-12
TCLK = 2 * UI
EDGE = 50e-12                 # source edges, 10-90 % about 40 ps
T_FIRST = 1.5e-9              # rising clock edge that launches bit 0
SOURCE_OHM = 100              # data and clock source impedance
ZQ_OHM = 240                  # bench resistor on the zq pin
PREAMBLE = 8
# The last payload bit is decided about 2.5 ns (four bits) after its launch and
# the bit lag was 2 at every corner; the compare needs MAX_LAG bits past the
# payload, which the postamble and the final nanosecond give.
POSTAMBLE = 8
MAX_LAG = 6
PRBS_BITS = 127
SAMPLES_NOISE_MV = 2.0        # monitor noise in the attenuated domain, stated
SEED = 7
STEP = 10e-12                 # output grid and largest time step

CELLS = ["ser2", "predriver", "driver", "zq_leg", "zq_pu_leg", "zq_swap", "strongarm", "odt", "pad",
         "rx_atten", "vref_dac", "rx_amp", "dqs_rx", "dqs_delay", "ring_osc"]

# odt en_b[2:0]; a low bit turns a 120 ohm leg on
TERMINATIONS = {120: (1, 1, 0), 60: (1, 0, 0), 40: (0, 0, 0)}
ODT_TRIM = 8                  # odt trim[3:0] at mid-range, for a run without calibration
VREF_OHM = 10e3               # the DAC's output at code 64 is 10.7 kohm at typical


# ---------------------------------------------------------------- corner

class Corner:
    """What signoff set for this run, checked against the header it wrote."""

    def __init__(self):
        names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane.py: not run by signoff, missing {' '.join(missing)}")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]

    def check_header(self):
        with open(self.header) as handle:
            missing = header.mismatch(handle.read(), self.process, self.temp, self.vdd)
        if missing:
            raise SystemExit(f"lane.py: header of {self.name} has {missing}")


def ideal_elements(lines):
    """Element lines that are neither a kit device, a subcircuit nor a wire estimate."""
    return [line for line in lines
            if line[0].upper() != "X" and not line.upper().startswith("CW")]


def check_transistors(netlist_path, extra_paths):
    """Every leaf block is kit devices, with transistors wherever it switches,
    and every drawn cell is its layout's extraction."""
    with open(netlist_path) as handle:
        text = handle.read()
    cells = wire.subcircuits(text)
    drawn = wire.drawn_cells()
    for name in CELLS:
        if name not in cells:
            raise SystemExit(f"lane.py: cell {name} is not in the netlist")
        lines = cells[name]
        if name in drawn:
            if not wire.extracted(text, name):
                raise SystemExit(f"lane.py: cell {name} is drawn, but the netlist holds its schematic")
            lines = [line for line in lines if not wire.parasitic(line)]
        devices = [line for line in lines if "sky130_fd_pr__" in line]
        fets = [line for line in devices if re.search(r"sky130_fd_pr__[np]fet", line)]
        ideal = ideal_elements(lines)
        if ideal or not devices or (name != "pad" and not fets):
            raise SystemExit(f"lane.py: cell {name} is not kit devices: {len(fets)} FETs, "
                             f"{len(devices)} kit devices, {len(ideal)} ideal elements")
    for path in extra_paths:
        with open(path) as handle:
            for name, lines in wire.subcircuits(handle.read()).items():
                if ideal_elements(lines):
                    raise SystemExit(f"lane.py: {name} in {path} holds {ideal_elements(lines)[0]}")
    return len(CELLS)


# ---------------------------------------------------------------- sources

def pwl(points):
    text = " ".join(f"{t:.4e} {v:.4g}" for t, v in points)
    return f"PWL({text})"


def level_points(values, first_change, period, vdd):
    """Logic levels, value i held from first_change + i*period on."""
    return levels_from(values, [first_change + index * period for index in range(len(values))], vdd)


def levels_from(values, starts, vdd):
    """Logic levels, value i held from starts[i] on, with EDGE-long edges."""
    points = [(0.0, vdd * values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points.append((starts[index] - EDGE / 2, vdd * values[index - 1]))
            points.append((starts[index] + EDGE / 2, vdd * values[index]))
    return points


def serial_sources(name, bits, vdd):
    """Half-rate inputs of a ser2: even bits captured at rising clock edges."""
    even, odd = bits[0::2], bits[1::2]
    lines = [
        f"V{name}_e {name}_es 0 {pwl(level_points(even, T_FIRST - TCLK / 2, TCLK, vdd))}",
        f"R{name}_e {name}_es {name}_even {SOURCE_OHM}",
        f"V{name}_o {name}_os 0 {pwl(level_points(odd, T_FIRST, TCLK, vdd))}",
        f"R{name}_o {name}_os {name}_odd {SOURCE_OHM}",
    ]
    return lines


def clock_sources(vdd):
    rise = T_FIRST - EDGE / 2
    width = TCLK / 2 - EDGE
    return [
        f"Vclk clk_s 0 PULSE(0 {vdd} {rise:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {TCLK:.4e})",
        f"Rclk clk_s clk {SOURCE_OHM}",
        f"Vclkb clkb_s 0 PULSE({vdd} 0 {rise:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {TCLK:.4e})",
        f"Rclkb clkb_s clk_b {SOURCE_OHM}",
    ]


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def write_codes(zq, pu, high):
    """Pull-down and pull-up code nets of a write path, in port order."""
    return f"{tie(bits_of(zq, 5), high)} {tie(bits_of(pu, 5), high)}"


def tie(bits, high, low="0"):
    return " ".join(high if bit else low for bit in bits)


# ---------------------------------------------------------------- ngspice

def run_deck(corner, name, body, tstop, tstep, probes, bypass=False, max_step=None):
    """Write, run and read back one deck; fail loudly on any ngspice error.

    With bypass, spicerun.run_bypassed finds the operating point without it
    first, because under bypass the fast corner's operating point put vref
    0.31 V low, which the DAC's decoupling held through the run, and the
    strobe table's needed gmin stepping at typical and fast.
    """
    folder = os.path.join(corner.folder, name)
    data = os.path.join(folder, "data.txt")
    deck = "\n".join([
        f"* {name} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *wire.levels(corner.netlist),
        f".include {ROOT}/spice/dataslice.spice",
        f".include {ROOT}/spice/dram_end.spice",
        f".include {CHANNEL}",
        *body,
        # Trapezoidal integration on the 10 ps grid came within 5.7 mV at the
        # pad and 2.2 ps at the slicer clock of a 5 ps, reltol 1e-4 run of a
        # 16-bit lane segment, where Gear was 26 mV and 9 ps off, and the
        # doubled truncation tolerance took 10 % fewer iterations.
        ".options method=trap trtol=14 reltol=1e-3 klu" + (" bypass=1" if bypass else ""),
        # Only the probes are kept, which holds a lane deck's memory down.
        ".save " + " ".join(re.sub(r"^i\((\w+)\)$", r"\1#branch", probe) for probe in probes),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tstep:.3e} {tstop:.4e}" + (f" 0 {max_step:.3e}" if max_step else ""),
        "linearize",
        f"wrdata {data} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    # HSPICE-compatible parsing (spicerun) keeps one copy of each binned kit
    # model, which cut the set-up of a lane deck from minutes to seconds.
    (run_bypassed if bypass else run_deck_in)(corner.folder, name, deck.split("\n"), "lane.py",
                                              FAILED_ON_ERROR)
    return read_columns(data, probes)


def read_columns(path, probes):
    if not os.path.isfile(path):
        raise SystemExit(f"lane.py: ngspice wrote no {path}")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(probes) + 1 or not np.all(np.isfinite(table)):
        raise SystemExit(f"lane.py: {path} is not {len(probes) + 1} finite columns")
    columns = {"time": table[:, 0]}
    for index, probe in enumerate(probes):
        columns[probe] = table[:, index + 1]
    return columns


# ---------------------------------------------------------------- ZQ code

def zq_code(corner):
    """The ZQ search of the zq bench: straight and swapped, codes averaged."""
    found = zq_bench.find_code(corner.vdd, corner.header, corner.netlist,
                               os.path.join(corner.folder, "zq"))
    return found["code"], found["leg_ohm"]


# ---------------------------------------------------------------- lane deck

def dram_sources(corner, victim, aggressor1, aggressor2):
    vdd = corner.vdd
    return [
        f"Vdramv vdd_v 0 {vdd}",
        f"Vdrama vdd_a 0 {vdd}",
        *clock_sources(vdd),
        *serial_sources("v", victim, vdd),
        *serial_sources("a1", aggressor1, vdd),
        *serial_sources("a2", aggressor2, vdd),
    ]


def channel_ends(termination, odt_trim):
    """The coupled lines and the aggressors' far ends."""
    odt = TERMINATIONS[termination]
    return [
        "xch a1_d v_d a2_d a1_c dq a2_c dq_channel",
        "* aggressors end in their own slices' pads and termination",
        "xa1pad a1_c vdd_a 0 pad",
        f"xa1odt a1_c {tie(odt, 'vdd_a')} {tie(bits_of(odt_trim, 4), 'vdd_a')} vdd_a 0 odt",
        "xa2pad a2_c vdd_a 0 pad",
        f"xa2odt a2_c {tie(odt, 'vdd_a')} {tie(bits_of(odt_trim, 4), 'vdd_a')} vdd_a 0 odt",
    ]


def dq_lines(zq, pu, termination, odt_trim=ODT_TRIM):
    """DRAM-end DQ write paths, the coupled lines and the aggressors' far ends."""
    return [
        "xdram a1_d v_d a2_d v_even v_odd a1_even a1_odd a2_even a2_odd clk clk_b",
        f"+ {write_codes(zq, pu, 'vdd_v')} vdd_v vdd_a 0 dram_dq",
        *channel_ends(termination, odt_trim),
    ]


def ring_source(vdd):
    """ring_en as the logic drives it in mission mode: low, so the ring is
    gated and holds the monitor's clock low.  The ring runs only while a
    histogram sweep runs, because its slicer kicks the data slicers' inputs."""
    return ["Vring ring_s 0 0", "Rring ring_s ring_en 1k"]


def lane_body(corner, victim, aggressor1, aggressor2, zq, pu, termination, vref_code, dqs_code,
              odt_trim=ODT_TRIM):
    vdd = corner.vdd
    odt = TERMINATIONS[termination]
    return [
        f"Vctrl vdd_c 0 {vdd}",
        f"Vdrams vdd_s 0 {vdd}",
        *dram_sources(corner, victim, aggressor1, aggressor2),
        *dq_lines(zq, pu, termination, odt_trim),
        "xdqs dqst_d dqsc_d clk clk_b",
        f"+ {write_codes(zq, pu, 'vdd_s')} vdd_s 0 dram_dqs",
        "xcht dqst_d dqs_t strobe_line",
        "xchc dqsc_d dqs_c strobe_line",
        "* controller end, write path released",
        f"Rzq zq vdd_c {ZQ_OHM}",
        *ring_source(vdd),
        "xs dq dqs_t dqs_c zq 0 0 0 vdd_c 0",
        f"+ {write_codes(zq, pu, 'vdd_c')} {tie(odt, 'vdd_c')} {tie(bits_of(odt_trim, 4), 'vdd_c')} vdd_c",
        f"+ {tie(bits_of(vref_code, 7), 'vdd_c')} {tie(bits_of(dqs_code, 8), 'vdd_c')}",
        "+ ring_en 0 0 0 0 0 0 0 0 0 rx_even rx_odd mon zq_low vdd_c 0 dataslice",
    ]


def pattern_bits():
    """Preamble, 127 PRBS7 bits, postamble on the victim; PRBS9 and PRBS11 beside it."""
    total = PREAMBLE + PRBS_BITS + POSTAMBLE
    preamble = [1, 0] * (PREAMBLE // 2)
    postamble = [1, 0] * (POSTAMBLE // 2)
    payload = [int(bit) for bit in prbs.prbs(7, PRBS_BITS, seed=0x7F)]
    victim = preamble + payload + postamble
    aggressor1 = [int(bit) for bit in prbs.prbs(9, total, seed=0x1A5)]
    aggressor2 = [int(bit) for bit in prbs.prbs(11, total, seed=0x5C3)]
    return victim, aggressor1, aggressor2, payload


# ---------------------------------------------------------------- pulse responses

PULSE_SPACING = 8            # bits kept for each response: within 1.1 mV of its end after 8
PULSE_LEAD = 6               # settled ones before the victim's low run
LOW_RUN = 10                 # victim zeros between its falling and rising edge

# The isolated zero and one follow the aggressor's bits, so the first 32 bits
# keep the timing of the decks without them.
PULSE_DECK = waveform.PulseDeck(T_FIRST, PULSE_LEAD, LOW_RUN, PULSE_SPACING, isolated=True)


def pulse_run(corner, zq, pu, termination, odt_trim=ODT_TRIM):
    """A run of low bits on the victim, one low bit on aggressor 1, then an
    isolated zero and an isolated one on the victim.

    The victim's falling and rising edges are kept apart, because the driver
    and the pad clamp make them differ, so the model adds an edge response for
    each transition rather than one pulse for each low bit.  The isolated bits
    give the edges that follow another by one UI.  The deck's figures are the
    attenuator and amplifier outputs, so it holds the pin and the receive path
    of dq_front only: the strobe path is left out (its delay is measured by
    dqs_table), the three slicers sit in reset as the amplifier's load, the
    ring is left out with the monitor's clock held low, and Vref comes from the
    bench at the DAC's mid code through about the DAC's output resistance and
    onto the DAC's own decoupling MIM.  The lines are symmetric about the
    victim and both aggressors have the same write path, so aggressor 2 is
    held high and takes aggressor 1's response.
    """
    vdd = corner.vdd
    victim = PULSE_DECK.victim()
    aggressors = [PULSE_DECK.aggressor(), [1] * PULSE_DECK.bits]
    body = [
        f"Vctrl vdd_c 0 {vdd}",
        *dram_sources(corner, victim, *aggressors),
        *dq_lines(zq, pu, termination, odt_trim),
        f"Vref vref_s 0 {histogram.dac_vref(64, vdd):.4f}",
        f"Rref vref_s vref {VREF_OHM}",
        "xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=4",
        "xs dq 0 0 0 vdd_c 0",
        f"+ {write_codes(zq, pu, 'vdd_c')} {tie(TERMINATIONS[termination], 'vdd_c')} {tie(bits_of(odt_trim, 4), 'vdd_c')} vdd_c",
        "+ vref 0 0 0 rx_even rx_odd mon vdd_c 0 dq_front",
    ]
    probes = ["v(dq)", "v(xs.att)", "v(xs.ampp)", "v(xs.ampn)"]
    tstop = T_FIRST + PULSE_DECK.bits * UI
    return run_deck(corner, f"pulse_{termination}", body, tstop, STEP, probes)


LEAN_STEP = 14e-12            # largest time step of the lean pulse deck

# The controller's pin as the lean pulse deck holds it: the released driver
# with its gates held off, pad, odt, and the attenuator with the amplifier
# as its load.  The slicers stay in reset on the amplifier's outputs, because
# without them the amplifier's input load changed and moved the mean of the
# upper level cluster at att by 1.7 mV at typical and 60 ohm.
LEAN_PIN = [
    ".subckt dq_pin dq odt_en_b[2] odt_en_b[1] odt_en_b[0]",
    "+ odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] vref vdd vss",
    "xdrv    dq vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss driver",
    "xdq_pad dq vdd vss pad",
    "xdq_odt dq odt_en_b[2] odt_en_b[1] odt_en_b[0]",
    "+       odt_trim[3] odt_trim[2] odt_trim[1] odt_trim[0] vdd vss odt",
    "xatt    dq vdd att vdd vss rx_atten",
    "xamp    att vref vdd ampp ampn vdd vss rx_amp",
    "xeven   ampp ampn vss even even_b vdd vss slicer",
    "xodd    ampp ampn vss odd odd_b vdd vss slicer",
    "xmon    ampp ampn vss mon mon_b vdd vss slicer",
    ".ends dq_pin",
]


def pulse_lean(corner, zq, pu, termination, odt_trim=ODT_TRIM):
    """pulse_run's deck cut to the pad distribution, for the levels at att.

    The write lanes, lines and pin are pulse_run's, with the amplifier and
    the slicers in reset as att's load, while the controller's serializer and
    predriver give way to the driver's gates held off.  Aggressor 2's
    serializer has its clock held, since its bits never change.  The deck
    runs under bypass with time steps up to 14 ps on pulse_run's 10 ps
    output grid: 20 ps steps took 2.7 mV off the isolated one's top at att
    at typical and 40 ohm.  Against pulse_run's deck at typical it moved the
    settled levels at att by at most 0.3 mV, the isolated bits' extremes by
    at most 0.9 mV and the means of the model's two level clusters by at most
    0.7 mV, for about a third less CPU.  Only v(dq) and v(xs.att) are kept.
    """
    vdd = corner.vdd
    victim = PULSE_DECK.victim()
    aggressors = [PULSE_DECK.aggressor(), [1] * PULSE_DECK.bits]
    odt = TERMINATIONS[termination]
    dram = write_codes(zq, pu, "vdd_v")
    body = [
        f"Vctrl vdd_c 0 {vdd}",
        *dram_sources(corner, victim, *aggressors),
        f"xvictim v_even v_odd clk clk_b v_d {dram} vdd_v 0 write_lane",
        f"xagg1 a1_even a1_odd clk clk_b a1_d {dram} vdd_a 0 write_lane",
        f"xagg2 a2_even a2_odd 0 vdd_a a2_d {dram} vdd_a 0 write_lane",
        *channel_ends(termination, odt_trim),
        f"Vref vref_s 0 {histogram.dac_vref(64, vdd):.4f}",
        f"Rref vref_s vref {VREF_OHM}",
        "xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=4",
        *LEAN_PIN,
        f"xs dq {tie(odt, 'vdd_c')} {tie(bits_of(odt_trim, 4), 'vdd_c')} vref vdd_c 0 dq_pin",
    ]
    tstop = T_FIRST + PULSE_DECK.bits * UI
    return run_deck(corner, f"pulse_lean_{termination}", body, tstop, STEP, ["v(dq)", "v(xs.att)"],
                    bypass=True, max_step=LEAN_STEP)


def pulse_responses(columns, step):
    """Edge and aggressor responses at att, from a pulse deck."""
    return waveform.pulse_responses(columns["time"], columns["v(xs.att)"], UI, step, PULSE_DECK)


def superpose(high, responses, victim, aggressor1, aggressor2, step):
    return waveform.superpose(high, responses, victim, aggressor1, aggressor2, UI, step)


def model_levels(high, responses, rng, step):
    return waveform.model_levels(high, responses, rng, UI, step, PULSE_SPACING)


# ---------------------------------------------------------------- strobe delay table

DQS_TAPS = 8                  # coarse taps measured: eight span more than one UI at every corner
DQS_WARMUP = 4 * TCLK         # code 0 while the line starts; its first edges settle by a few ps
DQS_FINE_DWELL = 2 * TCLK     # a fine step acts ahead of the coarse line
DQS_TAP_DWELL = 3 * TCLK      # a tap change waits for edges in flight in the forward line
DQS_IN_FLIGHT = 100e-12       # code settling ahead of the first edge measured
CODE0_MIN = 300e-12           # no strobe path delay is shorter


def dqs_schedule():
    """Codes of the strobe table with the time each is held.

    Code 0 first, then the fine steps of tap 0, then the coarse taps 1 to 7
    at fine step 0.  Each code is measured on the last clock edge of its
    dwell, which must come from a strobe edge that entered the line after
    the code changed; dqs_table checks that against the measured delays.
    """
    codes = [0] + list(range(1, 8)) + [tap << 3 for tap in range(1, DQS_TAPS)]
    dwells = [DQS_WARMUP] + [DQS_FINE_DWELL] * 7 + [DQS_TAP_DWELL] * (DQS_TAPS - 1)
    return codes, dwells


def dqs_table(corner, zq, pu, odt_trim=ODT_TRIM):
    """Delay from the DQS pad crossing to the slicer clock edge, per code.

    Code 0, the fine steps of tap 0, which are taken to be the same on every
    tap, then coarse taps 1 to 7 at fine step 0.  Eight taps span more than one UI,
    and any delay modulo one UI can serve, so the longer taps are left out.
    Returns the table, and the DQS pad crossing less the launch of an even bit.
    """
    vdd = corner.vdd
    codes, dwells = dqs_schedule()
    starts = T_FIRST + np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    body = [
        f"Vdd vdd 0 {vdd}",
        f"Vdrams vdd_s 0 {vdd}",
        *clock_sources(vdd),
        f"xdqs dqst_d dqsc_d clk clk_b {write_codes(zq, pu, 'vdd_s')} vdd_s 0 dram_dqs",
        "xcht dqst_d dqs_t strobe_line",
        "xchc dqsc_d dqs_c strobe_line",
        f"xstrobe dqs_t dqs_c vdd c7 c6 c5 c4 c3 c2 c1 c0 {tie(bits_of(odt_trim, 4), 'vdd')} sclk sclk_b vdd 0 strobe_path",
        "* slicer clock loads, inputs held at the amplifier's common mode",
        f"Vbias bias_s 0 {0.75 * vdd}",
        "Rbias bias_s bias 1k",
        "xle bias bias sclk le le_b vdd 0 slicer",
        "xlo bias bias sclk_b lo lo_b vdd 0 slicer",
    ]
    for bit in range(8):
        values = [(code >> bit) & 1 for code in codes]
        body.append(f"Vc{bit} c{bit}s 0 {pwl(levels_from(values, starts, vdd))}")
        body.append(f"Rc{bit} c{bit}s c{bit} 1k")
    tstop = T_FIRST + sum(dwells)
    # Bypass: taps past the selected one and the tap decoder are static.  With
    # the operating point found first it took 16 to 26 % less CPU at typical
    # and fast and moved no delay by more than 0.1 ps; in the lane deck and a
    # pulse deck it saved nothing and 8 %, so they run without it.
    columns = run_deck(corner, "dqs_table", body, tstop, STEP,
                       ["v(dqs_t)", "v(dqs_c)", "v(sclk)"], bypass=True)
    t = columns["time"]
    strobe = crossings(t, columns["v(dqs_t)"] - columns["v(dqs_c)"], 0.0, True)
    clock = crossings(t, columns["v(sclk)"], vdd / 2, True)
    delays = {}
    for index, code in enumerate(codes):
        stop = starts[index] + dwells[index]
        edge = clock[(clock > stop - TCLK) & (clock <= stop)]
        before = strobe[strobe < edge[0]] if len(edge) else []
        if len(edge) != 1 or len(before) == 0:
            raise SystemExit(f"lane.py: no single strobe and clock edge pair for DQS code {code}")
        delays[code] = edge[0] - before[-1]
    # Code 0 is read as its whole delay: the dqs bench puts it at 511 to 881 ps
    # over the corners, below one strobe period, and nothing in the path is
    # faster than 300 ps, so a reading below that is a delay past one period.
    if delays[0] < CODE0_MIN:
        raise SystemExit(f"lane.py: DQS code 0 reads {delays[0] * 1e12:.0f} ps, "
                         "so its whole delay is not below one strobe period")

    # Each delay is known modulo the strobe period only, so the coarse taps are
    # unwrapped in code order and each fine step is taken as the nearest offset.
    coarse = [delays[tap << 3] for tap in range(DQS_TAPS)]
    for tap in range(1, DQS_TAPS):
        while coarse[tap] < coarse[tap - 1] - TCLK / 2:
            coarse[tap] += TCLK
    fine = [0.0] + [(delays[step] - delays[0] + TCLK / 2) % TCLK - TCLK / 2 for step in range(1, 8)]
    whole = {tap << 3: coarse[tap] for tap in range(DQS_TAPS)}
    whole.update({step: coarse[0] + fine[step] for step in range(1, 8)})
    for index, code in enumerate(codes):
        if whole[code] > dwells[index] - TCLK - DQS_IN_FLIGHT:
            raise SystemExit(f"lane.py: DQS code {code} is slower than its dwell allows")
    table = {(tap << 3) + step: coarse[tap] + fine[step]
             for tap in range(DQS_TAPS) for step in range(8)}
    # Every phase within one UI must be in reach: the gap from the longest
    # delay round to the shortest plus one UI is no wider than a step.
    ordered = np.sort(list(table.values()))
    if ordered[0] + UI - ordered[-1] > np.max(np.diff(ordered)):
        raise SystemExit("lane.py: the measured taps span less than one UI")
    pad_edges = strobe[strobe > T_FIRST + 2 * TCLK]
    if len(pad_edges) == 0:
        raise SystemExit("lane.py: no DQS crossing at the controller pads")
    offset = float((pad_edges[0] - T_FIRST) % TCLK)
    return table, offset


# ---------------------------------------------------------------- code choice

def eye_centre(wave, victim, step, vth):
    return waveform.eye_centre(wave, victim, UI, step, vth, PULSE_SPACING)


def choose_dqs_code(table, target):
    return waveform.choose_dqs_code(table, target, UI)


dac_margins = waveform.dac_margins


# ---------------------------------------------------------------- decisions

def slicer_decisions(columns, vdd):
    t = columns["time"]
    sclk = columns["v(xs.sclk)"]
    rising = crossings(t, sclk, vdd / 2, True)
    falling = crossings(t, sclk, vdd / 2, False)
    events = []
    for edges, probe in [(rising, "v(rx_even)"), (falling, "v(rx_odd)")]:
        read = edges + 0.75 * TCLK
        read = read[read < t[-1]]
        values = np.interp(read, t, columns[probe]) > vdd / 2
        events += list(zip(read - 0.75 * TCLK, values.astype(int)))
    events.sort()
    return np.array([time for time, _ in events]), np.array([value for _, value in events])


def amplifier_delay(columns):
    """Delay from att to the amplifier output on the victim pulse, at half swing."""
    try:
        return waveform.amplifier_delay(columns["time"], columns["v(xs.att)"],
                                        columns["v(xs.ampp)"] - columns["v(xs.ampn)"],
                                        UI, PULSE_DECK)
    except ValueError as error:
        raise SystemExit(f"lane.py: {error}")
