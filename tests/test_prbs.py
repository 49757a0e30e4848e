# ---------------------------------------------------------------------------
# test_prbs.py: period, balance and first bits of the PRBS
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model.prbs import TAPS, prbs


@pytest.mark.parametrize("order", sorted(TAPS))
def test_period_is_maximal(order):
    period = 2**order - 1
    bits = prbs(order, 2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    for shorter in range(1, period):
        if period % shorter == 0:
            assert not np.array_equal(bits[:period - shorter], bits[shorter:period])


@pytest.mark.parametrize("order", sorted(TAPS))
def test_balance(order):
    bits = prbs(order, 2**order - 1)
    assert np.count_nonzero(bits) == 2**(order - 1)
    assert np.count_nonzero(bits == 0) == 2**(order - 1) - 1


# first bits from all ones, worked by hand from x[n] = x[n-tap] ^ x[n-order]
@pytest.mark.parametrize("order, first", [
    (7,  "00000010000011"),
    (9,  "0000011110111110"),
    (11, "000000000110000000111"),
])
def test_first_bits_from_all_ones(order, first):
    expected = np.array([int(bit) for bit in first])
    assert np.array_equal(prbs(order, len(first)), expected)
    assert np.array_equal(prbs(order, len(first), seed=2**order - 1), expected)


@pytest.mark.parametrize("order", sorted(TAPS))
def test_checker_error_bit_is_zero(order):
    bits = prbs(order, 3 * 2**order).astype(int)
    tap = TAPS[order]
    error = bits[order:] ^ bits[order - tap:-tap] ^ bits[:-order]
    assert not error.any()


def test_seed_changes_phase_only():
    reference = prbs(7, 127)
    shifted = prbs(7, 127, seed=0b1010101)
    assert not np.array_equal(shifted, reference)
    doubled = np.concatenate((reference, reference))
    assert any(np.array_equal(doubled[lag:lag + 127], shifted) for lag in range(127))


@pytest.mark.parametrize("order, n, seed", [(8, 10, None), (7, -1, None), (7, 10, 0), (7, 10, 128)])
def test_bad_arguments_fail(order, n, seed):
    with pytest.raises(ValueError):
        prbs(order, n, seed)
