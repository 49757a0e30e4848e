#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dac.py: Vref DAC transfer over all 128 codes
# ---------------------------------------------------------------------------
"""Command bench `dac` of signoff/dataslice.toml."""

import os
import sys
import re
import subprocess
import warnings

import numpy as np

# ---------------------------------------------------------------- constants

CODES = 128
SOURCE_OHM = 1000             # code bits from a logic output, estimate
ATTEN_OHM = 860               # attenuator output resistance, three legs in parallel
MID_LEVEL = 0.68              # amplifier input at the middle of the DAC range, of VDD
ENABLE_OHM = 1000
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------- measurement

def transfer(codes, levels):
    """Vref by code, checked to be one finite value for each of the 128 codes."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != (CODES,) or levels.shape != (CODES,):
        raise ValueError(f"transfer needs {CODES} codes and levels, "
                         f"got {codes.shape} and {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("transfer holds a level that is not finite")
    if not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise ValueError("transfer codes are not 0 to 127 in order")
    return levels


def figures(levels):
    """low_v, high_v, monotonic and the smallest and largest code step."""
    steps = np.diff(levels)
    return {
        "low_v": float(levels[0]),
        "high_v": float(levels[-1]),
        "monotonic": int(np.all(steps > 0)),
        "min_step_mv": float(steps.min() * 1e3),
        "max_step_mv": float(steps.max() * 1e3),
    }


def read_sweep(path):
    """Sweep variable and vref from the two-column wrdata file of the deck."""
    if not os.path.isfile(path):
        raise ValueError(f"no sweep data in {path}")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 2:
        raise ValueError(f"{path} has {table.shape[1]} columns, not 2")
    return transfer(table[:, 0], table[:, 1])


# ---------------------------------------------------------------- deck

def bit_source(bit):
    """Bit of the swept count, driven to vdd or 0 through a logic output."""
    weight = 2 ** bit
    return [
        f"Bbit{bit} drive{bit} 0 V = {{vdd}} * (floor((V(count) + 0.5) / {weight})"
        f" - 2 * floor((V(count) + 0.5) / {2 * weight}))",
        f"Rsource{bit} drive{bit} code{bit} {SOURCE_OHM}",
    ]


def amplifier_include(netlist):
    """Nothing to add: the bench's netlist must hold the amplifier that loads vref."""
    with open(netlist) as handle:
        if re.search(r"^\.subckt\s+rx_amp\s", handle.read(), re.MULTILINE | re.IGNORECASE):
            return []
    raise SystemExit(f"dac.py: {netlist} holds no rx_amp to load vref")


def deck(corner, header, netlist, data):
    code_pins = " ".join(f"code{bit}" for bit in reversed(range(7)))
    lines = [
        f"* dac at {corner}",
        f".include {header}",
        f".include {netlist}",
        *amplifier_include(netlist),
        "",
        "Vsupply vdd 0 {vdd}",
        "Vcount count 0 0",
    ]
    for bit in range(7):
        lines += bit_source(bit)
    lines += [
        f"Xdac {code_pins} vref vdd 0 vref_dac",
        "",
        "* amplifier of the slice on vref, enabled, input mid-range",
        "Ven en_src 0 {vdd}",
        f"Ren en_src en {ENABLE_OHM}",
        f"Vdata data_src 0 {{{MID_LEVEL} * vdd}}",
        f"Rdata data_src data {ATTEN_OHM}",
        "Xamp data vref en ampp ampn vdd 0 rx_amp",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # Single taps came out 0.7 mV off at the default tolerances.
        "option reltol=1e-5 vntol=1e-7 klu",
        f"dc Vcount 0 {CODES - 1} 1",
        f"wrdata {data} v(vref)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(corner, header, netlist, folder):
    os.makedirs(folder, exist_ok=True)
    data = os.path.join(folder, "sweep.txt")
    if os.path.exists(data):
        os.remove(data)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hs\n")
    path = os.path.join(folder, "dac.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, header, netlist, data))
    log_path = os.path.join(folder, "dac.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|no convergence",
                                           text, re.MULTILINE | re.IGNORECASE):
        raise SystemExit(f"dac.py: ngspice failed, see {log_path}")
    return read_sweep(data)


# ---------------------------------------------------------------- main

def main():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dac.py: not run by signoff, missing {' '.join(missing)}")
    try:
        levels = run(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except ValueError as error:
        raise SystemExit(f"dac.py: {error}")
    for name, value in figures(levels).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import cputime
    cputime.report_at_exit()
    main()
