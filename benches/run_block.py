#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_block.py: run one block testbench at one corner
# ---------------------------------------------------------------------------
"""Run benches/blocks/NAME.sp at a corner in build/blocks/NAME/CORNER.

The deck includes header.spice and cells.spice from its own run folder, as a
signoff command bench does with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import glob
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from header import header  # noqa: E402


def cells_netlist() -> str:
    parts = []
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        with open(path) as handle:
            parts.append(handle.read())
    if not parts:
        raise SystemExit("run_block.py: no netlisted cells in cells/")
    return "\n".join(parts)


def run(name: str, corner: str) -> int:
    deck = os.path.join(HERE, "blocks", f"{name}.sp")
    if not os.path.isfile(deck):
        raise SystemExit(f"run_block.py: no deck {deck}")
    folder = os.path.join(ROOT, "build", "blocks", name, corner)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(corner, os.environ.get("PDK_ROOT", "")))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_netlist())
    shutil.copy(deck, os.path.join(folder, "deck.sp"))
    # One copy of each binned kit model; without it the ff decks stop on a
    # model parameter that goes negative in a copied subcircuit.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hs\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    for line in text.splitlines():
        if " = " in line and not line.startswith(("*", "Note", "Warning")):
            print(line.strip())
    failed = result.returncode != 0 or "Error" in text or "failed" in text
    if failed:
        print(f"run_block.py: {name} at {corner} failed, see {folder}/run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: run_block.py NAME CORNER")
    sys.exit(run(sys.argv[1], sys.argv[2]))
