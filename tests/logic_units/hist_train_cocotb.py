# ---------------------------------------------------------------------------
# hist_train_cocotb.py: cocotb bench of hist_train against the model
# ---------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

from model.histogram import (
    CODES, analyse, attenuate, dac_vref, monitor_counts, monitor_probability, pod_levels,
    train,
)

PERIOD       = 10                   # ns
VDD          = 1.8
CENTRE       = float(dac_vref(63.5, VDD))
TERMINATIONS = (120, 60, 40)        # odt_sel 0, 1, 2
COARSE       = 64
FINE         = 256
SETTLE       = 4
MID_CODE     = 64
FOM_MAX      = 65535
SEED         = 1

# hist_train states and evaluation stages
STEP   = 2
FINISH = 3
READY  = 0

# Evaluation cycles after a code ends: the next code ends CODE_STAGES cycles
# later at the soonest, HALF_STAGES after code 67, and a sweep's result is
# ranked EVALUATION cycles after its last code.
CODE_STAGES = 10
HALF_STAGES = 38
EVALUATION  = 71


# ---------------------------------------------------------------- inputs

def two_levels(swing, centre=CENTRE):
    return [centre - swing / 2, centre + swing / 2]


def gaussian(cases, rng):
    def draw(termination, samples):
        swing, noise = cases[termination]
        return monitor_counts(two_levels(swing), VDD, samples, rng, noise_sigma=noise)
    return draw


FLAT = (CODES - 1 - np.arange(CODES)) / (CODES - 1)


def flat(rng=None):
    if rng is None:
        return lambda termination, samples: np.round(samples * FLAT).astype(int)
    return lambda termination, samples: rng.binomial(samples, FLAT)


def random_monitor(rng):
    return lambda termination, samples: rng.binomial(samples, np.full(CODES, 0.5))


class Recorder:
    """Sweep function of the model that keeps every draw, in order."""

    def __init__(self, draw):
        self.draw = draw
        self.sweeps = []

    def __call__(self, termination, samples):
        counts = np.asarray(self.draw(termination, samples))
        self.sweeps.append((termination, samples, counts, analyse(counts, samples)))
        return counts


def sweep_cycles(settle, samples):
    """Core cycles of one sweep, from its first dwell to the next sweep's."""
    dwell = settle + max(samples, 1)
    codes = sum(max(dwell, HALF_STAGES if code - 1 == 67 else CODE_STAGES) + 1
                for code in range(1, CODES))
    return dwell + codes + EVALUATION + 1


# ---------------------------------------------------------------- bench

async def reset(dut):
    Clock(dut.clk, PERIOD, unit="ns", impl="gpi").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.mon.value = 0
    dut.samples_coarse.value = COARSE
    dut.samples_fine.value = FINE
    dut.settle.value = SETTLE
    await ClockCycles(dut.clk, 2, rising=False)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def falling_edges(dut, count):
    """Wait count falling edges with one timer, the bench's main cost otherwise."""
    if count > 1:
        await Timer(PERIOD * count - 2, unit="ns")
        await FallingEdge(dut.clk)
    elif count == 1:
        await FallingEdge(dut.clk)


def check_sweep(dut, sweep, where):
    """Peaks, validity and FoM of the logic at the end of a sweep."""
    logic = {
        "lower code":  int(dut.low_code.value),
        "upper code":  int(dut.best.value),
        "lower valid": bool(int(dut.low_valid.value)),
        "upper valid": bool(int(dut.high_valid.value)),
        "N_MAX":       dut.low_narrow.value.to_signed(),
        "upper diff":  dut.largest.value.to_signed(),
        "fom":         int(dut.fom.value),
    }
    model = {
        "lower code":  sweep.lower.code,
        "upper code":  sweep.upper.code,
        "lower valid": sweep.lower.valid,
        "upper valid": sweep.upper.valid,
        "N_MAX":       sweep.lower.count,
        "upper diff":  sweep.upper.difference,
        "fom":         sweep.fom,
    }
    assert logic == model, where


