# ---------------------------------------------------------------------------
# sweep.py: full Vref sweep of the data slicers, Vref budget
# ---------------------------------------------------------------------------
"""Conventional read Vref training, the reference of the Vref rows, and the
Vref budget.

Every one of the 128 codes is tried at a fixed sampling phase, the even and
odd data slicers' errors are counted over a bit sequence, and the centre of
the error-free range is the reference.  A slicer decides one when
att > vref + threshold, so its threshold moves its own range.  Even bits go
to the even slicer and odd bits to the odd one.

The sampling phase is the centre of the window that a strobe sweep finds at
the trained Vref: the widest run of sampling delays at which both data
slicers, each at its own threshold, decide every bit right.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import histogram, measure, waveform

ROUNDING_SIGMA = math.sqrt(2 / 12)   # codes, trained code and centre each rounded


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


# ---------------------------------------------------------------- sampling phase

def _margins(wave, victim, ui: float, step: float, settle: int, vref: float,
             threshold_even: float, threshold_odd: float) -> tuple[np.ndarray, np.ndarray]:
    """Sampling delays and the worst bit's margin at each, both data slicers
    at their own thresholds; the margin is positive where no bit is wrong."""
    wave = np.asarray(wave, dtype=float)
    victim = np.asarray(victim)
    per_ui = int(round(ui / step))
    if ui <= 0 or step <= 0 or per_ui < 2 or abs(ui / step - per_ui) > 1e-6:
        raise ValueError(f"ui {ui!r} is not a whole number of {step!r} s steps")
    if wave.ndim != 1 or not np.isfinite(wave).all() or victim.ndim != 1:
        raise ValueError("the wave must be finite and 1-D, the victim 1-D")
    if not np.isin(victim, (0, 1)).all():
        raise ValueError("the victim holds values other than 0 and 1")
    if not all(np.isfinite(value) for value in (vref, threshold_even, threshold_odd)):
        raise ValueError("Vref and the slicer thresholds must be finite")
    if settle % 2:
        raise ValueError(f"settle {settle} is odd, which would hand even bits to the odd slicer")
    bits = victim[settle:len(victim) - waveform.SCAN_TAIL]
    if bits.size < 2 or bits.all() or not bits.any():
        raise ValueError("the scanned bits must hold ones and zeros")
    if wave.size < len(victim) * per_ui:
        raise ValueError(f"the wave holds {wave.size} steps, {len(victim) * per_ui} are needed")

    delays = np.arange(waveform.SCAN_UI * per_ui + 1)
    picks = (settle + np.arange(bits.size))[None, :] * per_ui + delays[:, None]
    thresholds = np.where(np.arange(bits.size) % 2 == 0, threshold_even, threshold_odd)
    sign = 2.0 * bits - 1.0
    margin = ((wave[picks] - vref - thresholds[None, :]) * sign[None, :]).min(axis=1)
    return delays * step, margin


def strobe_window(wave, victim, ui: float, step: float, settle: int, vref: float,
                  threshold_even: float, threshold_odd: float) -> tuple[float, float]:
    """First and last sampling delay, from a bit's launch, of the widest run in
    which both data slicers decide every bit right at vref, with the ends
    interpolated between steps.

    The wave is the node on a grid of step seconds from bit 0's launch, and
    the first settle bits (an even count) are left out while it fills.
    """
    delays, margin = _margins(wave, victim, ui, step, settle, vref, threshold_even, threshold_odd)
    length, first = measure.widest_run(margin)
    if length == 0:
        raise ValueError(f"no sampling delay is error-free at {vref:.4g} V")
    last = first + length - 1
    if first == 0 or last == margin.size - 1:
        raise ValueError("the error-free window reaches an end of the delay scan")

    def crossing(index):
        fraction = margin[index] / (margin[index] - margin[index + 1])
        return float(delays[index] + fraction * step)
    return crossing(first - 1), crossing(last)


def full_sweep(wave, victim, ui: float, step: float, settle: int, vdd: float, vref_code: int,
               threshold_even: float, threshold_odd: float) -> tuple[np.ndarray, float, float]:
    """Errors at every code, sampled at the centre of the window that a strobe
    sweep finds at the trained code; returns the errors, the centre and the
    window's width."""
    if not 0 <= vref_code < histogram.CODES:
        raise ValueError(f"trained code {vref_code!r} lies outside the DAC")
    vref = float(histogram.dac_vref(vref_code, vdd))
    start, stop = strobe_window(wave, victim, ui, step, settle, vref, threshold_even,
                                threshold_odd)
    centre = 0.5 * (start + stop)
    per_ui = int(round(ui / step))
    bits = np.asarray(victim)[settle:len(victim) - waveform.SCAN_TAIL]
    picks = (settle + np.arange(bits.size)) * per_ui + int(round(centre / step))
    errors = slicer_errors(np.asarray(wave, dtype=float)[picks], bits, vdd, threshold_even,
                           threshold_odd)
    return errors, centre, stop - start


