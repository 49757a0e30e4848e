#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_block.py: run one block testbench at one corner
# ---------------------------------------------------------------------------
"""Run benches/blocks/NAME.sp at a corner in build/blocks/NAME/CORNER, or as a
signoff command bench (corner "signoff") in $SIGNOFF_DIR/NAME.

The deck includes header.spice and cells.spice from its own run folder: the
corner's header and every netlisted cell, or the copies of $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, each followed by the slicer level and the amplifier-output
wire of wire.py.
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
import wire  # noqa: E402


def cells_netlist() -> str:
    parts = []
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        with open(path) as handle:
            parts.append(handle.read())
    if not parts:
        raise SystemExit("run_block.py: no netlisted cells in cells/")
    return "\n".join(parts)


def with_levels(path: str) -> None:
    """Append the slicer level and the amplifier-output wire to a cell netlist."""
    lines = wire.levels(path)
    with open(path, "a") as handle:
        handle.write("\n" + "\n".join(lines) + "\n")


def run(name: str, corner: str) -> int:
    """Run the deck at a corner of header.py, or at signoff's with corner "signoff"."""
    deck = os.path.join(HERE, "blocks", f"{name}.sp")
    if not os.path.isfile(deck):
        raise SystemExit(f"run_block.py: no deck {deck}")
    if corner == "signoff":
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"run_block.py: not run by signoff, missing {' '.join(missing)}")
        folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.environ["SIGNOFF_HEADER"], os.path.join(folder, "header.spice"))
        shutil.copy(os.environ["SIGNOFF_NETLIST"], os.path.join(folder, "cells.spice"))
    else:
        folder = os.path.join(ROOT, "build", "blocks", name, corner)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(header(corner, os.environ.get("PDK_ROOT", "")))
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells_netlist())
    with_levels(os.path.join(folder, "cells.spice"))
    with open(deck) as handle:
        lines = handle.read().split("\n")
    # A deck that a signoff bench also runs holds no includes; it gets the
    # run folder's after its title line.
    if not any(line.startswith(".include header.spice") for line in lines):
        lines[1:1] = [".include header.spice", ".include cells.spice"]
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines))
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
        raise SystemExit("usage: run_block.py NAME CORNER|signoff")
    import cputime
    cputime.report_at_exit()
    sys.exit(run(sys.argv[1], sys.argv[2]))
