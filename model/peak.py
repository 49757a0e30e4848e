# ---------------------------------------------------------------------------
# peak.py: voltage and timing budgets by peak distortion
# ---------------------------------------------------------------------------
"""Peak distortion of the edge model at one node, the pad or att.

The node sits at its high level, adds an edge response at each victim
transition (rise and fall apart) and a pulse for each low aggressor bit.
The edges hold their settled value after n bits, so a bit sampled d
seconds after its launch sees

    v = level(b[n]) + sum over a < n of edge(b[a], b[a+1])(a*ui + phase)

where b[a] is the bit launched a bits before the newest launched one,
phase = d - floor(d/ui)*ui, level(b) is the high or the low level and the
edge is the rise where b[a] > b[a+1], the fall where b[a] < b[a+1] and
zero otherwise.  Where the edges hold short responses, an edge with
b[a+1] != b[a+2], one UI after the previous edge, takes the short one.
The sampled bit is b[floor(d/ui)].  The worst one and the worst zero are
taken over every one of the 2^(n+1) patterns, or 2^(n+2) with short
responses, so that the oldest edge knows its predecessor.  The
aggressors' bits are independent of the victim's, so each adds its worst
cursors, the sum of min(0, p(phase + j*ui)) to a one and of
max(0, p(phase + j*ui)) to a zero.

Noise and jitter are Gaussian.  At an error rate of 1e-12 the tail needs
Q = 7.034 standard deviations, where 0.5*erfc(Q/sqrt(2)) = 1e-12.  Voltage
noise of sigma_v asks for Q*sigma_v more than the threshold at both rails,
which shrinks the window at the threshold from its ends inward, and random
jitter of sigma_t takes Q*sigma_t off each side of what is left.  The stated
noise is 2 mV rms at att (3.6 mV at the pad), the monitor noise that the
lane bench states, because the data slicers look through the same amplifier
and StrongARM design.  The stated random jitter is 1 ps rms, for the strobe
path's 30 or so gates at about 0.2 ps rms each.  The bounded strobe jitter
of the timing budget stays a line of its own.

The slicers' thresholds that the benches measure are those of the nominal
slicers at the corner.  Mismatch adds an offset of 4.27 mV rms at a slicer's
input (20 mismatch samples of the StrongARM at the slow corner), 0.85 mV rms
at att through the amplifier's least DC gain of 5.  The timing margin takes
3 sigma of it at both rails on top of the noise, for the worst chip in about
a thousand.  An error probability is that of one chip at the offsets it is
given, because the logic on the model runs one chip.
"""

import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np

from model import histogram, measure, waveform

Q_BER     = 7.034                # 0.5 erfc(Q / sqrt 2) = 1e-12
NOISE_ATT = 2.0e-3               # V rms at att
NOISE_PAD = NOISE_ATT / histogram.ATTEN_GAIN
JITTER    = 1.0e-12              # s rms

# slicer offset over mismatch
SLICER_OFFSET_SIGMA = 4.27e-3    # V rms at a slicer's input
AMP_GAIN_MIN        = 5.0        # the amplifier's least DC gain
OFFSET_ATT          = SLICER_OFFSET_SIGMA / AMP_GAIN_MIN
OFFSET_K            = 3.0        # sigmas of offset that a margin holds

# timing budget at the slow corner, s
QUANTIZATION  = 13e-12           # delay step
SKEW          = 15e-12           # clk and clk_b against half a period
STROBE_JITTER = 20e-12
APERTURE      = 40e-12

MAX_BITS     = 12                # bits an edge may span, for 2^(n+1) patterns
HERMITE      = 7                 # Gauss-Hermite nodes for the jitter mean
CHUNK        = 256               # delays searched at once


# ---------------------------------------------------------------- edge model

@dataclass(frozen=True, eq=False)
class Edges:
    """Settled high level and responses of one node on a grid of step seconds."""
    high:      float
    responses: Mapping           # fall, rise, aggressor1, aggressor2, fall_short, rise_short
    ui:        float
    step:      float

    def __post_init__(self):
        waveform.check_responses(self.high, self.responses)
        waveform.check_grid(self.ui, self.step)
        if self.bits > MAX_BITS:
            raise ValueError(f"the edges span {self.bits} bits, at most {MAX_BITS} are searched")

    @property
    def low(self) -> float:
        return self.high + float(self.responses["fall"][-1])

    @property
    def swing(self) -> float:
        return self.high - self.low

    @property
    def per_ui(self) -> int:
        return int(round(self.ui / self.step))

    @property
    def short(self) -> bool:
        return any(name in self.responses for name in waveform.SHORT)

    @property
    def bits(self) -> int:
        """Bits the longest victim edge spans before it holds its settled value."""
        names = [name for name in ("fall", "rise") + waveform.SHORT if name in self.responses]
        return self.span(max(len(self.responses[name]) for name in names))

    def span(self, points: int) -> int:
        return max(1, math.ceil((points - 1) / self.per_ui - 1e-9))

    def edge(self, rising: bool, times, short: bool = False) -> np.ndarray:
        """Victim edge at times after its launch; every edge settles on the same two levels.

        A short edge falls back to the long one where the responses lack it.
        """
        fall = float(self.responses["fall"][-1])
        name = "rise" if rising else "fall"
        if short and name + "_short" in self.responses:
            name += "_short"
        return _held(self.responses[name], times, self.step, -fall if rising else fall)

    def pulse(self, name: str, times) -> np.ndarray:
        return _held(self.responses[name], times, self.step, 0.0)


