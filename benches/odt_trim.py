#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# odt_trim.py: odt trim search and termination check
# ---------------------------------------------------------------------------
"""Command bench, and the trim search that the lane calls.

The search steps the trim code of odt_cal up from 0 in one transient, a code
a slot, and keeps the first code at which the replica leg beats the two ZQ
replica legs (120 ohm at the ZQ code).  The check then holds the pad of a
whole odt cell at the low level of each termination and reads its resistance.
"""

import os
import sys

import numpy as np

from spicerun import held, pwl, read_echoes, run_deck, slot_clock, transient_control
import wire

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ---------------------------------------------------------------- constants

CODES = 16
SLOT = 5e-9                   # one code, one comparison
CLOCK_RISE = 3e-9             # within the slot, after the trim gates settle
CLOCK_FALL = 4e-9
READ_AT = 4.8e-9              # latch output read before the next code
EDGE = 50e-12                 # source edges, 10-90 % about 40 ps
GATE_OHM = 1000               # code source impedance
CLOCK_OHM = 100
STEP = 10e-12

# termination: en_b[2:0] and the low level with a 40 ohm driver, in VDDQ
SETTINGS = {120: ((1, 1, 0), 0.25), 60: ((1, 0, 0), 0.40), 40: ((0, 0, 0), 0.50)}
TOLERANCE_PCT = 10


# ---------------------------------------------------------------- helpers

def bits_of(value, width):
    """Bits of value, least significant first."""
    return [(value >> bit) & 1 for bit in range(width)]


# ---------------------------------------------------------------- measurements

def latch_bits(outp, outn, vdd):
    """Comparator decisions from both latch outputs, which must disagree by a rail."""
    outp, outn = np.asarray(outp, float), np.asarray(outn, float)
    if outp.shape != outn.shape or outp.size == 0:
        raise ValueError("latch outputs differ in length or are empty")
    high, low = outp > 0.8 * vdd, outp < 0.2 * vdd
    high_b, low_b = outn > 0.8 * vdd, outn < 0.2 * vdd
    if not np.all((high & low_b) | (low & high_b)):
        raise ValueError("latch outputs are not complementary rail levels")
    return [int(bit) for bit in high]


def first_strong(bits):
    """First code at which the pull-up beats the reference; the code must step
    the decision from weak to strong exactly once."""
    if len(bits) == 0 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"decisions are not bits: {bits}")
    if bits[0] == 1 or bits[-1] == 0:
        raise ValueError(f"trim range does not bracket the reference: {bits}")
    code = bits.index(1)
    if any(bit == 0 for bit in bits[code:]):
        raise ValueError(f"decisions are not monotonic in the code: {bits}")
    return code


def termination_ohm(vdd, pad_volts, current):
    """Pull-up resistance from its current into the pad held below vdd."""
    if not 0 < pad_volts < vdd or current <= 0:
        raise ValueError(f"no pull-up current: pad {pad_volts} V, {current} A")
    return (vdd - pad_volts) / current


def worst_error_pct(values):
    """Signed error of the termination farthest from its nominal, in percent."""
    if not values:
        raise ValueError("no termination values")
    errors = [100 * (ohm / nominal - 1) for nominal, ohm in values.items()]
    return max(errors, key=abs)


# ---------------------------------------------------------------- trim search

def search_deck(vdd, header, netlist, zq, data):
    """Codes 0 to 15 a slot each, the pull-down at the ZQ code throughout."""
    codes = list(range(CODES))
    lines = [
        "* odt trim search",
        f".include {header}",
        f".include {netlist}",
        *wire.levels(netlist),
        f".include {ROOT}/spice/odt_cal.spice",
        f"Vdd vdd 0 {vdd}",
        "xcal t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 clk strong vdd 0 odt_cal",
        f"Vg0 g0s 0 {vdd}",
        f"Rg0 g0s g0 {GATE_OHM}",
    ]
    for bit, value in enumerate(bits_of(zq, 5)):
        lines += [f"Vg{bit + 1} g{bit + 1}s 0 {vdd * value}", f"Rg{bit + 1} g{bit + 1}s g{bit + 1} {GATE_OHM}"]
    for bit in range(4):
        values = [bits_of(code, 4)[bit] for code in codes]
        lines += [f"Vt{bit} t{bit}s 0 {pwl(held(values, vdd, SLOT, EDGE))}", f"Rt{bit} t{bit}s t{bit} {GATE_OHM}"]
    clock = slot_clock(CODES, SLOT, CLOCK_RISE, CLOCK_FALL, vdd, EDGE)
    lines += [f"Vck cks 0 {pwl(clock)}", f"Rck cks clk {CLOCK_OHM}"]
    lines += transient_control(CODES * SLOT, STEP, data,
                               ["v(strong)", "v(xcal.strong_b)", "v(xcal.mid)", "v(xcal.vref)"])
    return lines


