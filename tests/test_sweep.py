# ---------------------------------------------------------------------------
# test_sweep.py: full Vref sweep, sampling phase and Vref budget
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import histogram, sweep

VDD  = 1.8
STEP = 0.52 * VDD / (histogram.CODES - 1)     # volts of Vref a code


def level(code):
    return float(histogram.dac_vref(code, VDD))


def interleave(even, odd):
    bits = np.empty(len(even) + len(odd), dtype=int)
    bits[0::2] = even
    bits[1::2] = odd
    return bits


# Five even zeros, three even ones, two odd zeros and six odd ones, so each
# slicer's errors show in the counts by their own number.
EVEN = [1, 0, 1, 0, 0, 1, 0, 0]
ODD  = [1, 1, 0, 1, 1, 1, 0, 1]
HIGH = level(90.5)
LOW  = level(30.5)


def pattern():
    bits = interleave(EVEN, ODD)
    return np.where(bits == 1, HIGH, LOW), bits


def runs(*ranges):
    """Errors that are zero on the given inclusive code ranges only."""
    errors = np.full(histogram.CODES, 3)
    for first, last in ranges:
        errors[first:last + 1] = 0
    return errors


# ---------------------------------------------------------------- slicer errors

def test_errors_of_ideal_slicers():
    samples, bits = pattern()
    codes = np.arange(histogram.CODES)
    expected = 7 * (codes <= 30) + 9 * (codes >= 91)
    assert list(sweep.slicer_errors(samples, bits, VDD, 0.0, 0.0)) == list(expected)


def test_errors_follow_each_slicer_threshold():
    samples, bits = pattern()
    codes = np.arange(histogram.CODES)
    errors = sweep.slicer_errors(samples, bits, VDD, 3 * STEP, -5 * STEP)
    expected = (5 * (codes <= 27) + 2 * (codes <= 35)
                + 3 * (codes >= 88) + 6 * (codes >= 96))
    assert list(errors) == list(expected)
    assert sweep.error_free_centre(errors) == 61.5


def test_errors_with_thresholds_swapped():
    samples, bits = pattern()
    codes = np.arange(histogram.CODES)
    errors = sweep.slicer_errors(samples, bits, VDD, -5 * STEP, 3 * STEP)
    expected = (5 * (codes <= 35) + 2 * (codes <= 27)
                + 3 * (codes >= 96) + 6 * (codes >= 88))
    assert list(errors) == list(expected)
    assert sweep.error_free_centre(errors) == 61.5


def test_errors_of_a_level_beside_a_code():
    # a one a quarter code above Vref plus threshold is right, a quarter below wrong
    bits = np.array([1, 1])
    threshold = 2 * STEP
    above = np.full(2, level(40.25) + threshold)
    below = np.full(2, level(39.75) + threshold)
    assert sweep.slicer_errors(above, bits, VDD, threshold, threshold)[40] == 0
    assert sweep.slicer_errors(below, bits, VDD, threshold, threshold)[40] == 2


def test_errors_of_a_level_exactly_at_a_code():
    # a slicer decides one only above Vref plus threshold
    samples = np.full(2, level(40) + STEP)
    assert sweep.slicer_errors(samples, np.array([1, 1]), VDD, STEP, STEP)[40] == 2
    assert sweep.slicer_errors(samples, np.array([0, 0]), VDD, STEP, STEP)[40] == 0


@pytest.mark.parametrize("samples, bits", [
    ([0.9, 0.8, 0.7], [1, 0]),
    ([[0.9, 0.8], [0.7, 0.6]], [[1, 0], [1, 0]]),
    ([0.9], [1]),
    ([], []),
    ([0.9, np.nan], [1, 0]),
    ([0.9, 0.8], [1, 2]),
    ([0.9, 0.8], [1, -1]),
])
def test_errors_refuse_garbled_input(samples, bits):
    with pytest.raises(ValueError):
        sweep.slicer_errors(samples, bits, VDD, 0.0, 0.0)


def test_errors_refuse_a_nan_threshold():
    samples, bits = pattern()
    with pytest.raises(ValueError):
        sweep.slicer_errors(samples, bits, VDD, 0.0, np.nan)


# ---------------------------------------------------------------- error-free centre

def test_centre_of_one_range():
    assert sweep.error_free_centre(runs((40, 80))) == 60.0
    assert sweep.error_free_centre(runs((41, 80))) == 60.5


def test_centre_of_the_wider_range_in_both_orders():
    assert sweep.error_free_centre(runs((10, 20), (50, 90))) == 70.0
    assert sweep.error_free_centre(runs((30, 70), (100, 110))) == 50.0


def test_centre_of_ranges_one_code_apart_in_width():
    assert sweep.error_free_centre(runs((10, 29), (60, 80))) == 70.0
    assert sweep.error_free_centre(runs((10, 30), (60, 79))) == 20.0


