# ---------------------------------------------------------------------------
# sweep.py: full Vref sweep of the data slicers
# ---------------------------------------------------------------------------
"""Conventional read Vref training, the reference of the Vref rows.

Every one of the 128 codes is tried at a fixed sampling phase, the even and
odd data slicers' errors are counted over a bit sequence, and the centre of
the error-free range is the reference.  A slicer decides one when
att > vref + threshold, so its threshold moves its own range.  Even bits go
to the even slicer and odd bits to the odd one.
"""

import numpy as np

from model import histogram


def slicer_errors(samples, bits, vdd: float, threshold_even: float, threshold_odd: float) -> np.ndarray:
    """Errors at each of the 128 codes for samples of att taken at bit k."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    if samples.ndim != 1 or samples.shape != bits.shape or samples.size < 2:
        raise ValueError("samples and bits must be equal 1-D arrays of at least two values")
    if np.isnan(samples).any() or not np.isin(bits, (0, 1)).all():
        raise ValueError("samples hold NaN or bits hold values other than 0 and 1")
    if not (np.isfinite(threshold_even) and np.isfinite(threshold_odd)):
        raise ValueError("slicer thresholds must be finite")
    thresholds = np.where(np.arange(bits.size) % 2 == 0, threshold_even, threshold_odd)
    vref = histogram.dac_vref(np.arange(histogram.CODES), vdd)[:, None]
    decided = samples[None, :] > vref + thresholds[None, :]
    return np.count_nonzero(decided != bits.astype(bool)[None, :], axis=1)


def error_free_centre(errors) -> float:
    """Centre code of the widest run of error-free codes, on a half-code grid."""
    errors = np.asarray(errors)
    if errors.shape != (histogram.CODES,):
        raise ValueError(f"errors have shape {errors.shape}, {histogram.CODES} codes are needed")
    if errors.dtype.kind == "f" and not np.isfinite(errors).all():
        raise ValueError("error counts hold NaN or infinity")
    best, start = None, None
    for code in range(histogram.CODES + 1):
        clean = code < histogram.CODES and errors[code] == 0
        if clean and start is None:
            start = code
        if not clean and start is not None:
            # strictly wider only, so the lower run keeps a tie
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    if best is None:
        raise ValueError("no code is error-free")
    if best[0] == 0 or best[1] == histogram.CODES - 1:
        raise ValueError(f"the error-free range {best[0]} to {best[1]} reaches an end of the DAC")
    return 0.5 * (best[0] + best[1])


def vref_error_mv(trained_code: int, centre_code: float, vdd: float) -> float:
    """Distance of the trained Vref from the sweep's centre, in mV of Vref."""
    if not (0 <= trained_code < histogram.CODES and 0 <= centre_code <= histogram.CODES - 1):
        raise ValueError(f"codes {trained_code!r} and {centre_code!r} lie outside the DAC")
    return float(abs(histogram.dac_vref(trained_code, vdd) - histogram.dac_vref(centre_code, vdd)) * 1e3)
