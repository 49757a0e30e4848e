# ---------------------------------------------------------------------------
# waveform.py: edge-response waveforms from pulse decks
# ---------------------------------------------------------------------------
"""Waveforms of one node built from the victim's edges and the aggressors' pulses.

A pulse deck holds the victim high, sends it a run of low bits and then one
low bit on aggressor 1.  The victim's falling and rising edges are kept
apart, because the driver and the pad clamp make them differ, so a waveform
adds an edge response at each victim transition rather than one pulse for
each low bit.  The aggressors are linear and add a pulse for each low bit.
Times count from each bit's launch, and every waveform is on a grid of
`step` seconds with a whole number of steps to the UI.

An edge that follows the previous victim edge by exactly one UI meets a
driver and pad that have not settled, so a deck can go on with an isolated
zero and an isolated one.  Their second edges give the short responses,
fall_short and rise_short, which superpose takes for such an edge in place
of the fall and rise measured after a long run.
"""

from dataclasses import dataclass
from typing import Mapping

import numpy as np

from model import histogram, measure, prbs

RESPONSES  = ("fall", "rise", "aggressor1", "aggressor2")
AGGRESSORS = ("aggressor1", "aggressor2")
SHORT      = ("fall_short", "rise_short")     # optional, one UI after the previous edge

# amplitude distribution of model_levels
LEVEL_BITS    = 2032        # sixteen PRBS7 periods
LEVEL_SAMPLES = 16384

# delay scan of eye_centre, in UI; the bits it leaves at the end cover it
SCAN_UI   = 6
SCAN_TAIL = SCAN_UI + 2


# ---------------------------------------------------------------- pulse deck

@dataclass(frozen=True)
class PulseDeck:
    """Bit timing of a pulse deck.

    With isolated set, the deck goes on after the aggressor's bits with an
    isolated zero, spacing ones, a fall to spacing zeros, an isolated one
    and spacing zeros.
    """
    first:    float             # launch of bit 0, s
    lead:     int               # settled ones ahead of the victim's low run
    low_run:  int               # victim zeros between its falling and rising edge
    spacing:  int               # bits kept of each response but the fall
    isolated: bool = False      # isolated zero and one follow

    def fall_at(self, ui: float) -> float:
        return self.first + self.lead * ui

    def rise_at(self, ui: float) -> float:
        return self.fall_at(ui) + self.low_run * ui

    def aggressor_at(self, ui: float) -> float:
        return self.rise_at(ui) + self.spacing * ui

    @property
    def zero_bit(self) -> int:
        """The isolated zero; the rise and aggressor windows are its long high."""
        return self.lead + self.low_run + 2 * self.spacing

    @property
    def one_bit(self) -> int:
        """The isolated one, after spacing settled zeros."""
        return self.zero_bit + 1 + 2 * self.spacing

    @property
    def bits(self) -> int:
        return self.one_bit + 1 + self.spacing if self.isolated else self.zero_bit

    def victim(self) -> list[int]:
        bits = [1] * self.bits
        bits[self.lead:self.lead + self.low_run] = [0] * self.low_run
        if self.isolated:
            bits[self.zero_bit] = 0
            bits[self.zero_bit + 1 + self.spacing:self.one_bit] = [0] * self.spacing
            bits[self.one_bit + 1:] = [0] * self.spacing
        return bits

    def aggressor(self) -> list[int]:
        bits = [1] * self.bits
        bits[self.lead + self.low_run + self.spacing] = 0
        return bits


# ---------------------------------------------------------------- checks

def check_grid(ui: float, step: float) -> int:
    """Steps in one UI, which must be a whole number."""
    if not (np.isfinite(ui) and np.isfinite(step)) or ui <= 0 or step <= 0:
        raise ValueError(f"ui {ui!r} and step {step!r} must be positive")
    per_ui = int(round(ui / step))
    if per_ui < 1 or abs(ui / step - per_ui) > 1e-6:
        raise ValueError(f"ui {ui:.4g} s is not a whole number of {step:.4g} s steps")
    return per_ui


def check_bits(name: str, bits) -> np.ndarray:
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    return array


