# ---------------------------------------------------------------------------
# test_channel.py: channel loss, pulse response and its measurements
# ---------------------------------------------------------------------------

import glob
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import channel  # noqa: E402
from header import header  # noqa: E402

UI = channel.UI
TOLERANCE = 0.03              # of the pulse peak; a 20 ps shift already misses


def mismatch(measured, expected):
    return np.max(np.abs(measured - expected)) / np.max(np.abs(measured))


# ---------------------------------------------------------------- typical run

@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    header_path = folder / "header.spice"
    header_path.write_text(header("typical", os.environ.get("PDK_ROOT", "")))
    netlist_path = folder / "cells.spice"
    cells = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
    netlist_path.write_text("\n".join(open(path).read() for path in cells))
    return str(folder), str(header_path), str(netlist_path)


@pytest.fixture(scope="module")
def run(inputs):
    return channel.responses(*inputs)


def test_pulse_matches_inverse_fft(run):
    gain, (frequency, transfer), (times, pulse) = run
    expected = channel.pulse_from_transfer(gain, frequency, transfer, times)
    assert mismatch(pulse, expected) < TOLERANCE

    # the comparison is tight enough for a gain or delay error
    assert mismatch(pulse, 2 * expected) > TOLERANCE
    shifted = channel.pulse_from_transfer(gain, frequency, transfer, times - 20e-12)
    assert mismatch(pulse, shifted) > TOLERANCE


def test_pulse_arrives_after_line_delay(run):
    _, _, (times, pulse) = run
    centre = channel.DELAY + channel.EDGE / 2 + UI / 2
    delay = times[np.argmax(pulse)] - centre
    assert 450e-12 < delay < 750e-12


def test_loss_in_window(run):
    _, (frequency, transfer), _ = run
    at = np.argmin(np.abs(frequency - channel.LOSS_HZ))
    loss = -20 * np.log10(2 * abs(transfer[at]))
    assert 4.75 <= loss <= 5.25


def test_bench_prints_loss(inputs, run, tmp_path):
    folder, header_path, netlist_path = inputs
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=header_path,
                       SIGNOFF_NETLIST=netlist_path)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "channel.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["loss_db", "loss_pin_db", "cpu_seconds",
                                                         "wall_seconds"]
    assert float(lines[1].split(" = ")[1]) > float(lines[0].split(" = ")[1])
    value = lines[0].split(" = ")[1]

    _, (frequency, transfer), _ = run
    at = np.argmin(np.abs(frequency - channel.LOSS_HZ))
    assert float(value) == pytest.approx(-20 * np.log10(2 * abs(transfer[at])), abs=0.01)


def test_bench_fails_without_pad(inputs, tmp_path):
    _, header_path, _ = inputs
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=header_path,
                       SIGNOFF_NETLIST=str(empty))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "channel.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "loss_db" not in result.stdout


# ---------------------------------------------------------------- readers

def test_missing_output_fails(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_columns(str(tmp_path / "ac.txt"), 3)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5\n2e9 0.4 0.1\n")
    with pytest.raises(channel.ChannelError):
        channel.read_columns(str(path), 3)
    path.write_text("1e9 nan 0.1\n2e9 0.4 0.1\n")
    with pytest.raises(channel.ChannelError):
        channel.read_columns(str(path), 3)


def test_missing_measure_fails():
    with pytest.raises(channel.ChannelError):
        channel.read_measure("s21_ab = -5.0\n", "s21_db")
    assert channel.read_measure("s21_db              =  -5.04e+00\n", "s21_db") == -5.04


# ---------------------------------------------------------------- inverse FFT, known answers

def flat(delay=0.0):
    frequency = np.arange(1, 401) * channel.STEP_HZ
    return frequency, np.exp(-2j * np.pi * frequency * delay)


def test_flat_transfer_returns_source_pulse():
    times = np.arange(0, 3e-9, 1e-12)
    frequency, transfer = flat()
    wave = channel.pulse_from_transfer(1.0, frequency, transfer, times)
    start, stop = channel.DELAY, channel.DELAY + UI + channel.EDGE
    inside = (times > start + channel.EDGE + 30e-12) & (times < stop - channel.EDGE - 30e-12)
    outside = (times < start - 100e-12) | (times > stop + 100e-12)
    assert np.allclose(wave[inside], channel.AMPLITUDE, atol=0.02 * channel.AMPLITUDE)
    assert np.allclose(wave[outside], 0.0, atol=0.02 * channel.AMPLITUDE)


@pytest.mark.parametrize("delay", [100e-12, 600e-12])
def test_delayed_transfer_moves_pulse(delay):
    times = np.arange(0, 4e-9, 1e-12)
    frequency, transfer = flat(delay)
    wave = channel.pulse_from_transfer(1.0, frequency, transfer, times)
    half = times[np.argmax(wave > channel.AMPLITUDE / 2)]
    assert half == pytest.approx(channel.DELAY + channel.EDGE / 2 + delay, abs=3e-12)


def test_uneven_grid_fails():
    frequency = np.array([50e6, 100e6, 200e6])
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_transfer(1.0, frequency, np.ones(3), np.zeros(2))


# ---------------------------------------------------------------- cursors, known answers

def knots(values, peak_at=3e-9):
    """Pulse through the given cursors, one UI apart, starting one UI before the peak index."""
    times = np.arange(0, 8e-9, 1e-12)
    points = peak_at + (np.arange(len(values)) - 1) * UI
    return times, np.interp(times, points, values, left=0.0, right=0.0)


def test_cursors_known_answer():
    times, pulse = knots([0.1, 0.7, -0.2, 0.05])
    main, isi = channel.cursors(times, pulse, swing=1.0)
    assert main == pytest.approx(0.7, abs=1e-6)
    assert isi == pytest.approx(0.35, abs=1e-6)

    main, isi = channel.cursors(times, pulse, swing=2.0)
    assert (main, isi) == (pytest.approx(0.35, abs=1e-6), pytest.approx(0.175, abs=1e-6))


@pytest.mark.parametrize("values", [[0.5, 0.7, 0.0], [0.0, 0.7, 0.5]])
def test_cursors_pick_largest_either_order(values):
    times, pulse = knots(values)
    main, isi = channel.cursors(times, pulse, swing=1.0)
    assert main == pytest.approx(0.7, abs=1e-6)
    assert isi == pytest.approx(0.5, abs=1e-6)


def test_cursors_need_positive_swing():
    times, pulse = knots([0.1, 0.7, 0.1])
    with pytest.raises(channel.ChannelError):
        channel.cursors(times, pulse, swing=0.0)
