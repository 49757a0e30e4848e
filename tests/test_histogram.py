# ---------------------------------------------------------------------------
# test_histogram.py: histogram peaks, FoM, Vref and training
# ---------------------------------------------------------------------------

import itertools
import math

import numpy as np
import pytest

from model.histogram import (
    CODES, COARSE_SAMPLES, COUNTER_MAX, FINE_SAMPLES, TERMINATIONS, Peak, Sweep,
    analyse, attenuate, check_counts, dac_vref, full_sweep_centre, half_peak,
    monitor_counts, pod_levels, train, vref_code_of,
)

VDD    = 1.8
CENTRE = float(dac_vref(63.5, VDD))
SEED   = 1

# nine Gaussian cases of the reference paper, section III.A, at this DAC
SWINGS = (0.120, 0.200, 0.320)
NOISES = (0.010, 0.020, 0.040)
CASES  = list(itertools.product(SWINGS, NOISES))


def two_levels(swing, centre=CENTRE):
    return [centre - swing / 2, centre + swing / 2]


def gaussian_counts(swing, noise, samples, rng):
    return monitor_counts(two_levels(swing), VDD, samples, rng, noise_sigma=noise)


def nine_sweeps(samples, rng):
    return [analyse(gaussian_counts(swing, noise, samples, rng), samples)
            for swing, noise in CASES]


def inversions(values, snr):
    """Pairs of cases that values rank against their SNR."""
    return [(CASES[i], CASES[j]) for i, j in itertools.combinations(range(len(CASES)), 2)
            if (values[i] - values[j]) * (snr[i] - snr[j]) <= 0]


SNR = [swing / noise for swing, noise in CASES]


# ---------------------------------------------------------------- front end

def test_dac_and_attenuator_known_values():
    assert dac_vref(0, VDD) == pytest.approx(0.756)
    assert dac_vref(127, VDD) == pytest.approx(1.692)
    assert attenuate(VDD, VDD) == pytest.approx(1.5966)
    assert attenuate(0.25 * VDD, VDD) == pytest.approx(0.8541)
    assert vref_code_of(dac_vref(37, VDD), VDD) == pytest.approx(37)


def test_monitor_counts_step_and_offset_sign():
    rng = np.random.default_rng(SEED)
    level = float(dac_vref(40.5, VDD))
    counts = monitor_counts([level], VDD, 1000, rng)
    assert (counts[:41] == 1000).all() and (counts[41:] == 0).all()

    # a positive offset of one code moves the step up by one code
    step = 0.52 * VDD / 127
    shifted = monitor_counts([level], VDD, 1000, rng, offset=step)
    assert (shifted[:42] == 1000).all() and (shifted[42:] == 0).all()
    shifted = monitor_counts([level], VDD, 1000, rng, offset=-step)
    assert (shifted[:40] == 1000).all() and (shifted[40:] == 0).all()


def test_monitor_counts_two_levels_share_samples():
    rng = np.random.default_rng(SEED)
    counts = monitor_counts([dac_vref(20.5, VDD), dac_vref(90.5, VDD)], VDD, 4096, rng)
    assert (counts[:21] == 4096).all() and (counts[91:] == 0).all()
    assert abs(counts[21:91].mean() - 2048) < 3 * 32


# ---------------------------------------------------------------- peaks inside the DAC

# 0.55 * 0.25 * VDD + 0.337 * VDD = 0.4745 * VDD, 13.3 codes above the bottom tap
@pytest.mark.parametrize("vdd", [1.71, 1.80, 1.89])
@pytest.mark.parametrize("termination, level", [
    (120, "low"), (120, "high"), (60, "low"), (60, "high"), (40, "low"), (40, "high"),
])
def test_levels_eight_codes_inside_dac(termination, level, vdd):
    low, high = pod_levels(termination, vdd)
    code = vref_code_of(attenuate(low if level == "low" else high, vdd), vdd)
    assert 8 <= code <= CODES - 1 - 8


