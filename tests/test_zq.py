# ---------------------------------------------------------------------------
# test_zq.py: ZQ search decision and driver measurement of the zq bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import zq  # noqa: E402

# A cell netlist that holds the slicer, which every deck's slicer level needs
NETLIST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "strongarm.spice")


def sweep(first):
    return [0] * first + [1] * (zq.CODES - first)


# ---------------------------------------------------------------- search

def test_first_beat_known_codes():
    assert zq.first_beat(sweep(14)) == 14
    assert zq.first_beat(sweep(1)) == 1
    assert zq.first_beat(sweep(31)) == 31


def test_first_beat_range_ends():
    assert zq.first_beat([1] * zq.CODES) == 0
    assert zq.first_beat([0] * zq.CODES) == zq.CODES


@pytest.mark.parametrize("decisions", [
    sweep(10)[:20] + [0] + sweep(10)[21:],  # falls back
    [1] + [0] * (zq.CODES - 1),             # falls back at once
    sweep(10)[:-1],                       # one short
    sweep(10)[:-1] + [2],                 # not a bit
])
def test_first_beat_rejects(decisions):
    with pytest.raises(ValueError):
        zq.first_beat(decisions)


def test_decide_averages_straight_and_swapped():
    # swapped outputs are inverted: outp low means the leg beats 240 ohm
    swapped = [1 - bit for bit in sweep(18)]
    assert zq.decide(sweep(12), swapped) == (15, 12, 18)
    assert zq.decide(sweep(18), [1 - bit for bit in sweep(12)]) == (15, 18, 12)


def test_decide_floors_an_odd_sum():
    assert zq.decide(sweep(12), [1 - bit for bit in sweep(15)])[0] == 13
    assert zq.decide(sweep(15), [1 - bit for bit in sweep(12)])[0] == 13


def test_decide_saturates_at_the_top_code():
    never = [0] * zq.CODES
    assert zq.decide(never, [1] * zq.CODES) == (31, 32, 32)
    assert zq.decide(never, [1 - bit for bit in sweep(30)])[0] == 31


def test_decide_rejects_unswapped_second_sweep():
    with pytest.raises(ValueError):
        zq.decide(sweep(12), sweep(12))


