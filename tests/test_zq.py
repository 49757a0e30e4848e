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
