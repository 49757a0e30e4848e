# ---------------------------------------------------------------------------
# test_model_peak.py: peak distortion, budgets and error probability
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import histogram, peak, waveform

UI    = 625e-12
STEP  = 5e-12
HIGH  = 1.5
SWING = 0.4
LOW   = HIGH - SWING
MID   = HIGH - SWING / 2


def first_order(rise_tau, fall_tau, length=8, ui=UI):
    """Edges 1 - exp(-t/tau) from the launch, no aggressors."""
    t = np.arange(length * round(ui / STEP)) * STEP
    return {"fall": -SWING * (1 - np.exp(-t / fall_tau)),
            "rise": SWING * (1 - np.exp(-t / rise_tau)),
            "aggressor1": np.zeros(4), "aggressor2": np.zeros(4)}


def pure_delay(delay=202e-12, length=3, ui=UI):
    t = np.arange(length * round(ui / STEP)) * STEP
    edge = SWING * (t >= delay)
    return {"fall": -edge, "rise": edge.copy(),
            "aggressor1": np.zeros(4), "aggressor2": np.zeros(4)}


def edges(responses, ui=UI):
    return peak.Edges(HIGH, responses, ui, STEP)


def early_short(responses, fall=0.0, rise=0.0, delay=202e-12):
    """Pure-delay short edges that switch fall or rise seconds ahead of the long ones."""
    t = np.arange(len(responses["fall"])) * STEP
    return dict(responses, fall_short=-SWING * (t >= delay - fall),
                rise_short=SWING * (t >= delay - rise))


def on_grid(start, stop):
    return np.arange(round(start / STEP), round(stop / STEP)) * STEP


# ---------------------------------------------------------------- edge model

def test_levels_and_span_of_the_edges():
    model = edges(first_order(UI / 2, UI / 2))
    assert model.low == pytest.approx(LOW, abs=1e-6)
    assert model.swing == pytest.approx(SWING, abs=1e-6)
    assert model.bits == 8
    assert edges(pure_delay(length=3)).bits == 3


def test_a_longer_short_edge_sets_the_span():
    responses = first_order(UI / 2, UI / 2, length=3)
    assert edges(responses).bits == 3
    responses["fall_short"] = first_order(UI / 2, UI / 2, length=5)["fall"]
    model = edges(responses)
    assert model.short and model.bits == 5
    assert model.low == pytest.approx(HIGH + responses["fall"][-1])


@pytest.mark.parametrize("garble", ["missing", "nan", "nan short", "grid", "rising fall",
                                    "too long"])
def test_edges_fail_on_garbled_responses(garble):
    responses, ui = first_order(UI / 2, UI / 2), UI
    if garble == "missing":
        del responses["aggressor2"]
    elif garble == "nan":
        responses["rise"][7] = np.nan
    elif garble == "nan short":
        responses["fall_short"] = responses["fall"].copy()
        responses["fall_short"][7] = np.nan
    elif garble == "grid":
        ui = 627e-12
    elif garble == "rising fall":
        responses["fall"] = -responses["fall"]
    else:
        responses = first_order(UI / 2, UI / 2, length=peak.MAX_BITS + 2)
    with pytest.raises(ValueError):
        peak.Edges(HIGH, responses, ui, STEP)


# ---------------------------------------------------------------- worst levels

def test_first_order_worst_levels_in_the_bit_and_after():
    tau = UI / 2
    model = edges(first_order(tau, tau))
    inside = on_grid(STEP, UI)
    one, zero = peak.worst_levels(model, inside)
    # an isolated one after zeros, an isolated zero after ones
    assert one == pytest.approx(LOW + SWING * (1 - np.exp(-inside / tau)), abs=1e-6)
    assert zero == pytest.approx(HIGH - SWING * (1 - np.exp(-inside / tau)), abs=1e-6)
    later = on_grid(UI, 2 * UI)
    one, _ = peak.worst_levels(model, later)
    # the pulse of a lone one, S exp(-d/tau) (exp(ui/tau) - 1)
    expected = LOW + SWING * np.exp(-later / tau) * (np.exp(UI / tau) - 1)
    assert one == pytest.approx(expected, abs=1e-6)


