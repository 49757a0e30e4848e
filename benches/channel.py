#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# channel.py: victim insertion loss and pulse response
# ---------------------------------------------------------------------------
"""Command bench `channel` of signoff/dataslice.toml.

Prints the victim's insertion loss at 0.8 GHz in a 50 ohm system, with the
pad cell at each end of the victim.  The functions below also serve the
channel test and plot, which add a pulse response in transient.
"""

import os
import subprocess
import sys

import numpy as np

import wire

HERE = os.path.dirname(os.path.abspath(__file__))
CHANNEL = os.path.join(HERE, "channel", "channel.spice")
DATASLICE = os.path.join(os.path.dirname(HERE), "spice", "dataslice.spice")

# ---------------------------------------------------------------- 50 ohm system

SYSTEM_OHM = 50
BIAS = 0.9                    # pad diodes at mid-rail
UI = 625e-12
EDGE = 60e-12                 # source pulse ramps, 0-100 %
AMPLITUDE = 0.4               # source EMF step of the pulse
DELAY = 0.5e-9                # source pulse start
LOSS_HZ = 0.8e9

# AC grid for the inverse FFT: 20 ns of period, 20 GHz wide
STEP_HZ = 50e6
TOP_HZ = 20e9
TRAN_STEP = 5e-12
TRAN_STOP = 5e-9


class ChannelError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

# The whole DQ pin as a read sees it: driver released, odt legs off (the 50 ohm
# system terminates), receiver enabled with Vref at mid-code.
PIN = ("xpin     v_far    0 0 0 vdd 0   0 0 0 0 0   0 0 0 0 0   vdd vdd vdd   0 0 0 0   vdd"
       "   vdd 0 0 0 0 0 0   0 0 0 0   rx_even rx_odd mon vdd 0 dq_path")


def circuit(header: str, netlist: str, pin: bool = False) -> str:
    """Victim and aggressors in the 50 ohm system, pads on the victim only.

    With pin, the far end carries the controller's whole DQ pin instead of its
    pad alone.
    """
    rise = EDGE
    width = UI - EDGE
    return "\n".join([
        "channel in a 50 ohm system",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        *wire.levels(netlist),
        f".include {CHANNEL}",
        *([f".include {DATASLICE}"] if pin else []),
        "",
        "vdd      vdd      0        {vdd}",
        f"vbias    bias     0        {BIAS}",
        f"vsource  source   0        dc {BIAS} ac 1 "
        f"pulse({BIAS} {BIAS + AMPLITUDE} {DELAY} {rise} {rise} {width} 1)",
        f"rsource  source   v_near   {SYSTEM_OHM}",
        "xpadn    v_near   vdd      0        pad",
        "xline    a1_near  v_near   a2_near  a1_far   v_far    a2_far   dq_channel",
        PIN if pin else "xpadf    v_far    vdd      0        pad",
        f"rfar     v_far    bias     {SYSTEM_OHM}",
        f"ra1n     a1_near  bias     {SYSTEM_OHM}",
        f"ra2n     a2_near  bias     {SYSTEM_OHM}",
        f"ra1f     a1_far   bias     {SYSTEM_OHM}",
        f"ra2f     a2_far   bias     {SYSTEM_OHM}",
        "",
    ])


def loss_deck(header: str, netlist: str, pin: bool = False) -> str:
    return circuit(header, netlist, pin) + "\n".join([
        ".control",
        "set num_threads=1",
        "ac lin 21 0.7e9 0.9e9",
        "let s21 = 2*v(v_far)",
        f"meas ac s21_db find vdb(s21) at={LOSS_HZ}",
        ".endc",
        ".end",
        "",
    ])


def response_deck(header: str, netlist: str) -> str:
    """DC gain, AC transfer from source EMF to far pad, and the pulse in transient."""
    points = int(round((TOP_HZ - STEP_HZ) / STEP_HZ)) + 1
    return circuit(header, netlist) + "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vsource {BIAS} {BIAS + AMPLITUDE} {AMPLITUDE}",
        "wrdata dc.txt v(v_far)",
        f"ac lin {points} {STEP_HZ} {TOP_HZ}",
        "wrdata ac.txt v(v_far)",
        f"tran {TRAN_STEP} {TRAN_STOP}",
        "wrdata tran.txt v(v_far)",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder: str, name: str, text: str) -> str:
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ChannelError(f"ngspice failed on {name} (exit {result.returncode})")
    return log


