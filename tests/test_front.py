# ---------------------------------------------------------------------------
# test_front.py: slicer thresholds and idle exit measurement
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import front  # noqa: E402

# A cell netlist that holds the slicer, which every deck's slicer level needs
NETLIST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "strongarm.spice")


VDD    = 1.8
TCLK   = front.TCLK
UI     = front.UI
RISE   = 20e-12               # half the width of each clock edge
LATCH  = 100e-12              # slicer output after its clock edge


def square(t, edges, high, low=0.0):
    """Clock whose rising edges cross the mid level exactly at edges."""
    times, levels = [0.0], [low]
    for edge in edges:
        times += [edge - RISE, edge + RISE, edge + TCLK / 2 - RISE, edge + TCLK / 2 + RISE]
        levels += [low, high, high, low]
    return np.interp(t, times, levels)


def latched(t, edges, decisions):
    """Slicer output holding each decision from just after its edge."""
    index = np.searchsorted(np.asarray(edges) + LATCH, t, side="right") - 1
    held = np.where(index >= 0, np.asarray(decisions)[np.maximum(index, 0)], 0)
    return VDD * held


# ---------------------------------------------------------------- switching points

# att climbs STEP a clock period from LOW, then falls back.  Clock edges sit
# half a period off the ramp's corners, so att at every edge is LOW plus an
# odd number of half steps on both ramps and the mean of two neighbouring
# edges is LOW plus a whole number of steps.
CYCLES = 40
LOW    = 0.8
STEP   = 0.5e-3
START  = 4 * TCLK
MIDDLE = START + CYCLES * TCLK
STOP   = MIDDLE + CYCLES * TCLK


def ramp():
    t = np.arange(0.0, STOP + 2 * TCLK, 5e-12)
    top = LOW + CYCLES * STEP
    att = np.interp(t, [0.0, START, MIDDLE, STOP], [LOW, LOW, top, LOW])
    edges = (np.arange(int(t[-1] / TCLK) - 1) + 0.5) * TCLK
    return t, att, edges


def grid(steps):
    return LOW + steps * STEP


def hysteresis(att, up, down):
    """Decisions of a slicer going to one above up and to zero below down."""
    state, decisions = 0, []
    for value in att:
        if value > up:
            state = 1
        elif value < down:
            state = 0
        decisions.append(state)
    return decisions


def bench(decide):
    t, att, edges = ramp()
    values = np.interp(edges, t, att)
    decisions = decide(edges, values)
    return t, att, square(t, edges, VDD), latched(t, edges, decisions)


def points(t, att, clock, output):
    return front.switching_points(t, att, clock, output, VDD, START, MIDDLE, STOP)


def test_switching_points_of_a_slicer_with_hysteresis():
    up, down = points(*bench(lambda edges, att: hysteresis(att, grid(25), grid(15))))
    assert up == pytest.approx(grid(25), abs=1e-9)
    assert down == pytest.approx(grid(15), abs=1e-9)


def test_switching_points_of_an_ideal_slicer():
    up, down = points(*bench(lambda edges, att: list(att > grid(22))))
    assert up == pytest.approx(grid(22), abs=1e-9)
    assert down == pytest.approx(grid(22), abs=1e-9)


def test_switching_points_keep_their_order_when_down_is_higher():
    # a slicer at 12 steps on the way up and 31 on the way down
    def decide(edges, att):
        return list(np.where(edges < MIDDLE, att > grid(12), att > grid(31)))
    up, down = points(*bench(decide))
    assert up == pytest.approx(grid(12), abs=1e-9)
    assert down == pytest.approx(grid(31), abs=1e-9)


def test_switching_points_ignore_edges_outside_the_ramps():
    # ones before the ramp and after it, as an unsettled slicer would give
    def decide(edges, att):
        return list(((edges < START) | (edges > STOP)) | (att > grid(20)))
    up, down = points(*bench(decide))
    assert up == pytest.approx(grid(20), abs=1e-9)
    assert down == pytest.approx(grid(20), abs=1e-9)