def _held(response, times, step: float, settled: float) -> np.ndarray:
    response = np.asarray(response, dtype=float)
    grid = np.arange(response.size) * step
    return np.interp(times, grid, response, left=0.0, right=settled)


def from_deck(t, v, ui: float, step: float, deck: waveform.PulseDeck) -> Edges:
    """Edge model of any node of a pulse deck, v(dq) or v(xs.att).

    The short edges are included where the deck holds isolated bits.
    """
    high, responses = waveform.pulse_responses(t, v, ui, step, deck)
    if deck.isolated:
        responses.update(waveform.short_responses(t, v, ui, step, deck, high, responses))
    return Edges(high, responses, ui, step)


def half_speed(edges: Edges) -> Edges:
    """The same node with every bit sent twice: UI doubled, each aggressor bit twice as long.

    The short responses are dropped, because at half speed no victim edge
    follows another by one full-speed UI.
    """
    responses = {name: response for name, response in edges.responses.items()
                 if name not in waveform.SHORT}
    for name in waveform.AGGRESSORS:
        pulse = np.asarray(responses[name], dtype=float)
        doubled = np.concatenate([pulse, np.zeros(edges.per_ui)])
        doubled[edges.per_ui:] += pulse
        responses[name] = doubled
    return Edges(edges.high, responses, 2 * edges.ui, edges.step)


# ---------------------------------------------------------------- worst levels

def scan(edges: Edges) -> np.ndarray:
    """Sampling delays from a bit's launch over every bit its edges reach."""
    return np.arange((edges.bits + 1) * edges.per_ui) * edges.step


def _delays(edges: Edges, delays) -> np.ndarray:
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    if delays.ndim != 1 or not np.isfinite(delays).all():
        raise ValueError("delays must be finite numbers")
    if delays.min() < 0 or delays.max() >= (edges.bits + 1) * edges.ui:
        raise ValueError(f"delays must lie from 0 to {edges.bits + 1} UI after the launch")
    return delays