def ramp(centre):
    return [centre + (zq.RAMP_SLOTS // 2 - slot) * 1e-3 for slot in range(zq.RAMP_SLOTS)]


def test_offset_from_ramps():
    volts = ramp(0.9)
    # straight flips where zq = 0.9 - 3 mV, swapped where zq = 0.9 + 3 mV
    straight = [int(v < 0.897) for v in volts]
    swapped = [int(v > 0.903) for v in volts]
    offset, reference = zq.offset_from_ramps(volts, straight, volts, swapped)
    assert offset == pytest.approx(3e-3, abs=0.6e-3)
    assert reference == pytest.approx(0.9, abs=0.6e-3)
    offset, _ = zq.offset_from_ramps(volts, [int(v < 0.903) for v in volts],
                                     volts, [int(v > 0.897) for v in volts])
    assert offset == pytest.approx(-3e-3, abs=0.6e-3)


def test_offset_from_ramps_rejects():
    volts = ramp(0.9)
    straight = [int(v < 0.897) for v in volts]
    swapped = [int(v > 0.903) for v in volts]
    with pytest.raises(ValueError):
        zq.offset_from_ramps(volts[::-1], straight, volts, swapped)
    with pytest.raises(ValueError):
        zq.offset_from_ramps(volts, [0] * zq.RAMP_SLOTS, volts, swapped)
    with pytest.raises(ValueError):
        zq.offset_from_ramps(volts[:-1], straight[:-1], volts, swapped)


def test_latch_bits():
    assert zq.latch_bits([1.8, 0.0, 1.7], [0.0, 1.8, 0.1], 1.8) == [1, 0, 1]
    with pytest.raises(ValueError):
        zq.latch_bits([1.8, 0.9], [0.0, 0.9], 1.8)
    with pytest.raises(ValueError):
        zq.latch_bits([1.8], [1.8], 1.8)


def test_leg_ohm():
    assert zq.leg_ohm(0.9, 1.8) == pytest.approx(240.0)
    assert zq.leg_ohm(0.6, 1.8) == pytest.approx(120.0)
    with pytest.raises(ValueError):
        zq.leg_ohm(1.8, 1.8)
    with pytest.raises(ValueError):
        zq.leg_ohm(-0.1, 1.8)


# ---------------------------------------------------------------- driver

def test_pulldown_worst_picks_furthest_from_40():
    assert zq.pulldown_worst({40: 41.0, 60: 40.0, 120: 37.5}) == 37.5
    assert zq.pulldown_worst({40: 37.5, 60: 40.0, 120: 41.0}) == 37.5
    assert zq.pulldown_worst({40: 43.0, 60: 40.0, 120: 38.0}) == 43.0
    assert zq.pulldown_worst({40: 38.0, 60: 40.0, 120: 43.0}) == 43.0


@pytest.mark.parametrize("values", [
    {40: 41.0, 60: 40.0},
    {40: 41.0, 60: 40.0, 120: 39.0, 34: 40.0},
    {40: 41.0, 60: -40.0, 120: 39.0},
    {40: 41.0, 60: float("nan"), 120: 39.0},
])
def test_pulldown_worst_rejects(values):
    with pytest.raises(ValueError):
        zq.pulldown_worst(values)


def test_bits_of():
    assert zq.bits_of(6, 5) == [0, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        zq.bits_of(32, 5)


# ---------------------------------------------------------------- ngspice output

def test_read_echoes():
    text = "Note: x\npulldown_40 = -4.5e-02\nreleased = 1.6e-13\n"
    values = zq.read_echoes(text, ["pulldown_40", "released"])
    assert values == {"pulldown_40": -0.045, "released": 1.6e-13}
    with pytest.raises(ValueError):
        zq.read_echoes(text, ["pulldown_60"])
    with pytest.raises(ValueError):
        zq.read_echoes(text + "released = 2e-13\n", ["released"])
    with pytest.raises(ValueError):
        zq.read_echoes("released = \n", ["released"])


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(low)\n 0.0 0.1\n 1e-9 1.7\n")
    columns = zq.read_columns(str(path), ["v(low)"])
    assert np.allclose(columns["v(low)"], [0.1, 1.7])
    with pytest.raises(ValueError):
        zq.read_columns(str(path), ["v(zq)"])
    path.write_text(" time v(low)\n")
    with pytest.raises(ValueError):
        zq.read_columns(str(path), ["v(low)"])
    with pytest.raises(ValueError):
        zq.read_columns(str(tmp_path / "missing.txt"), ["v(low)"])


def test_corner_needs_signoff():
    with pytest.raises(SystemExit):
        zq.Corner({"SIGNOFF_CORNER": "typical"})


# ---------------------------------------------------------------- pull-up

def test_pullup_ohm():
    # 0.36 V across at 9 mA is 40 ohm
    assert zq.pullup_ohm(1.8, 1.44, 9e-3) == pytest.approx(40.0)
    assert zq.pullup_ohm(1.8, 0.9, 18e-3) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        zq.pullup_ohm(1.8, 1.44, -9e-3)
    with pytest.raises(ValueError):
        zq.pullup_ohm(1.8, 1.8, 9e-3)
    with pytest.raises(ValueError):
        zq.pullup_ohm(1.8, float("nan"), 9e-3)


def test_held_bits():
    assert zq.held_bits([0, 1, 1], [0, 1, 1]) == [0, 1, 1]
    with pytest.raises(ValueError):
        zq.held_bits([0, 1, 1], [0, 0, 1])
    with pytest.raises(ValueError):
        zq.held_bits([0, 1, 1], [0, 1])


def test_pullup_search_deck_gates():
    lines = zq.pullup_search_deck(1.8, "h.spice", NETLIST, 6, "data.txt")
    text = "\n".join(lines)
    assert "pu_cal.spice" in text and "pu_cal" in text
    # pull-down replica at code 6 (bits 1 and 2), base on
    assert "Vg0 g0s 0 1.8" in text
    assert "Vg1 g1s 0 0.0" in text and "Vg2 g2s 0 1.8" in text and "Vg3 g3s 0 1.8" in text
    assert "Vg4 g4s 0 0.0" in text and "Vg5 g5s 0 0.0" in text
    # pull-up base on (low); the LSB gate is high at code 0 and low from code 1
    assert "Vu0 u0s 0 0" in text
    lsb = next(line for line in lines if line.startswith("Vu1 "))
    assert lsb.startswith("Vu1 u1s 0 PWL(0.0000e+00 1.8 2.5000e-09 1.8 2.5500e-09 0 ")


def write_search(path, straight_first, swapped_first, spoil=None):
    """A pull-up search's data file: each slot's decision held over the whole
    slot, straight outp rising at straight_first, swapped outp falling at
    swapped_first."""
    vdd = 1.8
    bits = [int(code >= straight_first) for code in range(zq.CODES)]
    bits += [int(code < swapped_first) for code in range(zq.CODES)]
    rows = []
    for slot, bit in enumerate(bits):
        for offset in np.arange(0, zq.SLOT, 0.05e-9):
            t = slot * zq.SLOT + offset
            high, low = (vdd, 0.0) if bit else (0.0, vdd)
            if spoil == "unresolved" and slot == 20:
                high = low = 0.9
            if spoil == "late" and slot == 20 and offset > zq.CLOCK_FALL + 0.1e-9:
                high, low = low, high
            rows.append(f"{t:.6e} {high} {low} 1.46 1.46")
    with open(path, "w") as handle:
        handle.write(" time v(high) v(xpu.high_b) v(xpu.mid) v(xpu.vref)\n" + "\n".join(rows) + "\n")
    return bits


def fake_search(monkeypatch, tmp_path, straight_first, swapped_first, spoil=None):
    written = {}

    def run_deck(folder, name, lines, bench):
        os.makedirs(os.path.join(folder, name), exist_ok=True)
        written["bits"] = write_search(os.path.join(folder, name, "data.txt"),
                                       straight_first, swapped_first, spoil)
    monkeypatch.setattr(zq, "run_deck", run_deck)
    return written


def test_find_pullup_code_known_answer(monkeypatch, tmp_path):
    written = fake_search(monkeypatch, tmp_path, 16, 19)
    result = zq.find_pullup_code(1.8, "h", NETLIST, str(tmp_path), 14)
    assert (result["code"], result["straight"], result["swapped"]) == (17, 16, 19)
    assert result["decisions"] == written["bits"] and len(result["decisions"]) == 64
    written = fake_search(monkeypatch, tmp_path, 19, 16)
    result = zq.find_pullup_code(1.8, "h", NETLIST, str(tmp_path), 14)
    assert (result["code"], result["straight"], result["swapped"]) == (17, 19, 16)


@pytest.mark.parametrize("spoil", ["unresolved", "late"])
def test_find_pullup_code_rejects_undecided(monkeypatch, tmp_path, spoil):
    fake_search(monkeypatch, tmp_path, 16, 19, spoil)
    with pytest.raises(SystemExit):
        zq.find_pullup_code(1.8, "h", NETLIST, str(tmp_path), 14)


def test_find_pullup_code_needs_data(monkeypatch, tmp_path):
    monkeypatch.setattr(zq, "run_deck", lambda folder, name, lines, bench: None)
    with pytest.raises(SystemExit):
        zq.find_pullup_code(1.8, "h", NETLIST, str(tmp_path), 14)
