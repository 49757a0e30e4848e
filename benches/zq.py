#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# zq.py: ZQ and pull-up calibration, driver on transistors
# ---------------------------------------------------------------------------
"""Command bench `zq` of signoff/dataslice.toml.

The ZQ search runs on transistors: replica leg, pad, divider, input swap and
StrongARM of zq_cal against the bench's 240 ohm, stepping the code through
all 32 values once with the comparator inputs straight and once swapped. The
code is the floor of the mean of the two first codes at which the leg beats
240 ohm. Two ramps of the zq pin, straight and swapped, give the comparator's
offset at its own common mode.

The pull-up search then runs the same way on pu_cal, four pull-up replica
legs against a zq_leg at the ZQ code, each comparison read at the end of the
clock's high phase. The predriver sets both codes on the driver. The pad is
held at the nominal output low level of each termination for the pull-down,
and at the level where the pull-up launches an isolated one into 120 ohm for
the pull-up; each is V/I.
"""

import os
import re

import numpy as np

import header
from spicerun import held, pwl, read_echoes, run_deck, slot_clock, transient_control
import wire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- constants

ZQ_OHM = 240                  # bench resistor on the zq pin
TARGET_OHM = 40
CODES = 32
SLOT = 2.5e-9                 # one code, one comparison
CLOCK_RISE = 1.25e-9          # within the slot
CLOCK_FALL = 1.9e-9
READ_AT = 2.4e-9              # latch output read before the next code
RAMP_SLOTS = 40               # offset ramp, each way
RAMP_STEP = 2e-3              # volts at the zq pin a slot
REFERENCE_RATIO = 0.5057      # the divider's design ratio, centre of the ramp
EDGE = 50e-12                 # source edges, 10-90 % about 40 ps
GATE_OHM = 1000               # code and swap source impedance
CLOCK_OHM = 100
STEP = 10e-12
AC_HZ = 0.8e9

# nominal output low level against each termination, as a fraction of VDDQ
LEVELS = {40: 0.5, 60: 0.4, 120: 0.25}

# An isolated one into 120 ohm starts from 0.25 VDDQ with 11.25 mA in the
# line, so the pad steps to about 1.45 V and the pull-up sees 0.2 VDDQ.
LAUNCH = 0.8                  # pad level of the pull-up figure, in VDDQ
MID = 0.5                     # pad level of the comparison figure, in VDDQ


# ---------------------------------------------------------------- corner

class Corner:
    """What signoff set for this run, checked against the header it wrote."""

    def __init__(self, environ=os.environ):
        names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SystemExit(f"zq.py: not run by signoff, missing {' '.join(missing)}")
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = environ["SIGNOFF_DIR"]

    def check(self):
        with open(self.header) as handle:
            missing = header.mismatch(handle.read(), self.process, self.temp, self.vdd)
        if missing:
            raise SystemExit(f"zq.py: header of {self.name} has {missing}")
        with open(self.netlist) as handle:
            cells = re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
        needed = {"zq_leg", "zq_pu_leg", "zq_swap", "strongarm", "pad", "driver", "predriver"}
        if needed - set(cells):
            raise SystemExit(f"zq.py: netlist lacks {' '.join(sorted(needed - set(cells)))}")


# ---------------------------------------------------------------- decision

def first_beat(beats, length=CODES):
    """First slot at which the comparator says beat, or length if none, from one monotonic sweep."""
    beats = [int(value) for value in beats]
    if len(beats) != length or any(value not in (0, 1) for value in beats):
        raise ValueError(f"expected {length} decisions of 0 or 1, got {beats}")
    if any(low > high for low, high in zip(beats, beats[1:])):
        raise ValueError(f"decisions fall back from 1 to 0: {beats}")
    return beats.index(1) if 1 in beats else length


