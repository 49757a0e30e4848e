#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_tables.py: sampler table sets of the logic bench
# ---------------------------------------------------------------------------
"""Table sets of the logic bench, written by the model's own table functions.

The inputs are synthetic: a two-level attenuated distribution for each
termination from PRBS7 with a few ISI cursors and two crosstalk aggressors,
an edge model at att, a monotonic delay table of 256 codes and ZQ decision
lists that switch at a code, for the pull-down, the odt trim and the
pull-up.  The typical, slow and fast sets differ in
driver strength, ISI, monitor offset, edge speed and delay step.  The other
sets take the typical tables and replace one of them.

    python3 tests/logic_cases/make_tables.py            write every set
    python3 tests/logic_cases/make_tables.py --check    compare with the files

The cocotb cases call the functions below for the model's own results.
"""

import argparse
import os
import sys
from dataclasses import dataclass

# one thread for numpy, as for every simulator run of the bench
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import histogram, peak, prbs, tables, waveform  # noqa: E402

FOLDER = os.path.join(ROOT, "tests", "cases", "logic")
UI     = 625e-12
STEP   = 5e-12
VDD    = 1.8
BITS   = 2032
SEED   = 5

# the pass rule of the expected strobe runs: errors expected in a window
CLEAN_ERRORS  = 0.05
DIRTY_ERRORS  = 3.0


# ---------------------------------------------------------------- corners

@dataclass(frozen=True)
class Corner:
    driver:     float              # ohm, pull-down of the DRAM's driver
    cursors:    dict               # termination -> (pre, (post1, post2, ...))
    crosstalk:  float              # of the swing, each low aggressor bit
    offset:     float              # monitor offset at att, V
    tau:        float              # edge time constant at att, s
    tail:       float              # slow tail of the edge, s
    share:      float              # part of the edge in the tail
    rise_slow:  float              # rise time constant against the fall
    aggressor:  float              # crosstalk pulse at att, V
    start:      float              # delay of code 0, s
    step:       float              # mean delay step, s
    fine_error: float              # spread of the fine steps in a tap
    data_delay: float              # att to the slicer decision, s
    pad_offset: float              # DQS pad crossing less the launch, s
    slicers:    tuple              # even and odd slicer offsets at att, V
    zq:         tuple              # first beating code straight, swapped; trim code
    pull_up:    tuple              # pull-up's first beating code straight, swapped


CORNERS = {
    "typical": Corner(
        driver=40.0, offset=0.003, crosstalk=0.01,
        cursors={120: (0.02, (0.10, 0.04, 0.02)), 60: (0.015, (0.06, 0.02)),
                 40: (0.01, (0.03, 0.01))},
        tau=220e-12, tail=900e-12, share=0.35, rise_slow=0.15, aggressor=0.05,
        start=320e-12, step=20e-12, fine_error=0.15, data_delay=60e-12, pad_offset=150e-12,
        slicers=(0.002, -0.003), zq=(14, 16, 7), pull_up=(17, 18)),
    "slow": Corner(
        driver=48.0, offset=-0.004, crosstalk=0.012,
        cursors={120: (0.03, (0.14, 0.06, 0.03)), 60: (0.012, (0.03, 0.01)),
                 40: (0.03, (0.12, 0.05, 0.02))},
        tau=250e-12, tail=1000e-12, share=0.38, rise_slow=0.2, aggressor=0.055,
        start=380e-12, step=23e-12, fine_error=0.2, data_delay=80e-12, pad_offset=170e-12,
        slicers=(-0.004, 0.003), zq=(20, 23, 11), pull_up=(22, 25)),
    "fast": Corner(
        driver=34.0, offset=0.005, crosstalk=0.008,
        cursors={120: (0.008, (0.025, 0.01)), 60: (0.02, (0.08, 0.03)),
                 40: (0.02, (0.07, 0.03))},
        tau=190e-12, tail=800e-12, share=0.3, rise_slow=0.1, aggressor=0.045,
        start=280e-12, step=17e-12, fine_error=0.12, data_delay=45e-12, pad_offset=130e-12,
        slicers=(0.003, 0.001), zq=(8, 11, 4), pull_up=(13, 15)),
}


# ---------------------------------------------------------------- levels

