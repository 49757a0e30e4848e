#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pin.py: DQ pin capacitance at 0.8 GHz
# ---------------------------------------------------------------------------
"""Command bench `pin`.

The pin is measured part by part as dq_path holds it: the pad, the driver
released by its predriver (oe low), the odt at each termination and at both
ends and the middle of its trim range, and the enabled receiver with the
amplifier and DAC behind it.  Each part sits alone on its own pad, held at
0.5 VDDQ by a bench source that carries the AC drive, and C = Im(Y)/(2 pi f).
"""

import os
import re
import sys

import numpy as np

from spicerun import run_deck

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ---------------------------------------------------------------- constants

FREQUENCY = 0.8e9
BIAS = 0.5                    # pad level in VDDQ
TRIMS = (0, 8, 15)            # odt trim codes: both ends and mid-range
PD_CODE = 16                  # mid-range ZQ code; the released driver ignores it
VREF_CODE = 64
# odt en_b[2:0] for each termination
TERMINATIONS = {120: (1, 1, 0), 60: (1, 0, 0), 40: (0, 0, 0)}


# ---------------------------------------------------------------- netlist ports

def subckt_ports(text, name):
    """Ports of subcircuit name, continuation lines joined; parameters left out."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {name}")


def bit_of(value, index):
    return (value >> index) & 1


def instance(name, cell, ports, nets):
    """Instance line with each port tied by nets(port); a port it does not know fails."""
    tied = []
    for port in ports:
        net = nets(port)
        if net is None:
            raise ValueError(f"{cell} port {port} has no bench net")
        tied.append(net)
    return f"{name} {' '.join(tied)} {cell}"


def code_net(port, bus, value):
    """Net for bus[i] holding bit i of value, else None."""
    match = re.fullmatch(rf"{bus}\[(\d+)\]", port)
    if not match:
        return None
    return "vdd" if bit_of(value, int(match.group(1))) else "0"


# ---------------------------------------------------------------- measurement

def capacitance_ff(current_re, current_im, frequency):
    """Pin capacitance from the current that the AC source of 1 V drives into it."""
    if frequency <= 0 or not np.isfinite(current_re) or not np.isfinite(current_im):
        raise ValueError(f"no admittance: {current_re} {current_im} at {frequency} Hz")
    # ngspice gives the current into the source's positive node, out of the pin.
    admittance = -complex(current_re, current_im)
    if admittance.real < 0:
        raise ValueError(f"pin admittance {admittance} has a negative conductance")
    return admittance.imag / (2 * np.pi * frequency) * 1e15


def pin_totals(caps):
    """Whole pin for each termination and trim code: the parts add, since each
    meets the others only at the pad and at the ideal supplies."""
    parts = caps["pad"] + caps["driver"] + caps["receiver"]
    return {termination: {trim: parts + caps[f"odt{termination}trim{trim}"] for trim in TRIMS}
            for termination in TERMINATIONS}


def worst(values):
    """Largest capacitance in a mapping, nested mappings searched through."""
    flat = [worst(value) if isinstance(value, dict) else value for value in values.values()]
    if not flat:
        raise ValueError("no pin capacitance")
    return max(flat)


def read_currents(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+) (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        values[name] = tuple(float(part) for part in found[0])
    return values


# ---------------------------------------------------------------- deck

def deck_lines(vdd, header, netlist, cell_text):
    lines = ["* DQ pin capacitance", f".include {header}", f".include {netlist}", f"Vdd vdd 0 {vdd}"]
    copies = {}

    def probe(name, body):
        lines.append(f"V{name} pad_{name} 0 dc {BIAS * vdd:.6g} ac 1")
        lines.extend(line.replace("PAD", f"pad_{name}") for line in body)
        copies[name] = f"i(V{name})"

    # parts, each alone on its own pad
    def ports(cell):
        return subckt_ports(cell_text, cell)

    probe("pad", [instance("xpad", "pad", ports("pad"), {"pad": "PAD", "vdd": "vdd", "vss": "0"}.get)])

    def driver_nets(port):
        fixed = {"pad": "PAD", "din": "0", "oe": "0", "vdd": "vdd", "vss": "0"}
        if port in fixed:
            return fixed[port]
        if re.fullmatch(r"p[du]_g\[\d\]", port):
            return "drv_" + port.replace("[", "").replace("]", "")
        return code_net(port, "pd_code", PD_CODE) or code_net(port, "pu_code", PD_CODE)
    probe("driver", [instance("xpre", "predriver", ports("predriver"), driver_nets),
                     instance("xdrv", "driver", ports("driver"), driver_nets)])

    for termination, enable in TERMINATIONS.items():
        for trim in TRIMS:
            def odt_nets(port, enable=enable, trim=trim):
                fixed = {"pad": "PAD", "vdd": "vdd", "vss": "0"}
                if port in fixed:
                    return fixed[port]
                match = re.fullmatch(r"en_b\[(\d)\]", port)
                if match:
                    return "vdd" if enable[2 - int(match.group(1))] else "0"
                return code_net(port, "trim", trim)
            probe(f"odt{termination}trim{trim}",
                  [instance(f"xodt{termination}_{trim}", "odt", ports("odt"), odt_nets)])

    def receiver_nets(port):
        fixed = {"pad": "PAD", "en": "vdd", "out": "rx_att", "in": "rx_att", "ref": "rx_vref",
                 "vref": "rx_vref", "outp": "rx_outp", "outn": "rx_outn", "vdd": "vdd", "vss": "0"}
        return fixed.get(port) or code_net(port, "code", VREF_CODE)
    probe("receiver", [instance("xatt", "rx_atten", ports("rx_atten"), receiver_nets),
                       instance("xamp", "rx_amp", ports("rx_amp"), receiver_nets),
                       instance("xdac", "vref_dac", ports("vref_dac"), receiver_nets)])

    lines += [".options gminsteps=0", ".control", "set num_threads=1",
              f"ac lin 1 {FREQUENCY:.4e} {FREQUENCY:.4e}"]
    for name, current in copies.items():
        lines += [f"let current_re = real({current})", f"let current_im = imag({current})",
                  f'echo "{name} = $&current_re $&current_im"']
    lines += ["quit", ".endc", ".end"]
    return lines, list(copies)


# ---------------------------------------------------------------- main

def main():
    names = ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"pin.py: not run by signoff, missing {' '.join(missing)}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        cell_text = handle.read()

    try:
        lines, copies = deck_lines(vdd, header, netlist, cell_text)
        _, text = run_deck(os.environ["SIGNOFF_DIR"], "pin", lines, "pin.py")
        currents = read_currents(text, copies)
        caps = {name: capacitance_ff(*currents[name], FREQUENCY) for name in copies}
    except ValueError as error:
        raise SystemExit(f"pin.py: {error}")

    pins = pin_totals(caps)
    print(f"cap_ff = {worst(pins):.1f}")
    for termination in TERMINATIONS:
        print(f"cap_{termination}_ff = {worst(pins[termination]):.1f}")
    for name in ("pad", "driver", "receiver"):
        print(f"{name}_ff = {caps[name]:.1f}")
    for termination in TERMINATIONS:
        odt = {trim: caps[f"odt{termination}trim{trim}"] for trim in TRIMS}
        print(f"odt_{termination}_ff = {worst(odt):.1f}")


if __name__ == "__main__":
    sys.path.insert(0, HERE)
    import cputime
    cputime.report_at_exit()
    main()