def test_centre_keeps_the_lower_range_on_a_tie():
    assert sweep.error_free_centre(runs((10, 20), (40, 50))) == 15.0
    assert sweep.error_free_centre(runs((40, 50), (100, 110))) == 45.0


def test_centre_ignores_a_narrower_range_at_an_end():
    assert sweep.error_free_centre(runs((0, 5), (40, 80))) == 60.0
    assert sweep.error_free_centre(runs((40, 80), (120, 127))) == 60.0


def test_centre_of_a_single_code():
    assert sweep.error_free_centre(runs((64, 64))) == 64.0


@pytest.mark.parametrize("errors", [
    np.full(histogram.CODES, 1),
    runs((0, 40)),
    runs((90, 127)),
    runs((0, 127)),
    runs((0, 60), (70, 80)),
    runs((10, 20), (60, 127)),
    np.zeros(histogram.CODES - 1),
    np.zeros(histogram.CODES + 1),
    np.zeros((histogram.CODES, 1)),
    np.zeros((2, histogram.CODES)),
])
def test_centre_refuses_missing_or_end_ranges(errors):
    with pytest.raises(ValueError):
        sweep.error_free_centre(errors)


def test_centre_refuses_a_nan_count():
    errors = runs((10, 99)).astype(float)
    errors[50] = np.nan
    with pytest.raises(ValueError):
        sweep.error_free_centre(errors)


# ---------------------------------------------------------------- Vref error

def test_vref_error_in_both_directions():
    # 5.5 codes of 0.52 * 1.8 / 127 V
    assert sweep.vref_error_mv(70, 64.5, VDD) == pytest.approx(40.5354, abs=1e-4)
    assert sweep.vref_error_mv(59, 64.5, VDD) == pytest.approx(40.5354, abs=1e-4)
    assert sweep.vref_error_mv(64, 64.0, VDD) == 0.0


def test_vref_error_scales_with_vdd():
    assert sweep.vref_error_mv(66, 64.0, 1.2) == pytest.approx(2 * 0.52 * 1.2 / 127 * 1e3)


def test_vref_error_refuses_a_nan_centre():
    with pytest.raises(ValueError):
        sweep.vref_error_mv(64, np.nan, VDD)


# ---------------------------------------------------------------- sampling phase

# A node of linear edges on a 5 ps grid: each transition of the victim starts
# DELAY after its bit's launch and takes RISE_TIME to rise or FALL_TIME to
# fall between LOW_LEVEL and HIGH_LEVEL.  At a threshold a fraction a of the
# way up, every one is above it from DELAY + a RISE_TIME after a rise to
# UI + DELAY + (1 - a) FALL_TIME after a fall, so with both kinds of bit on
# both slicers the window runs from DELAY + max(a RISE_TIME, (1 - a) FALL_TIME)
# to UI + DELAY + min of the two.
UI         = 625e-12
GRID       = 5e-12
DELAY      = 700e-12
RISE_TIME  = 300e-12
FALL_TIME  = 100e-12
LOW_LEVEL  = level(20)
HIGH_LEVEL = level(110)
SETTLE     = 8


def linear_wave(victim):
    per_ui = round(UI / GRID)
    t = np.arange(len(victim) * per_ui) * GRID
    wave = np.full(t.size, HIGH_LEVEL if victim[0] else LOW_LEVEL)
    for index in range(1, len(victim)):
        if victim[index] != victim[index - 1]:
            ramp = RISE_TIME if victim[index] else FALL_TIME
            step = np.clip((t - index * UI - DELAY) / ramp, 0.0, 1.0)
            wave += (HIGH_LEVEL - LOW_LEVEL) * step * (1 if victim[index] else -1)
    return wave


def random_victim(count=96, seed=5):
    return list(np.random.default_rng(seed).integers(0, 2, count))


def expected_window(fractions):
    start = DELAY + max(max(a * RISE_TIME, (1 - a) * FALL_TIME) for a in fractions)
    stop = UI + DELAY + min(min(a * RISE_TIME, (1 - a) * FALL_TIME) for a in fractions)
    return start, stop


def fraction(vref, threshold):
    return (vref + threshold - LOW_LEVEL) / (HIGH_LEVEL - LOW_LEVEL)


def test_window_of_known_linear_edges():
    victim = random_victim()
    wave = linear_wave(victim)
    vref = level(60)
    start, stop = sweep.strobe_window(wave, victim, UI, GRID, SETTLE, vref, 0.0, 0.0)
    assert (start, stop) == pytest.approx(expected_window([fraction(vref, 0.0)]), abs=0.5e-12)