# Both edges are fast enough that what an earlier slow edge leaves undone stays below 1 uV.
@pytest.mark.parametrize("rise_tau, fall_tau", [(UI / 7, UI / 16), (UI / 16, UI / 7)])
def test_unequal_edges_in_both_orders(rise_tau, fall_tau):
    model = edges(first_order(rise_tau, fall_tau))
    inside = on_grid(STEP, UI)
    one, zero = peak.worst_levels(model, inside)
    assert one == pytest.approx(LOW + SWING * (1 - np.exp(-inside / rise_tau)), abs=1e-6)
    assert zero == pytest.approx(HIGH - SWING * (1 - np.exp(-inside / fall_tau)), abs=1e-6)

    # after the bit, a lone one is pulled down by the next fall, a lone zero up by the next rise
    later = on_grid(UI, 2 * UI)
    one, zero = peak.worst_levels(model, later)
    rise = SWING * (1 - np.exp(-later / rise_tau))
    fall = SWING * (1 - np.exp(-later / fall_tau))
    next_rise = SWING * (1 - np.exp(-(later - UI) / rise_tau))
    next_fall = SWING * (1 - np.exp(-(later - UI) / fall_tau))
    assert one == pytest.approx(LOW + rise - next_fall, abs=1e-6)
    assert zero == pytest.approx(HIGH - fall + next_rise, abs=1e-6)

    # the window at 70 % of the swing opens when the slower side clears it
    start, _ = peak.eye_window(model, LOW + 0.7 * SWING)
    expected = max(rise_tau * math.log(1 / 0.3), fall_tau * math.log(1 / 0.7))
    assert start == pytest.approx(expected, abs=0.2e-12)


