#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_eye.py: pad eye of a lane run as a PNG
# ---------------------------------------------------------------------------
"""Fold the receiver pad waveform of a lane run into a two-UI eye.

Usage: plot_eye.py RUN_FOLDER OUTPUT.png
RUN_FOLDER is the lane bench's $SIGNOFF_DIR, which holds lane_eye.npz.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import wire  # noqa: E402


def netlist_kind(folder):
    """Whether the run simulated the front end's extraction or its schematics."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_eye.py: no {path}")
    with open(path) as handle:
        text = handle.read()
    drawn = [wire.extracted(text, name) for name in ("rx_amp", "strongarm")]
    return "extracted front end" if all(drawn) else "schematic" if not any(drawn) else "partly extracted"


def main(folder, output):
    path = os.path.join(folder, "lane_eye.npz")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_eye.py: no {path}; run 'make lane' first")
    data = np.load(path)
    t, pad, ui = data["t"], data["pad"], float(data["ui"])
    first, delay, vth = float(data["first"]), float(data["delay"]), float(data["vth"])
    bits = len(data["payload"])

    # centre the sampling point in a two-UI window
    start = first + delay - ui
    fig, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for index in range(bits - 1):
        begin = start + index * ui
        mask = (t >= begin) & (t <= begin + 2 * ui)
        axis.plot((t[mask] - begin) / ui, pad[mask], color="tab:blue", alpha=0.25, linewidth=0.8)
    axis.axhline(vth, color="tab:red", linewidth=0.8, label="trained Vref at the pad")
    axis.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time (UI, 625 ps)")
    axis.set_ylabel("receiver pad (V)")
    corner = os.path.basename(os.path.normpath(folder))
    axis.set_title(f"pad eye, lane bench, {corner} corner, {netlist_kind(folder)}, {bits} PRBS7 bits",
                   fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
