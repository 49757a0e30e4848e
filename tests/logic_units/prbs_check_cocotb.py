# ---------------------------------------------------------------------------
# prbs_check_cocotb.py: cocotb bench of prbs_check
# ---------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.prbs import prbs

WORD = 16
FULL = (1 << 32) - 1


class Checker:
    """Cycle model of the checker, predicting bit by bit from the history."""

    def __init__(self, counting=True):
        self.counting = counting
        self.history = [0] * 7      # x[n-1] first
        self.locked = False
        self.word_errors = 0
        self.count = 0
        self.pending = False

    def clear(self):
        self.history = [0] * 7
        self.locked = False
        self.word_errors = 0
        self.count = 0
        self.pending = False

    def cycle(self, en, bits=None):
        # the count takes the word errors registered on the cycle before
        if self.pending and self.counting:
            self.count = min(self.count + self.word_errors, FULL)
        self.pending = en
        if not en:
            return

        history = list(self.history)
        predicted = []
        for _ in range(WORD):
            predicted.append(history[5] ^ history[6])
            history = [predicted[-1]] + history[:6]
        errors = sum(bit != guess for bit, guess in zip(bits, predicted))
        clean = errors == 0 and any(self.history)

        if self.locked:
            self.word_errors = errors
            self.history = history
        else:
            self.word_errors = 0
            self.history = list(reversed(bits[-7:]))
        self.locked = self.locked or clean


def pack(bits):
    return sum(int(bit) << i for i, bit in enumerate(bits))


def stream(words, phase=0, seed=0x7F):
    bits = prbs(7, (words + 1) * WORD, seed)[phase:phase + words * WORD]
    return [[int(bit) for bit in bits[WORD * k:WORD * (k + 1)]] for k in range(words)]


def flip(bits, positions):
    bits = list(bits)
    for i in positions:
        bits[i] ^= 1
    return bits


def counting(dut):
    return int(dut.COUNT.value) != 0


def check(dut, reference):
    assert int(dut.locked.value) == reference.locked
    assert int(dut.word_errors.value) == reference.word_errors
    assert int(dut.error_count.value) == reference.count


async def reset(dut):
    Clock(dut.clk, 10, unit="ns", impl="gpi").start()
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.clear.value = 0
    dut.word.value = 0
    await ClockCycles(dut.clk, 2, rising=False)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    return Checker(counting(dut))


async def send(dut, reference, words):
    """Send words on consecutive cycles and compare every output after each."""
    dut.en.value = 1
    locks = []
    for bits in words:
        dut.word.value = pack(bits)
        await FallingEdge(dut.clk)
        reference.cycle(True, bits)
        check(dut, reference)
        locks.append(int(dut.locked.value))
    dut.en.value = 0
    return locks


async def idle(dut, reference, cycles=1):
    dut.en.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.clk)
        reference.cycle(False)
        check(dut, reference)


async def clear(dut, reference):
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    reference.clear()
    check(dut, reference)
    assert int(dut.locked.value) == 0 and int(dut.error_count.value) == 0


@cocotb.test()
async def locks_on_the_second_clean_word(dut):
    reference = await reset(dut)
    for phase in (0, 5, 11):
        # the first word only sets the history
        locks = await send(dut, reference, stream(3, phase))
        assert locks == [0, 1, 1]
        await idle(dut, reference)
        assert int(dut.error_count.value) == 0
        await clear(dut, reference)


@cocotb.test()
async def error_delays_lock_to_the_next_clean_word(dut):
    reference = await reset(dut)

    # Only the last seven bits of the first word set the history, so an error
    # in them alone delays the lock.
    for bit, expected in ((0, [0, 1, 1]), (8, [0, 1, 1]), (9, [0, 0, 1]), (15, [0, 0, 1])):
        words = stream(3, 2)
        words[0] = flip(words[0], [bit])
        assert await send(dut, reference, words) == expected
        await clear(dut, reference)

    # An error in the locking word moves the lock on a word, or on two where
    # it also spoils the history of the word after.
    for bit, expected in ((0, [0, 0, 1, 1]), (8, [0, 0, 1, 1]), (9, [0, 0, 0, 1]), (15, [0, 0, 0, 1])):
        words = stream(4, 7)
        words[1] = flip(words[1], [bit])
        assert await send(dut, reference, words) == expected
        await idle(dut, reference)
        assert int(dut.error_count.value) == 0
        await clear(dut, reference)


@cocotb.test()
async def stuck_input_never_locks(dut):
    reference = await reset(dut)

    # All ones is a PRBS7 state, seven ones in a row once a period, and the
    # bit after it is a zero, so sixteen ones never follow from it.
    period = [int(bit) for bit in prbs(7, 2 * 127)]
    runs = [k for k in range(127) if period[k:k + 7] == [1] * 7]
    assert len(runs) == 1 and period[runs[0] + 7] == 0
    high = Checker()
    high.history = [1] * 7
    high.cycle(True, [1] * WORD)
    assert not high.locked

    for level in (0, 1):
        await clear(dut, reference)
        locks = await send(dut, reference, [[level] * WORD for _ in range(40)])
        assert not any(locks)
        await idle(dut, reference)
        assert int(dut.word_errors.value) == 0 and int(dut.error_count.value) == 0