def test_worst_levels_match_every_pattern_of_the_waveform():
    # a slow rise left unfinished under a fast fall takes the edge model below its low level
    model = edges(first_order(UI / 2, UI / 5, length=3))
    delays = np.array([5e-12, 300e-12, 700e-12, 1100e-12])
    one, zero = peak.worst_levels(model, delays)
    per_ui, quiet = round(UI / STEP), [1] * 20
    ones, zeros = np.full(delays.size, np.inf), np.full(delays.size, -np.inf)
    for pattern in range(2 ** 6):
        bits = [(pattern >> shift) & 1 for shift in range(6)]
        victim = [1] + [bits[0]] * 8 + bits + [1] * 4
        wave = waveform.superpose(HIGH, model.responses, victim, quiet, quiet, UI, STEP)
        for index, delay in enumerate(delays):
            sampled = 9 + 5 - int(delay // UI)
            value = wave[sampled * per_ui + round(delay / STEP)]
            if victim[sampled]:
                ones[index] = min(ones[index], value)
            else:
                zeros[index] = max(zeros[index], value)
    assert one == pytest.approx(ones, abs=1e-9)
    assert zero == pytest.approx(zeros, abs=1e-9)
    assert one[0] < LOW + SWING * (1 - math.exp(-5e-12 / (UI / 2))) - 1e-3


def test_worst_levels_match_every_pattern_of_the_waveform_with_short_edges():
    responses = first_order(UI / 2, UI / 5, length=3)
    t = np.arange(len(responses["fall"])) * STEP
    responses["fall_short"] = -SWING * (1 - np.exp(-t / (UI / 8))) - 0.05 * np.exp(-t / UI)
    responses["rise_short"] = SWING * (1 - np.exp(-t / (UI / 3))) + 0.03 * np.sin(t / UI)
    model = edges(responses)
    delays = np.array([5e-12, 300e-12, 700e-12, 1100e-12, 1500e-12])
    one, zero = peak.worst_levels(model, delays)
    per_ui, quiet = round(UI / STEP), [1] * 22
    ones, zeros = np.full(delays.size, np.inf), np.full(delays.size, -np.inf)
    for pattern in range(2 ** 7):
        bits = [(pattern >> shift) & 1 for shift in range(7)]
        victim = [1] + [bits[0]] * 8 + bits + [1] * 4
        wave = waveform.superpose(HIGH, model.responses, victim, quiet, quiet, UI, STEP)
        for index, delay in enumerate(delays):
            sampled = 9 + 6 - int(delay // UI)
            value = wave[sampled * per_ui + round(delay / STEP)]
            if victim[sampled]:
                ones[index] = min(ones[index], value)
            else:
                zeros[index] = max(zeros[index], value)
    assert one == pytest.approx(ones, abs=1e-9)
    assert zero == pytest.approx(zeros, abs=1e-9)
    first, _ = peak.worst_levels(edges(first_order(UI / 2, UI / 5, length=3)), delays)
    assert np.abs(one - first).max() > 0.01


@pytest.mark.parametrize("fall, rise", [(40e-12, 0.0), (0.0, 40e-12)])
def test_an_early_short_edge_narrows_the_eye_in_both_orders(fall, rise):
    delay = 202e-12
    long = pure_delay(delay)
    model = edges(early_short(long, fall, rise, delay))
    # the second edge of an isolated bit ends it early, by fall or rise
    start, stop = peak.eye_window(model, MID)
    opens = np.ceil(delay / STEP) * STEP - STEP / 2
    assert start == pytest.approx(opens, abs=1e-15)
    assert stop - start == pytest.approx(UI - fall - rise, abs=1e-15)
    assert peak.eye_width(edges(long), MID) == pytest.approx(UI, abs=1e-15)

    late = on_grid(UI + delay - 35e-12, UI + delay)
    one, zero = peak.worst_levels(model, late)
    assert one == pytest.approx(np.full(late.size, LOW if fall else HIGH))
    assert zero == pytest.approx(np.full(late.size, HIGH if rise else LOW))


def test_pure_delay_eye_is_one_ui_wide_and_the_full_swing_high():
    delay = 202e-12
    model = edges(pure_delay(delay))
    start, stop = peak.eye_window(model, MID)
    opens = np.ceil(delay / STEP) * STEP - STEP / 2
    assert start == pytest.approx(opens, abs=1e-15)
    assert stop - start == pytest.approx(UI, abs=1e-15)
    heights = peak.eye_height(model, on_grid(0, 3 * UI))
    assert heights.max() == pytest.approx(SWING)
    assert heights.min() == pytest.approx(-SWING)


@pytest.mark.parametrize("ahead, behind", [(0.03, 0.01), (0.01, 0.03)])
def test_aggressor_cursors_in_both_orders(ahead, behind):
    responses = pure_delay()
    per_ui = round(UI / STEP)
    pulse = np.zeros(3 * per_ui)
    pulse[41:41 + per_ui] = ahead
    pulse[41 + per_ui:41 + 2 * per_ui] = -behind
    responses["aggressor1"] = pulse
    responses["aggressor2"] = 0.5 * pulse
    model = edges(responses)
    delay = np.array([450e-12])
    one, zero = peak.worst_levels(model, delay)
    assert one[0] == pytest.approx(HIGH - 1.5 * behind)
    assert zero[0] == pytest.approx(LOW + 1.5 * ahead)
    down, up = peak.aggressor_levels(model, delay)
    assert (down[0], up[0]) == (pytest.approx(-1.5 * behind), pytest.approx(1.5 * ahead))


def test_the_attenuated_node_has_the_pad_eye_times_the_gain():
    per_ui = round(UI / STEP)
    pad = first_order(UI / 3, UI / 4)
    pad["aggressor1"] = 0.02 * np.sin(np.arange(2 * per_ui) * np.pi / per_ui)
    pad["aggressor2"] = pad["aggressor1"].copy()
    att = {name: histogram.ATTEN_GAIN * response for name, response in pad.items()}
    at_pad = peak.Edges(HIGH, pad, UI, STEP)
    at_att = peak.Edges(float(histogram.attenuate(HIGH, 1.8)), att, UI, STEP)
    delays = on_grid(0, 2 * UI)
    assert peak.eye_height(at_att, delays) == pytest.approx(
        histogram.ATTEN_GAIN * peak.eye_height(at_pad, delays), abs=1e-12)
    threshold = float(histogram.attenuate(MID, 1.8))
    width = peak.eye_width(at_pad, MID)
    assert peak.eye_width(at_att, threshold) == pytest.approx(width, abs=1e-15)


def test_from_deck_builds_edges_of_any_node():
    deck = waveform.PulseDeck(first=1e-9, lead=3, low_run=6, spacing=5)
    t = np.arange(0, deck.aggressor_at(UI) + 6 * UI, 1e-12)
    pad = np.where((t >= deck.fall_at(UI) + 52e-12) & (t < deck.rise_at(UI) + 52e-12), LOW, HIGH)
    att = histogram.attenuate(pad, 1.8)
    model = peak.from_deck(t, att, UI, STEP, deck)
    assert model.swing == pytest.approx(histogram.ATTEN_GAIN * SWING)
    assert model.bits == 6


def test_closed_eye_has_no_window_and_no_width():
    model = edges(first_order(2 * UI, 2 * UI))
    assert peak.eye_window(model, MID) is None
    assert peak.eye_width(model, MID) == 0.0


@pytest.mark.parametrize("delays", [[-1e-12], [9 * UI], [np.nan]])
def test_delays_outside_the_edges_fail(delays):
    with pytest.raises(ValueError):
        peak.worst_levels(edges(first_order(UI / 2, UI / 2)), delays)


# ---------------------------------------------------------------- budgets

def test_voltage_budget_of_first_order_edges_and_an_aggressor():
    tau = UI / 2
    responses = first_order(tau, tau)
    per_ui = round(UI / STEP)
    responses["aggressor1"] = np.r_[np.full(per_ui, 0.01), np.full(per_ui, -0.02)]
    budget = peak.voltage_budget(edges(responses), noise=3e-3)
    # the opening is largest one UI after the launch: S (1 - 2 exp(-2))
    assert budget.delay == pytest.approx(UI)
    assert budget.isi == pytest.approx(2 * SWING * math.exp(-2), abs=1e-6)
    assert budget.crosstalk == pytest.approx(0.03)
    assert budget.noise == pytest.approx(2 * 7.034 * 3e-3)
    assert budget.height == pytest.approx(SWING * (1 - 2 * math.exp(-2)) - 0.03 - 0.042204,
                                          abs=1e-6)


def test_timing_budget_items_and_the_table_defaults():
    model = edges(pure_delay())
    budget = peak.timing_budget(model, MID)
    assert budget.eye_width == pytest.approx(UI, abs=1e-15)
    assert budget.noise == 0.0 and budget.random_jitter == 0.0
    assert budget.margin == pytest.approx(UI - (13 + 15 + 20 + 40) * 1e-12)
    assert budget.margin_ui == pytest.approx(budget.margin / UI)


def test_noise_and_jitter_shrink_the_first_order_window():
    tau, noise, jitter = UI / 2, 5e-3, 2e-12
    budget = peak.timing_budget(edges(first_order(tau, tau)), MID, noise=noise, jitter=jitter,
                                quantization=0, skew=0, strobe_jitter=0, aperture=0,
                                offset_sigma=0)
    # open while S/2 - S exp(-d/tau) > Q noise and S exp(-d/tau)(exp(ui/tau) - 1) - S/2 > Q noise
    share = 7.034 * noise / SWING
    width = tau * math.log(math.exp(UI / tau) - 1)
    narrower = tau * math.log((math.exp(UI / tau) - 1) * (0.5 - share) / (0.5 + share))
    assert budget.eye_width == pytest.approx(width, abs=0.1e-12)
    assert budget.noise == pytest.approx(width - narrower, abs=0.1e-12)
    assert budget.random_jitter == pytest.approx(2 * 7.034 * jitter)
    assert budget.margin_ui == pytest.approx((narrower - 2 * 7.034 * jitter) / UI, abs=1e-3)


def test_budget_fails_on_a_negative_item():
    with pytest.raises(ValueError):
        peak.timing_budget(edges(pure_delay()), MID, aperture=-1e-12)
    with pytest.raises(ValueError):
        peak.timing_budget(edges(pure_delay()), MID, offset_sigma=-1e-3)
    with pytest.raises(ValueError):
        peak.timing_budget(edges(pure_delay()), MID, offset_sigma=np.nan)


def test_stated_offset_spread_at_att():
    # 4.27 mV rms at the slicer through a gain of 5
    assert peak.OFFSET_ATT == pytest.approx(0.854e-3)
    assert peak.OFFSET_K == 3


def first_order_width(tau, margin):
    """Window of first-order edges where both rails clear MID by margin."""
    share = margin / SWING
    return tau * math.log((math.exp(UI / tau) - 1) * (0.5 - share) / (0.5 + share))


def test_offset_spread_shrinks_the_window_beyond_the_noise():
    tau, noise, sigma = UI / 2, 5e-3, 4e-3
    budget = peak.timing_budget(edges(first_order(tau, tau)), MID, noise=noise,
                                quantization=0, skew=0, strobe_jitter=0, aperture=0,
                                offset_sigma=sigma)
    noisy = first_order_width(tau, 7.034 * noise)
    worst = first_order_width(tau, 7.034 * noise + 3 * sigma)
    assert budget.noise == pytest.approx(first_order_width(tau, 0) - noisy, abs=0.1e-12)
    assert budget.offset == pytest.approx(noisy - worst, abs=0.1e-12)
    assert budget.margin == pytest.approx(worst, abs=0.1e-12)


def test_timing_budget_takes_the_stated_offset_spread_by_default():
    tau = UI / 2
    model = edges(first_order(tau, tau))
    stated = peak.timing_budget(model, MID, noise=2e-3)
    given = peak.timing_budget(model, MID, noise=2e-3, offset_sigma=peak.OFFSET_ATT)
    assert stated.offset == given.offset > 0
    assert peak.timing_budget(model, MID, noise=2e-3, offset_sigma=0).offset == 0.0


# ---------------------------------------------------------------- error probability

def test_q_at_the_stated_error_rate():
    assert peak.gaussian_tail(peak.Q_BER) == pytest.approx(1e-12, rel=0.01)
    assert peak.gaussian_tail([0.0, 1.0, -1.0]) == pytest.approx([0.5, 0.158655, 0.841345],
                                                                  abs=1e-6)


def test_error_probability_with_noise_and_slicer_offsets():
    victim = [1, 1, 1, 0] * 8
    sigma = 0.1
    probability = peak.error_probability(edges(pure_delay()), victim, 500e-12, MID, sigma,
                                         offsets=(0.05, -0.05))
    # even ones meet a threshold 50 mV up, odd ones and zeros 50 mV down
    margins = np.array([0.15, 0.25, 0.15, 0.15])
    assert probability == pytest.approx(np.mean(peak.gaussian_tail(margins / sigma)), rel=1e-9)


def test_error_probability_ahead_of_the_edge_reads_the_previous_bit():
    victim = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1])
    changes = np.mean(victim != np.roll(victim, 1))
    model = edges(pure_delay())
    assert peak.error_probability(model, victim, 100e-12, MID, 0.0) == pytest.approx(changes)
    assert peak.error_probability(model, victim, 400e-12, MID, 0.0) == 0.0