@pytest.mark.parametrize("decide, message", [
    (lambda edges, att: [0] * len(att), "never switched to 1"),
    (lambda edges, att: [1] * len(att), "never switched to 1"),
    (lambda edges, att: hysteresis(att, grid(20), grid(-1)), "never switched to 0"),
    (lambda edges, att: hysteresis(att, grid(CYCLES + 1), grid(20)), "never switched to 1"),
    (lambda edges, att: list((att > grid(20)) & ~np.isclose(att, grid(26.5))), "not monotonic"),
    (lambda edges, att: list((att > grid(20)) | np.isclose(att, grid(8.5))), "not monotonic"),
])
def test_switching_points_refuse_a_bad_slicer(decide, message):
    with pytest.raises(ValueError, match=message):
        points(*bench(decide))


def test_switching_points_refuse_a_stopped_clock():
    t, att, clock, output = bench(lambda edges, att: list(att > grid(20)))
    with pytest.raises(ValueError, match="too few clock edges"):
        points(t, att, np.zeros_like(t), output)


def test_switching_points_refuse_a_clock_of_the_wrong_level():
    # a clock that never reaches half of vdd has no edges
    t, att, clock, output = bench(lambda edges, att: list(att > grid(20)))
    with pytest.raises(ValueError, match="too few clock edges"):
        points(t, att, 0.4 * clock, output)


def test_switching_points_refuse_unequal_columns():
    t, att, clock, output = bench(lambda edges, att: list(att > grid(20)))
    with pytest.raises(ValueError):
        points(t, att[:-10], clock, output)
    with pytest.raises(ValueError):
        points(t, att, clock, output[:-10])


def test_switching_points_refuse_nan():
    t, att, clock, output = bench(lambda edges, att: list(att > grid(20)))
    att = att.copy()
    att[np.abs(t - (START + 19.5 * TCLK)) < TCLK / 4] = np.nan
    with pytest.raises(ValueError):
        points(t, att, clock, output)


# ---------------------------------------------------------------- settling index

def test_settled_from_the_last_excursion():
    assert front.settled_from([5.0, 3.0, 1.05, 0.98, 1.0], 1.0, 0.1) == 2
    assert front.settled_from([1.0, 1.0, 0.0, 1.0, 1.0, 1.0], 1.0, 0.1) == 3


def test_settled_from_counts_both_signs():
    assert front.settled_from([-0.5, 0.5, 0.05, -0.05], 0.0, 0.1) == 2
    assert front.settled_from([0.5, -0.5, 0.05, -0.05], 0.0, 0.1) == 2


def test_settled_from_start_and_at_the_tolerance():
    assert front.settled_from([1.0, 1.0, 1.0], 1.0, 0.1) == 0
    assert front.settled_from([1.5, 0.5, 1.0], 1.0, 0.5) == 0
    assert front.settled_from([2.0, 0.5, 1.0], 1.0, 0.5) == 1


def test_settled_from_refuses_an_unsettled_end():
    with pytest.raises(ValueError, match="last value"):
        front.settled_from([1.0, 1.0, 1.2], 1.0, 0.1)
    with pytest.raises(ValueError, match="last value"):
        front.settled_from([1.0, 1.0, np.inf], 1.0, 0.1)


def test_settled_from_refuses_nan():
    with pytest.raises(ValueError):
        front.settled_from([np.nan, np.nan, 1.0], 1.0, 0.1)


def test_settled_from_refuses_no_values():
    with pytest.raises(ValueError):
        front.settled_from([], 1.0, 0.1)


# ---------------------------------------------------------------- idle exit

# DQS pad edges every clock period from well before rx_en to the end of the
# run, and a strobe delay that settles at DELAY.
IDLE_END = front.IDLE_EN_AT + 30.1e-9
PHASE    = 0.25e-9
DELAY    = 300e-12
SWING    = 0.2


def idle_time():
    return np.arange(0.0, IDLE_END, 5e-12)


def pad_edges():
    return PHASE + np.arange(int(IDLE_END / TCLK) + 1) * TCLK


def pads_after_enable():
    return pad_edges()[pad_edges() > front.IDLE_EN_AT]


def settled_clocks(pads):
    return list(pads[pads + DELAY < IDLE_END - TCLK] + DELAY)


