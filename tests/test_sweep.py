# ---------------------------------------------------------------------------
# test_sweep.py: full Vref sweep of the data slicers
# ---------------------------------------------------------------------------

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
