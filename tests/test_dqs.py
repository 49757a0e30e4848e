# ---------------------------------------------------------------------------
# test_dqs.py: strobe delay table and its figures
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import dqs  # noqa: E402

T = dqs.TCLK


# ---------------------------------------------------------------- synthetic edges

def edges(slots, delay, spacing_error=0.0, start=2e-9):
    """Pad crossings and clock edges of a line with the given delay per code."""
    count = len(slots)
    pad_rise = start + T * np.arange(count)
    pad_fall = pad_rise + T / 2
    clk = np.array([pad_rise[n] + delay(code) for n, (code, _) in enumerate(slots)])
    clk_b = np.array([pad_fall[n] + delay(code) + spacing_error for n, (code, _) in enumerate(slots)])
    return pad_rise, pad_fall, clk, clk_b


def linear(code):
    return 700e-12 + 15e-12 * code


# ---------------------------------------------------------------- schedule

def test_schedule_measures_every_code_once():
    slots = dqs.schedule()
    measured = [code for code, kept in slots if kept]
    assert measured == list(range(256))
    holds = sum(dqs.hold_periods(tap) for tap in range(31))
    assert len(slots) == dqs.WARMUP + 256 + 31 * dqs.SETTLE + holds


def test_hold_covers_the_forward_line_of_the_last_tap():
    assert dqs.hold_periods(0) == 1
    assert dqs.hold_periods(1) == 1
    assert dqs.hold_periods(31) == 3
    for tap in range(32):
        turn = T / 2 + dqs.TURN_BASE + dqs.TURN_PER_TAP * tap
        assert (dqs.hold_periods(tap) + 1) * T >= turn > dqs.hold_periods(tap) * T


def test_schedule_settles_only_after_tap_changes():
    slots = dqs.schedule(2, 3, settle=2)
    hold = dqs.hold_periods(2)
    assert hold == 1
    assert slots[dqs.WARMUP:] == [(16 + k, True) for k in range(8)] + [(23, False)] * hold + \
        [(24, False)] * 2 + [(24 + k, True) for k in range(8)]


# ---------------------------------------------------------------- crossings

def test_crossings_by_direction():
    t = np.linspace(0.1e-9, 1.9e-9, 18001)
    v = np.sin(2 * np.pi * 1e9 * t)
    assert dqs.crossings(t, v, 0.0, True) == pytest.approx([1e-9], abs=1e-13)
    assert dqs.crossings(t, v, 0.0, False) == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


# ---------------------------------------------------------------- delays

def test_delays_unwrap_past_several_periods():
    slots = dqs.schedule()
    table = dqs.delays(*edges(slots, linear), slots)
    assert sorted(table) == list(range(256))
    for code in (0, 7, 8, 100, 255):
        rise, fall, spacing = table[code]
        assert rise == pytest.approx(linear(code), abs=1e-15)
        assert fall == pytest.approx(linear(code), abs=1e-15)
        assert spacing == pytest.approx(T / 2, abs=1e-15)
    assert table[255][0] > 3 * T


def test_delays_keep_the_spacing_sign():
    slots = dqs.schedule(0, 1)
    table = dqs.delays(*edges(slots, linear, spacing_error=-12e-12), slots)
    assert table[5][2] - T / 2 == pytest.approx(-12e-12, abs=1e-15)
    assert table[5][1] - table[5][0] == pytest.approx(-12e-12, abs=1e-15)


def test_delays_with_swapped_clocks_read_half_a_period_off():
    slots = dqs.schedule(0, 1)
    pad_rise, pad_fall, clk, clk_b = edges(slots, linear)
    table = dqs.delays(pad_rise, pad_fall, clk_b, clk + T, slots)
    assert table[3][0] == pytest.approx(linear(3) + T / 2, abs=1e-15)


def test_delays_fail_on_a_runt():
    slots = dqs.schedule(0, 1)
    pad_rise, pad_fall, clk, clk_b = edges(slots, linear)
    runt = clk[6] + 300e-12
    with pytest.raises(ValueError, match="2 edges of sclk"):
        dqs.delays(pad_rise, pad_fall, np.append(clk, runt), clk_b, slots)


def test_delays_fail_on_a_missing_edge():
    slots = dqs.schedule(0, 1)
    pad_rise, pad_fall, clk, clk_b = edges(slots, linear)
    with pytest.raises(ValueError, match="0 edges of sclk_b"):
        dqs.delays(pad_rise, pad_fall, clk, np.delete(clk_b, 8), slots)


def test_delays_fail_on_a_clock_just_before_the_strobe():
    slots = dqs.schedule(0, 1)
    pad_rise, pad_fall, clk, clk_b = edges(slots, linear)
    with pytest.raises(ValueError, match="before the strobe"):
        dqs.delays(pad_rise, pad_fall, np.append(clk, pad_rise[0] - 0.2e-9), clk_b, slots)