def amplifier(t, settled_bit, wrong=3 * SWING / 10, wiggle=3 * SWING / 20):
    """Pattern levels in each bit slot after rx_en.  Bits before settled_bit
    are off by wrong and every third bit from it on by wiggle, against a
    tolerance of a tenth of the settled swing of about 2 * SWING."""
    slot = np.floor((t - front.IDLE_EN_AT) / UI).astype(int)
    bits = np.array(front.PATTERN)[np.maximum(slot, 0) % front.PATTERN_BITS]
    amp = SWING * (2 * bits - 1)
    amp = amp + np.where(slot < settled_bit, wrong, 0.0)
    amp = amp + np.where((slot >= settled_bit) & (slot % 3 == 0), wiggle, 0.0)
    return np.where(slot >= 0, amp, 0.0)


def figures(clocks, settled_bit=3, amp=None):
    t = idle_time()
    strobe = square(t, pad_edges(), 0.4, -0.4)
    sclk = square(t, clocks, VDD)
    if amp is None:
        amp = amplifier(t, settled_bit)
    return front.exit_figures(t, strobe, sclk, amp, VDD)


def test_strobe_settled_from_the_first_edge():
    pads = pads_after_enable()
    result = figures(settled_clocks(pads))
    assert result["strobe_delay"] == pytest.approx(DELAY, abs=1e-15)
    assert result["strobe_settle"] == pytest.approx(pads[0] + DELAY - front.IDLE_EN_AT, abs=1e-15)
    assert result["strobe_edges_lost"] == 0


def test_strobe_settles_at_a_known_edge():
    # five early edges drift in, the last 8 ps out, then six within 3 ps
    pads = pads_after_enable()
    early = [600e-12, 500e-12, 420e-12, 360e-12, 308e-12]
    jitter = [3e-12, -3e-12, 2e-12, -2e-12, 3e-12, -3e-12]
    clocks = [pad + delay for pad, delay in zip(pads, early)]
    clocks += [pad + DELAY + error for pad, error in zip(pads[5:], jitter)]
    clocks += settled_clocks(pads[5 + len(jitter):])
    result = figures(clocks)
    assert result["strobe_delay"] == pytest.approx(DELAY, abs=1e-15)
    assert result["strobe_settle"] == pytest.approx(pads[5] + DELAY + 3e-12 - front.IDLE_EN_AT, abs=1e-15)
    assert result["strobe_edges_lost"] == 0


def test_strobe_edges_lost():
    # no clock for the first two pad edges, two late ones, then settled
    pads = pads_after_enable()
    clocks = [pads[2] + 500e-12, pads[3] + 400e-12] + settled_clocks(pads[4:])
    result = figures(clocks)
    assert result["strobe_settle"] == pytest.approx(pads[4] + DELAY - front.IDLE_EN_AT, abs=1e-15)
    assert result["strobe_edges_lost"] == 2


def test_strobe_edges_added():
    # a glitch edge after the first pad edge, then a late one, then settled
    pads = pads_after_enable()
    clocks = [pads[0] + 200e-12, pads[0] + 700e-12, pads[1] + 450e-12] + settled_clocks(pads[2:])
    result = figures(clocks)
    assert result["strobe_settle"] == pytest.approx(pads[2] + DELAY - front.IDLE_EN_AT, abs=1e-15)
    assert result["strobe_edges_lost"] == -1


def test_strobe_edges_before_enable_are_ignored():
    # a clock running before rx_en, at another delay, does not count
    early = [edge + 800e-12 for edge in pad_edges() if edge + 800e-12 < front.IDLE_EN_AT]
    pads = pads_after_enable()
    result = figures(early + settled_clocks(pads))
    assert result["strobe_settle"] == pytest.approx(pads[0] + DELAY - front.IDLE_EN_AT, abs=1e-15)
    assert result["strobe_edges_lost"] == 0


def test_strobe_of_swapped_polarity_moves_the_delay():
    # dqs_c - dqs_t puts the pad edges half a period later
    t = idle_time()
    strobe = square(t, pad_edges(), 0.4, -0.4)
    clocks = settled_clocks(pads_after_enable())
    result = front.exit_figures(t, -strobe, square(t, clocks, VDD), amplifier(t, 3), VDD)
    assert result["strobe_delay"] == pytest.approx(DELAY + TCLK / 2, abs=1e-15)