def check_responses(high: float, responses: Mapping) -> None:
    if not np.isfinite(high):
        raise ValueError(f"high level {high!r} is not a number")
    for name in RESPONSES:
        if name not in responses:
            raise ValueError(f"responses lack {name}")
    for name in RESPONSES + SHORT:
        if name not in responses:
            continue
        response = np.asarray(responses[name], dtype=float)
        if response.ndim != 1 or response.size == 0 or not np.isfinite(response).all():
            raise ValueError(f"response {name} must be a non-empty finite 1-D array")
    if not responses["fall"][-1] < 0:
        raise ValueError("the fall response does not settle below the high level")


def _vectors(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and node must be equal 1-D arrays of at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("time or node holds NaN or infinity")
    if (np.diff(t) <= 0).any():
        raise ValueError("time is not increasing")
    return t, v


# ---------------------------------------------------------------- responses

def crossings(t, v, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level in the given direction, interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    frac = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + frac * (t[index + 1] - t[index])


def pulse_responses(t, v, ui: float, step: float, deck: PulseDeck) -> tuple[float, dict]:
    """Edge responses of the victim and pulse responses of the aggressors at one node.

    Returns the settled high level and the responses: fall and rise for the
    victim, aggressor1 and aggressor2, the last a copy of the first, because
    the lines are symmetric about the victim.
    """
    t, v = _vectors(t, v)
    check_grid(ui, step)
    grid = np.arange(0, deck.spacing * ui, step)
    fall_at = deck.fall_at(ui)
    rise_at = deck.rise_at(ui)
    launch = deck.aggressor_at(ui)
    # The last point of a response can fall on the deck's last time point.
    if fall_at < t[0] or launch + grid[-1] > t[-1] + step / 2:
        raise ValueError(f"the deck from {t[0]:.4g} s to {t[-1]:.4g} s does not hold "
                         f"{fall_at:.4g} s to {launch + grid[-1]:.4g} s")

    high = float(np.interp(fall_at, t, v))
    fall = np.interp(fall_at + np.arange(0, deck.low_run * ui, step), t, v) - high
    low = high + fall[-1]
    responses = {
        "fall": fall,
        "rise": np.interp(rise_at + grid, t, v) - low,
    }
    responses["aggressor1"] = np.interp(launch + grid, t, v) - high
    responses["aggressor2"] = responses["aggressor1"].copy()
    return high, responses


def short_responses(t, v, ui: float, step: float, deck: PulseDeck, high: float,
                    responses: Mapping) -> dict:
    """Second edges of the deck's isolated zero and one: rise_short and fall_short.

    Each is the node less the superposed model of every earlier edge and
    pulse, the isolated bit's first edge included, over spacing bits from
    its launch.
    """
    if not deck.isolated:
        raise ValueError("the deck holds no isolated bits")
    t, v = _vectors(t, v)
    check_responses(high, responses)
    per_ui = check_grid(ui, step)
    grid = np.arange(0, deck.spacing * ui, step)
    victim, aggressor = deck.victim(), deck.aggressor()
    quiet = [1] * (len(victim) + 1)

    known = {name: responses[name] for name in RESPONSES}
    found = {}
    for name, launch_bit in (("rise_short", deck.zero_bit + 1), ("fall_short", deck.one_bit + 1)):
        launch = deck.first + launch_bit * ui
        if launch + grid[-1] > t[-1] + step / 2:
            raise ValueError(f"the deck ends at {t[-1]:.4g} s, before {launch + grid[-1]:.4g} s")

        # the isolated bit held on, so only its second edge is missing
        held = victim[:launch_bit] + [victim[launch_bit - 1]] * (len(victim) + 1 - launch_bit)
        model = superpose(high, known, held, aggressor + [1], quiet, ui, step)
        index = launch_bit * per_ui + np.arange(grid.size)
        found[name] = np.interp(launch + grid, t, v) - model[index]
        known[name] = found[name]
    return found


# ---------------------------------------------------------------- waveform

def superpose(high: float, responses: Mapping, victim, aggressor1, aggressor2,
              ui: float, step: float) -> np.ndarray:
    """Waveform of the node from bit 0's launch on.

    An edge response at each victim transition and a pulse for each low
    aggressor bit.  A transition exactly one UI after the previous one
    takes the short response where the responses hold it.  Each edge
    response holds its settled value after its window, so the levels settle
    where the transistors put them.
    """
    check_responses(high, responses)
    per_ui = check_grid(ui, step)
    victim = check_bits("victim", victim)
    for name, bits in (("aggressor1", aggressor1), ("aggressor2", aggressor2)):
        if len(check_bits(name, bits)) < len(victim):
            raise ValueError(f"{name} is shorter than the victim")

    length = len(victim) * per_ui
    wave = np.full(length, high)
    settled = np.zeros(length + 1)
    for index in range(1, len(victim)):
        if victim[index] == victim[index - 1]:
            continue
        name = "rise" if victim[index] else "fall"
        if index >= 2 and victim[index - 1] != victim[index - 2] and name + "_short" in responses:
            name += "_short"
        edge = responses[name]
        start = index * per_ui
        stop = min(start + len(edge), length)
        wave[start:stop] += edge[:stop - start]
        # Both edges settle on the same two levels, or a long pattern drifts.
        final = -responses["fall"][-1] if victim[index] else responses["fall"][-1]
        settled[min(start + len(edge), length)] += final
    wave += np.cumsum(settled)[:length]
    for bits, name in [(aggressor1, "aggressor1"), (aggressor2, "aggressor2")]:
        pulse = responses[name]
        for index, bit in enumerate(bits):
            if bit == 0:
                start = index * per_ui
                stop = min(start + len(pulse), length)
                wave[start:stop] += pulse[:stop - start]
    return wave


def model_levels(high: float, responses: Mapping, rng: np.random.Generator, ui: float,
                 step: float, settle: int):
    """Amplitude distribution of the node, sampled at random times.

    The victim carries PRBS7 and the aggressors PRBS9 and PRBS11.  The first
    settle bits are left out while the responses fill.  Returns the levels
    and the waveform with its victim bits.
    """
    victim = [1] + list(np.tile(prbs.prbs(7, 127, seed=0x7F), LEVEL_BITS // 127))
    aggressor1 = list(prbs.prbs(9, LEVEL_BITS + 1, seed=0x1A5))
    aggressor2 = list(prbs.prbs(11, LEVEL_BITS + 1, seed=0x5C3))
    wave = superpose(high, responses, victim, aggressor1, aggressor2, ui, step)
    skip = settle * int(round(ui / step))
    picks = rng.integers(skip, len(wave), size=LEVEL_SAMPLES)
    return wave[picks], (wave, victim)


# ---------------------------------------------------------------- eye and codes

def eye_centre(wave, victim, ui: float, step: float, vth: float,
               settle: int) -> tuple[float, float]:
    """Delay from launch to the centre of the waveform's window at vth, and its width.

    This is the point that a strobe sweep at that threshold would centre on.
    """
    t = np.arange(len(wave)) * step
    bits = np.array(victim[settle:len(victim) - SCAN_TAIL])
    start, stop = measure.eye_window(t, wave, bits, ui, settle * ui, vth, step,
                                     span=SCAN_UI * ui)
    return (start + stop) / 2, stop - start


def dac_margins(high: float, responses: Mapping, vdd: float) -> tuple[float, float]:
    """Codes between each settled attenuated level and the nearer end of the DAC."""
    low = high + responses["fall"][-1]
    codes = histogram.vref_code_of(np.array([low, high]), vdd)
    return float(codes[0]), float(histogram.CODES - 1 - codes[1])


def choose_dqs_code(table: Mapping[int, float], target: float, ui: float) -> int:
    """Shortest code whose delay, modulo one UI, lies nearest the target.

    Only codes within one UI of the shortest delay compete, because every
    phase is reached there and a longer code only adds jitter and energy.
    """
    if not table:
        raise ValueError("the strobe delay table is empty")
    first = min(table.values())
    window = [code for code in table if table[code] < first + ui]

    def distance(code):
        error = (table[code] - target) % ui
        return min(error, ui - error)
    return min(window, key=lambda code: (round(distance(code) * 1e13), table[code]))


def amplifier_delay(t, node, output, ui: float, deck: PulseDeck) -> float:
    """Delay from the node to the amplifier output on the victim's low run, at half swing."""
    t, node = _vectors(t, node)
    _, output = _vectors(t, output)
    launch = deck.fall_at(ui)
    window = (t > launch) & (t < launch + deck.low_run * ui)
    if not window.any():
        raise ValueError("the deck does not hold the victim's low run")
    times = []
    for wave in (node, output):
        start = float(np.interp(launch, t, wave))
        half = start + 0.5 * (wave[window].min() - start)
        edges = crossings(t[window], wave[window], half, False)
        if len(edges) == 0 or wave[window].min() > start - 0.05:
            raise ValueError("the victim pulse did not reach the node or the amplifier")
        times.append(edges[0])
    return float(times[1] - times[0])
