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
ISOLATED = waveform.PulseDeck(first=1e-9, lead=3, low_run=6, spacing=5, isolated=True)


def deck_vectors(ui=UI, deck=DECK, high=1.7, low=1.25, aggressor=-0.02, delay=52e-12):
    """Ideal pad node of a pulse deck on a 1 ps grid: a low run, then one aggressor bit."""
    t = np.arange(0, deck.aggressor_at(ui) + (deck.spacing + 1) * ui, 1e-12)
    v = np.full_like(t, high)
    fall_at, rise_at = deck.fall_at(ui) + delay, deck.rise_at(ui) + delay
    v[(t >= fall_at) & (t < rise_at)] = low
    hit = (t >= deck.aggressor_at(ui) + delay) & (t < deck.aggressor_at(ui) + delay + ui)
    v[hit] += aggressor
    return t, v


def isolated_vectors(early_fall=0.0, early_rise=0.0, high=1.7, low=1.25, delay=52e-12):
    """Ideal node of a deck with isolated bits on a 1 ps grid.

    Every edge switches delay after its launch, and an edge one UI after
    the previous one early_fall or early_rise sooner.
    """
    bits = ISOLATED.victim()
    t = np.arange(0, ISOLATED.first + (ISOLATED.bits + 1) * UI, 1e-12)
    v = np.full_like(t, high)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        at = ISOLATED.first + index * UI + delay
        if index >= 2 and bits[index - 1] != bits[index - 2]:
            at -= early_rise if bits[index] else early_fall
        v += (high - low) * (t >= at) * (1 if bits[index] else -1)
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


def test_isolated_deck_keeps_the_first_bits_and_adds_both_isolated_bits():
    victim = "".join(str(bit) for bit in ISOLATED.victim())
    assert victim == "111" + "0" * 6 + "1" * 10 + "0" + "1" * 5 + "0" * 5 + "1" + "0" * 5
    assert (ISOLATED.zero_bit, ISOLATED.one_bit, ISOLATED.bits) == (19, 30, 36)
    assert ISOLATED.victim()[:DECK.bits] == DECK.victim()
    assert ISOLATED.aggressor().index(0) == DECK.aggressor().index(0) == 14
    assert ISOLATED.aggressor().count(0) == 1
    assert ISOLATED.rise_at(UI) == DECK.rise_at(UI)
    assert DECK.bits == 19 and len(DECK.victim()) == 19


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


# ---------------------------------------------------------------- short responses

@pytest.mark.parametrize("early_fall, early_rise", [(40e-12, 0.0), (0.0, 40e-12)])
def test_short_responses_of_edges_that_come_early_in_both_orders(early_fall, early_rise):
    t, v = isolated_vectors(early_fall, early_rise)
    high, responses = waveform.pulse_responses(t, v, UI, STEP, ISOLATED)
    short = waveform.short_responses(t, v, UI, STEP, ISOLATED, high, responses)
    assert set(short) == set(waveform.SHORT)
    grid = np.arange(short["fall_short"].size) * STEP
    # switching 2 ps past a sample keeps every sample on a level
    assert responses["fall"][:grid.size] == pytest.approx(-0.45 * (grid >= 52e-12), abs=1e-12)
    assert responses["rise"][:grid.size] == pytest.approx(0.45 * (grid >= 52e-12), abs=1e-12)
    assert short["fall_short"] == pytest.approx(-0.45 * (grid >= 52e-12 - early_fall), abs=1e-12)
    assert short["rise_short"] == pytest.approx(0.45 * (grid >= 52e-12 - early_rise), abs=1e-12)


