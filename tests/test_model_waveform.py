# ---------------------------------------------------------------------------
# test_model_waveform.py: edge responses, waveforms and code choice
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model import histogram, waveform

UI   = 625e-12
STEP = 5e-12
VDD  = 1.8

# deck timing unlike the lane's, so nothing leans on its constants
DECK = waveform.PulseDeck(first=1e-9, lead=3, low_run=6, spacing=5)


def deck_vectors(ui=UI, deck=DECK, high=1.7, low=1.25, aggressor=-0.02, delay=52e-12):
    """Ideal pad node of a pulse deck on a 1 ps grid: a low run, then one aggressor bit."""
    t = np.arange(0, deck.aggressor_at(ui) + (deck.spacing + 1) * ui, 1e-12)
    v = np.full_like(t, high)
    fall_at, rise_at = deck.fall_at(ui) + delay, deck.rise_at(ui) + delay
    v[(t >= fall_at) & (t < rise_at)] = low
    hit = (t >= deck.aggressor_at(ui) + delay) & (t < deck.aggressor_at(ui) + delay + ui)
    v[hit] += aggressor
    return t, v


def step_responses(swing=0.5, delay=0.0, length=3, step=STEP, ui=UI):
    """Edges that switch fully at delay after the launch, and no aggressors."""
    t = np.arange(int(round(length * ui / step))) * step
    edge = swing * (t >= delay)
    return {"fall": -edge, "rise": edge.copy(),
            "aggressor1": np.zeros(4), "aggressor2": np.zeros(4)}


# ---------------------------------------------------------------- pulse deck

def test_deck_times_follow_the_bits():
    assert DECK.fall_at(UI) == pytest.approx(1e-9 + 3 * UI)
    assert DECK.rise_at(UI) == pytest.approx(1e-9 + 9 * UI)
    assert DECK.aggressor_at(UI) == pytest.approx(1e-9 + 14 * UI)


# ---------------------------------------------------------------- pulse responses

@pytest.mark.parametrize("ui", [UI, 2 * UI])
def test_pulse_responses_known_levels_at_another_timing(ui):
    t, v = deck_vectors(ui)
    high, responses = waveform.pulse_responses(t, v, ui, STEP, DECK)
    assert high == pytest.approx(1.7)
    # np.arange may keep one point more than a whole number of steps
    assert len(responses["fall"]) - round(DECK.low_run * ui / STEP) in (0, 1)
    assert responses["fall"][-1] == pytest.approx(-0.45)
    assert responses["rise"][-1] == pytest.approx(0.45)
    assert responses["aggressor1"].min() == pytest.approx(-0.02)
    assert responses["aggressor1"][round(ui / STEP) + 12] == pytest.approx(0.0)
    assert np.array_equal(responses["aggressor1"], responses["aggressor2"])
    assert responses["aggressor1"] is not responses["aggressor2"]


def test_pulse_responses_of_the_attenuated_node_scale_by_the_gain():
    t, pad = deck_vectors(delay=130e-12)
    att = histogram.attenuate(pad, VDD)
    high_pad, at_pad = waveform.pulse_responses(t, pad, UI, STEP, DECK)
    high_att, at_att = waveform.pulse_responses(t, att, UI, STEP, DECK)
    assert high_att == pytest.approx(histogram.attenuate(high_pad, VDD))
    for name in waveform.RESPONSES:
        assert at_att[name] == pytest.approx(histogram.ATTEN_GAIN * at_pad[name], abs=1e-12)


def test_pulse_responses_keep_the_edge_delay():
    t, v = deck_vectors(delay=132e-12)
    _, responses = waveform.pulse_responses(t, v, UI, STEP, DECK)
    assert np.flatnonzero(responses["fall"] < -0.2)[0] == 27
    assert np.flatnonzero(responses["rise"] > 0.2)[0] == 27


def test_pulse_responses_fail_on_a_short_deck():
    t, v = deck_vectors()
    keep = t < DECK.aggressor_at(UI) + 2 * UI
    with pytest.raises(ValueError):
        waveform.pulse_responses(t[keep], v[keep], UI, STEP, DECK)


@pytest.mark.parametrize("garble", ["nan", "length", "order"])
def test_pulse_responses_fail_on_garbled_vectors(garble):
    t, v = deck_vectors()
    if garble == "nan":
        v[100] = np.nan
    elif garble == "length":
        v = v[:-1]
    else:
        t[[10, 11]] = t[[11, 10]]
    with pytest.raises(ValueError):
        waveform.pulse_responses(t, v, UI, STEP, DECK)


def test_pulse_responses_fail_when_the_ui_is_off_the_grid():
    t, v = deck_vectors()
    with pytest.raises(ValueError):
        waveform.pulse_responses(t, v, UI, 7e-12, DECK)


# ---------------------------------------------------------------- superpose

