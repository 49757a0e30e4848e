# ---------------------------------------------------------------------------
# test_pin.py: pin capacitance measurement of the pin bench
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import pin  # noqa: E402

F = 0.8e9


def source_current(conductance, farads):
    """Current into the AC source's positive node for a pin of G and C."""
    admittance = complex(conductance, 2 * math.pi * F * farads)
    return -admittance.real, -admittance.imag


# ---------------------------------------------------------------- capacitance

def test_capacitance_known_answer():
    assert pin.capacitance_ff(*source_current(1 / 40, 500e-15), F) == pytest.approx(500.0)
    assert pin.capacitance_ff(*source_current(0.0, 200e-15), F) == pytest.approx(200.0)


def test_capacitance_sign_of_the_source_current():
    # a pin drawn into the source, not out of it, has a negative conductance
    with pytest.raises(ValueError):
        pin.capacitance_ff(1 / 40, 0.0, F)


def test_capacitance_garbled():
    with pytest.raises(ValueError):
        pin.capacitance_ff(float("nan"), 0.0, F)
    with pytest.raises(ValueError):
        pin.capacitance_ff(-0.01, -0.001, 0.0)


def test_totals_and_worst_in_either_order():
    caps = {"pad": 200.0, "driver": 150.0, "receiver": 50.0}
    for termination in pin.TERMINATIONS:
        for trim in pin.TRIMS:
            caps[f"odt{termination}trim{trim}"] = 100.0
    caps["odt60trim15"] = 130.0
    totals = pin.pin_totals(caps)
    assert totals[60][15] == pytest.approx(530.0)
    assert pin.worst(totals) == pytest.approx(530.0)
    caps["odt60trim15"] = 90.0
    caps["odt120trim0"] = 120.0
    assert pin.worst(pin.pin_totals(caps)) == pytest.approx(520.0)


def test_totals_need_every_part():
    with pytest.raises(KeyError):
        pin.pin_totals({"pad": 200.0, "driver": 150.0})
    with pytest.raises(ValueError):
        pin.worst({})


# ---------------------------------------------------------------- deck helpers

def test_subckt_ports_joins_continuations():
    text = ".subckt odt pad en_b[2] en_b[1]\n+ en_b[0] vdd vss m=1\nX1 a b c\n.ends\n"
    assert pin.subckt_ports(text, "odt") == ["pad", "en_b[2]", "en_b[1]", "en_b[0]", "vdd", "vss"]
    with pytest.raises(ValueError):
        pin.subckt_ports(text, "driver")


def test_instance_ties_codes_and_fails_on_unknown_ports():
    ports = ["pad", "trim[3]", "trim[2]", "trim[1]", "trim[0]", "vdd"]
    nets = {"pad": "p", "vdd": "vdd"}

    def tie(port):
        return nets.get(port) or pin.code_net(port, "trim", 8)
    assert pin.instance("x1", "odt", ports, tie) == "x1 p vdd 0 0 0 vdd odt"
    with pytest.raises(ValueError):
        pin.instance("x1", "odt", ports + ["vss"], tie)


def test_read_currents():
    text = "pad = -1.0e-05 -1.0e-03\nodt = 2 3\n"
    assert pin.read_currents(text, ["pad"]) == {"pad": (-1e-05, -1e-03)}
    with pytest.raises(ValueError):
        pin.read_currents(text, ["driver"])
