# ---------------------------------------------------------------------------
# histogram.py: Vref and termination training by monitor histograms
# ---------------------------------------------------------------------------
"""Histogram training of the slice, written as the logic does it.

The monitor compares the attenuated pad with the DAC at each of 128 codes
and counts ones, which gives a falling cumulative histogram.  Peaks of the
amplitude histogram are found by differences of that curve, after the
reference paper on histogram bias control, 25 Gb/s 850 nm Monolithic
Optical Receiver With a Si APD Bias Controller Using Histogram Monitoring,
sections III.A to III.C.  All count arithmetic is on integers.

N_MAX of the FoM is the largest two-code difference count[c-1] - count[c+1]
for c at p-1, p and p+1, where p is the peak code, and not the eight-code
difference that locates the peak.  Eight codes (59 mV at 1.8 V) hold nearly
a whole peak at 10 mVrms, so the eight-code count saturates and the FoM
stops ranking cases by SNR.  Two codes stay narrower than the noise, where
the count is about proportional to 1/sigma, as in equation (4) of the paper.
The eight-code difference is flat within a code or two of a narrow peak, so
p can miss the peak by a code and the two-code difference is taken at p and
both neighbours.  The logic has every count this needs in its shift register
when p is updated.

A monitor that answers at random gives counts near half the samples at every
code, so the 1.6 rule compares noise with noise.  Each half therefore also
needs a least drop across it, a quarter of the samples a code.  Two levels,
one in each half, drop about half the samples across each half, while the
drop of a random monitor is 0 with a spread of 0.71 sqrt(S) counts.
"""

import math
from dataclasses import dataclass
from typing import Callable, Hashable, Sequence

import numpy as np

CODES          = 128
HALF           = 64
COUNTER_MAX    = 65535
SPAN           = 8          # codes of the peak-finding difference
NARROW_SPAN    = 2          # codes of the N_MAX difference
EDGE_CODES     = 4          # codes at each end of a half where no peak counts
PEAK_RATIO     = (8, 5)     # 1.6, as numerator and denominator
MIN_DROP_NUM   = 1          # least drop across a half, of the samples a code
MIN_DROP_DEN   = 4
COARSE_SAMPLES = 4096
FINE_SAMPLES   = 65535      # the 16-bit counter's full range
TERMINATIONS   = (120, 60, 40)
ATTEN_GAIN     = 0.55
ATTEN_OFFSET   = 0.337          # of vdd; 0.6 and 0.305 left half a code of margin at 120 ohm


# ---------------------------------------------------------------- front end

def dac_vref(code, vdd: float):
    return 0.42 * vdd + np.asarray(code) * 0.52 * vdd / (CODES - 1)


def attenuate(pad, vdd: float):
    return ATTEN_GAIN * np.asarray(pad) + ATTEN_OFFSET * vdd


def pod_levels(termination: float, vdd: float, driver: float = 40.0) -> tuple[float, float]:
    """Low and high pad levels of the pseudo-open-drain bus, in volts."""
    return vdd * driver / (driver + termination), vdd


def vref_code_of(voltage, vdd: float):
    """Fractional DAC code of an attenuated-domain voltage."""
    return (np.asarray(voltage) - 0.42 * vdd) * (CODES - 1) / (0.52 * vdd)


_erf = np.vectorize(math.erf, otypes=[float])


def monitor_probability(levels, vdd: float, offset: float = 0.0,
                        noise_sigma: float = 0.0) -> np.ndarray:
    """Probability of a monitor one at each code for asynchronously sampled levels.

    Each level is an equally likely amplitude at the monitor, shifted by the
    monitor offset and blurred by Gaussian noise of noise_sigma volts.
    """
    levels = np.asarray(levels, dtype=float).ravel() + offset
    if levels.size == 0 or np.isnan(levels).any():
        raise ValueError("levels must be a non-empty array without NaN")
    vref = dac_vref(np.arange(CODES), vdd)[:, None]
    if noise_sigma > 0:
        above = 0.5 * (1 - _erf((vref - levels) / (noise_sigma * math.sqrt(2))))
    else:
        above = (levels > vref).astype(float)
    return above.mean(axis=1)


def monitor_counts(levels, vdd: float, samples_per_code: int, rng: np.random.Generator,
                   offset: float = 0.0, noise_sigma: float = 0.0) -> np.ndarray:
    """Monitor ones per code for asynchronously sampled attenuated levels."""
    probability = monitor_probability(levels, vdd, offset, noise_sigma)
    _check_samples(samples_per_code)
    return rng.binomial(samples_per_code, probability)


# ---------------------------------------------------------------- checks

def _check_samples(samples_per_code: int) -> None:
    if not isinstance(samples_per_code, (int, np.integer)) or isinstance(samples_per_code, bool):
        raise ValueError(f"samples per code {samples_per_code!r} is not an integer")
    if not 0 < samples_per_code <= COUNTER_MAX:
        raise ValueError(f"samples per code {samples_per_code} outside 1..{COUNTER_MAX}")


def check_counts(counts, samples_per_code: int) -> np.ndarray:
    _check_samples(samples_per_code)
    counts = np.asarray(counts)
    if counts.shape != (CODES,):
        raise ValueError(f"counts have shape {counts.shape}, {CODES} codes are needed")
    if counts.dtype.kind == "f" and np.isnan(counts).any():
        raise ValueError("counts contain NaN")
    if counts.dtype.kind not in "iu":
        raise ValueError(f"counts are of type {counts.dtype}, not integers")
    if counts.min() < 0:
        raise ValueError(f"negative count {counts.min()}")
    if counts.max() > COUNTER_MAX:
        raise ValueError(f"count {counts.max()} overflows the 16-bit counter")
    if counts.max() > samples_per_code:
        raise ValueError(f"count {counts.max()} exceeds {samples_per_code} samples a code")
    return counts.astype(np.int64)