@pytest.mark.parametrize("vdd", [1.71, 1.80, 1.89])
@pytest.mark.parametrize("termination", TERMINATIONS)
def test_levels_give_two_valid_peaks(termination, vdd):
    rng = np.random.default_rng(SEED)
    levels = attenuate(np.array(pod_levels(termination, vdd)), vdd)
    sweep = analyse(monitor_counts(levels, vdd, FINE_SAMPLES, rng, noise_sigma=0.02),
                    FINE_SAMPLES)
    assert sweep.valid
    true_centre = levels.mean()
    assert abs(dac_vref(sweep.vref_code, vdd) - true_centre) <= 0.015


# ---------------------------------------------------------------- nine Gaussian cases

@pytest.mark.xfail(strict=True, reason=(
    "one draw at 4,096 samples a code ranks 120 mVpp at 20 mVrms (SNR 6) below 200 mVpp at "
    "40 mVrms (SNR 5); binomial noise of the two-code count can swap the closest pairs"))
def test_fom_orders_nine_cases_by_snr():
    sweeps = nine_sweeps(COARSE_SAMPLES, np.random.default_rng(SEED))
    assert all(sweep.valid for sweep in sweeps)
    assert inversions([sweep.fom for sweep in sweeps], SNR) == []


def test_mean_fom_orders_nine_cases_by_snr():
    rng = np.random.default_rng(SEED)
    draws = [[sweep.fom for sweep in nine_sweeps(COARSE_SAMPLES, rng)] for _ in range(16)]
    assert inversions(np.mean(draws, axis=0), SNR) == []


def test_peak_count_alone_does_not_order():
    sweeps = nine_sweeps(COARSE_SAMPLES, np.random.default_rng(SEED))
    counts = [sweep.lower.count for sweep in sweeps]
    assert inversions(counts, SNR)

    # 120 mVpp at 10 mVrms (SNR 12) outcounts 320 mVpp at 20 mVrms (SNR 16)
    assert counts[CASES.index((0.120, 0.010))] > counts[CASES.index((0.320, 0.020))]


def test_eight_code_count_saturates():
    sweeps = nine_sweeps(COARSE_SAMPLES, np.random.default_rng(SEED))
    fom = [(sweep.upper.code - sweep.lower.code) * sweep.lower.difference for sweep in sweeps]

    # 320 mVpp at 20 mVrms (SNR 16) beats 200 mVpp at 10 mVrms (SNR 20)
    assert fom[CASES.index((0.320, 0.020))] > fom[CASES.index((0.200, 0.010))]


@pytest.mark.parametrize("swing, noise", CASES)
def test_vref_within_15_mv_of_centre(swing, noise):
    rng = np.random.default_rng(SEED)
    sweep = analyse(gaussian_counts(swing, noise, FINE_SAMPLES, rng), FINE_SAMPLES)
    assert sweep.valid
    assert abs(dac_vref(sweep.vref_code, VDD) - CENTRE) <= 0.015


def test_vref_off_centre_follows_levels():
    rng = np.random.default_rng(SEED)
    centre = float(dac_vref(58, VDD))
    counts = monitor_counts(two_levels(0.200, centre), VDD, FINE_SAMPLES, rng, noise_sigma=0.02)
    assert analyse(counts, FINE_SAMPLES).vref_code == 58


# ---------------------------------------------------------------- peak rules

def falling_counts(peaks, samples=COARSE_SAMPLES, width=2.0):
    """Noise-free counts of Gaussian peaks {code: weight}, width in codes."""
    codes = np.arange(CODES)[:, None]
    centres = np.array(list(peaks))[None, :]
    weights = np.array(list(peaks.values()))
    above = [0.5 * math.erfc(x / math.sqrt(2)) for x in ((codes - centres) / width).ravel()]
    above = np.reshape(above, (CODES, len(peaks))) @ weights
    return np.round(samples * above).astype(int)


@pytest.mark.parametrize("first, second", [(20, 40), (40, 20)])
def test_larger_peak_wins_in_either_order(first, second):
    counts = falling_counts({first: 0.3, second: 0.2, 100: 0.5})
    assert half_peak(counts, 0, COARSE_SAMPLES).code == first


