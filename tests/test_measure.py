# ---------------------------------------------------------------------------
# test_measure.py: known answers of the lane measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model import measure
from model.measure import compare_bits, energy_pj_per_bit, eye, eye_window, sample_decisions
from model.prbs import prbs

UI = 625e-12


def nrz(bits, levels=None, delay=0.0, points_per_ui=100):
    """Waveform whose value is reached exactly at each bit centre.

    Straight lines join the centres, so every edge takes one UI from level
    to level and the eye is open only at the centre, at delay + (k + 0.5) UI.
    """
    levels = np.asarray(bits, dtype=float) if levels is None else np.asarray(levels)
    centres = delay + (np.arange(len(bits)) + 0.5) * UI
    t = np.arange(0, (len(bits) + 4) * UI, UI / points_per_ui)
    return t, np.interp(t, centres, levels)


# ---------------------------------------------------------------- compare_bits

@pytest.mark.parametrize("lag", [0, 5, 16])
def test_clean_stream_at_its_lag(lag):
    sent = prbs(7, 127)
    received = np.concatenate((np.zeros(lag, dtype=int), sent, np.zeros(16 - lag, dtype=int)))
    assert compare_bits(sent, received) == (0, 127, lag)


def test_errors_are_counted():
    sent = prbs(7, 127)
    received = np.concatenate(([1, 1, 1], sent, np.zeros(13, dtype=int)))
    received[[10, 50, 99]] ^= 1
    assert compare_bits(sent, received) == (3, 127, 3)


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_input_shows_half_in_error(stuck):
    sent = prbs(7, 127)
    errors, bits, _ = compare_bits(sent, np.full(143, stuck))
    assert bits == 127
    assert errors == (64 if stuck == 0 else 63)


def test_inverted_stream_is_all_errors_at_its_lag():
    sent = prbs(9, 200)
    received = np.concatenate((1 - sent, np.zeros(16, dtype=int)))
    errors, _, _ = compare_bits(sent, received)
    assert errors > 60


@pytest.mark.parametrize("sent, received", [
    ([], []),
    (prbs(7, 127), prbs(7, 130)),
    (prbs(7, 127) * 2, prbs(7, 143)),
    (prbs(7, 127), np.where(prbs(7, 143) == 1, 0.5, 0.0)),
    (prbs(7, 8), prbs(7, 24)),
])
def test_bad_bits_fail(sent, received):
    with pytest.raises(ValueError):
        compare_bits(sent, received)


# ---------------------------------------------------------------- sample_decisions

def test_decisions_read_between_points():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    decisions = sample_decisions(t, v, [0.2e-9, 0.6e-9, 1.5e-9, 1.8e-9], 0.5)
    assert decisions.tolist() == [0, 1, 1, 0]


def test_decisions_of_a_stream():
    bits = prbs(7, 60)
    t, v = nrz(bits, delay=100e-12)
    edges = 100e-12 + (np.arange(60) + 0.5) * UI
    assert np.array_equal(sample_decisions(t, v, edges, 0.5), bits)


@pytest.mark.parametrize("edges, v_bad", [([3e-9], False), ([0.5e-9], True), ([np.nan], False)])
def test_bad_decisions_fail(edges, v_bad):
    t = np.linspace(0, 2e-9, 21)
    v = np.where(t > 1e-9, 1.0, 0.0)
    if v_bad:
        v[4] = np.nan
    with pytest.raises(ValueError):
        sample_decisions(t, v, edges, 0.5)


# ---------------------------------------------------------------- eye

DELAY = 0.3 * UI
STEP = UI / 50


def test_clean_eye_height_width_and_delay():
    bits = prbs(7, 127)
    t, v = nrz(bits, delay=DELAY)
    height, width, best = eye(t, v, bits, UI, 0.0, 0.5, STEP)
    assert height == pytest.approx(1.0, abs=1e-9)
    assert best == pytest.approx(DELAY + UI / 2, abs=STEP / 2)
    assert width == pytest.approx(1.0, abs=0.01)


def test_threshold_off_centre_halves_width():
    # one-UI edges cross 0.75 a quarter UI after a rising boundary
    bits = prbs(7, 127)
    t, v = nrz(bits, delay=DELAY)
    _, width, _ = eye(t, v, bits, UI, 0.0, 0.75, STEP)
    assert width == pytest.approx(0.5, abs=0.01)


def test_post_cursor_closes_height():
    bits = prbs(7, 127)
    previous = np.concatenate(([0], bits[:-1]))
    t, v = nrz(bits, levels=0.8 * bits + 0.2 * previous, delay=DELAY)
    height, width, best = eye(t, v, bits, UI, 0.0, 0.5, STEP)
    assert height == pytest.approx(0.6, abs=1e-9)
    assert best == pytest.approx(DELAY + UI / 2, abs=STEP / 2)
    assert 0.5 < width < 1.0


