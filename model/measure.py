# ---------------------------------------------------------------------------
# measure.py: bit errors, decisions, pad eye and energy per bit
# ---------------------------------------------------------------------------
"""Measurements of the lane, on ngspice vectors or on model waveforms.

Times are in seconds, voltages in volts and currents in amperes.  Every
function raises ValueError on input it cannot measure, because a figure
taken from a garbled waveform would pass for a real one.
"""

import numpy as np

# a lag search on fewer bits can match a wrong lag by chance; 16 is also
# the count of error-free bits on which the logic's checker locks
MIN_BITS = 16


# ---------------------------------------------------------------- checks

def _bits(name: str, values) -> np.ndarray:
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of bits")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of at least two points")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("waveform contains NaN")
    if (np.diff(t) < 0).any():
        raise ValueError("time is not monotonic")
    return t, v


def _covered(t: np.ndarray, times: np.ndarray, what: str) -> None:
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"{what} from {times.min():.4g} s to {times.max():.4g} s "
                         f"lie outside the waveform, {t[0]:.4g} s to {t[-1]:.4g} s")


# ---------------------------------------------------------------- bit errors

def compare_bits(sent, received, max_lag: int = 16) -> tuple[int, int, int]:
    """Errors of received[k + lag] against sent[k], at the lag with fewest.

    Every sent bit is compared at every lag, so received must hold
    len(sent) + max_lag bits.  Returns (errors, bits, lag).
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if max_lag < 0:
        raise ValueError(f"max_lag {max_lag} is negative")
    if sent.size < MIN_BITS:
        raise ValueError(f"{sent.size} sent bits, at least {MIN_BITS} are needed")
    if received.size < sent.size + max_lag:
        raise ValueError(f"{received.size} received bits, {sent.size + max_lag} are needed "
                         f"for {sent.size} bits at lags up to {max_lag}")

    errors = [int(np.count_nonzero(received[lag:lag + sent.size] != sent))
              for lag in range(max_lag + 1)]
    lag = int(np.argmin(errors))
    return errors[lag], int(sent.size), lag


# ---------------------------------------------------------------- slicer decisions

def sample_decisions(t, v, edges, threshold: float) -> np.ndarray:
    """Slicer output read at the clock edges, 1 where v > threshold."""
    t, v = _waveform(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or np.isnan(edges).any():
        raise ValueError("edges must be a non-empty 1-D array without NaN")
    _covered(t, edges, "edges")
    return (np.interp(edges, t, v) > threshold).astype(np.int8)


# ---------------------------------------------------------------- pad eye

def eye(t, v, bits, ui: float, t_first: float, vth: float, step: float,
        span: float | None = None) -> tuple[float, float, float]:
    """Inner eye height, eye width in UI and best sampling delay.

    Bit k is sampled at t_first + k*ui + d for d from 0 to span (three UI by
    default), in steps of `step`.  The height is the largest inner opening
    min(v at ones) - max(v at zeros).  The width is the run of delays around
    the best one in which every one lies above vth and every zero below it,
    with its ends interpolated between steps, capped at one UI.
    Returns (eye_height, eye_width_ui, best_delay).
    """
    t, v = _waveform(t, v)
    bits = _bits("bits", bits).astype(bool)
    if not bits.any() or bits.all():
        raise ValueError("bits must hold both ones and zeros")
    if ui <= 0 or step <= 0:
        raise ValueError("ui and step must be positive")
    span = 3 * ui if span is None else span
    if span < ui:
        raise ValueError(f"delay span {span:.4g} s is shorter than one UI")

    # samples at every delay, rows are delays
    delays = np.arange(0.0, span + step / 2, step)
    times = t_first + np.arange(bits.size)[None, :] * ui + delays[:, None]
    _covered(t, times, "bit samples")
    samples = np.interp(times, t, v)
    lowest_one = samples[:, bits].min(axis=1)
    highest_zero = samples[:, ~bits].max(axis=1)

    height = lowest_one - highest_zero
    best = int(np.argmax(height))

    margin = np.minimum(lowest_one - vth, vth - highest_zero)
    width = _open_width(delays, margin, best) / ui
    return float(height[best]), min(width, 1.0), float(delays[best])


def eye_window(t, v, bits, ui: float, t_first: float, vth: float, step: float,
               span: float) -> tuple[float, float]:
    """Widest run of sampling delays in which every bit lies on its side of vth.

    Bit k is sampled at t_first + k*ui + d for d from 0 to span.  This is the
    window that a strobe sweep at threshold vth would pass.  Returns its first
    and last delay, with the ends interpolated between steps.
    """
    t, v = _waveform(t, v)
    bits = _bits("bits", bits).astype(bool)
    if not bits.any() or bits.all():
        raise ValueError("bits must hold both ones and zeros")
    if ui <= 0 or step <= 0 or span < ui:
        raise ValueError("ui and step must be positive and span at least one UI")
    delays = np.arange(0.0, span + step / 2, step)
    times = t_first + np.arange(bits.size)[None, :] * ui + delays[:, None]
    _covered(t, times, "bit samples")
    samples = np.interp(times, t, v)
    margin = np.minimum(samples[:, bits].min(axis=1) - vth, vth - samples[:, ~bits].max(axis=1))

    length, first = widest_run(margin)
    if length == 0:
        raise ValueError(f"the eye is closed at {vth:.4g} V for every delay")
    last = first + length - 1
    if first == 0 or last == margin.size - 1:
        raise ValueError("the open eye reaches an end of the delay scan, widen the span "
                         "or move t_first")
    return _crossing(delays, margin, first - 1), _crossing(delays, margin, last)


def widest_run(margin) -> tuple[int, int]:
    """Length and first index of the longest run of positive values (0, 0 if none)."""
    best, start = (0, 0), None
    for index, is_open in enumerate(list(np.asarray(margin) > 0) + [False]):
        if is_open and start is None:
            start = index
        if not is_open and start is not None:
            if index - start > best[0]:
                best = (index - start, start)
            start = None
    return best


def _open_width(delays: np.ndarray, margin: np.ndarray, centre: int) -> float:
    if margin[centre] <= 0:
        return 0.0
    first = centre
    while first > 0 and margin[first - 1] > 0:
        first -= 1
    last = centre
    while last < margin.size - 1 and margin[last + 1] > 0:
        last += 1
    if first == 0 or last == margin.size - 1:
        raise ValueError("the open eye reaches an end of the delay scan, widen the span "
                         "or move t_first")
    return _crossing(delays, margin, last) - _crossing(delays, margin, first - 1)


def _crossing(delays: np.ndarray, margin: np.ndarray, i: int) -> float:
    """Delay where margin crosses zero between points i and i + 1."""
    fraction = margin[i] / (margin[i] - margin[i + 1])
    return delays[i] + fraction * (delays[i + 1] - delays[i])


# ---------------------------------------------------------------- energy

def energy_pj_per_bit(t, supplies, t_start: float, t_stop: float, bits: int) -> float:
    """Energy drawn from the supplies over the window, per bit, in pJ.

    Each supply is (voltage, current) with ngspice's sign, where a source
    that delivers power carries negative current, so the energy is
    -sum of the integral of v*i.
    """
    t = np.asarray(t, dtype=float)
    if not supplies:
        raise ValueError("no supplies")
    if bits <= 0:
        raise ValueError(f"bit count {bits} must be positive")
    if not t_start < t_stop:
        raise ValueError(f"window {t_start:.4g} s to {t_stop:.4g} s is empty")

    energy = 0.0
    for voltage, current in supplies:
        _, voltage = _waveform(t, voltage)
        _, current = _waveform(t, current)
        _covered(t, np.array([t_start, t_stop]), "window ends")
        energy -= _integral(t, voltage * current, t_start, t_stop)
    return energy / bits * 1e12


def _integral(t: np.ndarray, y: np.ndarray, t_start: float, t_stop: float) -> float:
    """Trapezoid integral of y over [t_start, t_stop], ends interpolated."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, y)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))