def decide(straight, swapped):
    """Code from the two sweeps of comparator outputs (1 = outp high).

    Straight, outp high says the leg beats 240 ohm; swapped, outp low says so.
    The mean of the two first codes cancels the offset, and its floor is
    taken. A leg that never beats ends at the top code, as the 5-bit search
    of the logic does.
    """
    straight_code = first_beat(straight)
    swapped_code = first_beat([1 - int(value) for value in swapped])
    return min(CODES - 1, (straight_code + swapped_code) // 2), straight_code, swapped_code


def offset_from_ramps(zq_straight, bits_straight, zq_swapped, bits_swapped):
    """Comparator offset and effective reference from two falling ramps of the zq pin.

    Straight, outp rises where zq = vref - offset; swapped, outp falls where
    zq = vref + offset. Each threshold is the midpoint of the two ramp values
    around its step.
    """
    thresholds = []
    for volts, bits in ((zq_straight, bits_straight), (zq_swapped, [1 - int(b) for b in bits_swapped])):
        volts = [float(value) for value in volts]
        if len(volts) != RAMP_SLOTS or any(low <= high for low, high in zip(volts, volts[1:])):
            raise ValueError(f"ramp of {len(volts)} values does not fall steadily")
        step = first_beat(bits, RAMP_SLOTS)
        if not 0 < step < RAMP_SLOTS:
            raise ValueError(f"comparator does not change over the offset ramp: {bits}")
        thresholds.append(0.5 * (volts[step - 1] + volts[step]))
    straight, swapped = thresholds
    return 0.5 * (swapped - straight), 0.5 * (swapped + straight)


def latch_bits(low, low_b, vdd):
    """Comparator outputs read as bits; both rails must agree."""
    bits = []
    for code, (high_side, low_side) in enumerate(zip(low, low_b)):
        if high_side > 0.8 * vdd and low_side < 0.2 * vdd:
            bits.append(1)
        elif high_side < 0.2 * vdd and low_side > 0.8 * vdd:
            bits.append(0)
        else:
            raise ValueError(f"comparator unresolved at slot {code}: "
                             f"{high_side:.3f} V and {low_side:.3f} V")
    return bits


def leg_ohm(zq_volts, vdd):
    if not 0 < zq_volts < vdd:
        raise ValueError(f"zq pin at {zq_volts} V is outside 0..{vdd} V")
    return ZQ_OHM * zq_volts / (vdd - zq_volts)


def pullup_ohm(vdd, pad_volts, current):
    """Pull-up resistance from the current it drives into the pad held below vdd."""
    if not 0 < pad_volts < vdd:
        raise ValueError(f"pad at {pad_volts} V is outside 0..{vdd} V")
    if not current > 0:
        raise ValueError(f"pull-up drives {current} A into the pad")
    return (vdd - pad_volts) / current


def held_bits(at_decision, at_read):
    """Decisions read at the end of the evaluation window, which the latch
    must still hold when the logic reads them."""
    if list(at_decision) != list(at_read):
        changed = [slot for slot, (early, late) in enumerate(zip(at_decision, at_read)) if early != late]
        raise ValueError(f"comparator output changed after its window at slots {changed}")
    return list(at_decision)


def pulldown_worst(resistances):
    """The resistance furthest from 40 ohm over the termination levels."""
    if set(resistances) != set(LEVELS):
        raise ValueError(f"need resistances at {sorted(LEVELS)} ohm, got {sorted(resistances)}")
    for value in resistances.values():
        if not value > 0:
            raise ValueError(f"pull-down resistance {value} is not positive")
    return max(resistances.values(), key=lambda value: abs(value - TARGET_OHM))


def bits_of(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


# ---------------------------------------------------------------- ngspice

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise ValueError(f"no data file {path}")
    with open(path) as handle:
        heading = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if heading[1:] != list(names) or not rows:
        raise ValueError(f"{path} holds {heading} and {len(rows)} rows, expected time {names}")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not numbers")
    return {name: table[:, index] for index, name in enumerate(heading)}


# ---------------------------------------------------------------- ZQ search

def ramp_levels(vdd):
    """zq pin levels of the offset ramp, falling through the expected reference."""
    centre = REFERENCE_RATIO * vdd
    return [centre + (RAMP_SLOTS // 2 - slot) * RAMP_STEP for slot in range(RAMP_SLOTS)]


def search_deck(vdd, header, netlist, data):
    """One transient: codes 0..31 straight and swapped, then the offset ramps.

    For the ramps the leg is off and the far end of the 240 ohm sets the zq pin.
    """
    search = list(range(CODES)) * 2
    slots = len(search) + 2 * RAMP_SLOTS
    codes = search + [0] * (2 * RAMP_SLOTS)
    base = [1] * len(search) + [0] * (2 * RAMP_SLOTS)
    swap = [0] * CODES + [1] * CODES + [0] * RAMP_SLOTS + [1] * RAMP_SLOTS
    far_end = [vdd] * len(search) + ramp_levels(vdd) * 2
    lines = [
        "* ZQ search, straight and swapped, and the comparator offset",
        f".include {header}",
        f".include {netlist}",
        *wire.levels(netlist),
        f".include {ROOT}/spice/dataslice.spice",
        f"Vdd vdd 0 {vdd}",
        f"Vfar fars 0 {pwl(held(far_end, 1.0, SLOT, EDGE))}",
        f"Rzq fars zq {ZQ_OHM}",
        "xzq zq g5 g4 g3 g2 g1 g0 clk swap low vdd 0 zq_cal",
        f"Vg0 g0s 0 {pwl(held(base, vdd, SLOT, EDGE))}",
        f"Rg0 g0s g0 {GATE_OHM}",
    ]
    for bit in range(5):
        values = [bits_of(code, 5)[bit] for code in codes]
        lines.append(f"Vg{bit + 1} g{bit + 1}s 0 {pwl(held(values, vdd, SLOT, EDGE))}")
        lines.append(f"Rg{bit + 1} g{bit + 1}s g{bit + 1} {GATE_OHM}")
    lines += [f"Vswap swaps 0 {pwl(held(swap, vdd, SLOT, EDGE))}", f"Rswap swaps swap {GATE_OHM}"]
    clock = slot_clock(slots, SLOT, CLOCK_RISE, CLOCK_FALL, vdd, EDGE)
    lines += [f"Vck cks 0 {pwl(clock)}", f"Rck cks clk {CLOCK_OHM}"]
    lines += transient_control(slots * SLOT, STEP, data,
                               ["v(low)", "v(xzq.low_b)", "v(zq)", "v(xzq.vref)"])
    return lines


def find_code(vdd, header, netlist, folder):
    """Run the ZQ search in folder/search; return the code, the offset and their evidence."""
    path = os.path.join(folder, "search")
    data = os.path.join(path, "data.txt")
    run_deck(folder, "search", search_deck(vdd, header, netlist, data), "zq.py")
    names = ["v(low)", "v(xzq.low_b)", "v(zq)", "v(xzq.vref)"]
    slots = 2 * CODES + 2 * RAMP_SLOTS
    try:
        columns = read_columns(data, names)
        t = columns["time"]
        read = [slot * SLOT + READ_AT for slot in range(slots)]
        sample = [slot * SLOT + CLOCK_RISE - 0.1e-9 for slot in range(slots)]
        bits = latch_bits(np.interp(read, t, columns["v(low)"]),
                          np.interp(read, t, columns["v(xzq.low_b)"]), vdd)
        zq_volts = np.interp(sample, t, columns["v(zq)"])
        reference = np.interp(sample, t, columns["v(xzq.vref)"])
        code, straight, swapped = decide(bits[:CODES], bits[CODES:2 * CODES])
        ramp = 2 * CODES
        offset, effective = offset_from_ramps(
            zq_volts[ramp:ramp + RAMP_SLOTS], bits[ramp:ramp + RAMP_SLOTS],
            zq_volts[ramp + RAMP_SLOTS:], bits[ramp + RAMP_SLOTS:])
        result = {
            "code": code,
            "straight": straight,
            "swapped": swapped,
            "decisions": [int(bit) for bit in bits[:2 * CODES]],
            "leg_ohm": leg_ohm(float(zq_volts[code]), vdd),
            "reference_v": float(np.mean(reference[:2 * CODES])),
            "offset_v": offset,
            "effective_reference_v": effective,
        }
    except ValueError as error:
        raise SystemExit(f"zq.py: ZQ search at {path}: {error}")
    return result


# ---------------------------------------------------------------- pull-up search

def pullup_search_deck(vdd, header, netlist, zq_code, data):
    """One transient: pull-up codes 0..31 straight and swapped, the pull-down
    replica at the ZQ code throughout."""
    codes = list(range(CODES)) * 2
    swap = [0] * CODES + [1] * CODES
    lines = [
        "* pull-up search, straight and swapped",
        f".include {header}",
        f".include {netlist}",
        *wire.levels(netlist),
        f".include {ROOT}/spice/pu_cal.spice",
        f"Vdd vdd 0 {vdd}",
        "xpu u5 u4 u3 u2 u1 u0 g5 g4 g3 g2 g1 g0 clk swap high vdd 0 pu_cal",
        "Vu0 u0s 0 0",
        f"Ru0 u0s u0 {GATE_OHM}",
        f"Vg0 g0s 0 {vdd}",
        f"Rg0 g0s g0 {GATE_OHM}",
    ]
    for bit, value in enumerate(bits_of(zq_code, 5)):
        lines += [f"Vg{bit + 1} g{bit + 1}s 0 {vdd * value}", f"Rg{bit + 1} g{bit + 1}s g{bit + 1} {GATE_OHM}"]
    # pull-up gates are on when low
    for bit in range(5):
        values = [1 - bits_of(code, 5)[bit] for code in codes]
        lines += [f"Vu{bit + 1} u{bit + 1}s 0 {pwl(held(values, vdd, SLOT, EDGE))}",
                  f"Ru{bit + 1} u{bit + 1}s u{bit + 1} {GATE_OHM}"]
    lines += [f"Vswap swaps 0 {pwl(held(swap, vdd, SLOT, EDGE))}", f"Rswap swaps swap {GATE_OHM}"]
    clock = slot_clock(len(codes), SLOT, CLOCK_RISE, CLOCK_FALL, vdd, EDGE)
    lines += [f"Vck cks 0 {pwl(clock)}", f"Rck cks clk {CLOCK_OHM}"]
    lines += transient_control(len(codes) * SLOT, STEP, data,
                               ["v(high)", "v(xpu.high_b)", "v(xpu.mid)", "v(xpu.vref)"])
    return lines


def find_pullup_code(vdd, header, netlist, folder, zq_code):
    """Run the pull-up search in folder/pullup; return the code and its evidence."""
    path = os.path.join(folder, "pullup")
    data = os.path.join(path, "data.txt")
    run_deck(folder, "pullup", pullup_search_deck(vdd, header, netlist, zq_code, data), "zq.py")
    names = ["v(high)", "v(xpu.high_b)", "v(xpu.mid)", "v(xpu.vref)"]
    slots = 2 * CODES
    try:
        columns = read_columns(data, names)
        t = columns["time"]
        decided = [slot * SLOT + CLOCK_FALL for slot in range(slots)]
        read = [slot * SLOT + READ_AT for slot in range(slots)]
        sample = [slot * SLOT + CLOCK_RISE - 0.1e-9 for slot in range(slots)]
        bits = held_bits(latch_bits(np.interp(decided, t, columns["v(high)"]),
                                    np.interp(decided, t, columns["v(xpu.high_b)"]), vdd),
                         latch_bits(np.interp(read, t, columns["v(high)"]),
                                    np.interp(read, t, columns["v(xpu.high_b)"]), vdd))
        code, straight, swapped = decide(bits[:CODES], bits[CODES:])
        node = np.interp(sample, t, columns["v(xpu.mid)"])
        reference = np.interp(sample, t, columns["v(xpu.vref)"])
        result = {
            "code": code,
            "straight": straight,
            "swapped": swapped,
            "decisions": [int(bit) for bit in bits],
            "node_v": float(node[code]),
            "reference_v": float(np.mean(reference)),
        }
    except ValueError as error:
        raise SystemExit(f"zq.py: pull-up search at {path}: {error}")
    return result


# ---------------------------------------------------------------- driver

def driver_deck(vdd, header, netlist, code, pullup_code):
    """Pull-down at each low level, pull-up at its launch level and at mid-rail,
    and the released driver's admittance, via the predriver."""
    tie = " ".join("vdd" if bit else "0" for bit in reversed(bits_of(code, 5)))
    pullup_tie = " ".join("vdd" if bit else "0" for bit in reversed(bits_of(pullup_code, 5)))
    lines = [
        "* driver pull-down and pull-up after calibration, and released driver",
        f".include {header}",
        f".include {netlist}",
        *wire.levels(netlist),
        f"Vdd vdd 0 {vdd}",
    ]
    # din low at each output low level; din high at the launch level and mid-rail
    held_pads = [(ohm, "0", level) for ohm, level in LEVELS.items()]
    held_pads += [("launch", "vdd", LAUNCH), ("mid", "vdd", MID)]
    for name, din, level in held_pads:
        gates = " ".join(f"pd{name}_{bit}" for bit in range(5, -1, -1))
        pull_ups = " ".join(f"pu{name}_{bit}" for bit in range(5, -1, -1))
        lines += [
            f"xpre{name} {din} vdd {tie} {pullup_tie} {gates} {pull_ups} vdd 0 predriver",
            f"xdrv{name} pad{name} {gates} {pull_ups} vdd 0 driver",
            f"Vpad{name} pad{name} 0 {level * vdd:.6g}",
        ]
    # released: oe low, pd_g low and pu_g high from the predriver
    gates = " ".join(f"pdr_{bit}" for bit in range(5, -1, -1))
    pull_ups = " ".join(f"pur_{bit}" for bit in range(5, -1, -1))
    lines += [
        f"xprer 0 0 {tie} {pullup_tie} {gates} {pull_ups} vdd 0 predriver",
        f"xdrvr padr {gates} {pull_ups} vdd 0 driver",
        f"Vpadr padr 0 dc {0.5 * vdd:.6g} ac 1",
        # the enable gates of the predriver feed back on each other, and
        # dynamic gmin stepping fails on them, so source stepping solves it
        ".options gminsteps=0",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for ohm, level in LEVELS.items():
        lines.append(f"let r{ohm} = {level * vdd:.6g} / i(vpad{ohm})")
        lines.append(f"echo pulldown_{ohm} = $&r{ohm}")
    for name in ("launch", "mid"):
        lines += [f"let i{name} = i(vpad{name})", f"echo pullup_current_{name} = $&i{name}"]
    lines += [
        f"ac lin 1 {AC_HZ:.4g} {AC_HZ:.4g}",
        f"let released = -imag(i(vpadr)) / (2 * pi * {AC_HZ:.4g})",
        "echo released = $&released",
        ".endc",
        ".end",
    ]
    return lines


def measure_driver(vdd, header, netlist, folder, code, pullup_code):
    """Pull-down at each low level, pull-up at launch and at mid-rail, released capacitance."""
    _, text = run_deck(folder, "driver", driver_deck(vdd, header, netlist, code, pullup_code), "zq.py")
    names = [f"pulldown_{ohm}" for ohm in LEVELS] + ["pullup_current_launch", "pullup_current_mid",
                                                      "released"]
    try:
        values = read_echoes(text, names)
        pullups = {name: pullup_ohm(vdd, level * vdd, values[f"pullup_current_{name}"])
                   for name, level in (("launch", LAUNCH), ("mid", MID))}
    except ValueError as error:
        raise SystemExit(f"zq.py: driver deck: {error}")
    resistances = {ohm: -values[f"pulldown_{ohm}"] for ohm in LEVELS}
    return resistances, pullups, values["released"]


# ---------------------------------------------------------------- main

def main():
    corner = Corner()
    corner.check()
    search = find_code(corner.vdd, corner.header, corner.netlist, corner.folder)
    pullup = find_pullup_code(corner.vdd, corner.header, corner.netlist, corner.folder,
                              search["code"])
    resistances, pullups, released = measure_driver(corner.vdd, corner.header, corner.netlist,
                                                    corner.folder, search["code"], pullup["code"])
    try:
        worst = pulldown_worst(resistances)
    except ValueError as error:
        raise SystemExit(f"zq.py: {error}")
    if not 0 < released < 10e-12:
        raise SystemExit(f"zq.py: released driver capacitance {released} F is not plausible")
    print(f"zq_code = {search['code']}")
    print(f"zq_code_straight = {search['straight']}")
    print(f"zq_code_swapped = {search['swapped']}")
    print(f"zq_leg_ohm = {search['leg_ohm']:.2f}")
    print(f"zq_reference_v = {search['reference_v']:.4f}")
    print(f"zq_offset_mv = {search['offset_v'] * 1e3:.2f}")
    print(f"zq_threshold_v = {search['effective_reference_v']:.4f}")
    for ohm in LEVELS:
        print(f"pulldown_{ohm}_ohm = {resistances[ohm]:.2f}")
    print(f"pulldown_ohm = {worst:.2f}")
    print(f"pullup_code = {pullup['code']}")
    print(f"pullup_code_straight = {pullup['straight']}")
    print(f"pullup_code_swapped = {pullup['swapped']}")
    print(f"pullup_node_v = {pullup['node_v']:.4f}")
    print(f"pullup_reference_v = {pullup['reference_v']:.4f}")
    print(f"pullup_ohm = {pullups['launch']:.2f}")
    print(f"pullup_mid_ohm = {pullups['mid']:.2f}")
    print(f"released_driver_ff = {released * 1e15:.1f}")


if __name__ == "__main__":
    import cputime
    cputime.report_at_exit()
    main()