def trim_code(vdd, header, netlist, folder, zq):
    """Run the trim search in folder/odt_trim; return the code and its evidence."""
    path = os.path.join(folder, "odt_trim")
    data = os.path.join(path, "data.txt")
    run_deck(folder, "odt_trim", search_deck(vdd, header, netlist, zq, data), "odt_trim.py")
    if not os.path.isfile(data):
        raise SystemExit(f"odt_trim.py: ngspice wrote no {data}")
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 5 or not np.all(np.isfinite(table)):
        raise SystemExit(f"odt_trim.py: {data} is not five finite columns")
    t = table[:, 0]
    read = [slot * SLOT + READ_AT for slot in range(CODES)]
    sample = [slot * SLOT + CLOCK_RISE - 0.1e-9 for slot in range(CODES)]
    try:
        bits = latch_bits(np.interp(read, t, table[:, 1]), np.interp(read, t, table[:, 2]), vdd)
        code = first_strong(bits)
    except ValueError as error:
        raise SystemExit(f"odt_trim.py: trim search at {path}: {error}")
    return {
        "code": code,
        "bits": bits,
        "mid_v": [float(value) for value in np.interp(sample, t, table[:, 3])],
        "reference_v": float(np.mean(np.interp(sample, t, table[:, 4]))),
    }


# ---------------------------------------------------------------- termination check

def termination_deck(vdd, header, netlist, code):
    """Each setting in its own odt cell, its pad held at that setting's low level."""
    trim = " ".join("vdd" if bit else "0" for bit in reversed(bits_of(code, 4)))
    lines = ["* odt termination at the low levels", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}"]
    for ohm, (enable, level) in SETTINGS.items():
        ties = " ".join("vdd" if bit else "0" for bit in enable)
        lines += [f"Vpad{ohm} pad{ohm} 0 {level * vdd:.6g}", f"x{ohm} pad{ohm} {ties} {trim} vdd 0 odt"]
    lines += [".control", "set num_threads=1", "op"]
    for ohm in SETTINGS:
        lines += [f"let current = i(Vpad{ohm})", f'echo "current_{ohm} = $&current"']
    lines += ["quit", ".endc", ".end"]
    return lines


def termination_values(vdd, header, netlist, folder, code):
    _, text = run_deck(folder, "odt_check", termination_deck(vdd, header, netlist, code),
                       "odt_trim.py")
    try:
        currents = read_echoes(text, [f"current_{ohm}" for ohm in SETTINGS])
        return {ohm: termination_ohm(vdd, level * vdd, currents[f"current_{ohm}"])
                for ohm, (_, level) in SETTINGS.items()}
    except ValueError as error:
        raise SystemExit(f"odt_trim.py: termination check: {error}")


# ---------------------------------------------------------------- main

def main():
    names = ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"odt_trim.py: not run by signoff, missing {' '.join(missing)}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]

    # ZQ code from the project's own ZQ search
    sys.dont_write_bytecode = True
    sys.path.insert(0, HERE)
    import zq as zq_bench
    zq = zq_bench.find_code(vdd, header, netlist, folder)["code"]
    print(f"zq_code = {zq}")

    search = trim_code(vdd, header, netlist, folder, zq)
    print(f"trim_code = {search['code']}")
    values = termination_values(vdd, header, netlist, folder, search["code"])
    for ohm, value in values.items():
        print(f"r{ohm}_ohm = {value:.2f}")
    print(f"error_pct = {worst_error_pct(values):.2f}")


if __name__ == "__main__":
    sys.path.insert(0, HERE)
    import cputime
    cputime.report_at_exit()
    main()