def test_tie_keeps_lower_code():
    counts = falling_counts({20: 0.25, 40: 0.25, 100: 0.5})
    assert half_peak(counts, 0, COARSE_SAMPLES).code == 20


@pytest.mark.parametrize("code, valid", [(4, False), (5, True), (59, True), (60, False),
                                         (67, False), (68, True), (122, True), (123, False)])
def test_peak_at_half_edges(code, valid):
    other = 100 if code < 64 else 30
    counts = falling_counts({code: 0.5, other: 0.5})
    peak = half_peak(counts, 0 if code < 64 else 64, COARSE_SAMPLES)
    assert peak.code == code
    assert peak.valid == valid


# a step of height drop at code 30, so the largest difference is drop at code 27
@pytest.mark.parametrize("drop, valid", [(COARSE_SAMPLES // 4, True),
                                         (COARSE_SAMPLES // 4 - 1, False)])
def test_least_drop_across_half(drop, valid):
    counts = np.full(CODES, 2000)
    counts[:31] += drop
    peak = half_peak(counts, 0, COARSE_SAMPLES)
    assert peak.code == 27 and peak.difference == drop
    assert peak.valid == valid


@pytest.mark.parametrize("outside", [-6, 133])
def test_level_beyond_dac_is_no_peak(outside):
    counts = falling_counts({outside: 0.5, 64 - (outside - 64) // 2: 0.5})
    sweep = analyse(counts, COARSE_SAMPLES)
    assert not sweep.valid
    assert sweep.fom == 0 and sweep.vref_code is None


def test_vref_rounds_half_up():
    def sweep(lower, upper):
        return Sweep(Peak(lower, 100, 50, True), Peak(upper, 100, 50, True))
    assert sweep(55, 72).vref_code == 64
    assert sweep(55, 71).vref_code == 63
    assert sweep(55, 72).fom == 17 * 50
    assert Sweep(Peak(55, 100, 50, False), Peak(72, 100, 50, True)).fom == 0


# ---------------------------------------------------------------- training

def case_sweeper(cases_by_termination, seed=SEED):
    rng = np.random.default_rng(seed)

    def sweep(termination, samples):
        swing, noise = cases_by_termination[termination]
        return gaussian_counts(swing, noise, samples, rng)
    return sweep


@pytest.mark.parametrize("cases", [
    {120: (0.320, 0.010), 60: (0.200, 0.020), 40: (0.120, 0.040)},
    {120: (0.120, 0.040), 60: (0.200, 0.020), 40: (0.320, 0.010)},
    {120: (0.200, 0.020), 60: (0.320, 0.010), 40: (0.120, 0.040)},
])
def test_training_picks_best_termination(cases):
    result = train(case_sweeper(cases))
    best = max(cases, key=lambda termination: cases[termination][0] / cases[termination][1])
    assert not result.timed_out
    assert result.termination == best
    assert result.fom[best] == max(result.fom.values())
    assert abs(dac_vref(result.vref_code, VDD) - CENTRE) <= 0.015
    assert all(result.valid[termination] == (True, True) for termination in cases)


@pytest.mark.parametrize("dead", [120, 40])
def test_termination_without_peaks_gets_zero_fom(dead):
    cases = {termination: (0.200, 0.020) for termination in TERMINATIONS}
    base = case_sweeper(cases)

    def sweep(termination, samples):
        if termination == dead:
            return np.full(CODES, samples // 2)
        return base(termination, samples)
    result = train(sweep)
    assert result.fom[dead] == 0
    assert result.termination != dead
    assert not result.timed_out


def flat_sweeper(noisy, seed=SEED):
    rng = np.random.default_rng(seed)
    fraction = (CODES - 1 - np.arange(CODES)) / (CODES - 1)

    def sweep(termination, samples):
        if noisy:
            return rng.binomial(samples, fraction)
        return np.round(samples * fraction).astype(int)
    return sweep


@pytest.mark.parametrize("noisy", [False, True])
def test_flat_histogram_times_out(noisy):
    result = train(flat_sweeper(noisy))
    assert result.timed_out
    assert result.termination is None and result.vref_code is None
    assert set(result.fom.values()) == {0}


@pytest.mark.parametrize("seed", range(20))
def test_noisy_flat_fine_sweep_has_no_valid_peak(seed):
    counts = flat_sweeper(True, seed)(120, FINE_SAMPLES)
    sweep = analyse(counts, FINE_SAMPLES)
    assert not sweep.lower.valid and not sweep.upper.valid


@pytest.mark.parametrize("count", [0, COARSE_SAMPLES])
def test_stuck_monitor_times_out(count):
    result = train(lambda termination, samples: np.full(CODES, min(count, samples)))
    assert result.timed_out


def test_random_monitor_times_out():
    rng = np.random.default_rng(SEED)
    for _ in range(10):
        result = train(lambda termination, samples: rng.binomial(samples, np.full(CODES, 0.5)))
        assert result.timed_out


def test_fine_sweep_without_peaks_times_out():
    good = case_sweeper({termination: (0.200, 0.020) for termination in TERMINATIONS})

    def sweep(termination, samples):
        if samples == FINE_SAMPLES:
            return np.full(CODES, samples // 2)
        return good(termination, samples)
    result = train(sweep)
    assert result.termination == 120
    assert result.timed_out and result.vref_code is None


def test_fom_tie_keeps_first_termination():
    counts = falling_counts({40: 0.5, 90: 0.5})
    result = train(lambda termination, samples: falling_counts({40: 0.5, 90: 0.5}, samples))
    assert analyse(counts, COARSE_SAMPLES).fom > 0
    assert result.termination == 120


# ---------------------------------------------------------------- garbled counts

def good_counts():
    return falling_counts({40: 0.5, 90: 0.5})


def garbled(kind):
    counts = good_counts()
    if kind == "above_samples":
        counts[10] = COARSE_SAMPLES + 1
    elif kind == "negative":
        counts[100] = -1
    elif kind == "short":
        counts = counts[:-1]
    elif kind == "long":
        counts = np.append(counts, 0)
    elif kind == "two_rows":
        counts = np.stack((counts, counts))
    elif kind == "nan":
        counts = counts.astype(float)
        counts[64] = np.nan
    elif kind == "fraction":
        counts = counts + 0.5
    elif kind == "text":
        counts = counts.astype(str)
    return counts


@pytest.mark.parametrize("kind", ["above_samples", "negative", "short", "long", "two_rows",
                                  "nan", "fraction", "text"])
def test_garbled_counts_fail(kind):
    with pytest.raises(ValueError):
        analyse(garbled(kind), COARSE_SAMPLES)


def test_counter_overflow_fails():
    counts = np.full(CODES, COUNTER_MAX + 1)
    with pytest.raises(ValueError):
        check_counts(counts, COUNTER_MAX)
    with pytest.raises(ValueError):
        check_counts(good_counts(), COUNTER_MAX + 1)


def test_garbled_sweep_fails_training():
    with pytest.raises(ValueError):
        train(lambda termination, samples: garbled("above_samples"))


def test_good_counts_pass():
    assert check_counts(good_counts(), COARSE_SAMPLES).dtype == np.int64
    assert check_counts(list(good_counts()), COARSE_SAMPLES).shape == (CODES,)


# ---------------------------------------------------------------- full-sweep centre

@pytest.mark.parametrize("ones, zeros", [(300, 100), (100, 300)])
def test_full_sweep_centre_is_midpoint_of_cluster_means(ones, zeros):
    rng = np.random.default_rng(SEED)
    high = 0.90 + 0.01 * rng.standard_normal(ones)
    low = 0.60 + 0.01 * rng.standard_normal(zeros)
    levels = rng.permutation(np.concatenate((high, low)))
    assert full_sweep_centre(levels) == pytest.approx((high.mean() + low.mean()) / 2, abs=1e-12)


@pytest.mark.parametrize("levels", [[0.7], [0.7, 0.7, 0.7], [0.6, np.nan, 0.9]])
def test_full_sweep_centre_needs_two_clusters(levels):
    with pytest.raises(ValueError):
        full_sweep_centre(levels)