def test_window_takes_each_slicer_at_its_own_threshold():
    victim = random_victim()
    wave = linear_wave(victim)
    vref = level(60)
    even, odd = 12 * STEP, -20 * STEP
    start, stop = sweep.strobe_window(wave, victim, UI, GRID, SETTLE, vref, even, odd)
    expected = expected_window([fraction(vref, even), fraction(vref, odd)])
    assert (start, stop) == pytest.approx(expected, abs=0.5e-12)
    # the mean threshold alone gives another window
    mean = expected_window([fraction(vref, 0.5 * (even + odd))])
    assert abs(mean[1] - expected[1]) > 10e-12


def test_phase_follows_the_trained_code():
    # slower rises than falls move the centre by (R - F)/2 per unit of a
    victim = random_victim()
    wave = linear_wave(victim)
    centres = {}
    for code in (40, 90):
        _, centres[code], _ = sweep.full_sweep(wave, victim, UI, GRID, SETTLE, VDD, code, 0.0, 0.0)
    shift = (fraction(level(90), 0) - fraction(level(40), 0)) * (RISE_TIME - FALL_TIME) / 2
    assert centres[90] - centres[40] == pytest.approx(shift, abs=1e-12)
    assert shift > 30e-12


def test_phase_is_the_centre_of_a_brute_force_strobe_sweep():
    # every delay on the grid, both slicers' errors at the trained Vref
    victim = random_victim(seed=9)
    wave = linear_wave(victim)
    code, even, odd = 75, 4 * STEP, -9 * STEP
    vref = level(code)
    per_ui = round(UI / GRID)
    bits = np.array(victim[SETTLE:len(victim) - 8])
    clean = []
    for delay in range(6 * per_ui + 1):
        picks = (SETTLE + np.arange(bits.size)) * per_ui + delay
        errors = sweep.slicer_errors(wave[picks], bits, VDD, even, odd)[code]
        clean.append(errors == 0)
    delays = np.nonzero(clean)[0] * GRID
    errors, centre, width = sweep.full_sweep(wave, victim, UI, GRID, SETTLE, VDD, code, even, odd)
    assert delays.min() - GRID < centre - width / 2 <= delays.min()
    assert delays.max() <= centre + width / 2 < delays.max() + GRID
    # and the sweep's errors are those of the slicers at that phase
    picks = (SETTLE + np.arange(bits.size)) * per_ui + round(centre / GRID)
    assert list(errors) == list(sweep.slicer_errors(wave[picks], bits, VDD, even, odd))
    assert errors[code] == 0


def test_phase_refuses_an_odd_settle_a_closed_eye_and_garbled_input():
    victim = random_victim()
    wave = linear_wave(victim)
    with pytest.raises(ValueError, match="odd"):
        sweep.strobe_window(wave, victim, UI, GRID, 7, level(60), 0.0, 0.0)
    with pytest.raises(ValueError, match="error-free"):
        sweep.strobe_window(wave, victim, UI, GRID, SETTLE, level(115), 0.0, 0.0)
    with pytest.raises(ValueError):
        sweep.strobe_window(wave[:-10], victim, UI, GRID, SETTLE, level(60), 0.0, 0.0)
    broken = wave.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        sweep.strobe_window(broken, victim, UI, GRID, SETTLE, level(60), 0.0, 0.0)
    with pytest.raises(ValueError):
        sweep.strobe_window(wave, victim, UI, GRID, SETTLE, level(60), np.nan, 0.0)
    with pytest.raises(ValueError):
        sweep.full_sweep(wave, victim, UI, GRID, SETTLE, VDD, 128, 0.0, 0.0)


# ---------------------------------------------------------------- Vref budget

def test_budget_of_the_architecture_table():
    # at 1.89 V: roundings 3.16, histogram 1.5, offsets 1.05 mV, 3.4 mV of bias
    code = sweep.code_volts(1.89)
    assert code == pytest.approx(7.739e-3, abs=1e-6)
    rounding = sweep.ROUNDING_SIGMA * code
    assert rounding == pytest.approx(3.16e-3, abs=0.01e-3)
    offset = sweep.offset_sigma(4.27e-3, 5.0)
    assert offset == pytest.approx(1.046e-3, abs=0.001e-3)
    budget = sweep.VrefBudget(rounding, 1.5e-3, offset, 3.4e-3)
    assert budget.random_3sigma == pytest.approx(10.95e-3, abs=0.02e-3)
    assert budget.total == pytest.approx(14.35e-3, abs=0.02e-3)


def test_budget_adds_the_bias_of_either_sign():
    low = sweep.VrefBudget(1e-3, 2e-3, 2e-3, -4e-3)
    high = sweep.VrefBudget(1e-3, 2e-3, 2e-3, 4e-3)
    assert low.random_3sigma == pytest.approx(9e-3)
    assert low.total == high.total == pytest.approx(13e-3)