def test_short_responses_recover_the_responses_that_made_the_deck():
    per_ui = round(UI / STEP)

    def grid(bits):
        return np.arange(bits * per_ui) * STEP

    def edge(bits, swing, delay, tau):
        return swing * (1 - np.exp(-np.clip(grid(bits) - delay, 0, None) / tau))

    responses = {"fall": edge(ISOLATED.low_run, -0.45, 130e-12, 80e-12),
                 "rise": edge(ISOLATED.spacing, 0.45, 140e-12, 60e-12),
                 "fall_short": edge(ISOLATED.spacing, -0.45, 95e-12, 50e-12)
                 - 0.06 * np.exp(-grid(ISOLATED.spacing) / 300e-12),
                 "rise_short": edge(ISOLATED.spacing, 0.45, 150e-12, 70e-12),
                 "aggressor1": -0.02 * np.sin(np.pi * grid(ISOLATED.spacing)
                                              / (ISOLATED.spacing * UI)) ** 2}
    responses["aggressor2"] = responses["aggressor1"].copy()
    quiet = [1] * ISOLATED.bits
    wave = waveform.superpose(1.7, responses, ISOLATED.victim(), ISOLATED.aggressor(), quiet,
                              UI, STEP)
    lead = round(ISOLATED.first / STEP)
    t = np.arange(lead + wave.size) * STEP
    v = np.r_[np.full(lead, 1.7), wave]

    high, found = waveform.pulse_responses(t, v, UI, STEP, ISOLATED)
    found.update(waveform.short_responses(t, v, UI, STEP, ISOLATED, high, found))
    assert high == pytest.approx(1.7)
    for name, response in responses.items():
        size = min(response.size, found[name].size)
        assert found[name][:size] == pytest.approx(response[:size], abs=1e-9), name


def test_short_responses_fail_on_a_deck_without_isolated_bits():
    t, v = isolated_vectors()
    high, responses = waveform.pulse_responses(t, v, UI, STEP, ISOLATED)
    with pytest.raises(ValueError):
        waveform.short_responses(t, v, UI, STEP, DECK, high, responses)


def test_short_responses_fail_on_a_short_deck():
    t, v = isolated_vectors()
    high, responses = waveform.pulse_responses(t, v, UI, STEP, ISOLATED)
    keep = t < ISOLATED.first + (ISOLATED.bits - 2) * UI
    with pytest.raises(ValueError):
        waveform.short_responses(t[keep], v[keep], UI, STEP, ISOLATED, high, responses)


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


# transitions at bits 2 (fall), 3 (rise, short), 5 (fall), 6 (rise, short), 7 (fall, short), 9 (rise)
SHORT_VICTIM = [1, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1]


@pytest.mark.parametrize("fall_offset, rise_offset", [(-0.1, 0.0), (0.0, 0.08), (-0.1, 0.08)])
def test_superpose_takes_the_short_edge_one_ui_after_another(fall_offset, rise_offset):
    responses = step_responses()
    per_ui = round(UI / STEP)
    for name, offset in (("fall", fall_offset), ("rise", rise_offset)):
        short = responses[name].copy()
        short[:per_ui] += offset
        responses[name + "_short"] = short
    ones = [1] * len(SHORT_VICTIM)
    wave = waveform.superpose(1.6, responses, SHORT_VICTIM, ones, ones, UI, STEP)
    middles = wave[np.arange(len(SHORT_VICTIM)) * per_ui + per_ui // 2]
    high, low = 1.6, 1.1
    r, f = rise_offset, fall_offset
    expected = [high, high, low, high + r, high, low, high + r, low + f, low, high, high]
    assert middles == pytest.approx(expected, abs=1e-12)


def test_superpose_without_short_responses_or_with_copies_of_the_long_ones_is_first_order():
    responses = {"fall": np.r_[np.linspace(0, -0.5, 90), np.full(300, -0.5)],
                 "rise": np.r_[np.linspace(0, 0.5, 140), np.full(250, 0.5)],
                 "aggressor1": np.full(40, 0.01), "aggressor2": np.full(40, -0.01)}
    copies = dict(responses, fall_short=responses["fall"].copy(),
                  rise_short=responses["rise"].copy())
    aggressor = [1, 0, 1, 1, 0, 1, 1, 1, 0, 1, 1]
    plain = waveform.superpose(1.6, responses, SHORT_VICTIM, aggressor, aggressor[::-1], UI, STEP)
    again = waveform.superpose(1.6, copies, SHORT_VICTIM, aggressor, aggressor[::-1], UI, STEP)
    assert again == pytest.approx(plain, abs=1e-12)


@pytest.mark.parametrize("garble", ["bit", "missing", "short", "nan", "nan short"])
def test_superpose_fails_on_garbled_input(garble):
    responses = step_responses()
    victim, aggressor = [1, 0, 1, 1], [1, 1, 1, 1]
    if garble == "bit":
        victim = [1, 2, 1, 1]
    elif garble == "missing":
        del responses["rise"]
    elif garble == "short":
        aggressor = [1, 1]
    elif garble == "nan":
        responses["fall"][5] = np.nan
    else:
        responses["rise_short"] = responses["rise"].copy()
        responses["rise_short"][5] = np.nan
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
