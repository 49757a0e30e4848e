# ---------------------------------------------------------------------------
# test_model_agreement.py: model pad eye over the lane's bits
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

from model import agreement, peak

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import lane  # noqa: E402

UI    = lane.UI
STEP  = 5e-12
HIGH  = 1.8
SWING = 0.9
MID   = HIGH - SWING / 2


def pad_edges(rise_tau=None, fall_tau=None, delay=603e-12, aggressor=0.0):
    """Pad edges arriving after delay, ideal or first order, with a one-UI aggressor pulse."""
    t = np.arange(8 * round(UI / STEP)) * STEP
    late = np.clip(t - delay, 0, None)

    def edge(tau):
        return (t >= delay).astype(float) if tau is None else 1 - np.exp(-late / tau)

    pulse = aggressor * ((t >= delay) & (t < delay + UI))
    return peak.Edges(HIGH, {"fall": -SWING * edge(fall_tau), "rise": SWING * edge(rise_tau),
                             "aggressor1": pulse, "aggressor2": pulse.copy()}, UI, STEP)


def lane_eye(edges, vth=MID):
    victim, aggressor1, aggressor2, payload = lane.pattern_bits()
    return agreement.pad_eye(edges, victim, aggressor1, aggressor2, payload, lane.PREAMBLE, vth)


# ---------------------------------------------------------------- pad eye

def test_ideal_edges_give_the_full_swing_and_one_ui():
    height, width, delay = lane_eye(pad_edges())
    assert height == pytest.approx(SWING)
    assert width == pytest.approx(1.0)
    assert 603e-12 <= delay < 603e-12 + UI


def test_aggressor_pulses_close_the_lane_eye_by_both_cursors():
    height, _, _ = lane_eye(pad_edges(aggressor=-0.03))
    # a low aggressor bit under a one, and no aggressor ever lifts a zero
    assert height == pytest.approx(SWING - 0.06)


def test_lane_eye_lies_within_the_peak_distortion_bound():
    edges = pad_edges(UI / 2, UI / 3, aggressor=-0.02)
    height, width, _ = lane_eye(edges)
    bound = peak.eye_height(edges, peak.scan(edges)).max()
    assert bound - 1e-6 <= height <= SWING
    # PRBS7 with two aggressors comes within 1 % of the swing of the bound
    assert height - bound < 0.01 * SWING
    assert peak.eye_width(edges, MID) - 1e-12 <= width * UI < peak.eye_width(edges, MID) + 1e-12


def test_short_edges_reach_the_lane_eye():
    edges = pad_edges()
    t = np.arange(len(edges.responses["fall"])) * STEP
    responses = dict(edges.responses, fall_short=-SWING * (t >= 563e-12),
                     rise_short=edges.responses["rise"].copy())
    height, width, _ = lane_eye(peak.Edges(HIGH, responses, UI, STEP))
    # every isolated one of the payload ends 40 ps early
    assert height == pytest.approx(SWING)
    assert width == pytest.approx(1 - 40e-12 / UI, abs=1e-3)


def test_pad_eye_fails_on_a_payload_that_is_not_the_victims():
    victim, aggressor1, aggressor2, payload = lane.pattern_bits()
    payload = list(payload)
    payload[3] ^= 1
    with pytest.raises(ValueError):
        agreement.pad_eye(pad_edges(), victim, aggressor1, aggressor2, payload, lane.PREAMBLE, MID)


def test_pad_eye_fails_on_a_victim_starting_low():
    victim, aggressor1, aggressor2, payload = lane.pattern_bits()
    with pytest.raises(ValueError):
        agreement.pad_eye(pad_edges(), [0] + victim[1:], aggressor1, aggressor2, payload,
                          lane.PREAMBLE, MID)


# ---------------------------------------------------------------- percentage

@pytest.mark.parametrize("model, lane_figure, expected", [(0.55, 0.5, 10.0), (0.45, 0.5, -10.0),
                                                          (0.5, 0.55, -9.0909)])
def test_percent_error_is_signed_against_the_lane(model, lane_figure, expected):
    assert agreement.percent_error(model, lane_figure) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("model, lane_figure", [(0.5, 0.0), (np.nan, 0.5), (0.5, np.inf)])
def test_percent_error_fails_without_a_lane_figure(model, lane_figure):
    with pytest.raises(ValueError):
        agreement.percent_error(model, lane_figure)