def test_error_probability_over_jitter_on_a_ramp():
    # a triangle wave: the margin grows S/ui per second, so jitter adds to the noise in quadrature
    t = np.arange(2 * round(UI / STEP)) * STEP
    ramp = SWING * np.clip(t / UI, 0, 1)
    model = edges({"fall": -ramp, "rise": ramp, "aggressor1": np.zeros(4),
                   "aggressor2": np.zeros(4)})
    noise, jitter = 0.01, 15e-12
    probability = peak.error_probability(model, [1, 0] * 16, 0.6 * UI, MID, noise, jitter)
    sigma = math.hypot(noise, SWING / UI * jitter)
    assert probability == pytest.approx(peak.gaussian_tail(0.1 * SWING / sigma), rel=0.01)
    without = peak.error_probability(model, [1, 0] * 16, 0.6 * UI, MID, noise)
    assert without == pytest.approx(peak.gaussian_tail(0.1 * SWING / noise), rel=1e-9)


def test_error_probability_takes_the_aggressors():
    responses = pure_delay()
    responses["aggressor1"] = np.full(round(UI / STEP), -0.15)
    model = edges(responses)
    victim = [1, 0] * 8
    quiet = peak.error_probability(model, victim, 300e-12, MID, 0.05)
    loud = peak.error_probability(model, victim, 300e-12, MID, 0.05, aggressor1=[0] * 16)
    # every one drops 150 mV toward the threshold, every zero moves away
    expected = (peak.gaussian_tail(0.05 / 0.05) + peak.gaussian_tail(0.35 / 0.05)) / 2
    assert quiet == pytest.approx(peak.gaussian_tail(4.0))
    assert loud == pytest.approx(expected)