def test_amplifier_settle_moves_a_pattern_period_at_a_time():
    clocks = settled_clocks(pads_after_enable())
    period = front.PATTERN_BITS * UI
    settle = {bit: figures(clocks, bit)["amp_settle"] for bit in (1, 8, 9, 16, 17, 24)}
    assert settle[8] == pytest.approx(settle[1], abs=1e-15)
    assert settle[16] == pytest.approx(settle[9], abs=1e-15)
    assert settle[9] - settle[8] == pytest.approx(period, abs=1e-15)
    assert settle[17] - settle[9] == pytest.approx(period, abs=1e-15)
    assert settle[24] == pytest.approx(settle[17], abs=1e-15)


def test_amplifier_settle_tolerance_is_a_tenth_of_the_swing():
    # an error of 0.15 of the swing counts and one of 0.075 does not
    t = idle_time()
    clocks = settled_clocks(pads_after_enable())
    beyond = figures(clocks, amp=amplifier(t, 17, wrong=0.3 * SWING, wiggle=0.0))
    inside = figures(clocks, amp=amplifier(t, 17, wrong=0.15 * SWING, wiggle=0.0))
    assert beyond["amp_settle"] > inside["amp_settle"]
    assert inside["amp_settle"] == figures(clocks, amp=amplifier(t, 0, wiggle=0.0))["amp_settle"]


def test_amplifier_settles_at_a_known_bit():
    # the error ends at bit 19, so the first settled period starts at bit 24
    clocks = settled_clocks(pads_after_enable())
    assert figures(clocks, 19)["amp_settle"] == pytest.approx(24 * UI, abs=1e-15)


@pytest.mark.parametrize("case, message", [
    ("few pads", "15 DQS"),
    ("few clocks", "15 slicer clock"),
    ("flat amplifier", "does not follow"),
    ("unsettled amplifier", "not settled"),
    ("unsettled strobe", "not settled"),
])
def test_idle_exit_refuses_a_bad_run(case, message):
    t = idle_time()
    pads = pads_after_enable()
    strobe = square(t, pad_edges(), 0.4, -0.4)
    clocks = settled_clocks(pads)
    amp = amplifier(t, 3)
    if case == "few pads":
        strobe = np.where(t < pads[14] + TCLK / 2, strobe, -0.4)
    if case == "few clocks":
        clocks = clocks[:15]
    if case == "flat amplifier":
        amp = np.full_like(t, 0.1)
    if case == "unsettled amplifier":
        amp = amp * (1 + 0.5 * (np.floor(t / (8 * UI)) % 2))
    if case == "unsettled strobe":
        clocks = [clock + (40e-12 if index % 2 else 0.0) for index, clock in enumerate(clocks)]
    with pytest.raises(ValueError, match=message):
        front.exit_figures(t, strobe, square(t, clocks, VDD), amp, VDD)


def test_idle_exit_refuses_nan():
    t = idle_time()
    amp = amplifier(t, 3)
    amp[t > 20e-9] = np.nan
    with pytest.raises(ValueError):
        figures(settled_clocks(pads_after_enable()), amp=amp)


def test_switching_points_place_a_chattering_switch_by_its_count():
    # a one at 18.5 steps and a zero at 21.5 steps about a threshold at 20:
    # as many zeros as an ideal slicer at 20 gives, so the same point
    def decide(edges, att):
        ideal = att > grid(20)
        return list((ideal | np.isclose(att, grid(18.5))) & ~np.isclose(att, grid(21.5)))
    up, down = points(*bench(decide))
    assert up == pytest.approx(grid(20), abs=1e-9)


# ---------------------------------------------------------------- threshold deck clocks

def clock_edges(points, vdd, rising):
    t, v = np.array(points).T
    return front.crossings(t, v, vdd / 2, rising)


def test_clock_points_edges_and_held_levels():
    points = front.clock_points(VDD, 2 * TCLK, 5 * TCLK)
    rising = clock_edges(points, VDD, True)
    falling = clock_edges(points, VDD, False)
    expected = np.arange(2, 6) * TCLK + front.EDGE / 2
    assert rising == pytest.approx(expected, abs=1e-15)
    assert falling == pytest.approx(expected + TCLK / 2, abs=1e-15)
    assert points[0] == (0.0, 0.0) and points[-1][1] == 0.0