# ---------------------------------------------------------------- readers

def read_measure(log: str, name: str) -> float:
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ChannelError(f"measure {name} missing from the ngspice log")


def read_columns(path: str, columns: int) -> np.ndarray:
    if not os.path.isfile(path):
        raise ChannelError(f"no ngspice output {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"garbled ngspice output {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ChannelError(f"garbled ngspice output {path}: shape {table.shape}")
    return table


def responses(folder: str, header: str, netlist: str):
    """Run the response deck; return DC gain, (f, H) and (t, far-end pulse above bias)."""
    run_ngspice(folder, "response.sp", response_deck(header, netlist))
    dc = read_columns(os.path.join(folder, "dc.txt"), 2)
    ac = read_columns(os.path.join(folder, "ac.txt"), 3)
    tran = read_columns(os.path.join(folder, "tran.txt"), 2)
    gain = (dc[-1, 1] - dc[0, 1]) / AMPLITUDE
    transfer = ac[:, 1] + 1j * ac[:, 2]
    pulse = tran[:, 1] - dc[0, 1]
    return gain, (ac[:, 0], transfer), (tran[:, 0], pulse)


# ---------------------------------------------------------------- measurements

def source_spectrum(frequency: np.ndarray) -> np.ndarray:
    """Spectrum of the source pulse above bias: a trapezoid of UI at half height."""
    centre = DELAY + EDGE / 2 + UI / 2
    return (AMPLITUDE * UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_from_transfer(gain: float, frequency: np.ndarray, transfer: np.ndarray,
                        times: np.ndarray) -> np.ndarray:
    """Far-end pulse from the AC transfer; frequency must be a uniform grid from one step."""
    step = frequency[0]
    if not np.allclose(np.diff(frequency), step, rtol=1e-6) or not np.isclose(frequency[0], step):
        raise ChannelError("AC grid is not uniform from its first step")
    grid = np.concatenate([[0.0], frequency])
    spectrum = np.concatenate([[gain], transfer]) * source_spectrum(grid)
    samples = 2 * len(grid)
    period = 1.0 / step
    wave = np.fft.irfft(spectrum, n=samples) * samples / period
    wave_times = np.arange(samples) * period / samples
    if times.max() > period:
        raise ChannelError("times beyond one period of the AC grid")
    return np.interp(times, wave_times, wave)


def cursors(times: np.ndarray, pulse: np.ndarray, swing: float, ui: float = UI,
            span: int = 12) -> tuple[float, float]:
    """Main cursor and ISI sum (absolute) as shares of the swing, sampled at the peak."""
    if swing <= 0:
        raise ChannelError("swing must be positive")
    peak = int(np.argmax(pulse))
    at = times[peak]
    main = pulse[peak] / swing
    isi = 0.0
    for k in range(-span, span + 1):
        if k == 0:
            continue
        t = at + k * ui
        if t < times[0] or t > times[-1]:
            continue
        isi += abs(np.interp(t, times, pulse)) / swing
    return main, isi


# ---------------------------------------------------------------- bench

def environment() -> tuple[str, str, str]:
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"channel.py: not run by signoff, missing {' '.join(missing)}")
    folder, header, netlist = (os.path.abspath(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SystemExit(f"channel.py: no file {path}")
    os.makedirs(folder, exist_ok=True)
    return folder, header, netlist


def main() -> int:
    folder, header, netlist = environment()
    try:
        log = run_ngspice(folder, "loss.sp", loss_deck(header, netlist))
        s21_db = read_measure(log, "s21_db")
        log = run_ngspice(folder, "loss_pin.sp", loss_deck(header, netlist, pin=True))
        s21_pin_db = read_measure(log, "s21_db")
    except ChannelError as error:
        print(f"channel.py: {error}", file=sys.stderr)
        return 1
    print(f"loss_db = {-s21_db:.4f}")
    print(f"loss_pin_db = {-s21_pin_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, HERE)
    import cputime
    cputime.report_at_exit()
    sys.exit(main())
