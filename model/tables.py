# ---------------------------------------------------------------------------
# tables.py: probability tables for the logic's sampler
# ---------------------------------------------------------------------------
"""Tables from which the SystemVerilog sampler of the model bench draws.

The three files are read with $readmemh.  Each holds one value a line in
lower-case hexadecimal of fixed width, with no prefix, comment or blank
line, and every line ends in a newline.  A draw takes a uniform word u of
the field's width and counts an event when u is below the field, so a zero
field never fires.

monitor.hex holds 384 lines of 4 digits.  Line 128*s + c is the monitor's
probability of a one at odt_sel s and Vref code c, as round(P * 65535),
where odt_sel 0, 1 and 2 are 120, 60 and 40 ohm.  P is for asynchronous
sampling of that termination's attenuated level distribution against the
DAC at code c, with the monitor's offset and Gaussian noise.

strobe.hex holds 512 lines of 10 digits.  Line 256*r + c is DQS code c at
rate r, 0 for full speed (1.6 Gb/s) and 1 for half speed (0.8 Gb/s).  The
strobe edge that leaves the DRAM with bit e samples att at
d = strobe delay of the code + strobe pad offset - data path delay after
that bit's launch, and decides the bit whose eye window holds the sample.
A bit's window opens at its launch plus the model's eye centre less half a
full-speed UI and lasts one UI of the rate.  Bits 39:32 are the whole-bit
offset, floor((d - opening) / UI) plus a read latency of four full-speed bits
(two at half speed), so the edge that left with bit e decides bit
e + offset - latency and a short code that samples ahead of its own bit's
window still has an offset of zero or more.  Bits 31:0 are round(P * 2^32 - 1) clipped to 0 .. 2^32 - 1,
where P is the probability that the decision is wrong, at the trained Vref
with the data slicers' offsets, for a sample at the same phase within the
decided bit's window.  The even slicer samples on the rising strobe edges,
which leave with the even bits, so it decides the bits of the offset's
parity.  Half speed is the same waveform model with every bit sent twice,
so its UI is 1250 ps and no edge takes a short response.

zq.hex holds 144 lines of 1 digit, 0 or 1.  Lines 0 to 31 are the ZQ
comparator's decisions at codes 0 to 31 in the straight search, lines 32
to 63 in the swapped search, and lines 64 to 79 the odt trim comparison's
decisions at trim codes 0 to 15.  Lines 80 to 111 and 112 to 143 are the
pull-up comparator's decisions at pull-up codes 0 to 31, straight and
swapped, taken with the pull-down replicas at the ZQ code.
"""

import os
from typing import Mapping, Sequence

import numpy as np

from model import histogram, peak, prbs, waveform

ODT_SELECT   = (120, 60, 40)
STROBE_CODES = 256
ZQ_CODES     = 32
TRIM_CODES   = 16
MONITOR_FULL = 65535
ERROR_FULL   = 2 ** 32 - 1
OFFSET_FULL  = 255
ERROR_BITS   = 2032             # sixteen PRBS7 periods
LATENCY_BITS = 4                # read latency of the DRAM side, full-speed bits

# name, lines and hex digits of each file
FILES = {
    "monitor": ("monitor.hex", len(ODT_SELECT) * histogram.CODES, 4),
    "strobe":  ("strobe.hex",  2 * STROBE_CODES,                  10),
    "zq":      ("zq.hex",      4 * ZQ_CODES + TRIM_CODES,         1),
}


# ---------------------------------------------------------------- monitor

def monitor_table(levels: Mapping[int, Sequence[float]], vdd: float, offset: float = 0.0,
                  noise: float = peak.NOISE_ATT) -> np.ndarray:
    """round(P(one) * 65535) for each termination and Vref code, shape (3, 128)."""
    if set(levels) != set(ODT_SELECT):
        raise ValueError(f"levels are for {sorted(levels)} ohm, {sorted(ODT_SELECT)} are needed")
    rows = [histogram.monitor_probability(levels[ohm], vdd, offset, noise) for ohm in ODT_SELECT]
    return np.rint(np.array(rows) * MONITOR_FULL).astype(np.int64)


# ---------------------------------------------------------------- strobe

