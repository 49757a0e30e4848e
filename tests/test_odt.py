# ---------------------------------------------------------------------------
# test_odt.py: odt trim search decision and termination measurement
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import odt_trim  # noqa: E402

# A cell netlist that holds the slicer, which every deck's slicer level needs
NETLIST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "strongarm.spice")


VDD = 1.8


def sweep(first):
    return [0] * first + [1] * (odt_trim.CODES - first)


# ---------------------------------------------------------------- search

def test_first_strong_known_codes():
    assert odt_trim.first_strong(sweep(8)) == 8
    assert odt_trim.first_strong(sweep(1)) == 1
    assert odt_trim.first_strong(sweep(15)) == 15


def test_first_strong_needs_the_range_to_bracket():
    with pytest.raises(ValueError):
        odt_trim.first_strong([1] * odt_trim.CODES)
    with pytest.raises(ValueError):
        odt_trim.first_strong([0] * odt_trim.CODES)


def test_first_strong_garbled():
    with pytest.raises(ValueError):
        odt_trim.first_strong(sweep(5)[:7] + [0] + sweep(5)[8:])
    with pytest.raises(ValueError):
        odt_trim.first_strong([0, 0, 2, 1])
    with pytest.raises(ValueError):
        odt_trim.first_strong([])


def test_latch_bits_reads_outp():
    outp = [0.0, 1.8, 0.05, 1.75]
    outn = [1.8, 0.0, 1.79, 0.02]
    assert odt_trim.latch_bits(outp, outn, VDD) == [0, 1, 0, 1]


def test_latch_bits_garbled():
    with pytest.raises(ValueError):
        odt_trim.latch_bits([0.9], [0.9], VDD)
    with pytest.raises(ValueError):
        odt_trim.latch_bits([1.8, 1.8], [0.0, 1.8], VDD)
    with pytest.raises(ValueError):
        odt_trim.latch_bits([1.8], [0.0, 1.8], VDD)
    with pytest.raises(ValueError):
        odt_trim.latch_bits([], [], VDD)


# ---------------------------------------------------------------- termination

def test_termination_ohm_known_answer():
    # 120 ohm to vdd with the pad at 0.25 VDD draws 11.25 mA
    assert odt_trim.termination_ohm(VDD, 0.45, 1.35 / 120) == pytest.approx(120.0)
    assert odt_trim.termination_ohm(VDD, 0.9, 0.9 / 40) == pytest.approx(40.0)


def test_termination_ohm_garbled():
    with pytest.raises(ValueError):
        odt_trim.termination_ohm(VDD, 0.45, -0.01)
    with pytest.raises(ValueError):
        odt_trim.termination_ohm(VDD, 1.9, 0.01)
    with pytest.raises(ValueError):
        odt_trim.termination_ohm(VDD, 0.9, 0.0)


def test_worst_error_picks_either_order():
    assert odt_trim.worst_error_pct({120: 126.0, 60: 59.0, 40: 40.0}) == pytest.approx(5.0)
    assert odt_trim.worst_error_pct({120: 121.2, 60: 57.0, 40: 40.0}) == pytest.approx(-5.0)
    assert odt_trim.worst_error_pct({40: 38.0, 120: 132.0}) == pytest.approx(10.0)


def test_worst_error_empty():
    with pytest.raises(ValueError):
        odt_trim.worst_error_pct({})


def test_read_echoes():
    text = "current_120 = 1.1e-02\nnoise\ncurrent_60 = 2.0e-02\n"
    assert odt_trim.read_echoes(text, ["current_120", "current_60"]) == {
        "current_120": pytest.approx(0.011), "current_60": pytest.approx(0.02)}
    with pytest.raises(ValueError):
        odt_trim.read_echoes(text, ["current_40"])
    with pytest.raises(ValueError):
        odt_trim.read_echoes("current_40 = nan\n", ["current_40"])


def test_search_deck_steps_codes_and_holds_zq():
    lines = odt_trim.search_deck(VDD, "header.spice", NETLIST, 10, "data.txt")
    text = "\n".join(lines)
    assert "odt_cal" in text and "set num_threads=1" in text
    # ZQ code 10: bits 1 and 3 set, g2 and g4 held high
    assert f"Vg2 g2s 0 {VDD}" in text and f"Vg4 g4s 0 {VDD}" in text
    assert "Vg1 g1s 0 0.0" in text
    assert np.isclose(odt_trim.CODES * odt_trim.SLOT, 80e-9)