def test_inverted_clock_points_fall_where_the_clock_rises_and_hold_high():
    points = front.clock_points(VDD, 2 * TCLK, 5 * TCLK, inverted=True)
    falling = clock_edges(points, VDD, False)
    assert falling == pytest.approx(np.arange(2, 6) * TCLK + front.EDGE / 2, abs=1e-15)
    assert points[0] == (0.0, VDD) and points[-1][1] == VDD


def test_ramps_do_not_overlap_and_clocks_change_over_between_them():
    data_start, data_turn, data_end = front.ramp_window(0)
    monitor_start, monitor_turn, monitor_end = front.ramp_window(1)
    assert data_turn - data_start == pytest.approx(front.RAMP_CYCLES * TCLK)
    assert data_end - data_turn == pytest.approx(front.RAMP_CYCLES * TCLK)
    assert monitor_start - data_end == pytest.approx(front.RAMP_GAP)
    assert monitor_end - monitor_start == pytest.approx(data_end - data_start)
    assert monitor_start > data_end


def test_threshold_deck_clocks_one_set_of_slicers_on_each_ramp():
    deck = front.threshold_deck(VDD, "header.spice", NETLIST, 1.2, 1.0, "data.txt")
    sources = {line.split()[0]: line for line in deck if line.startswith("V")}

    def edges(name, rising):
        text = sources[name].split("PWL(")[1].rstrip(")").split()
        pairs = np.array(text, dtype=float).reshape(-1, 2)
        return front.crossings(pairs[:, 0], pairs[:, 1], VDD / 2, rising)
    data_start, _, data_end = front.ramp_window(0)
    monitor_start, _, monitor_end = front.ramp_window(1)
    for name, rising in (("Vclk", True), ("Vclkb", False)):
        found = edges(name, rising)
        assert found.min() < data_start and found.max() > data_end
        assert found.max() < monitor_start
    monitor = edges("Vmclk", True)
    assert monitor.min() > data_end and monitor.min() < monitor_start
    assert monitor.max() > monitor_end


# ---------------------------------------------------------------- amplifier gain

def gain_bench(gain, kick=0.0):
    """An amplifier of known gain on the ramp, with a kick after each falling
    clock edge whose sign follows the decision, as a slicer's reset gives."""
    t, att, edges = ramp()
    vref = LOW + 20 * STEP
    after = (t - (np.floor(t / TCLK) * TCLK + 0.5 * TCLK + front.EDGE / 2))
    amp = gain * (att - vref) + kick * np.sign(att - vref) * ((after > 0) & (after < TCLK / 4))
    return t, att, amp, square(t, edges, VDD)


def test_amplifier_gain_of_a_known_slope():
    t, att, amp, clock = gain_bench(5.3)
    assert front.amplifier_gain(t, att, amp, clock, VDD, START, STOP) == pytest.approx(5.3, rel=1e-6)
    t, att, amp, clock = gain_bench(2.65)
    assert front.amplifier_gain(t, att, amp, clock, VDD, START, STOP) == pytest.approx(2.65, rel=1e-6)


def test_amplifier_gain_ignores_a_kick_after_the_edges():
    t, att, amp, clock = gain_bench(5.3, kick=0.05)
    assert front.amplifier_gain(t, att, amp, clock, VDD, START, STOP) == pytest.approx(5.3, rel=1e-6)


def test_amplifier_gain_refuses_swapped_outputs():
    t, att, amp, clock = gain_bench(5.3)
    with pytest.raises(ValueError, match="not positive"):
        front.amplifier_gain(t, att, -amp, clock, VDD, START, STOP)


def test_amplifier_gain_refuses_a_stopped_clock_or_a_flat_input():
    t, att, amp, clock = gain_bench(5.3)
    with pytest.raises(ValueError, match="too few clock edges"):
        front.amplifier_gain(t, att, amp, np.zeros_like(t), VDD, START, STOP)
    with pytest.raises(ValueError, match="does not move"):
        front.amplifier_gain(t, np.full_like(att, LOW), amp, clock, VDD, START, STOP)


def test_amplifier_gain_refuses_nan():
    t, att, amp, clock = gain_bench(5.3)
    amp[t > MIDDLE] = np.nan
    with pytest.raises(ValueError):
        front.amplifier_gain(t, att, amp, clock, VDD, START, STOP)