def test_superpose_takes_the_ui_it_is_given():
    ui = 2 * UI
    responses = step_responses(ui=ui)
    victim = [1, 0, 1, 1, 0, 0, 1]
    wave = waveform.superpose(1.6, responses, victim, [1] * 7, [1] * 7, ui, STEP)
    per_ui = round(ui / STEP)
    assert wave.size == 7 * per_ui
    middles = wave[np.arange(7) * per_ui + per_ui // 2]
    assert middles == pytest.approx([1.6 if bit else 1.1 for bit in victim])


def test_superpose_places_each_aggressor_on_its_own_bits():
    responses = step_responses()
    responses["aggressor1"] = np.full(round(UI / STEP), 0.03)
    responses["aggressor2"] = np.full(round(UI / STEP), -0.01)
    wave = waveform.superpose(1.6, responses, [1] * 4, [1, 1, 0, 1], [0, 1, 1, 1], UI, STEP)
    per_ui = round(UI / STEP)
    assert wave[np.arange(4) * per_ui + 3] == pytest.approx([1.59, 1.6, 1.63, 1.6])


@pytest.mark.parametrize("garble", ["bit", "missing", "short", "nan"])
def test_superpose_fails_on_garbled_input(garble):
    responses = step_responses()
    victim, aggressor = [1, 0, 1, 1], [1, 1, 1, 1]
    if garble == "bit":
        victim = [1, 2, 1, 1]
    elif garble == "missing":
        del responses["rise"]
    elif garble == "short":
        aggressor = [1, 1]
    else:
        responses["fall"][5] = np.nan
    with pytest.raises(ValueError):
        waveform.superpose(1.6, responses, victim, aggressor, aggressor, UI, STEP)


# ---------------------------------------------------------------- levels and eye

def test_model_levels_of_ideal_edges_are_the_two_levels():
    levels, (wave, victim) = waveform.model_levels(1.6, step_responses(), np.random.default_rng(1),
                                                   UI, STEP, settle=8)
    assert levels.size == waveform.LEVEL_SAMPLES
    assert set(np.round(levels, 9)) == {1.1, 1.6}
    assert len(victim) == waveform.LEVEL_BITS + 1
    assert 0.4 < np.mean(levels < 1.35) < 0.6
    again, _ = waveform.model_levels(1.6, step_responses(), np.random.default_rng(1), UI, STEP, 8)
    assert np.array_equal(levels, again)


@pytest.mark.parametrize("ui, delay", [(UI, 202e-12), (2 * UI, 703e-12)])
def test_eye_centre_of_a_pure_delay(ui, delay):
    _, (wave, victim) = waveform.model_levels(1.6, step_responses(delay=delay, ui=ui),
                                              np.random.default_rng(1), ui, STEP, settle=8)
    centre, width = waveform.eye_centre(wave, victim, ui, STEP, 1.35, settle=8)
    # the window opens half a step ahead of the first switched sample
    opens = np.ceil(delay / STEP) * STEP - STEP / 2
    assert centre == pytest.approx(opens + ui / 2, abs=1e-14)
    assert width == pytest.approx(ui, abs=1e-14)


def test_dac_margins_of_known_codes():
    high = float(histogram.dac_vref(119, VDD))
    low = float(histogram.dac_vref(12, VDD))
    below, above = waveform.dac_margins(high, {"fall": np.array([0.0, low - high])}, VDD)
    assert (below, above) == (pytest.approx(12.0), pytest.approx(8.0))


# ---------------------------------------------------------------- strobe code

def test_dqs_code_takes_the_ui_it_is_given():
    # code 1 is one full-speed UI past code 0 but inside a half-speed UI
    table = {0: 300e-12, 1: 940e-12}
    assert waveform.choose_dqs_code(table, 940e-12, UI) == 0
    assert waveform.choose_dqs_code(table, 940e-12, 2 * UI) == 1


def test_dqs_code_nearest_phase_in_both_orders():
    table = {0: 300e-12, 1: 320e-12}
    assert waveform.choose_dqs_code(table, 318e-12, UI) == 1
    assert waveform.choose_dqs_code({0: 320e-12, 1: 300e-12}, 318e-12, UI) == 0


def test_dqs_code_of_an_empty_table_fails():
    with pytest.raises(ValueError):
        waveform.choose_dqs_code({}, 0.0, UI)


# ---------------------------------------------------------------- amplifier delay

def amplifier_vectors(shift):
    t, node = deck_vectors(delay=100e-12)
    edge = np.clip((t - DECK.fall_at(UI) - 100e-12) / 80e-12, 0, 1)
    back = np.clip((t - DECK.rise_at(UI) - 100e-12) / 80e-12, 0, 1)
    node = 1.7 - 0.45 * (edge - back)
    output = np.interp(t - shift, t, 0.8 * (edge - back))
    return t, node, -output


@pytest.mark.parametrize("shift", [35e-12, 120e-12])
def test_amplifier_delay_known_shift(shift):
    t, node, output = amplifier_vectors(shift)
    assert waveform.amplifier_delay(t, node, output, UI, DECK) == pytest.approx(shift, abs=1e-12)


def test_amplifier_delay_fails_without_a_pulse():
    t, node, output = amplifier_vectors(50e-12)
    with pytest.raises(ValueError):
        waveform.amplifier_delay(t, np.full_like(t, 1.7), output, UI, DECK)


def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert waveform.crossings(t, v, 0.25, True) == pytest.approx([0.25, 2.25])
    assert waveform.crossings(t, v, 0.25, False) == pytest.approx([1.75])
