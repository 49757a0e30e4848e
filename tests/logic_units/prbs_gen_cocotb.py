# ---------------------------------------------------------------------------
# prbs_gen_cocotb.py: cocotb bench of prbs_gen
# ---------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.prbs import prbs

WORD = 16


async def reset(dut):
    Clock(dut.clk, 10, unit="ns", impl="gpi").start()
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.load.value = 0
    dut.seed.value = 0
    await ClockCycles(dut.clk, 2, rising=False)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


def bits_of(word):
    return [(word >> i) & 1 for i in range(WORD)]


async def words(dut, count):
    """Bits of count enabled words, bit 0 of each word first."""
    bits = []
    dut.en.value = 1
    for _ in range(count):
        await FallingEdge(dut.clk)
        bits += bits_of(int(dut.word.value))
    dut.en.value = 0
    return bits


@cocotb.test()
async def reset_state_is_all_ones(dut):
    await reset(dut)
    assert int(dut.word.value) == 0
    bits = await words(dut, 20)
    assert bits == list(prbs(7, 20 * WORD))


@cocotb.test()
async def loaded_seeds_match_model(dut):
    await reset(dut)
    rng = np.random.default_rng(7)
    for seed in [1, 0x40, 0x7F, *rng.integers(1, 128, 5)]:
        dut.load.value = 1
        dut.seed.value = int(seed)
        await FallingEdge(dut.clk)
        dut.load.value = 0

        # two periods and a bit, so the wrap is checked
        bits = await words(dut, 17)
        assert bits == list(prbs(7, 17 * WORD, int(seed))), f"seed {int(seed):#x}"


@cocotb.test()
async def enable_low_holds(dut):
    await reset(dut)
    first = await words(dut, 3)
    held = int(dut.word.value)
    for _ in range(5):
        await FallingEdge(dut.clk)
        assert int(dut.word.value) == held
    rest = await words(dut, 3)
    assert first + rest == list(prbs(7, 6 * WORD))