def test_delays_ignore_a_clock_edge_while_the_operating_point_settles():
    slots = dqs.schedule(0, 1)
    pad_rise, pad_fall, clk, clk_b = edges(slots, linear)
    table = dqs.delays(pad_rise, pad_fall, np.append(clk, 0.07e-9), clk_b, slots)
    assert table[0][0] == pytest.approx(linear(0), abs=1e-15)


def test_delays_fail_on_too_few_periods():
    slots = dqs.schedule(0, 1)
    pad_rise, pad_fall, clk, clk_b = edges(slots, linear)
    with pytest.raises(ValueError, match="strobe periods"):
        dqs.delays(pad_rise[:5], pad_fall, clk, clk_b, slots)


# ---------------------------------------------------------------- figures

def table_of(rise, spacing=None):
    spacing = spacing if spacing is not None else [T / 2] * len(rise)
    return {code: (rise[code], rise[code], spacing[code]) for code in range(len(rise))}


def test_figures_of_a_linear_line():
    result = dqs.figures(table_of([linear(code) for code in range(256)]))
    assert result["monotonic"] == 1
    assert result["max_step_ps"] == pytest.approx(15.0)
    assert result["range_ps"] == pytest.approx(255 * 15.0)
    assert result["duty_error_ps"] == pytest.approx(0.0, abs=1e-9)


def test_figures_catch_a_step_back_and_the_largest_step_in_either_order():
    rise = [100e-12, 110e-12, 105e-12, 140e-12]
    result = dqs.figures(table_of(rise))
    assert result["monotonic"] == 0
    assert result["max_step_ps"] == pytest.approx(35.0)
    assert result["min_step_ps"] == pytest.approx(-5.0)
    result = dqs.figures(table_of([100e-12, 135e-12, 145e-12, 150e-12]))
    assert result["monotonic"] == 1
    assert result["max_step_ps"] == pytest.approx(35.0)


def test_figures_take_a_flat_step_as_not_monotonic():
    assert dqs.figures(table_of([100e-12, 110e-12, 110e-12]))["monotonic"] == 0


def test_figures_take_the_worst_duty_of_either_sign():
    rise = [100e-12, 110e-12, 120e-12]
    early = dqs.figures(table_of(rise, [T / 2 - 9e-12, T / 2 + 4e-12, T / 2]))
    late = dqs.figures(table_of(rise, [T / 2 + 4e-12, T / 2 - 9e-12, T / 2]))
    assert early["duty_error_ps"] == pytest.approx(9.0)
    assert late["duty_error_ps"] == pytest.approx(9.0)


def test_figures_reject_garbled_tables():
    with pytest.raises(ValueError):
        dqs.figures({0: (1e-10, 1e-10, T / 2), 2: (2e-10, 2e-10, T / 2)})
    with pytest.raises(ValueError):
        dqs.figures({0: (1e-10, 1e-10, T / 2)})
    with pytest.raises(ValueError):
        dqs.figures(table_of([1e-10, float("nan"), 3e-10]))


# ---------------------------------------------------------------- deck

def test_strobe_instance_ties_ports_by_name():
    ports = ["dqs_t", "dqs_c", "en"] + [f"code[{bit}]" for bit in range(7, -1, -1)] + \
        [f"odt_trim[{bit}]" for bit in range(3, -1, -1)] + ["sclk", "sclk_b", "vdd", "vss"]
    line = dqs.strobe_instance(ports).split()
    assert line[1:4] == ["dqs_t", "dqs_c", "vdd"]
    assert line[4:12] == ["c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"]
    assert line[12:16] == [("vdd" if (dqs.ODT_TRIM >> bit) & 1 else "0") for bit in range(3, -1, -1)]
    assert line[-5:] == ["sclk", "sclk_b", "vdd", "0", "strobe_path"]


def test_strobe_instance_refuses_an_unknown_port():
    with pytest.raises(SystemExit):
        dqs.strobe_instance(["dqs_t", "dqs_c", "bias"])


def test_code_sources_step_once_a_period():
    slots = [(0, True), (1, True), (2, True)]
    lines = dqs.code_sources(slots, 1.8)
    bit0 = lines[0]
    change = dqs.T_FIRST + dqs.TCLK + dqs.CODE_AFTER
    assert f"{change - dqs.EDGE / 2:.5e} 0" in bit0
    assert f"{change + dqs.EDGE / 2:.5e} 1.8" in bit0


def test_read_columns_refuses_a_short_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n1e-9 0.5\n")
    with pytest.raises(SystemExit):
        dqs.read_columns(str(path), ["v(a)", "v(b)"])
    path.write_text("time v(a)\n")
    with pytest.raises(SystemExit):
        dqs.read_columns(str(path), ["v(a)"])