def error_bits() -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """PRBS7 on the victim, PRBS9 and PRBS11 on the aggressors, as in the lane."""
    victim = np.tile(prbs.prbs(7, 127, seed=0x7F), ERROR_BITS // 127)
    return victim, prbs.prbs(9, ERROR_BITS, seed=0x1A5), prbs.prbs(11, ERROR_BITS, seed=0x5C3)


def sampling_delays(delays: Mapping[int, float], data_delay: float,
                    pad_offset: float) -> np.ndarray:
    """Delay from a bit's launch to the sample at att of the strobe edge that left with it.

    The strobe table runs from the DQS pad crossing to the slicer clock, the
    pad offset is that crossing less the launch of an even bit, and the data
    path delay runs from att to the slicer decision.
    """
    missing = [code for code in range(STROBE_CODES) if code not in delays]
    if missing:
        raise ValueError(f"the strobe table lacks {len(missing)} codes, first {missing[0]}")
    table = np.array([delays[code] for code in range(STROBE_CODES)], dtype=float)
    if not (np.isfinite(table).all() and np.isfinite(data_delay) and np.isfinite(pad_offset)):
        raise ValueError("strobe delays, data delay and pad offset must be finite")
    return table + pad_offset - data_delay


def strobe_table(edges: peak.Edges, delays: Mapping[int, float], data_delay: float,
                 pad_offset: float, centre: float, vref: float, offsets=(0.0, 0.0),
                 noise: float = peak.NOISE_ATT, jitter: float = peak.JITTER,
                 bits=None) -> np.ndarray:
    """Whole-bit offset and error field for each rate and DQS code, shape (2, 256).

    The edges are those of att at full speed, centre is the full-speed eye
    centre from a bit's launch as the lane's code choice takes it, and vref,
    offsets (even slicer, odd slicer) and noise are in volts at att.
    """
    sample = sampling_delays(delays, data_delay, pad_offset)
    if not np.isfinite(centre):
        raise ValueError(f"eye centre {centre!r} is not a number")
    opening = centre - edges.ui / 2
    if opening < 0:
        raise ValueError(f"an eye centre of {centre:.4g} s opens the window before the launch")
    victim, aggressor1, aggressor2 = error_bits() if bits is None else bits
    if np.shape(offsets) != (2,):
        raise ValueError("offsets must hold the even and the odd slicer's offset")
    if len(victim) % 2:
        raise ValueError("the victim's bits must repeat with an even period, so each slicer "
                         "keeps its bits")
    even, odd = offsets

    rows = []
    for rate in (edges, peak.half_speed(edges)):
        whole = np.floor((sample - opening) / rate.ui + 1e-9).astype(np.int64)
        since_launch = sample - whole * rate.ui

        # A short code can sample ahead of its own bit's window, which is an
        # offset of -1; the stored offset adds a fixed read latency of four
        # full-speed bits, even at both rates so each slicer keeps its bits.
        stored = whole + LATENCY_BITS * int(round(edges.ui / rate.ui * 2)) // 2
        if stored.min() < 0 or stored.max() > OFFSET_FULL:
            raise ValueError(f"whole-bit offsets from {whole.min()} to {whole.max()} "
                             f"do not fit 0 .. {OFFSET_FULL} after the read latency")

        # an odd offset hands the even bits to the odd slicer
        probability = np.empty(STROBE_CODES)
        for parity, pair in ((0, (even, odd)), (1, (odd, even))):
            chosen = whole % 2 == parity
            if chosen.any():
                probability[chosen] = peak.error_probability(
                    rate, victim, since_launch[chosen], vref, noise, jitter, pair,
                    aggressor1, aggressor2)
        field = np.clip(np.rint(probability * 2.0 ** 32 - 1), 0, ERROR_FULL).astype(np.int64)
        rows.append((stored << 32) | field)
    return np.array(rows)


def strobe_fields(words) -> tuple[np.ndarray, np.ndarray]:
    """Whole-bit offsets and error fields of strobe words."""
    words = np.asarray(words, dtype=np.int64)
    return words >> 32, words & ERROR_FULL


# ---------------------------------------------------------------- ZQ

def zq_table(straight: Sequence[int], swapped: Sequence[int], trim: Sequence[int],
             pull_up_straight: Sequence[int], pull_up_swapped: Sequence[int]) -> np.ndarray:
    """Comparator decisions: straight and swapped ZQ search, the odt trim, then
    the straight and swapped pull-up search."""
    parts = []
    for name, decisions, count in (("straight", straight, ZQ_CODES), ("swapped", swapped, ZQ_CODES),
                                   ("trim", trim, TRIM_CODES),
                                   ("pull-up straight", pull_up_straight, ZQ_CODES),
                                   ("pull-up swapped", pull_up_swapped, ZQ_CODES)):
        decisions = waveform.check_bits(name, decisions)
        if decisions.size != count:
            raise ValueError(f"{name} holds {decisions.size} decisions, {count} are needed")
        parts.append(decisions.astype(np.int64))
    return np.concatenate(parts)


# ---------------------------------------------------------------- files

def write_tables(folder: str, monitor, strobe, zq) -> dict:
    """Write the three files into folder; returns their paths by name."""
    paths = {}
    for name, values in (("monitor", monitor), ("strobe", strobe), ("zq", zq)):
        filename, lines, digits = FILES[name]
        values = np.asarray(values).ravel()
        if values.size != lines or values.dtype.kind not in "iu":
            raise ValueError(f"{name} needs {lines} integers, not {values.size} of {values.dtype}")
        if values.min() < 0 or values.max() >= 16 ** digits:
            raise ValueError(f"{name} values do not fit {digits} hex digits")
        paths[name] = os.path.join(folder, filename)
        with open(paths[name], "w") as handle:
            handle.write("".join(f"{int(value):0{digits}x}\n" for value in values))
    return paths


def read_tables(folder: str) -> dict:
    """The three files of folder: monitor (3, 128), strobe (2, 256) and zq (144,)."""
    shapes = {"monitor": (len(ODT_SELECT), histogram.CODES), "strobe": (2, STROBE_CODES),
              "zq": (FILES["zq"][1],)}
    tables = {}
    for name, (filename, lines, digits) in FILES.items():
        path = os.path.join(folder, filename)
        if not os.path.isfile(path):
            raise ValueError(f"{path} is missing")
        with open(path) as handle:
            text = handle.read()
        rows = text.split("\n")
        if rows[-1] != "" or len(rows) != lines + 1:
            raise ValueError(f"{path} holds {len(rows) - 1} lines, {lines} are needed")
        values = []
        for number, row in enumerate(rows[:-1]):
            if len(row) != digits or any(char not in "0123456789abcdef" for char in row):
                raise ValueError(f"{path} line {number + 1} is not {digits} hex digits: {row!r}")
            values.append(int(row, 16))
        tables[name] = np.array(values, dtype=np.int64).reshape(shapes[name])
    if not np.isin(tables["zq"], (0, 1)).all():
        raise ValueError("zq.hex holds a decision other than 0 or 1")
    return tables