def test_offset_sigma_falls_with_the_gain():
    assert sweep.offset_sigma(4e-3, 4.0) == pytest.approx(2 * sweep.offset_sigma(4e-3, 8.0))
    for sigma, gain in ((4e-3, 0.0), (4e-3, -5.0), (-1e-3, 5.0), (np.nan, 5.0), (4e-3, np.inf)):
        with pytest.raises(ValueError):
            sweep.offset_sigma(sigma, gain)


# monitor probability of two level clusters with Gaussian noise, in codes
def cluster_probability(lower, upper, sigma):
    codes = np.arange(histogram.CODES)
    tail = lambda centre: 0.5 * np.array([math.erfc((code - centre) / (sigma * math.sqrt(2)))
                                          for code in codes])
    return 0.5 * (tail(lower) + tail(upper))


def test_trained_code_spread_falls_with_the_samples_a_code():
    # peaks on codes 40 and 90, two codes wide: none at the fine step
    probability = cluster_probability(40.0, 90.0, 2.0)
    assert sweep.trained_code_spread(probability, histogram.FINE_SAMPLES, range(40)) == 0.0
    assert sweep.trained_code_spread(probability, histogram.COARSE_SAMPLES, range(40)) > 0.2


def test_trained_code_spread_of_a_peak_between_two_codes():
    # the lower peak at 40.5 goes to 40 or 41, so the trained code to 65 or 66
    probability = cluster_probability(40.5, 90.0, 2.0)
    spread = sweep.trained_code_spread(probability, histogram.FINE_SAMPLES, range(40))
    assert 0.35 < spread < 0.65
    assert spread == sweep.trained_code_spread(probability, histogram.FINE_SAMPLES,
                                               list(reversed(range(40))))


def test_trained_code_spread_refuses_garbled_input():
    good = cluster_probability(40.0, 90.0, 2.0)
    for probability in (good[:-1], np.r_[good[:-1], np.nan], good * 2):
        with pytest.raises(ValueError):
            sweep.trained_code_spread(probability, histogram.FINE_SAMPLES, range(8))
    with pytest.raises(ValueError):
        sweep.trained_code_spread(good, histogram.FINE_SAMPLES, [3])
    with pytest.raises(ValueError):
        sweep.trained_code_spread(good, histogram.FINE_SAMPLES, [3, 3])
    with pytest.raises(ValueError, match="lost a peak"):
        sweep.trained_code_spread(np.full(histogram.CODES, 0.5), histogram.FINE_SAMPLES, range(4))


# isolated bits on a node of known levels
def isolated_node(depth, height):
    first, zero_bit, one_bit, spacing = 1e-9, 10, 20, 6
    t = np.arange(0.0, first + 30 * UI, GRID)
    node = np.full(t.size, HIGH_LEVEL)
    node[t >= first + (zero_bit + 12) * UI] = LOW_LEVEL
    dip = (t > first + (zero_bit + 1) * UI) & (t < first + (zero_bit + 2) * UI)
    bump = (t > first + (one_bit + 1) * UI) & (t < first + (one_bit + 2) * UI)
    node[dip] -= depth * np.sin(np.pi * (t[dip] - first - (zero_bit + 1) * UI) / UI)
    node[bump] += height * np.sin(np.pi * (t[bump] - first - (one_bit + 1) * UI) / UI)
    return t, node, first, zero_bit, one_bit, spacing


def test_isolated_asymmetry_is_half_the_difference():
    t, node, first, zero_bit, one_bit, spacing = isolated_node(0.30, 0.26)
    asymmetry = sweep.isolated_asymmetry(t, node, UI, first, zero_bit, one_bit, spacing)
    assert asymmetry == pytest.approx(-0.02, abs=1e-5)
    t, node, *_ = isolated_node(0.26, 0.30)
    assert sweep.isolated_asymmetry(t, node, UI, first, zero_bit, one_bit, spacing) == \
        pytest.approx(0.02, abs=1e-5)


def test_isolated_asymmetry_refuses_a_short_deck_or_a_still_node():
    t, node, first, zero_bit, one_bit, spacing = isolated_node(0.30, 0.26)
    with pytest.raises(ValueError):
        sweep.isolated_asymmetry(t, node, UI, first, zero_bit, one_bit, 20)
    with pytest.raises(ValueError):
        sweep.isolated_asymmetry(t, node, UI, first, one_bit, zero_bit, spacing)
    with pytest.raises(ValueError, match="do not move"):
        sweep.isolated_asymmetry(t, np.full(t.size, HIGH_LEVEL), UI, first, zero_bit, one_bit,
                                 spacing)
    node[100] = np.nan
    with pytest.raises(ValueError):
        sweep.isolated_asymmetry(t, node, UI, first, zero_bit, one_bit, spacing)