def test_swapped_bits_close_the_eye():
    bits = prbs(7, 127)
    t, v = nrz(bits, delay=DELAY)
    height, width, _ = eye(t, v, 1 - bits, UI, 0.0, 0.5, STEP)
    assert height < 0
    assert width == 0.0


@pytest.mark.parametrize("bad", ["short", "nan", "one_level"])
def test_bad_eye_input_fails(bad):
    bits = prbs(7, 127)
    t, v = nrz(bits, delay=DELAY)
    if bad == "short":
        t, v = t[:len(t) // 2], v[:len(v) // 2]
    elif bad == "nan":
        v[300] = np.nan
    else:
        bits = np.ones(127, dtype=int)
    with pytest.raises(ValueError):
        eye(t, v, bits, UI, 0.0, 0.5, STEP)


# ---------------------------------------------------------------- energy

T = np.linspace(0, 10e-9, 1001)


def test_constant_current_energy():
    # 10 mA from 1.8 V for 8 ns is 144 pJ, 18 pJ for each of 8 bits
    supply = (np.full_like(T, 1.8), np.full_like(T, -10e-3))
    assert energy_pj_per_bit(T, [supply], 1e-9, 9e-9, 8) == pytest.approx(18.0, rel=1e-9)


def test_sign_flip_changes_energy():
    supply = (np.full_like(T, 1.8), np.full_like(T, 10e-3))
    assert energy_pj_per_bit(T, [supply], 1e-9, 9e-9, 8) == pytest.approx(-18.0, rel=1e-9)


def test_supplies_add_and_window_ends_interpolate():
    ramp = (np.full_like(T, 1.0), -1e-3 * T / 10e-9)
    constant = (np.full_like(T, 1.8), np.full_like(T, -10e-3))
    # ramp integral over 2.05..7.05 ns is 1 V * 0.1 A/ns * (7.05^2 - 2.05^2)/2 ns^2
    ramp_pj = 1e-3 / 10e-9 * (7.05e-9**2 - 2.05e-9**2) / 2 * 1e12
    expected = (ramp_pj + 1.8 * 10e-3 * 5e-9 * 1e12) / 4
    energy = energy_pj_per_bit(T, [ramp, constant], 2.05e-9, 7.05e-9, 4)
    assert energy == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("window, bits, nan", [
    ((9e-9, 1e-9), 8, False),
    ((1e-9, 11e-9), 8, False),
    ((1e-9, 9e-9), 0, False),
    ((1e-9, 9e-9), 8, True),
])
def test_bad_energy_input_fails(window, bits, nan):
    current = np.full_like(T, -10e-3)
    if nan:
        current[500] = np.nan
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, [(np.full_like(T, 1.8), current)], *window, bits)


def test_no_supplies_fail():
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, [], 1e-9, 9e-9, 8)


# ---------------------------------------------------------------- strobe window

def triangle_eye(ui=1.0, bits=(1, 0, 1, 1, 0, 0, 1, 0, 1, 0), step=0.001):
    """Straight-line transitions of one UI between +1 and -1, launched at k*ui."""
    t = np.arange(0, (len(bits) + 1) * ui, step)
    levels = np.repeat([1.0 if bit else -1.0 for bit in bits], int(round(ui / step)))
    levels = np.concatenate([levels, np.full(t.size - levels.size, levels[-1])])
    kernel = np.ones(int(round(ui / step))) / int(round(ui / step))
    v = np.convolve(levels, kernel)[:t.size]
    return t, v, np.array(bits)


def test_eye_window_known_answer_at_zero_and_offset_threshold():
    t, v, bits = triangle_eye()
    start, stop = eye_window(t, v, bits[1:-1], 1.0, 1.0, 0.0, 0.001, 1.8)
    assert start == pytest.approx(0.5, abs=0.01)
    assert stop == pytest.approx(1.5, abs=0.01)
    start, stop = eye_window(t, v, bits[1:-1], 1.0, 1.0, 0.5, 0.001, 1.8)
    assert start == pytest.approx(0.75, abs=0.01)
    assert stop == pytest.approx(1.25, abs=0.01)


def test_eye_window_closed_fails():
    t, v, bits = triangle_eye()
    with pytest.raises(ValueError):
        eye_window(t, v, bits[1:-1], 1.0, 1.0, 1.5, 0.001, 1.8)


def test_eye_window_swapped_bits_close_the_eye():
    t, v, bits = triangle_eye()
    with pytest.raises(ValueError):
        eye_window(t, v, 1 - bits[1:-1], 1.0, 1.0, 0.0, 0.001, 0.9)


def test_widest_run_takes_the_longer_run_in_either_order():
    assert measure.widest_run([1, 1, -1, 1, 1, 1, 0]) == (3, 3)
    assert measure.widest_run([1, 1, 1, -1, 1, 1, 0]) == (3, 0)


def test_widest_run_of_nothing_open_is_empty():
    assert measure.widest_run([0, -1, 0]) == (0, 0)
    assert measure.widest_run([]) == (0, 0)