def _split(edges: Edges, delays: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Bits launched after the sampled one, and the phase within the newest."""
    newer = np.floor(delays / edges.ui + 1e-9).astype(int)
    return newer, np.maximum(delays - newer * edges.ui, 0.0)


def victim_levels(edges: Edges, delays) -> tuple[np.ndarray, np.ndarray]:
    """Worst one and worst zero of the victim's own patterns at each delay."""
    delays = _delays(edges, delays)
    n = edges.bits

    # pattern bit a was launched a bits before the newest; bit n has settled
    width = n + 2 if edges.short else n + 1
    patterns = (np.arange(2 ** width)[:, None] >> np.arange(width)) & 1
    recent, before = patterns[:, :n], patterns[:, 1:n + 1]
    level = np.where(patterns[:, n] == 1, edges.high, edges.low)
    rises, falls = recent > before, recent < before
    if edges.short:
        after_edge = before != patterns[:, 2:n + 2]
    else:
        after_edge = np.zeros(recent.shape, dtype=bool)
    kinds = [(True, False, rises & ~after_edge), (True, True, rises & after_edge),
             (False, False, falls & ~after_edge), (False, True, falls & after_edge)]

    one = np.empty(delays.size)
    zero = np.empty(delays.size)
    for first in range(0, delays.size, CHUNK):
        part = slice(first, first + CHUNK)
        newer, phase = _split(edges, delays[part])
        ages = np.arange(n)[:, None] * edges.ui + phase[None, :]
        values = level[:, None] + sum(chosen.astype(float) @ edges.edge(rising, ages, short)
                                      for rising, short, chosen in kinds)
        sampled = patterns[:, newer] == 1
        one[part] = np.where(sampled, values, np.inf).min(axis=0)
        zero[part] = np.where(sampled, -np.inf, values).max(axis=0)
    return one, zero


def aggressor_levels(edges: Edges, delays) -> tuple[np.ndarray, np.ndarray]:
    """Worst aggressor cursors at each delay: the most they pull down and push up."""
    delays = _delays(edges, delays)
    _, phase = _split(edges, delays)
    down = np.zeros(delays.size)
    up = np.zeros(delays.size)
    for name in waveform.AGGRESSORS:
        cursors = np.arange(edges.span(len(edges.responses[name])) + 1)
        values = edges.pulse(name, cursors[:, None] * edges.ui + phase[None, :])
        down += np.minimum(values, 0.0).sum(axis=0)
        up += np.maximum(values, 0.0).sum(axis=0)
    return down, up


def worst_levels(edges: Edges, delays) -> tuple[np.ndarray, np.ndarray]:
    """Worst one and worst zero at each delay, aggressors included."""
    one, zero = victim_levels(edges, delays)
    down, up = aggressor_levels(edges, delays)
    return one + down, zero + up


def eye_height(edges: Edges, delays) -> np.ndarray:
    one, zero = worst_levels(edges, delays)
    return one - zero


# ---------------------------------------------------------------- eye at a threshold

def eye_window(edges: Edges, vth: float, margin: float = 0.0) -> tuple[float, float] | None:
    """Widest run of delays where the worst one and zero clear vth by margin.

    Returns its first and last delay, interpolated between steps, or None
    when the eye is closed.
    """
    if not np.isfinite(vth) or not np.isfinite(margin) or margin < 0:
        raise ValueError(f"threshold {vth!r} and margin {margin!r} must be finite, margin >= 0")
    delays = scan(edges)
    one, zero = worst_levels(edges, delays)
    clear = np.minimum(one - vth, vth - zero) - margin

    length, first = measure.widest_run(clear)
    if length == 0:
        return None
    last = first + length - 1
    if first == 0 or last == delays.size - 1:
        raise ValueError("the eye reaches an end of the scan, the edges are not causal")
    return _crossing(delays, clear, first - 1), _crossing(delays, clear, last)


def eye_width(edges: Edges, vth: float, margin: float = 0.0) -> float:
    window = eye_window(edges, vth, margin)
    return 0.0 if window is None else window[1] - window[0]


def _crossing(delays: np.ndarray, clear: np.ndarray, index: int) -> float:
    fraction = clear[index] / (clear[index] - clear[index + 1])
    return float(delays[index] + fraction * (delays[index + 1] - delays[index]))


# ---------------------------------------------------------------- budgets

@dataclass(frozen=True)
class VoltageBudget:
    swing:     float        # high - low
    isi:       float        # the victim's own edges, reflections included
    crosstalk: float        # worst aggressor cursors at both rails
    noise:     float        # 2 * Q * sigma_v
    delay:     float        # sampling delay of the largest opening

    @property
    def height(self) -> float:
        return self.swing - self.isi - self.crosstalk - self.noise


def voltage_budget(edges: Edges, noise: float = 0.0) -> VoltageBudget:
    """Budget at the delay of the largest eye height."""
    _check_sigma("noise", noise)
    delays = scan(edges)
    one, zero = victim_levels(edges, delays)
    down, up = aggressor_levels(edges, delays)
    height = (one + down) - (zero + up)
    best = int(np.argmax(height))
    return VoltageBudget(edges.swing, float(edges.swing - (one - zero)[best]),
                         float((up - down)[best]), 2 * Q_BER * noise, float(delays[best]))


@dataclass(frozen=True)
class TimingBudget:
    ui:            float
    eye_width:     float    # at the threshold, peak distortion alone
    noise:         float    # width lost to Q * sigma_v at both rails
    random_jitter: float    # 2 * Q * sigma_t
    quantization:  float
    skew:          float
    strobe_jitter: float
    aperture:      float
    offset:        float = 0.0  # width lost to OFFSET_K * sigma_offset beyond the noise

    @property
    def margin(self) -> float:
        """Both sides together, in seconds."""
        return (self.eye_width - self.noise - self.offset - self.random_jitter
                - self.quantization - self.skew - self.strobe_jitter - self.aperture)

    @property
    def margin_ui(self) -> float:
        return self.margin / self.ui


def timing_budget(edges: Edges, vth: float, noise: float = 0.0, jitter: float = 0.0,
                  quantization: float = QUANTIZATION, skew: float = SKEW,
                  strobe_jitter: float = STROBE_JITTER, aperture: float = APERTURE,
                  offset_sigma: float = OFFSET_ATT) -> TimingBudget:
    """Eye width at vth less the timing items; noise, jitter and the slicers'
    offset spread are rms at the node.

    With noise, jitter and offset at zero this is the budget table.  With the
    stated noise and jitter, margin_ui is the timing margin at an error rate
    of 1e-12 of a chip whose slicer sits OFFSET_K sigma off.
    """
    _check_sigma("noise", noise)
    _check_sigma("jitter", jitter)
    for name, value in (("quantization", quantization), ("skew", skew),
                        ("strobe_jitter", strobe_jitter), ("aperture", aperture),
                        ("offset_sigma", offset_sigma)):
        _check_sigma(name, value)
    width = eye_width(edges, vth)
    noisy = eye_width(edges, vth, Q_BER * noise)
    offset = noisy - eye_width(edges, vth, Q_BER * noise + OFFSET_K * offset_sigma)
    return TimingBudget(edges.ui, width, width - noisy, 2 * Q_BER * jitter, quantization, skew,
                        strobe_jitter, aperture, offset)


def _check_sigma(name: str, value: float) -> None:
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{name} {value!r} must be a finite number >= 0")


# ---------------------------------------------------------------- error probability

_erfc = np.vectorize(math.erfc, otypes=[float])


def gaussian_tail(x) -> np.ndarray:
    """Q(x) = 0.5 erfc(x / sqrt 2), the chance that a unit Gaussian exceeds x."""
    x = np.asarray(x, dtype=float)
    tail = np.zeros(x.shape)
    # erfc underflows to 0 past x = 38, so only the rest is computed
    near = ~(x >= 38.0)
    tail[near] = 0.5 * _erfc(x[near] / math.sqrt(2))
    return tail


def error_probability(edges: Edges, victim, delays, vth: float, noise: float,
                      jitter: float = 0.0, offsets=(0.0, 0.0), aggressor1=None,
                      aggressor2=None, points: int = HERMITE) -> np.ndarray:
    """Mean error probability per bit with the bits sampled at each delay.

    The bit sequences repeat, so every bit sees the neighbours the pattern
    gives it, and quiet aggressors hold high.  Bit k is sampled at
    k*ui + delay + jitter and decides one where v > vth + offsets[k % len(offsets)],
    so with margin m[k] = (v - vth - offset) for a one and the negative for a zero

        P = mean over k of E_jitter[ Q(m[k] / noise) ]

    with the mean over Gaussian jitter taken by a Gauss-Hermite rule.  P is
    that of one chip whose slicers sit at the given offsets, as the sampler's
    tables draw it.
    """
    victim = waveform.check_bits("victim", victim)
    count = victim.size
    sequences = []
    for name, bits in (("aggressor1", aggressor1), ("aggressor2", aggressor2)):
        bits = np.ones(count, dtype=int) if bits is None else waveform.check_bits(name, bits)
        if bits.size != count:
            raise ValueError(f"{name} holds {bits.size} bits, the victim {count}")
        sequences.append(bits)
    _check_sigma("noise", noise)
    _check_sigma("jitter", jitter)
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if offsets.ndim != 1 or offsets.size == 0 or not np.isfinite(offsets).all():
        raise ValueError("offsets must be a non-empty list of numbers")
    if not np.isfinite(vth):
        raise ValueError(f"threshold {vth!r} is not a number")
    if not isinstance(points, int) or points < 1:
        raise ValueError(f"points {points!r} must be a positive integer")
    scalar = np.ndim(delays) == 0
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    if delays.ndim != 1 or not np.isfinite(delays).all() or delays.min() < 0:
        raise ValueError("delays must be finite and not negative")

    # jitter nodes and weights, E[f] = sum w f(sqrt(2) sigma x) / sqrt(pi)
    if jitter > 0:
        nodes, weights = np.polynomial.hermite.hermgauss(points)
        shifts, weights = math.sqrt(2) * jitter * nodes, weights / math.sqrt(math.pi)
    else:
        shifts, weights = np.zeros(1), np.ones(1)

    # one idle high bit, then history, the sequence and enough bits to sample it
    history = edges.bits + 1
    reach = delays.max() + max(0.0, shifts.max())
    after = math.ceil(reach / edges.ui) + 1
    index = np.arange(-history, count + after) % count
    wave = waveform.superpose(edges.high, edges.responses, np.r_[1, victim[index]],
                              np.r_[1, sequences[0][index]], np.r_[1, sequences[1][index]],
                              edges.ui, edges.step)
    grid = np.arange(wave.size) * edges.step

    launches = (1 + history + np.arange(count)) * edges.ui
    times = (launches[None, None, :] + delays[:, None, None] + shifts[None, :, None])
    sign = 2.0 * victim - 1.0
    threshold = vth + offsets[np.arange(count) % offsets.size]
    margin = (np.interp(times, grid, wave) - threshold) * sign
    if noise > 0:
        wrong = gaussian_tail(margin / noise)
    else:
        wrong = (margin < 0) + 0.5 * (margin == 0)
    probability = np.tensordot(weights, wrong, axes=([0], [1])).mean(axis=1)
    return float(probability[0]) if scalar else probability