def test_error_probability_takes_the_short_edge_of_an_isolated_one():
    delay = 202e-12
    long = pure_delay(delay)
    model = edges(early_short(long, fall=40e-12, delay=delay))
    # bits 0 and 2 are isolated ones, whose next fall comes 40 ps early
    victim = [1, 0, 1, 0, 0, 1, 1, 0]
    sample = UI + delay - 20e-12
    assert peak.error_probability(model, victim, sample, MID, 0.0) == pytest.approx(2 / 8)
    assert peak.error_probability(edges(long), victim, sample, MID, 0.0) == 0.0
    assert peak.error_probability(model, victim, sample - 40e-12, MID, 0.0) == 0.0


@pytest.mark.parametrize("garble", ["bits", "length", "noise", "delay"])
def test_error_probability_fails_on_garbled_input(garble):
    arguments = {"victim": [1, 0, 1, 1], "delays": 300e-12, "noise": 0.01, "aggressor1": None}
    if garble == "bits":
        arguments["victim"] = [1, 0, 3, 1]
    elif garble == "length":
        arguments["aggressor1"] = [1, 0, 1]
    elif garble == "noise":
        arguments["noise"] = -0.01
    else:
        arguments["delays"] = np.nan
    with pytest.raises(ValueError):
        peak.error_probability(edges(pure_delay()), arguments["victim"], arguments["delays"],
                               MID, arguments["noise"], aggressor1=arguments["aggressor1"])