# ---------------------------------------------------------------- peaks of one sweep

@dataclass(frozen=True)
class Peak:
    code:       int     # REF_MAX
    difference: int     # eight-code difference, locates and validates
    count:      int     # largest two-code difference at p-1..p+1, N_MAX
    valid:      bool


@dataclass(frozen=True)
class Sweep:
    lower: Peak
    upper: Peak

    @property
    def valid(self) -> bool:
        return self.lower.valid and self.upper.valid

    @property
    def fom(self) -> int:
        # a negative two-code count gives 0, as in the logic
        if not self.valid:
            return 0
        return max(0, (self.upper.code - self.lower.code) * self.lower.count)

    @property
    def vref_code(self) -> int | None:
        # round half up, as an adder with carry in
        if not self.valid:
            return None
        return (self.lower.code + self.upper.code + 1) >> 1


def difference(counts: np.ndarray, code: int, span: int) -> int:
    return int(counts[code - span // 2] - counts[code + span // 2])


def half_peak(counts: np.ndarray, first: int, samples_per_code: int) -> Peak:
    """Largest eight-code difference of the half starting at code first."""
    last = first + HALF - 1
    reach = SPAN // 2
    codes = range(max(first, reach), min(last, CODES - 1 - reach) + 1)

    # strictly larger only, so the lowest code keeps a tie
    best = codes[0]
    for code in codes:
        if difference(counts, code, SPAN) > difference(counts, best, SPAN):
            best = code
    largest = difference(counts, best, SPAN)

    # largest >= 1.6 * (count[first] - count[last]) * 8 / 63, and above 0
    # so that a stuck monitor, whose differences are all 0, has no peak
    numerator, denominator = PEAK_RATIO
    drop = int(counts[first] - counts[last])
    tall = largest * denominator * (HALF - 1) >= numerator * SPAN * drop and largest > 0

    # least drop, so that a monitor answering at random has no peak
    deep = drop * MIN_DROP_DEN >= MIN_DROP_NUM * samples_per_code

    # a maximum at an end of the searched codes is the slope of a level
    # beyond the DAC, which only codes 4 and 123 can show
    inside = first + EDGE_CODES <= best <= last - EDGE_CODES and codes[0] < best < codes[-1]

    narrow = max(difference(counts, code, NARROW_SPAN) for code in (best - 1, best, best + 1))
    return Peak(best, largest, narrow, tall and deep and inside)


def analyse(counts, samples_per_code: int) -> Sweep:
    counts = check_counts(counts, samples_per_code)
    return Sweep(half_peak(counts, 0, samples_per_code), half_peak(counts, HALF, samples_per_code))


# ---------------------------------------------------------------- training

@dataclass(frozen=True)
class Training:
    coarse:      dict          # termination -> Sweep at COARSE_SAMPLES
    termination: Hashable | None
    fine:        Sweep | None  # at FINE_SAMPLES, on the chosen termination
    vref_code:   int | None
    timed_out:   bool

    @property
    def fom(self) -> dict:
        return {termination: sweep.fom for termination, sweep in self.coarse.items()}

    @property
    def peak_codes(self) -> dict:
        return {termination: (sweep.lower.code, sweep.upper.code)
                for termination, sweep in self.coarse.items()}

    @property
    def valid(self) -> dict:
        return {termination: (sweep.lower.valid, sweep.upper.valid)
                for termination, sweep in self.coarse.items()}


def train(sweep: Callable[[Hashable, int], Sequence[int]],
          terminations: Sequence[Hashable] = TERMINATIONS,
          coarse_samples: int = COARSE_SAMPLES, fine_samples: int = FINE_SAMPLES) -> Training:
    """Coarse step over the terminations, then a fine step at the best.

    Training times out when no termination has two valid peaks, or when the
    fine sweep has lost one of them.  Samples a code are registers of the
    logic, so the benches can run short sweeps.
    """
    coarse = {termination: analyse(sweep(termination, coarse_samples), coarse_samples)
              for termination in terminations}

    # strictly larger only, so the first termination keeps a tie
    best = None
    for termination, result in coarse.items():
        if result.fom > 0 and (best is None or result.fom > coarse[best].fom):
            best = termination
    if best is None:
        return Training(coarse, None, None, None, True)

    fine = analyse(sweep(best, fine_samples), fine_samples)
    return Training(coarse, best, fine, fine.vref_code, not fine.valid)


# ---------------------------------------------------------------- reference centre

def full_sweep_centre(levels, iterations: int = 32) -> float:
    """Midpoint of the means of the lower and upper level clusters.

    The clusters are split at a threshold that moves to the midpoint of
    their means until it settles (two-means in one dimension), started
    halfway between the lowest and highest level.
    """
    levels = np.asarray(levels, dtype=float).ravel()
    if levels.size < 2 or np.isnan(levels).any():
        raise ValueError("levels must hold at least two values and no NaN")
    threshold = (levels.min() + levels.max()) / 2
    for _ in range(iterations):
        upper = levels > threshold
        if upper.all() or not upper.any():
            raise ValueError("levels do not form two clusters")
        centre = (levels[~upper].mean() + levels[upper].mean()) / 2
        if centre == threshold:
            break
        threshold = centre
    return float(threshold)