async def drive(dut, sweeps, settle):
    """Drive mon so that each code's ones equal the model's draw; return the sweeps run.

    Sample j of a code is the mon driven settle - 2 + j falling edges after the
    code change, because of the two synchronizer stages, so settle must be 2 or
    more.  The first n samples of a code are 1.
    """
    index = -1
    while True:
        await dut.vref_code.value_change
        await FallingEdge(dut.clk)
        if not int(dut.busy.value):
            return index + 1
        code = int(dut.vref_code.value)
        if code == 0:
            index += 1
            assert index < len(sweeps), "the logic ran a sweep the model did not"
            termination, samples, counts, sweep = sweeps[index]
            assert int(dut.odt_sel.value) == TERMINATIONS.index(termination), f"sweep {index}"
        ones = int(counts[code])

        await falling_edges(dut, settle - 2)
        if ones:
            dut.mon.value = 1
            await falling_edges(dut, ones)
        dut.mon.value = 0
        await falling_edges(dut, samples - ones + 2)
        held = int(dut.state.value) == STEP or int(dut.holding.value)
        assert held and int(dut.count.value) == ones, f"sweep {index} code {code}"

        # the sweep's result once its last code is evaluated, after the
        # previous code's evaluation at a short dwell
        if code == CODES - 1:
            for _ in range(CODE_STAGES + EVALUATION + 2):
                await FallingEdge(dut.clk)
                if int(dut.state.value) == FINISH and int(dut.stage.value) == READY:
                    break
            assert int(dut.state.value) == FINISH and int(dut.stage.value) == READY
            check_sweep(dut, sweep, f"sweep {index} at {termination} ohm")


async def run(dut, draw, coarse=COARSE, fine=FINE, settle=SETTLE):
    """Train the model and the logic on the same draws and compare them.

    Returns the model's training and the core cycles from start to done.
    """
    assert settle >= 2
    recorder = Recorder(draw)
    result = train(recorder, TERMINATIONS, coarse, fine)

    dut.samples_coarse.value = coarse
    dut.samples_fine.value = fine
    dut.settle.value = settle
    driver = cocotb.start_soon(drive(dut, recorder.sweeps, settle))
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    started = get_sim_time("ns") - PERIOD / 2
    assert int(dut.busy.value) == 1

    # four sweeps at most
    limit = 3 * sweep_cycles(settle, coarse) + sweep_cycles(settle, fine) + 16
    await with_timeout(RisingEdge(dut.done), PERIOD * limit, "ns")
    cycles = round((get_sim_time("ns") - started) / PERIOD)
    await FallingEdge(dut.clk)
    assert await driver == len(recorder.sweeps)

    logic = {
        "fom":       {ohm: int(getattr(dut, f"fom_{ohm}").value) for ohm in TERMINATIONS},
        "timeout":   bool(int(dut.timeout.value)),
        "odt_sel":   int(dut.odt_sel.value),
        "vref_code": int(dut.vref_code.value),
        "peaks":     (int(dut.peak_low.value), int(dut.peak_high.value)),
        "busy":      int(dut.busy.value),
    }
    last = recorder.sweeps[-1][3]
    model = {
        "fom":       {ohm: min(fom, FOM_MAX) for ohm, fom in result.fom.items()},
        "timeout":   result.timed_out,
        "odt_sel":   0 if result.termination is None else TERMINATIONS.index(result.termination),
        "vref_code": MID_CODE if result.vref_code is None else result.vref_code,
        "peaks":     (last.lower.code, last.upper.code),
        "busy":      0,
    }
    assert logic == model
    return result, cycles


# ---------------------------------------------------------------- cases

@cocotb.test()
async def gaussian_inputs_match_model(dut):
    await reset(dut)
    rng = np.random.default_rng(SEED)
    for cases, best in [({120: (0.320, 0.010), 60: (0.200, 0.020), 40: (0.120, 0.040)}, 120),
                        ({120: (0.120, 0.040), 60: (0.200, 0.020), 40: (0.320, 0.010)}, 40)]:
        result, _ = await run(dut, gaussian(cases, rng))
        assert not result.timed_out and result.termination == best
        assert abs(dac_vref(result.vref_code, VDD) - CENTRE) <= 0.015


@cocotb.test()
async def pod_levels_match_model(dut):
    await reset(dut)
    rng = np.random.default_rng(SEED)
    levels = {ohm: attenuate(np.array(pod_levels(ohm, VDD)), VDD) for ohm in TERMINATIONS}

    def draw(termination, samples):
        return monitor_counts(levels[termination], VDD, samples, rng, noise_sigma=0.02)
    result, _ = await run(dut, draw)
    assert not result.timed_out


