# ---------------------------------------------------------------------------
# wire.py: wire estimates around drawn and schematic cells
# ---------------------------------------------------------------------------
"""The slicer level and the amplifier-output wire that a deck needs, for the
netlist that the deck simulates.

A drawn cell's extraction already holds the wire inside the cell, so its
estimates leave the deck, while the trunk between cells stays.  A cell counts
as extracted when its subcircuit holds a capacitor that is no wire estimate
(Cw_NODE), because a schematic cell may hold only estimates
(lane.check_transistors)."""

import glob
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLICER = os.path.join(ROOT, "spice", "slicer.spice")

# amplifier outputs to the three slicers, one output, 15 % added for vias and
# contacts (design notes, note 3.18)
TRUNK_F      = 3.90e-15    # paired m2 channel and trunk between the cells
AMPLIFIER_F  = 1.15e-15    # m2 from the amplifier drains to its edge
SLICERS_F    = 2.95e-15    # m1 stubs and li gate straps in the three slicers


def drawn_cells():
    """Cells that have a layout script."""
    return sorted(os.path.splitext(os.path.basename(path))[0]
                  for path in glob.glob(os.path.join(ROOT, "layout", "*.tcl")))


def subcircuits(text):
    """Map each .subckt name to its element lines."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            cells[name] = []
        elif key.startswith(".ends"):
            name = None
        elif name and not key.startswith(("*", "+", ".")):
            cells[name].append(line)
    return cells


def subcircuit(text, name):
    """Element lines of .subckt name, or None when the netlist lacks it."""
    found = {cell.lower(): lines for cell, lines in subcircuits(text).items()}
    return found.get(name.lower())


def parasitic(line):
    """True for a capacitor card of an extraction, which signoff names Cw0,
    Cw1 and so on, where every estimate of the project is named Cw_NODE."""
    return line[0] in "cC" and not line.lower().startswith("cw_")


def extracted(text, name):
    """True when the netlist's subcircuit of a cell is its layout's extraction."""
    lines = subcircuit(text, name)
    if lines is None:
        raise ValueError(f"the netlist has no .subckt {name}")
    return any(parasitic(line) for line in lines)


def amplifier_wire(text):
    """Capacitance on each amplifier output that no cell netlist holds, in F."""
    wire = TRUNK_F
    if subcircuit(text, "rx_amp") is None or not extracted(text, "rx_amp"):
        wire += AMPLIFIER_F
    if not extracted(text, "strongarm"):
        wire += SLICERS_F
    return wire


def levels(netlist_path):
    """Deck lines of the slicer level and the amplifier-output wire."""
    with open(netlist_path) as handle:
        text = handle.read()
    with open(SLICER) as handle:
        slicer = handle.read().splitlines()
    if extracted(text, "strongarm"):
        slicer = [line for line in slicer if not line.lower().startswith("cw_")]
    return slicer + [f".param amp_out_wire={amplifier_wire(text):.4g}"]
