# ---------------------------------------------------------------------------
# test_dac.py: known answers of the Vref DAC measurement
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import dac  # noqa: E402

CODES = np.arange(128)


def ladder(vdd=1.8, low=0.42, high=0.94):
    return vdd * (low + (high - low) * CODES / 127)


# ---------------------------------------------------------------- figures

def test_ideal_ladder():
    result = dac.figures(dac.transfer(CODES, ladder()))
    assert result["low_v"] == pytest.approx(0.756)
    assert result["high_v"] == pytest.approx(1.692)
    assert result["monotonic"] == 1
    assert result["min_step_mv"] == pytest.approx(7.370, abs=1e-3)
    assert result["max_step_mv"] == pytest.approx(7.370, abs=1e-3)


def test_falling_ladder_is_not_monotonic():
    result = dac.figures(dac.transfer(CODES, ladder()[::-1]))
    assert result["low_v"] == pytest.approx(1.692)
    assert result["monotonic"] == 0
    assert result["max_step_mv"] == pytest.approx(-7.370, abs=1e-3)


@pytest.mark.parametrize("code", [1, 64, 127])
def test_one_falling_step_is_caught(code):
    levels = ladder()
    levels[code] = levels[code - 1] - 1e-4
    result = dac.figures(levels)
    assert result["monotonic"] == 0
    assert result["min_step_mv"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("code", [5, 100])
def test_flat_step_is_not_monotonic(code):
    levels = ladder()
    levels[code] = levels[code - 1]
    assert dac.figures(levels)["monotonic"] == 0


@pytest.mark.parametrize("small, large", [(10, 90), (90, 10)])
def test_smallest_and_largest_step_in_either_order(small, large):
    levels = ladder()
    levels[small:] += 0.002
    levels[large:] -= 0.003
    result = dac.figures(levels)
    assert result["max_step_mv"] == pytest.approx(7.370 + 2.0, abs=1e-3)
    assert result["min_step_mv"] == pytest.approx(7.370 - 3.0, abs=1e-3)


# ---------------------------------------------------------------- input checks

@pytest.mark.parametrize("codes, levels", [
    (CODES[:127], ladder()[:127]),
    (CODES, ladder()[:127]),
    (np.array([]), np.array([])),
    (CODES[::-1], ladder()),
    (CODES * 2, ladder()),
])
def test_wrong_sweep_fails(codes, levels):
    with pytest.raises(ValueError):
        dac.transfer(codes, levels)


def test_level_that_is_not_finite_fails():
    levels = ladder()
    levels[40] = np.nan
    with pytest.raises(ValueError):
        dac.transfer(CODES, levels)


def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f" {code:.8e}  {level:.8e}" for code, level in zip(CODES, ladder()))
    path.write_text(" v-sweep  v(vref)\n" + rows + "\n")
    assert dac.read_sweep(str(path)) == pytest.approx(ladder())


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  v(vref)\n",
    " v-sweep  v(vref)\n 0 0.75 0.1\n 1 0.76 0.1\n",
    " v-sweep  v(vref)\n 0 0.75\n 1 nan\n",
    " v-sweep  v(vref)\n 0 0.75\n 1 abc\n",
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        dac.read_sweep(str(path))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ValueError):
        dac.read_sweep(str(tmp_path / "absent.txt"))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        dac.main()
