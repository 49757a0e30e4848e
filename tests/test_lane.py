# ---------------------------------------------------------------------------
# test_lane.py: measurement and checks of the lane bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import lane  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# ---------------------------------------------------------------- crossings

def test_crossings_of_a_sine_by_direction():
    t = np.linspace(0.1e-9, 1.9e-9, 18001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = lane.crossings(t, v, 0.0, True)
    falling = lane.crossings(t, v, 0.0, False)
    assert rising == pytest.approx([1e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_crossings_of_a_level_above_zero():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert lane.crossings(t, v, 0.5, True) == pytest.approx([0.25])
    assert lane.crossings(t, v, 0.5, False) == pytest.approx([1.75])


# ---------------------------------------------------------------- slicer decisions

def latch_outputs(bits, vdd=1.8, period=lane.TCLK, start=1e-9):
    """Clock and latch outputs that hold each decision until the next edge."""
    t = np.arange(0, start + (len(bits) // 2 + 2) * period, 1e-12)
    phase = ((t - start) % period) < period / 2
    sclk = np.where((t >= start) & phase, vdd, 0.0)
    even = np.zeros_like(t)
    odd = np.zeros_like(t)
    for index, bit in enumerate(bits):
        edge = start + (index // 2) * period + (index % 2) * period / 2
        target = even if index % 2 == 0 else odd
        target[t >= edge + 50e-12] = bit * vdd
    return {"time": t, "v(xs.sclk)": sclk, "v(rx_even)": even, "v(rx_odd)": odd}


def test_decisions_interleave_even_and_odd_in_time_order():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    times, values = lane.slicer_decisions(latch_outputs(bits), 1.8)
    assert list(values[:len(bits)]) == bits
    assert np.all(np.diff(times) > 0)


def test_decisions_swapped_slicers_are_seen():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    columns = latch_outputs(bits)
    columns["v(rx_even)"], columns["v(rx_odd)"] = columns["v(rx_odd)"], columns["v(rx_even)"]
    _, values = lane.slicer_decisions(columns, 1.8)
    assert list(values[:len(bits)]) != bits


# ---------------------------------------------------------------- strobe code

def test_dqs_code_nearest_modulo_one_ui():
    table = {code: 300e-12 + code * 10e-12 for code in range(60)}
    target = 300e-12 + 47e-12 + 3 * lane.UI
    assert lane.choose_dqs_code(table, target) in (4, 5)
    assert lane.choose_dqs_code(table, 300e-12 + 52e-12) == 5


def test_dqs_code_prefers_the_shorter_delay_on_a_tie():
    table = {0: 100e-12, 1: 100e-12 + lane.UI, 2: 200e-12}
    assert lane.choose_dqs_code(table, 100e-12) == 0
    table = {0: 100e-12 + lane.UI, 1: 100e-12, 2: 200e-12}
    assert lane.choose_dqs_code(table, 100e-12) == 1


def test_dqs_code_stays_within_one_ui_of_the_shortest():
    # code 70 lies 1 ps nearer the target phase, but one UI later
    table = {code: 300e-12 + code * 10e-12 for code in range(63)}
    table[70] = 300e-12 + 40e-12 + lane.UI + 1e-12
    assert lane.choose_dqs_code(table, 300e-12 + 42e-12) == 4


# ---------------------------------------------------------------- DAC margins

def test_dac_margins_of_known_levels():
    vdd = 1.8
    low = lane.histogram.dac_vref(10, vdd)
    high = lane.histogram.dac_vref(117, vdd)
    responses = {"fall": np.array([0.0, -0.1, low - high])}
    below, above = lane.dac_margins(high, responses, vdd)
    assert below == pytest.approx(10.0)
    assert above == pytest.approx(10.0)
    responses = {"fall": np.array([0.0, lane.histogram.dac_vref(3, vdd) - high])}
    assert lane.dac_margins(high, responses, vdd)[0] == pytest.approx(3.0)


# ---------------------------------------------------------------- level sources

def test_level_points_hold_each_value_for_its_period():
    points = lane.level_points([0, 1, 1, 0], 1e-9, 1e-9, 1.8)
    times = [t for t, _ in points]
    assert times == sorted(times)
    t = np.array(times)
    v = np.array([value for _, value in points])
    assert np.interp(0.5e-9, t, v) == 0.0
    assert np.interp(2.5e-9, t, v) == pytest.approx(1.8)
    assert np.interp(3.5e-9, t, v) == pytest.approx(1.8)
    assert np.interp(4.5e-9, t, v) == 0.0


# ---------------------------------------------------------------- netlist checks

NETLIST = """
.subckt {name} a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Cw_a a vss 1f
.ends
"""


DRAWN = ["rx_amp", "strongarm"]


@pytest.fixture(autouse=True)
def drawn_cells(monkeypatch):
    monkeypatch.setattr(lane.wire, "drawn_cells", lambda: list(DRAWN))


def write_netlist(tmp_path, extra="", schematic=()):
    """Every cell, the drawn ones as extractions with a wire capacitor."""
    text = ""
    for name in lane.CELLS:
        cell = NETLIST.format(name=name)
        if name in DRAWN and name not in schematic:
            cell = cell.replace("Cw_a a vss 1f", "C0 a vss 0.7f")
        text += cell
    path = tmp_path / "cells.spice"
    path.write_text(text + extra)
    return str(path)


def test_transistor_check_passes_kit_devices(tmp_path):
    assert lane.check_transistors(write_netlist(tmp_path), []) == len(lane.CELLS)


def test_transistor_check_fails_a_drawn_cell_from_its_schematic(tmp_path):
    with pytest.raises(SystemExit, match="strongarm is drawn"):
        lane.check_transistors(write_netlist(tmp_path, schematic=["strongarm"]), [])


def test_transistor_check_fails_an_ideal_capacitor_in_a_schematic_cell(tmp_path):
    path = write_netlist(tmp_path)
    text = open(path).read().replace(".subckt odt a b vdd vss\n", ".subckt odt a b vdd vss\nC9 a vss 1p\n", 1)
    open(path, "w").write(text)
    with pytest.raises(SystemExit, match="odt"):
        lane.check_transistors(path, [])


def test_transistor_check_fails_a_behavioural_cell(tmp_path):
    path = write_netlist(tmp_path).replace("cells", "cells")
    text = open(path).read().replace("Cw_a a vss 1f\n.ends", "Cw_a a vss 1f\nB1 a vss V=1\n.ends", 1)
    open(path, "w").write(text)
    with pytest.raises(SystemExit):
        lane.check_transistors(path, [])


def test_transistor_check_fails_a_missing_cell(tmp_path):
    path = write_netlist(tmp_path)
    text = open(path).read().replace(".subckt ring_osc", ".subckt ring_other")
    open(path, "w").write(text)
    with pytest.raises(SystemExit):
        lane.check_transistors(path, [])


def test_transistor_check_fails_an_ideal_source_in_a_level_above(tmp_path):
    above = tmp_path / "above.spice"
    above.write_text(".subckt top a\nE1 a 0 b 0 4\n.ends\n")
    with pytest.raises(SystemExit):
        lane.check_transistors(write_netlist(tmp_path), [str(above)])


# ---------------------------------------------------------------- corner header

def corner_env(monkeypatch, tmp_path, header_text, process="tt", vdd="1.8", temp="25"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    for name, value in [("SIGNOFF_CORNER", "typical"), ("SIGNOFF_PROCESS", process),
                        ("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", "x"),
                        ("SIGNOFF_DIR", str(tmp_path))]:
        monkeypatch.setenv(name, value)
    return lane.Corner()


def test_header_of_the_corner_passes(monkeypatch, tmp_path):
    text = open(os.path.join(CASES, "header_typical.spice")).read()
    corner_env(monkeypatch, tmp_path, text).check_header()


@pytest.mark.parametrize("process, vdd, temp", [("ss", "1.8", "25"), ("tt", "1.71", "25"),
                                                ("tt", "1.8", "105")])
def test_header_of_another_corner_fails(monkeypatch, tmp_path, process, vdd, temp):
    text = open(os.path.join(CASES, "header_typical.spice")).read()
    with pytest.raises(SystemExit):
        corner_env(monkeypatch, tmp_path, text, process, vdd, temp).check_header()


def test_missing_signoff_variables_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        lane.Corner()


# ---------------------------------------------------------------- amplifier delay

def pulse_columns(delay, gain=4.0):
    t = np.arange(0, lane.T_FIRST + (lane.PULSE_LEAD + 3 * lane.PULSE_SPACING) * lane.UI, 1e-12)
    launch = lane.T_FIRST + lane.PULSE_LEAD * lane.UI

    def pulse(shift):
        x = (t - launch - shift) / 100e-12
        return -np.clip(x, 0, 1) + np.clip(x - 6, 0, 1)

    return {"time": t, "v(xs.att)": 1.6 + 0.4 * pulse(0.0),
            "v(xs.ampp)": 1.3 + gain * 0.2 * pulse(delay), "v(xs.ampn)": 1.3 - gain * 0.2 * pulse(delay)}


@pytest.mark.parametrize("delay", [40e-12, 150e-12])
def test_amplifier_delay_known_shift(delay):
    assert lane.amplifier_delay(pulse_columns(delay)) == pytest.approx(delay, abs=1e-12)


def test_amplifier_delay_fails_without_a_pulse():
    columns = pulse_columns(50e-12)
    columns["v(xs.att)"] = np.full_like(columns["time"], 1.6)
    with pytest.raises(SystemExit):
        lane.amplifier_delay(columns)


# ---------------------------------------------------------------- edge-response model

def test_superpose_ideal_edges_give_the_bit_levels():
    step = 5e-12
    per_ui = int(round(lane.UI / step))
    responses = {"fall": np.full(3 * per_ui, -0.5), "rise": np.full(3 * per_ui, 0.5),
                 "aggressor1": np.zeros(per_ui), "aggressor2": np.zeros(per_ui)}
    victim = [1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1]
    ones = [1] * len(victim)
    wave = lane.superpose(1.6, responses, victim, ones, ones, step)
    levels = wave[np.arange(len(victim)) * per_ui + per_ui // 2]
    assert levels == pytest.approx([1.6 if bit else 1.1 for bit in victim])


def test_superpose_keeps_rise_and_fall_apart():
    step = 5e-12
    per_ui = int(round(lane.UI / step))
    ramp = np.minimum(np.arange(2 * per_ui) / per_ui, 1.0)
    responses = {"fall": -0.5 * np.minimum(2 * ramp, 1.0), "rise": 0.5 * ramp,
                 "aggressor1": np.zeros(per_ui), "aggressor2": np.zeros(per_ui)}
    victim = [1, 1, 0, 0, 0, 1, 1, 1]
    ones = [1] * len(victim)
    wave = lane.superpose(1.6, responses, victim, ones, ones, step)
    quarter = per_ui // 4
    assert wave[2 * per_ui + quarter] == pytest.approx(1.6 - 0.25, abs=0.01)
    assert wave[5 * per_ui + quarter] == pytest.approx(1.1 + 0.125, abs=0.01)


def test_superpose_adds_aggressor_pulses_where_they_are_low():
    step = 5e-12
    per_ui = int(round(lane.UI / step))
    responses = {"fall": np.full(per_ui, -0.5), "rise": np.full(per_ui, 0.5),
                 "aggressor1": np.full(per_ui, 0.02), "aggressor2": np.full(per_ui, -0.03)}
    victim = [1] * 6
    wave = lane.superpose(1.6, responses, victim, [1, 0, 1, 1, 1, 1], [1, 1, 1, 0, 1, 1], step)
    assert wave[per_ui + 5] == pytest.approx(1.62)
    assert wave[3 * per_ui + 5] == pytest.approx(1.57)
    assert wave[5 * per_ui + 5] == pytest.approx(1.6)


# ---------------------------------------------------------------- pulse responses

def test_pulse_responses_known_levels_and_aggressor_copy():
    step = 5e-12
    t = np.arange(0, lane.T_FIRST + 40 * lane.UI, 1e-12)
    fall_at = lane.T_FIRST + lane.PULSE_LEAD * lane.UI
    rise_at = fall_at + lane.LOW_RUN * lane.UI
    aggressor_at = rise_at + lane.PULSE_SPACING * lane.UI
    att = np.full_like(t, 1.5)
    att[(t >= fall_at) & (t < rise_at)] = 1.1
    att[(t >= aggressor_at) & (t < aggressor_at + lane.UI)] -= 0.02
    high, responses = lane.pulse_responses({"time": t, "v(xs.att)": att}, step)
    assert high == pytest.approx(1.5)
    assert responses["fall"][-1] == pytest.approx(-0.4)
    assert responses["rise"][-1] == pytest.approx(0.4)
    assert responses["aggressor1"].min() == pytest.approx(-0.02)
    assert np.array_equal(responses["aggressor1"], responses["aggressor2"])
