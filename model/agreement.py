# ---------------------------------------------------------------------------
# agreement.py: model pad eye against the transistor lane
# ---------------------------------------------------------------------------
"""The model's pad eye over exactly the lane's bits, measured as the lane measures its own.

The lane's victim carries a preamble, 127 PRBS7 bits and a postamble, and
its aggressors PRBS9 and PRBS11.  The model superposes the pad node's edge
responses over those bits, the short ones included where the edges hold
them, and scans the payload with the lane's settings of measure.eye, so
the two eyes differ only by the model.
"""

import math

import numpy as np

from model import measure, peak, waveform

EYE_STEP    = 1e-12        # delay step of the scan, s
EYE_SPAN_UI = 6            # delays scanned after each launch


def pad_eye(edges: peak.Edges, victim, aggressor1, aggressor2, payload, first_bit: int,
            vth: float, step: float = EYE_STEP,
            span_ui: float = EYE_SPAN_UI) -> tuple[float, float, float]:
    """Eye height, width in UI and best delay of the model over the lane's payload.

    The payload is victim[first_bit:], bit 0 of the victim is launched at
    time 0 and the line idles high before it.
    """
    victim = waveform.check_bits("victim", victim)
    payload = waveform.check_bits("payload", payload)
    if victim[0] != 1:
        raise ValueError("the victim must start high, as the idle line does")
    if not 0 <= first_bit <= victim.size - payload.size:
        raise ValueError(f"a payload of {payload.size} bits from bit {first_bit} "
                         f"does not fit {victim.size} victim bits")
    if not np.array_equal(victim[first_bit:first_bit + payload.size], payload):
        raise ValueError(f"the payload is not the victim's bits from bit {first_bit}")

    wave = waveform.superpose(edges.high, edges.responses, victim, aggressor1, aggressor2,
                              edges.ui, edges.step)
    t = np.arange(wave.size) * edges.step
    return measure.eye(t, wave, payload, edges.ui, first_bit * edges.ui, vth, step,
                       span=span_ui * edges.ui)


def percent_error(model: float, lane: float) -> float:
    """(model - lane) / lane in percent, signed; a row judges its magnitude."""
    if not (math.isfinite(model) and math.isfinite(lane)) or lane == 0:
        raise ValueError(f"model {model!r} against lane {lane!r} has no percentage")
    return (model - lane) / lane * 100
