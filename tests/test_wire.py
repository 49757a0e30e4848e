# ---------------------------------------------------------------------------
# test_wire.py: wire estimates around drawn and schematic cells
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import wire  # noqa: E402

SCHEMATIC = """
.subckt {name} a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""
EXTRACTED = """
.subckt {name} a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Cw0 a vss 0.42f
C1 a b 0.1f
.ends {name}
"""


def netlist(tmp_path, strongarm, rx_amp):
    text = (strongarm or SCHEMATIC).format(name="strongarm")
    if rx_amp:
        text += rx_amp.format(name="rx_amp")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def estimates(lines):
    return [line for line in lines if line.lower().startswith("cw_")]


def wire_param(lines):
    found = [line for line in lines if line.startswith(".param amp_out_wire=")]
    assert len(found) == 1
    return float(found[0].split("=")[1])


def test_schematic_cells_keep_every_estimate(tmp_path):
    lines = wire.levels(netlist(tmp_path, SCHEMATIC, SCHEMATIC))
    assert len(estimates(lines)) == 11
    assert wire_param(lines) == pytest.approx(8.0e-15)


def test_drawn_cells_keep_the_trunk_alone(tmp_path):
    lines = wire.levels(netlist(tmp_path, EXTRACTED, EXTRACTED))
    assert estimates(lines) == []
    assert any(line.startswith(".subckt slicer") for line in lines)
    assert wire_param(lines) == pytest.approx(3.9e-15)


def test_each_drawn_cell_takes_out_its_own_part(tmp_path):
    slicer_drawn = wire.levels(netlist(tmp_path, EXTRACTED, SCHEMATIC))
    amplifier_drawn = wire.levels(netlist(tmp_path, SCHEMATIC, EXTRACTED))
    assert wire_param(slicer_drawn) == pytest.approx(5.05e-15)
    assert wire_param(amplifier_drawn) == pytest.approx(6.85e-15)
    assert estimates(slicer_drawn) == []
    assert len(estimates(amplifier_drawn)) == 11


def test_a_netlist_without_the_amplifier_counts_its_estimate(tmp_path):
    assert wire_param(wire.levels(netlist(tmp_path, EXTRACTED, None))) == pytest.approx(5.05e-15)


def test_wire_estimates_inside_a_cell_are_no_extraction():
    text = SCHEMATIC.format(name="strongarm").replace(".ends", "Cw_a a vss 1f\n.ends")
    assert not wire.extracted(text, "strongarm")
    assert wire.extracted(EXTRACTED.format(name="strongarm"), "strongarm")


def test_a_missing_slicer_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.format(name="rx_amp"))
    with pytest.raises(ValueError, match="strongarm"):
        wire.levels(str(path))