@cocotb.test()
async def flat_input_times_out(dut):
    await reset(dut)
    result, _ = await run(dut, flat())
    assert result.timed_out and set(result.fom.values()) == {0}

    # Binomial noise of a flat input passes the 1.6 rule at 64 samples a code,
    # so the noisy case runs at the coarse count of the registers' reset.
    result, _ = await run(dut, flat(np.random.default_rng(SEED)), coarse=4096)
    assert result.timed_out and set(result.fom.values()) == {0}


@cocotb.test()
async def random_monitor_times_out(dut):
    await reset(dut)
    rng = np.random.default_rng(SEED)
    for _ in range(2):
        result, _ = await run(dut, random_monitor(rng))
        assert result.timed_out and set(result.fom.values()) == {0}


@cocotb.test()
async def fine_sweep_without_peaks_times_out(dut):
    await reset(dut)
    good = gaussian({ohm: (0.200, 0.020) for ohm in TERMINATIONS}, np.random.default_rng(SEED))

    def draw(termination, samples):
        if samples == FINE:
            return np.full(CODES, samples // 2)
        return good(termination, samples)
    result, _ = await run(dut, draw)
    assert result.termination is not None and result.timed_out


@cocotb.test()
async def saturated_fom_keeps_full_order(dut):
    """FoMs above 16 bits saturate in their registers but are compared in full."""
    await reset(dut)
    rng = np.random.default_rng(SEED)
    noise = {120: 0.012, 60: 0.008, 40: 0.010}
    levels = dac_vref(np.array([10.3, 120.6]), VDD)

    def draw(termination, samples):
        return monitor_counts(levels, VDD, samples, rng, noise_sigma=noise[termination])
    result, _ = await run(dut, draw, coarse=3072)
    assert all(fom > FOM_MAX for fom in result.fom.values())
    assert result.termination == 60 and not result.timed_out


@cocotb.test()
async def abort_stops_training(dut):
    await reset(dut)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await ClockCycles(dut.clk, 500, rising=False)
    assert int(dut.busy.value) == 1
    dut.abort.value = 1
    await FallingEdge(dut.clk)
    dut.abort.value = 0
    for _ in range(20):
        await FallingEdge(dut.clk)
        assert int(dut.busy.value) == 0 and int(dut.done.value) == 0

    # a new start runs a whole training
    result, _ = await run(dut, flat())
    assert result.timed_out


@cocotb.test()
async def shortest_dwell_waits_for_evaluation(dut):
    """Dwells of 4 and 6 cycles, shorter than a code's evaluation, hold each code."""
    await reset(dut)

    def draw(termination, samples):
        probability = monitor_probability(two_levels(0.200), VDD, noise_sigma=0.020)
        return np.rint(probability * samples).astype(int)
    result, cycles = await run(dut, draw, coarse=4, fine=2, settle=2)
    assert not result.timed_out and result.termination == 120
    assert cycles == 3 * sweep_cycles(2, 4) + sweep_cycles(2, 2)

    # a monitor at random still times out
    rng = np.random.default_rng(SEED)
    result, cycles = await run(dut, random_monitor(rng), coarse=4, fine=2, settle=2)
    assert result.timed_out
    assert cycles == 3 * sweep_cycles(2, 4)


@cocotb.test()
async def evaluation_adds_under_a_cycle_a_code(dut):
    """At the logic bench's settings the evaluation adds under a cycle a code."""
    await reset(dut)

    def draw(termination, samples):
        probability = monitor_probability(two_levels(0.200), VDD, noise_sigma=0.010)
        return np.rint(probability * samples).astype(int)
    result, cycles = await run(dut, draw, coarse=16, fine=64, settle=4)
    assert not result.timed_out
    assert cycles == sum(sweep_cycles(4, samples) for samples in (16, 16, 16, 64))

    # without evaluation cycles: a dwell and a step a code, one cycle a sweep
    old = sum(CODES * (4 + samples + 1) + 1 for samples in (16, 16, 16, 64))
    assert old < cycles < old + 4 * CODES