def bit_patterns():
    victim = np.tile(prbs.prbs(7, 127, seed=0x7F), BITS // 127)
    return victim, prbs.prbs(9, BITS, seed=0x1A5), prbs.prbs(11, BITS, seed=0x5C3)


def levels(corner: Corner, termination: int) -> np.ndarray:
    """Attenuated levels of PRBS7 with ISI cursors and two crosstalk aggressors."""
    low, high = histogram.pod_levels(termination, VDD, corner.driver)
    victim, first, second = (bits.astype(float) for bits in bit_patterns())
    pre, post = corner.cursors[termination]
    pad = victim + pre * (np.roll(victim, -1) - victim)
    for age, cursor in enumerate(post, 1):
        pad = pad + cursor * (np.roll(victim, age) - victim)
    pad = pad - corner.crosstalk * ((1 - first) + (1 - second))
    return histogram.attenuate(low + (high - low) * pad, VDD)


def monitor(corner: Corner) -> np.ndarray:
    return tables.monitor_table({ohm: levels(corner, ohm) for ohm in tables.ODT_SELECT}, VDD,
                                offset=corner.offset)


# ---------------------------------------------------------------- strobe

def edges(corner: Corner, termination: int) -> peak.Edges:
    """Victim edges at att: a fast pole and a slow tail, the rise slower."""
    low, high = histogram.pod_levels(termination, VDD, corner.driver)
    swing = histogram.ATTEN_GAIN * (high - low)
    t = np.arange(int(round(6 * UI / STEP))) * STEP
    start = 80e-12

    def step_response(scale):
        since = np.maximum(t - start, 0.0)
        settled = (1 - corner.share) * np.exp(-since / (corner.tau * scale)) \
            + corner.share * np.exp(-since / corner.tail)
        return np.where(t < start, 0.0, 1 - settled)

    fall = -swing * step_response(1.0)
    rise = swing * step_response(1.0 + corner.rise_slow)
    fall[-1], rise[-1] = -swing, swing
    pulse_time = np.arange(int(round(2 * UI / STEP))) * STEP
    pulse = -corner.aggressor * np.exp(-0.5 * ((pulse_time - start - 150e-12) / 80e-12) ** 2)
    return peak.Edges(float(histogram.attenuate(high, VDD)),
                      {"fall": fall, "rise": rise, "aggressor1": pulse, "aggressor2": 0.7 * pulse},
                      UI, STEP)


def delays(corner: Corner, start=None, step=None) -> dict:
    """32 taps of eight fine steps; the fine steps of a tap spread but stay monotonic."""
    start = corner.start if start is None else start
    step = corner.step if step is None else step
    rng = np.random.default_rng(SEED)
    fine = 1 + corner.fine_error * rng.uniform(-1, 1, 7)
    fine = np.concatenate(([0.0], np.cumsum(fine))) / np.sum(fine) * 7 * step
    taps = start + 8 * step * np.arange(32) + 8 * step * 0.03 * rng.uniform(-1, 1, 32)
    return {tap * 8 + index: float(taps[tap] + fine[index]) for tap in range(32)
            for index in range(8)}


@dataclass(frozen=True)
class Strobe:
    edges:   peak.Edges
    delays:  dict
    vref:    float
    centre:  float
    table:   np.ndarray


def strobe(corner: Corner, termination: int, vref_code: int, start=None, step=None) -> Strobe:
    """Strobe table at the trained termination and Vref, with the model's eye centre."""
    edge_model = edges(corner, termination)
    vref = float(histogram.dac_vref(vref_code, VDD))
    window = peak.eye_window(edge_model, vref + 0.5 * sum(corner.slicers))
    if window is None:
        raise ValueError("the synthetic eye is closed")
    centre = 0.5 * (window[0] + window[1])
    table = delays(corner, start, step)
    words = tables.strobe_table(edge_model, table, corner.data_delay, corner.pad_offset, centre,
                                vref, offsets=corner.slicers, bits=bit_patterns())
    return Strobe(edge_model, table, vref, centre, words)


def model_dqs_code(corner: Corner, found: Strobe) -> int:
    """The lane's own choice: the shortest code at the eye centre's phase."""
    target = found.centre + corner.data_delay - corner.pad_offset
    return waveform.choose_dqs_code(found.delays, target, UI)


# ---------------------------------------------------------------- ZQ

def search(straight: int, swapped: int) -> tuple[np.ndarray, np.ndarray]:
    """A leg that beats its reference from a code on: cmp 1 straight, 0 swapped."""
    codes = np.arange(tables.ZQ_CODES)
    return (codes >= straight).astype(int), (codes < swapped).astype(int)


def zq(straight: int, swapped: int, trim: int, pull_up: tuple) -> np.ndarray:
    """Pull-down, trim from its code, and pull-up decision lists."""
    return tables.zq_table(*search(straight, swapped),
                           (np.arange(tables.TRIM_CODES) >= trim).astype(int),
                           *search(*pull_up))


def first_beats(straight, swapped) -> tuple[int, int]:
    """First codes at which the leg beats, 31 when it never does, as zq_cal takes them."""
    beat_straight = [code for code in range(32) if straight[code] == 1]
    beat_swapped = [code for code in range(32) if swapped[code] == 0]
    return (beat_straight[0] if beat_straight else 31, beat_swapped[0] if beat_swapped else 31)


def zq_codes(decisions) -> tuple[int, int, int]:
    """pd_code, odt_trim and pu_code of the searches in zq_cal on a decision list.

    Each code is the floor of the mean of the two first beating codes, the
    model's own decision.
    """
    decisions = np.asarray(decisions)
    pd_code = sum(first_beats(decisions[:32], decisions[32:64])) >> 1
    trims = [code for code in range(16) if decisions[64 + code] == 1]
    pu_code = sum(first_beats(decisions[80:112], decisions[112:144])) >> 1
    return pd_code, trims[0] if trims else 15, pu_code


def zq_times_out(decisions) -> bool:
    """A search whose comparator never changes, pull-down or pull-up."""
    decisions = np.asarray(decisions)
    return any(len(set(decisions[first:first + 32])) == 1 for first in (0, 32, 80, 112))


# ---------------------------------------------------------------- expected codes

def expected_training(monitor_table, coarse: int, fine: int) -> histogram.Training:
    """The model's training on the mean counts of the sampler's probabilities."""
    probability = np.asarray(monitor_table, dtype=float).reshape(3, 128) / tables.MONITOR_FULL

    def sweep(termination, samples):
        return np.rint(probability[tables.ODT_SELECT.index(termination)] * samples).astype(int)
    return histogram.train(sweep, coarse_samples=coarse, fine_samples=fine)


def passing_codes(strobe_table, window_words: int, rate: int = 0) -> np.ndarray:
    """1 for a clean code, 0 for a failing one and -1 where a window may go either way."""
    _, field = tables.strobe_fields(np.asarray(strobe_table).reshape(2, 256)[rate])
    errors = field / 2.0 ** 32 * 16 * window_words
    return np.where(errors < CLEAN_ERRORS, 1, np.where(errors > DIRTY_ERRORS, 0, -1))


def runs(passing) -> list:
    """(first, last) of every run of passing codes, a doubtful code counted as passing."""
    found, start = [], None
    for code, value in enumerate(list(passing) + [0]):
        if value != 0 and start is None:
            start = code
        if value == 0 and start is not None:
            found.append((start, code - 1))
            start = None
    return found


def widest_centre(passing) -> int | None:
    """Centre of the widest run, the first of equal runs, rounded down."""
    best = None
    for first, last in runs(passing):
        if best is None or last - first > best[1] - best[0]:
            best = (first, last)
    if best is None:
        return None
    return best[0] + (best[1] - best[0]) // 2


# ---------------------------------------------------------------- sets

CUT_CORNER = "fast"


def corner_set(name: str) -> dict:
    corner = CORNERS[name]
    found = monitor(corner)
    result = expected_training(found, histogram.COARSE_SAMPLES, histogram.FINE_SAMPLES)
    if result.timed_out:
        raise ValueError(f"the model's training times out on the {name} tables")
    return {"monitor": found, "strobe": strobe(corner, result.termination, result.vref_code).table,
            "zq": zq(*corner.zq, corner.pull_up)}


def cut_strobe() -> np.ndarray:
    """A short delay range that cuts both windows it holds, the later one wider."""
    corner = CORNERS[CUT_CORNER]
    result = expected_training(monitor(corner), histogram.COARSE_SAMPLES, histogram.FINE_SAMPLES)
    return strobe(corner, result.termination, result.vref_code, start=430e-12,
                  step=3.4e-12).table


def flat_monitor() -> np.ndarray:
    """Levels spread evenly over the DAC, so every code holds the same count."""
    row = np.rint((127 - np.arange(128)) / 127 * tables.MONITOR_FULL).astype(np.int64)
    return np.tile(row, (3, 1))


def random_monitor() -> np.ndarray:
    """A monitor that answers at random: one half at every code."""
    return np.full((3, 128), (tables.MONITOR_FULL + 1) // 2, dtype=np.int64)


def garbled_monitor() -> np.ndarray:
    """The typical monitor with its codes in a fixed random order."""
    order = np.random.default_rng(SEED).permutation(128)
    return monitor(CORNERS["typical"])[:, order]


def zq_with(decisions, **lists) -> np.ndarray:
    """A ZQ table with some of its decision lists replaced."""
    decisions = np.asarray(decisions)
    parts = {"straight": decisions[:32], "swapped": decisions[32:64], "trim": decisions[64:80],
             "up_straight": decisions[80:112], "up_swapped": decisions[112:144]}
    parts.update(lists)
    return tables.zq_table(parts["straight"], parts["swapped"], parts["trim"],
                           parts["up_straight"], parts["up_swapped"])


def build_sets() -> dict:
    sets = {name: corner_set(name) for name in CORNERS}
    typical = sets["typical"]
    changed = {
        "flat":     {"monitor": flat_monitor()},
        "random":   {"monitor": random_monitor()},
        "garbled":  {"monitor": garbled_monitor()},
        "zq_open":  {"zq": zq_with(typical["zq"], straight=[0] * 32, swapped=[1] * 32,
                                   trim=[0] * 16)},
        "zq_short": {"zq": zq_with(typical["zq"], straight=[1] * 32, swapped=[0] * 32,
                                   trim=[1] * 16)},
        "pu_stuck": {"zq": zq_with(typical["zq"], up_straight=[0] * 32, up_swapped=[0] * 32)},
        "cut":      {"monitor": sets[CUT_CORNER]["monitor"], "strobe": cut_strobe(),
                     "zq": sets[CUT_CORNER]["zq"]},
    }
    for name, tables_changed in changed.items():
        sets[name] = {**typical, **tables_changed}
    return sets


README = f"""\
Logic bench table sets
======================

The files in these folders are generated, so none of them can hold a
comment.  They are written by ``python3 tests/logic_cases/make_tables.py``
from the model's table functions on synthetic inputs, and checked by
``python3 tests/logic_cases/make_tables.py --check``.  Edit the generator,
never the files.

Each folder holds one set of ``monitor.hex``, ``strobe.hex`` and ``zq.hex``.
The typical, slow and fast sets are corners of the synthetic inputs.  The
sets flat, random and garbled replace the typical monitor table, zq_open and
zq_short its pull-down and trim decisions, pu_stuck its pull-up decisions
with a comparator held low, and cut holds a short delay range whose windows
are both cut by an end of the range.

The pull-up's first beating codes of each corner set sit 2 to 5 codes above
the pull-down's, as the transistor searches of the zq bench found them at
the three corners.
"""


def file_texts(sets: dict) -> dict:
    texts = {os.path.join(FOLDER, "README.rst"): README}
    for name, contents in sets.items():
        for table, values in contents.items():
            filename, lines, digits = tables.FILES[table]
            values = np.asarray(values).ravel()
            if values.size != lines:
                raise ValueError(f"{name}/{filename} holds {values.size} values, not {lines}")
            texts[os.path.join(FOLDER, name, filename)] = "".join(
                f"{int(value):0{digits}x}\n" for value in values)
    return texts


def main() -> int:
    parser = argparse.ArgumentParser(description="write or check the logic bench's table sets")
    parser.add_argument("--check", action="store_true", help="compare with the files on disk")
    check = parser.parse_args().check
    texts = file_texts(build_sets())
    stale = []
    for path, text in texts.items():
        if check:
            if not os.path.isfile(path) or open(path).read() != text:
                stale.append(os.path.relpath(path, ROOT))
            continue
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
    if stale:
        print("stale table files: " + ", ".join(stale))
        return 1
    print(f"{'checked' if check else 'wrote'} {len(texts)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
