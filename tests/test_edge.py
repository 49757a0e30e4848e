# ---------------------------------------------------------------------------
# test_edge.py: far-end edge timing of the edge bench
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
