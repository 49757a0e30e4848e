# ---------------------------------------------------------------------------
# prbs.py: PRBS7, PRBS9 and PRBS11 bit sequences
# ---------------------------------------------------------------------------
"""Fibonacci LFSR sequences, x[n] = x[n-tap] xor x[n-order].

The state holds the last `order` bits with x[n-1] in bit 0, and the seed is
that state before the first output bit.  Every output bit is the new bit, so
the self-synchronizing checker's error bit x[n] ^ x[n-tap] ^ x[n-order] is
zero on an error-free stream.
"""

import numpy as np

# polynomial x^order + x^tap + 1
TAPS = {
    7:  6,
    9:  5,
    11: 9,
}


def prbs(order: int, n: int, seed: int | None = None) -> np.ndarray:
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; orders are {sorted(TAPS)}")
    if n < 0:
        raise ValueError(f"bit count {n} is negative")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if not 0 < state <= mask:
        raise ValueError(f"seed {seed} must be a nonzero {order}-bit value")

    # one period, then repeated
    period = mask
    tap = TAPS[order]
    bits = np.empty(min(n, period), dtype=np.int8)
    for k in range(bits.size):
        new = ((state >> (tap - 1)) ^ (state >> (order - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[k] = new
    return np.resize(bits, n) if n > period else bits
