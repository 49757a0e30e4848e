# ---------------------------------------------------------------------------
# test_edge.py: edges, isolated bits and overlap of the edge bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import edge  # noqa: E402

UI = 625e-12
FALL_LAUNCH = 6.5e-9
RISE_LAUNCH = 11.5e-9
HIGH = 1.8
LOW = 0.45


def far_end(rise_delay, fall_delay, ramp=200e-12, step=5e-12, ring=0.0, low=LOW):
    """Settled levels joined by linear edges centred on launch plus delay.

    A decaying ring after each edge is gone long before the next level window.
    """
    t = np.arange(0.0, 16e-9, step)
    v = np.full_like(t, HIGH)
    for launch, delay, start, end in ((FALL_LAUNCH, fall_delay, HIGH, low),
                                      (RISE_LAUNCH, rise_delay, low, HIGH)):
        centre = launch + delay
        after = t >= centre - ramp / 2
        fraction = np.clip((t[after] - (centre - ramp / 2)) / ramp, 0.0, 1.0)
        v[after] = start + (end - start) * fraction
        settled = t > centre + ramp / 2
        v[settled] += ring * (end - start) * np.exp(-(t[settled] - centre) / 150e-12) \
            * np.sin(2 * np.pi * (t[settled] - centre) / 300e-12)
    return t, v


# ---------------------------------------------------------------- known answers

def test_known_delays_and_levels():
    t, v = far_end(rise_delay=1250e-12, fall_delay=1180e-12)
    rise, fall, high, low = edge.edge_times(t, v, FALL_LAUNCH, RISE_LAUNCH)
    assert rise == pytest.approx(1250e-12, abs=0.1e-12)
    assert fall == pytest.approx(1180e-12, abs=0.1e-12)
    assert high == pytest.approx(HIGH, abs=1e-6)
    assert low == pytest.approx(LOW, abs=1e-6)


def test_ringing_after_an_edge_is_not_a_second_crossing():
    t, v = far_end(rise_delay=1300e-12, fall_delay=1300e-12, ring=0.1)
    rise, fall, _, _ = edge.edge_times(t, v, FALL_LAUNCH, RISE_LAUNCH)
    assert rise == pytest.approx(1300e-12, abs=0.1e-12)
    assert fall == pytest.approx(1300e-12, abs=0.1e-12)


def test_midpoint_follows_the_settled_levels():
    # a fixed threshold at 0.625 of the high level would move both edges by 100 ps
    t, v = far_end(rise_delay=1200e-12, fall_delay=1200e-12, ramp=400e-12, low=0.9)
    rise, fall, _, low = edge.edge_times(t, v, FALL_LAUNCH, RISE_LAUNCH)
    assert low == pytest.approx(0.9, abs=1e-6)
    assert rise == pytest.approx(1200e-12, abs=0.1e-12)
    assert fall == pytest.approx(1200e-12, abs=0.1e-12)


# ---------------------------------------------------------------- order of edges

@pytest.mark.parametrize("rise_delay, fall_delay", [(1200e-12, 1260e-12), (1260e-12, 1200e-12)])
def test_rise_and_fall_are_not_swapped(rise_delay, fall_delay):
    t, v = far_end(rise_delay, fall_delay)
    rise, fall, _, _ = edge.edge_times(t, v, FALL_LAUNCH, RISE_LAUNCH)
    assert rise == pytest.approx(rise_delay, abs=0.1e-12)
    assert fall == pytest.approx(fall_delay, abs=0.1e-12)


def test_launches_in_the_wrong_order_fail():
    t, v = far_end(1200e-12, 1200e-12)
    with pytest.raises(ValueError):
        edge.edge_times(t, v, RISE_LAUNCH, FALL_LAUNCH)


# ---------------------------------------------------------------- garbled input

