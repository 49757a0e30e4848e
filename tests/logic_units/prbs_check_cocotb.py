# ---------------------------------------------------------------------------
# prbs_check_cocotb.py: cocotb bench of prbs_check
# ---------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.prbs import prbs

WORD      = 16
LOCK_BITS = 16
FULL      = (1 << 32) - 1


class Checker:
    """Bit by bit reference of the checker: lock, then a free-running reference."""

    def __init__(self):
        self.history = [0] * 7      # x[n-1] first
        self.run = 0
        self.locked = False
        self.count = 0

    def word(self, bits):
        errors = 0
        for bit in bits:
            predicted = self.history[5] ^ self.history[6]
            error = bit ^ predicted
            if self.locked:
                errors += error
                self.history = [predicted] + self.history[:6]
            else:
                self.run = 0 if error or not any(self.history) else self.run + 1
                self.history = [bit] + self.history[:6]
                self.locked = self.run == LOCK_BITS
        self.count = min(self.count + errors, FULL)
        return errors


def pack(bits):
    return sum(int(bit) << i for i, bit in enumerate(bits))


def stream(words, phase=0, seed=0x7F):
    bits = prbs(7, (words + 1) * WORD, seed)[phase:phase + words * WORD]
    return [[int(bit) for bit in bits[WORD * k:WORD * (k + 1)]] for k in range(words)]


async def reset(dut):
    Clock(dut.clk, 10, unit="ns", impl="gpi").start()
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.clear.value = 0
    dut.word.value = 0
    await ClockCycles(dut.clk, 2, rising=False)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def send(dut, reference, words):
    """Send words and compare every output with the reference after each."""
    dut.en.value = 1
    for bits in words:
        dut.word.value = pack(bits)
        await FallingEdge(dut.clk)
        errors = reference.word(bits)
        assert int(dut.locked.value) == reference.locked
        assert int(dut.word_errors.value) == errors
        assert int(dut.error_count.value) == reference.count
    dut.en.value = 0


async def clear(dut):
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    assert int(dut.locked.value) == 0 and int(dut.error_count.value) == 0


@cocotb.test()
async def locks_within_two_words(dut):
    await reset(dut)
    for phase in (0, 5, 11):
        reference = Checker()
        words = stream(4, phase)
        await send(dut, reference, words[:1])
        assert int(dut.locked.value) == 0

        # seven bits of history, then sixteen clean bits
        await send(dut, reference, words[1:])
        assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 0
        await clear(dut)


@cocotb.test()
async def counts_injected_errors(dut):
    await reset(dut)
    rng = np.random.default_rng(3)
    reference = Checker()
    words = stream(200, 9)
    expected = 0
    for k, bits in enumerate(words):
        if k >= 2:
            flips = rng.choice(WORD, size=rng.integers(0, 4), replace=False)
            for i in flips:
                bits[i] ^= 1
            expected += len(flips)
    await send(dut, reference, words)
    assert int(dut.error_count.value) == expected > 0
    assert int(dut.locked.value) == 1


@cocotb.test()
async def lock_inside_a_word_checks_the_rest(dut):
    await reset(dut)

    # lock falls at bit 22, so an error at bit 19 restarts the run
    reference = Checker()
    words = stream(3, 0)
    words[1][3] ^= 1
    await send(dut, reference, words[:2])
    assert int(dut.locked.value) == 0
    await send(dut, reference, words[2:])
    assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 0
    await clear(dut)

    # and one at bit 26, in the same word as the lock, counts
    reference = Checker()
    words = stream(2, 0)
    words[1][10] ^= 1
    await send(dut, reference, words)
    assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 1


@cocotb.test()
async def stuck_input_after_lock_shows_errors(dut):
    await reset(dut)
    for level in (0, 1):
        reference = Checker()
        words = stream(40, 4)
        stuck = [[level] * WORD for _ in range(30)]
        await send(dut, reference, words[:10])
        assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 0
        await send(dut, reference, stuck)

        # the free reference keeps running, so the stuck words differ from it
        expected = sum(sum(bit != level for bit in bits) for bits in words[10:])
        assert int(dut.error_count.value) == expected > 0
        assert int(dut.locked.value) == 1
        await clear(dut)


@cocotb.test()
async def stuck_input_never_locks(dut):
    await reset(dut)
    for level in (0, 1):
        await clear(dut)
        reference = Checker()
        await send(dut, reference, [[level] * WORD for _ in range(20)])
        assert int(dut.locked.value) == 0 and int(dut.error_count.value) == 0


@cocotb.test()
async def never_relocks_from_data(dut):
    await reset(dut)
    reference = Checker()
    await send(dut, reference, stream(4, 0))
    assert int(dut.locked.value) == 1

    # a slipped stream is clean PRBS, but the locked reference keeps the old phase
    slipped = stream(60, 5)
    await send(dut, reference, slipped)
    assert int(dut.error_count.value) > 0
    assert int(dut.word_errors.value) > 0
    await clear(dut)
    reference = Checker()
    await send(dut, reference, slipped)
    assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 0


@cocotb.test()
async def enable_low_holds_and_count_saturates(dut):
    await reset(dut)
    reference = Checker()
    await send(dut, reference, stream(4, 0))
    dut.word.value = 0xFFFF
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 0

    # a count near full, then a stuck-high input
    dut.error_count.value = FULL - 20
    reference.count = FULL - 20
    await FallingEdge(dut.clk)
    words = stream(8, 0)[4:]
    await send(dut, reference, [[1] * WORD for _ in words])
    assert int(dut.error_count.value) == FULL