# ---------------------------------------------------------------- half speed

def test_half_speed_is_every_bit_sent_twice():
    responses = first_order(UI / 3, UI / 5, length=4)
    per_ui = round(UI / STEP)
    responses["aggressor1"] = 0.02 * np.sin(np.arange(2 * per_ui) * np.pi / per_ui)
    responses["aggressor2"] = -0.5 * responses["aggressor1"]
    full = edges(responses)
    half = peak.half_speed(full)
    assert half.ui == 2 * UI
    victim, aggressor1, aggressor2 = [1, 0, 0, 1, 0, 1, 1, 0], [0, 1, 1, 0, 0, 1, 0, 1], [1, 0] * 4
    twice = [np.repeat(bits, 2) for bits in (victim, aggressor1, aggressor2)]
    slow = waveform.superpose(HIGH, half.responses, victim, aggressor1, aggressor2, 2 * UI, STEP)
    fast = waveform.superpose(HIGH, full.responses, *twice, UI, STEP)
    assert slow == pytest.approx(fast, abs=1e-12)


def test_half_speed_drops_the_short_edges():
    responses = first_order(UI / 3, UI / 5, length=4)
    t = np.arange(len(responses["fall"])) * STEP
    responses["fall_short"] = -SWING * (1 - np.exp(-t / (UI / 9)))
    responses["rise_short"] = SWING * (1 - np.exp(-t / (UI / 2)))
    full = edges(responses)
    half = peak.half_speed(full)
    assert not half.short and set(half.responses) == set(waveform.RESPONSES)
    # sent twice, no victim edge follows another by one full-speed UI
    victim, quiet = [1, 0, 1, 0, 0, 1, 0, 1], [1] * 8
    slow = waveform.superpose(HIGH, half.responses, victim, quiet, quiet, 2 * UI, STEP)
    fast = waveform.superpose(HIGH, full.responses, np.repeat(victim, 2), [1] * 16, [1] * 16,
                              UI, STEP)
    assert slow == pytest.approx(fast, abs=1e-12)


def test_from_deck_takes_the_short_edges_of_an_isolated_deck():
    deck = waveform.PulseDeck(first=1e-9, lead=3, low_run=6, spacing=5, isolated=True)
    bits = deck.victim()
    t = np.arange(0, deck.first + (deck.bits + 1) * UI, 1e-12)
    pad = np.full_like(t, HIGH)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            # the fall that ends an isolated one comes 40 ps early
            early = 40e-12 if bits[index - 1] != bits[index - 2] and not bits[index] else 0.0
            switch = deck.first + index * UI + 52e-12 - early
            pad += SWING * (t >= switch) * (1 if bits[index] else -1)
    model = peak.from_deck(t, pad, UI, STEP, deck)
    assert model.short and model.bits == 6
    start, stop = peak.eye_window(model, MID)
    assert (start, stop - start) == (pytest.approx(52.5e-12, abs=1e-15),
                                     pytest.approx(UI - 40e-12, abs=1e-15))
    first = peak.from_deck(t, pad, UI, STEP, waveform.PulseDeck(1e-9, 3, 6, 5))
    assert not first.short
    assert peak.eye_width(first, MID) == pytest.approx(UI, abs=1e-15)


def test_half_speed_samples_mid_bit_where_full_speed_reads_the_next():
    model = edges(pure_delay())
    victim = [1, 0] * 8
    delay = 202e-12 + 1.2 * UI
    assert peak.error_probability(model, victim, delay, MID, 0.0) == 1.0
    assert peak.error_probability(peak.half_speed(model), victim, delay, MID, 0.0) == 0.0