def test_flat_line_fails():
    t, v = far_end(1200e-12, 1200e-12)
    with pytest.raises(ValueError, match="no swing"):
        edge.edge_times(t, np.full_like(v, HIGH), FALL_LAUNCH, RISE_LAUNCH)


def test_missing_rise_fails():
    t, v = far_end(1200e-12, 1200e-12)
    stuck = np.where(t > RISE_LAUNCH, LOW, v)
    with pytest.raises(ValueError, match="no rise"):
        edge.edge_times(t, stuck, FALL_LAUNCH, RISE_LAUNCH)


def test_late_fall_outside_the_window_fails():
    t, v = far_end(1200e-12, edge.SEARCH_UI * UI + 300e-12)
    with pytest.raises(ValueError):
        edge.edge_times(t, v, FALL_LAUNCH, RISE_LAUNCH)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "truncated"])
def test_garbled_waveforms_fail(garble):
    t, v = far_end(1200e-12, 1200e-12)
    if garble == "nan":
        v[len(v) // 2] = np.nan
    elif garble == "short":
        v = v[:-1]
    elif garble == "backwards":
        t = t[::-1].copy()
    else:
        keep = t < RISE_LAUNCH + 1e-9
        t, v = t[keep], v[keep]
    with pytest.raises(ValueError):
        edge.edge_times(t, v, FALL_LAUNCH, RISE_LAUNCH)


# ---------------------------------------------------------------- termination

def netlist_with_odt(tmp_path, monkeypatch, ports):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt odt {ports}\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_odt_at_a_trim_code_and_ground(tmp_path, monkeypatch):
    netlist_with_odt(tmp_path, monkeypatch,
                     "pad en_b[2] en_b[1] en_b[0] trim[3] trim[2] trim[1] trim[0] vdd vss")
    assert edge.odt_line("xodt", "dq", "vdd_c", 8) == \
        "xodt dq vdd_c vdd_c 0 vdd_c 0 0 0 vdd_c 0 odt"
    assert edge.odt_line("xodt", "dq", "vdd_c", 3) == \
        "xodt dq vdd_c vdd_c 0 0 0 vdd_c vdd_c vdd_c 0 odt"


@pytest.mark.parametrize("ports", ["pad en_b[1] en_b[0] vdd",
                                   "pad en_b[2] en_b[1] en_b[0] vdd",
                                   "pad en_b[2] en_b[1] en_b[0] trim[1] trim[0] vdd",
                                   "pad en_b[2] en_b[1] en_b[0] bias vdd"])
def test_odt_with_unknown_ports_fails(tmp_path, monkeypatch, ports):
    netlist_with_odt(tmp_path, monkeypatch, ports)
    with pytest.raises(SystemExit):
        edge.odt_line("xodt", "dq", "vdd_c", 8)


# ---------------------------------------------------------------- isolated bits

ZERO_LAUNCH = 6.5e-9
ONE_LAUNCH = 12.75e-9


def isolated(one_pct, zero_pct, one_width, zero_width, delay=1150e-12, ramp=150e-12,
             high=HIGH, low=LOW, step=5e-12):
    """A long high, an isolated zero, ones, a long low, an isolated one, zeros.

    Each isolated bit is a trapezoid that reaches its excursion in % of the
    swing and is width wide at the midpoint of high and low.
    """
    swing = high - low
    t = np.arange(0.0, 17e-9, step)
    points = [(0.0, high)]
    for launch, pct, width, base, sign in ((ZERO_LAUNCH, zero_pct, zero_width, high, -1),
                                           (ONE_LAUNCH, one_pct, one_width, low, 1)):
        if launch == ONE_LAUNCH:
            # the long low run, settled well before the isolated one
            points += [(ONE_LAUNCH - 4e-9, high), (ONE_LAUNCH - 4e-9 + ramp, low)]
        extreme = base + sign * swing * pct / 100
        middle = 0.5 * (high + low)
        # a straight ramp from base to extreme crosses the midpoint part-way along it
        to_middle = ramp * (middle - base) / (extreme - base)
        start = launch + delay - to_middle
        end = start + to_middle + width
        points += [(start, base), (start + ramp, extreme),
                   (end + to_middle - ramp, extreme), (end + to_middle, base)]
    times, values = zip(*points)
    return t, np.interp(t, times, values)


def test_isolated_known_excursions_and_widths():
    t, v = isolated(one_pct=85.0, zero_pct=90.0, one_width=560e-12, zero_width=600e-12)
    found = edge.isolated_bits(t, v, ZERO_LAUNCH, ONE_LAUNCH)
    assert found["one_pct"] == pytest.approx(85.0, abs=0.05)
    assert found["zero_pct"] == pytest.approx(90.0, abs=0.05)
    assert found["amplitude_pct"] == pytest.approx(-5.0, abs=0.1)
    assert found["one_width_ps"] == pytest.approx(560.0, abs=0.5)
    assert found["zero_width_ps"] == pytest.approx(600.0, abs=0.5)
    assert found["width_ps"] == pytest.approx(-40.0, abs=1.0)
    assert found["rise_ps"] == pytest.approx(1150.0, abs=0.5)
    assert found["fall_ps"] == pytest.approx(1150.0, abs=0.5)


def test_isolated_one_and_zero_are_not_swapped():
    t, v = isolated(one_pct=90.0, zero_pct=85.0, one_width=600e-12, zero_width=560e-12)
    found = edge.isolated_bits(t, v, ZERO_LAUNCH, ONE_LAUNCH)
    assert found["amplitude_pct"] == pytest.approx(5.0, abs=0.1)
    assert found["width_ps"] == pytest.approx(40.0, abs=1.0)


def test_excursion_is_a_share_of_the_long_run_swing():
    # with the 40 ohm low level, a share of VDD would read 0.9 / 1.8 of the truth
    t, v = isolated(one_pct=80.0, zero_pct=80.0, one_width=600e-12, zero_width=600e-12, low=0.9)
    found = edge.isolated_bits(t, v, ZERO_LAUNCH, ONE_LAUNCH)
    assert found["one_pct"] == pytest.approx(80.0, abs=0.05)
    assert found["low_v"] == pytest.approx(0.9, abs=1e-6)


def test_isolated_one_that_never_comes_back_fails():
    t, v = isolated(one_pct=85.0, zero_pct=85.0, one_width=600e-12, zero_width=600e-12)
    stuck = np.where(t > ONE_LAUNCH + 1.3e-9, HIGH, v)
    with pytest.raises(ValueError, match="does not come back"):
        edge.isolated_bits(t, stuck, ZERO_LAUNCH, ONE_LAUNCH)


def test_isolated_one_below_the_midpoint_fails():
    t, v = isolated(one_pct=40.0, zero_pct=85.0, one_width=600e-12, zero_width=600e-12)
    with pytest.raises(ValueError, match="no rise"):
        edge.isolated_bits(t, v, ZERO_LAUNCH, ONE_LAUNCH)


def test_isolated_bits_need_the_tail():
    t, v = isolated(one_pct=85.0, zero_pct=85.0, one_width=600e-12, zero_width=600e-12)
    keep = t < ONE_LAUNCH + 2e-9
    with pytest.raises(ValueError):
        edge.isolated_bits(t[keep], v[keep], ZERO_LAUNCH, ONE_LAUNCH)


# ---------------------------------------------------------------- overlap

VDD = 1.8
PAD_RISE = 2e-9
PAD_FALL = 4e-9


def gate(fall_at, rise_at, edge_time=90e-12, step=1e-12):
    """A gate line that falls through mid-supply at fall_at and rises at rise_at."""
    t = np.arange(0.0, 6e-9, step)
    times = [0.0, fall_at - edge_time / 2, fall_at + edge_time / 2,
             rise_at - edge_time / 2, rise_at + edge_time / 2, 6e-9]
    return t, np.interp(t, times, [VDD, VDD, 0.0, 0.0, VDD, VDD])


def test_known_overlaps_and_dead_time():
    # rising pad edge: pull-up on at +230 ps, pull-down off at +242 ps (12 ps of overlap);
    # falling pad edge: pull-down on at +260 ps, pull-up off at +230 ps (30 ps dead)
    t, pu = gate(PAD_RISE + 230e-12, PAD_FALL + 230e-12)
    _, pd_inverse = gate(PAD_RISE + 242e-12, PAD_FALL + 260e-12)
    rise, fall = edge.overlaps(t, [pd_inverse], [pu], VDD, [PAD_RISE], [PAD_FALL])
    assert rise == pytest.approx(12.0, abs=0.05)
    assert fall == pytest.approx(-30.0, abs=0.05)


@pytest.mark.parametrize("late_first", [False, True])
def test_trim_gates_that_cross_later_set_the_overlap(late_first):
    t, pu = gate(PAD_RISE + 230e-12, PAD_FALL + 240e-12)
    _, base = gate(PAD_RISE + 240e-12, PAD_FALL + 230e-12)
    _, trim = gate(PAD_RISE + 255e-12, PAD_FALL + 230e-12)
    pull_down = [trim, base] if late_first else [base, trim]
    rise, fall = edge.overlaps(t, pull_down, [pu], VDD, [PAD_RISE], [PAD_FALL])
    assert rise == pytest.approx(25.0, abs=0.05)
    assert fall == pytest.approx(10.0, abs=0.05)


def line(crossings, edge_time=90e-12, step=1e-12):
    """A gate line from VDD that toggles through mid-supply at each crossing."""
    t = np.arange(0.0, 6e-9, step)
    times, values, level = [0.0], [VDD], VDD
    for at in crossings:
        times += [at - edge_time / 2, at + edge_time / 2]
        values += [level, VDD - level]
        level = VDD - level
    times.append(6e-9)
    values.append(level)
    return t, np.interp(t, times, values)


def test_every_launch_is_judged():
    # the second rising pad edge lets the pull-down go 50 ps after the pull-up is on
    t, pu = line([1.23e-9, 2.24e-9, 3.23e-9, 4.24e-9])
    _, pd_inverse = line([1.24e-9, 2.23e-9, 3.28e-9, 4.23e-9])
    rise, fall = edge.overlaps(t, [pd_inverse], [pu], VDD, [1e-9, 3e-9], [2e-9, 4e-9])
    assert rise == pytest.approx(50.0, abs=0.05)
    assert fall == pytest.approx(10.0, abs=0.05)


def test_a_gate_that_never_switches_fails():
    t, pu = gate(PAD_RISE + 230e-12, PAD_FALL + 240e-12)
    with pytest.raises(ValueError, match="does not fall"):
        edge.overlaps(t, [np.full_like(t, VDD)], [pu], VDD, [PAD_RISE], [PAD_FALL])
    with pytest.raises(ValueError, match="no gate lines"):
        edge.overlaps(t, [], [pu], VDD, [PAD_RISE], [PAD_FALL])


@pytest.mark.parametrize("values, expected", [([5.0, 25.0], 25.0), ([25.0, 5.0], 25.0),
                                              ([-8.0, 25.0], -8.0), ([25.0, -8.0], -8.0),
                                              ([3.0, 12.0], 3.0), ([12.0, 3.0], 3.0)])
def test_worst_is_farthest_outside_the_window(values, expected):
    assert edge.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        edge.worst([])


def test_gate_probes_follow_the_codes():
    down, up = edge.gate_probes(0b01011, 0b10000)
    assert down == ['"xwrite.pd_g[0]"', '"xwrite.pd_g[1]"', '"xwrite.pd_g[2]"', '"xwrite.pd_g[4]"']
    assert up == ['"xwrite.pu_g[0]"', '"xwrite.pu_g[5]"']