@cocotb.test()
async def count_follows_word_errors_by_a_cycle(dut):
    reference = await reset(dut)
    words = stream(6, 3)
    assert await send(dut, reference, words[:2]) == [0, 1]

    # three errors, then one, then a clean word
    await send(dut, reference, [flip(words[2], [1, 8, 14])])
    assert int(dut.word_errors.value) == 3 and int(dut.error_count.value) == 0
    await send(dut, reference, [flip(words[3], [15])])
    assert int(dut.word_errors.value) == 1
    assert int(dut.error_count.value) == (3 if counting(dut) else 0)
    await send(dut, reference, [words[4]])
    assert int(dut.word_errors.value) == 0
    assert int(dut.error_count.value) == (4 if counting(dut) else 0)

    # an errored word is added once, however long the enable stays low
    await send(dut, reference, [flip(words[5], range(WORD))])
    assert int(dut.word_errors.value) == 16
    await idle(dut, reference, 4)
    assert int(dut.word_errors.value) == 16
    assert int(dut.error_count.value) == (20 if counting(dut) else 0)


@cocotb.test()
async def counts_injected_errors(dut):
    reference = await reset(dut)
    rng = np.random.default_rng(3)
    words = stream(200, 9)
    expected = 0
    for k, bits in enumerate(words):
        if k >= 2:
            flips = rng.choice(WORD, size=rng.integers(0, 4), replace=False)
            words[k] = flip(bits, flips)
            expected += len(flips)
    await send(dut, reference, words)
    await idle(dut, reference)
    assert int(dut.error_count.value) == (expected if counting(dut) else 0)
    assert expected > 0 and int(dut.locked.value) == 1


@cocotb.test()
async def stuck_input_after_lock_shows_errors(dut):
    reference = await reset(dut)
    for level in (0, 1):
        words = stream(40, 4)
        stuck = [[level] * WORD for _ in range(30)]
        await send(dut, reference, words[:10])
        await idle(dut, reference)
        assert int(dut.locked.value) == 1 and int(dut.error_count.value) == 0
        await send(dut, reference, stuck)
        await idle(dut, reference)

        # the free reference keeps running, so the stuck words differ from it
        expected = sum(sum(bit != level for bit in bits) for bits in words[10:])
        assert expected > 0 and int(dut.locked.value) == 1
        assert int(dut.error_count.value) == (expected if counting(dut) else 0)
        await clear(dut, reference)


@cocotb.test()
async def never_relocks_from_data(dut):
    reference = await reset(dut)
    await send(dut, reference, stream(4, 0))
    assert int(dut.locked.value) == 1

    # a slipped stream is clean PRBS, but the locked reference keeps the old phase
    slipped = stream(60, 5)
    await send(dut, reference, slipped)
    await idle(dut, reference)
    assert int(dut.word_errors.value) > 0
    assert (int(dut.error_count.value) > 0) == counting(dut)
    await clear(dut, reference)
    assert await send(dut, reference, slipped[:3]) == [0, 1, 1]
    await idle(dut, reference)
    assert int(dut.error_count.value) == 0


@cocotb.test()
async def clear_unlocks_and_zeroes(dut):
    reference = await reset(dut)
    words = stream(10, 6)
    await send(dut, reference, words[:3])
    await send(dut, reference, [flip(words[3], [2, 3])])

    # clear drops the count still to be added
    assert int(dut.word_errors.value) == 2
    await clear(dut, reference)
    await idle(dut, reference, 2)
    assert int(dut.word_errors.value) == 0 and int(dut.error_count.value) == 0

    # the history is gone too, so the word that continues the stream cannot lock
    assert await send(dut, reference, words[4:7]) == [0, 1, 1]

    # clear wins over a word on the same edge
    dut.word.value = pack(flip(words[7], [0]))
    dut.en.value = 1
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.en.value = 0
    dut.clear.value = 0
    reference.clear()
    check(dut, reference)
    await idle(dut, reference, 2)
    assert int(dut.locked.value) == 0 and int(dut.error_count.value) == 0


@cocotb.test()
async def count_saturates(dut):
    reference = await reset(dut)
    words = stream(40, 0)
    await send(dut, reference, words[:2])
    await idle(dut, reference)
    assert int(dut.locked.value) == 1

    # start, errors, count
    cases = [
        (31,             1,  32),
        (0xFFFF_FFDF,    1,  0xFFFF_FFE0),
        (FULL - 20,      16, FULL - 4),
        (FULL - 16,      16, FULL),
        (FULL - 3,       16, FULL),
        (FULL,           5,  FULL),
    ]
    for k, (start, errors, expected) in enumerate(cases):
        if counting(dut):
            # the count register lies in the counter instance
            dut.counter.count.error_count.value = start
            reference.count = start
        await idle(dut, reference)
        await send(dut, reference, [flip(words[2 + k], range(errors))])
        await idle(dut, reference, 2)
        assert int(dut.error_count.value) == (expected if counting(dut) else 0)

    # the enable held low keeps every output
    dut.word.value = 0xFFFF
    await idle(dut, reference, 4)
    assert int(dut.locked.value) == 1