# ---------------------------------------------------------------- Vref budget

@dataclass(frozen=True)
class VrefBudget:
    """Terms of the Vref row in volts of Vref: three random terms as their
    sigma and the isolated-bit asymmetry as a signed bias."""
    rounding:  float         # trained code and sweep centre, each rounded
    histogram: float         # trained code over draws of the monitor at the fine step
    offset:    float         # monitor against the mean of the data slicers
    asymmetry: float         # half of isolated one less isolated zero

    @property
    def random_3sigma(self) -> float:
        return 3 * math.sqrt(self.rounding ** 2 + self.histogram ** 2 + self.offset ** 2)

    @property
    def total(self) -> float:
        return self.random_3sigma + abs(self.asymmetry)


def code_volts(vdd: float) -> float:
    """One DAC code in volts of Vref."""
    return float(histogram.dac_vref(1, vdd) - histogram.dac_vref(0, vdd))


def offset_sigma(slicer_sigma: float, gain: float) -> float:
    """Sigma at att of o_monitor - (o_even + o_odd) / 2 for slicers of equal
    sigma at the amplifier's output, referred through its DC gain."""
    if not (np.isfinite(slicer_sigma) and slicer_sigma >= 0):
        raise ValueError(f"slicer sigma {slicer_sigma!r} must be a finite number >= 0")
    if not (np.isfinite(gain) and gain > 0):
        raise ValueError(f"gain {gain!r} must be a positive number")
    return math.sqrt(1.5) * slicer_sigma / gain


def trained_code_spread(probability, samples: int, seeds) -> float:
    """Sample standard deviation, in codes, of the code that one sweep of
    the monitor trains, over one draw of its counts for each seed."""
    probability = np.asarray(probability, dtype=float)
    if probability.shape != (histogram.CODES,) or not np.isfinite(probability).all():
        raise ValueError(f"probability must hold {histogram.CODES} finite values")
    if probability.min() < 0 or probability.max() > 1:
        raise ValueError("probability must lie from 0 to 1")
    seeds = list(seeds)
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise ValueError("at least two distinct seeds are needed")
    codes = []
    for seed in seeds:
        counts = np.random.default_rng(seed).binomial(samples, probability)
        code = histogram.analyse(counts, samples).vref_code
        if code is None:
            raise ValueError(f"the sweep of seed {seed} lost a peak")
        codes.append(code)
    return float(np.std(codes, ddof=1))


def isolated_asymmetry(t, node, ui: float, first: float, zero_bit: int, one_bit: int,
                       spacing: int) -> float:
    """Half of the isolated one's height less the isolated zero's depth.

    The isolated zero follows a settled high and the isolated one a settled
    low; each is measured from the level at its own launch to its extreme
    over the spacing bits that follow.  The extreme is read off a parabola
    through the extreme point and its two neighbours, because on a 20 ps
    grid a pulse's own point can lie about 1 mV short of its top.
    """
    t = np.asarray(t, dtype=float)
    node = np.asarray(node, dtype=float)
    if t.ndim != 1 or t.shape != node.shape or t.size < 2:
        raise ValueError("time and node must be equal 1-D arrays")
    if not (np.isfinite(t).all() and np.isfinite(node).all()) or (np.diff(t) <= 0).any():
        raise ValueError("time must increase and the node be finite")
    if not 0 < zero_bit < one_bit or spacing < 1:
        raise ValueError("the isolated zero must come before the isolated one")
    extremes = []
    for bit, pick in ((zero_bit, np.min), (one_bit, np.max)):
        launch = first + bit * ui
        window = (t >= launch) & (t <= launch + spacing * ui)
        if launch < t[0] or launch + spacing * ui > t[-1]:
            raise ValueError(f"the deck does not hold bit {bit} and the {spacing} after it")
        extremes.append((float(np.interp(launch, t, node)), _vertex(node[window], pick)))
    (high, trough), (low, peak) = extremes
    if not (trough < high and peak > low):
        raise ValueError("the isolated bits do not move the node")
    return 0.5 * ((peak - low) - (high - trough))


def _vertex(values, pick) -> float:
    """Extreme of values, refined by a parabola through its neighbours."""
    index = int(np.argmin(values) if pick is np.min else np.argmax(values))
    if index == 0 or index == values.size - 1:
        return float(values[index])
    before, at, after = values[index - 1:index + 2]
    curve = before - 2 * at + after
    if curve == 0:
        return float(at)
    return float(at - (after - before) ** 2 / (8 * curve))
