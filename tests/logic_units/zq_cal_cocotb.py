# ---------------------------------------------------------------------------
# zq_cal_cocotb.py: cocotb bench of zq_cal
# ---------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

LIMIT = 20000       # core cycles a calibration may take in this bench


class Comparators:
    """Pull-down and trim comparators, each a function of the codes, lagging by lag cycles."""

    def __init__(self, dut, straight, swapped, trim, lag=0):
        self.dut = dut
        self.straight = straight      # beats(code) with straight inputs
        self.swapped = swapped        # beats(code) with swapped inputs
        self.trim = trim              # trim_cmp(code)
        self.lag = lag

    def decide(self):
        code = int(self.dut.pd_code.value)
        if int(self.dut.swap.value):
            cmp = 0 if self.swapped(code) else 1
        else:
            cmp = 1 if self.straight(code) else 0
        return cmp, 1 if self.trim(int(self.dut.odt_trim.value)) else 0

    async def run(self):
        pending = []
        while True:
            await FallingEdge(self.dut.clk)
            pending.append(self.decide())
            cmp, trim = pending.pop(0) if len(pending) > self.lag else pending[0]
            self.dut.cmp.value = cmp
            self.dut.trim_cmp.value = trim


async def reset(dut):
    Clock(dut.clk, 10, unit="ns", impl="gpi").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cmp.value = 0
    dut.trim_cmp.value = 0
    dut.dwell.value = 4
    await ClockCycles(dut.clk, 2, rising=False)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def calibrate(dut, comparators, dwell=4):
    """Run one calibration; return pd_code, odt_trim, timeout and its cycles."""
    task = cocotb.start_soon(comparators.run())
    dut.dwell.value = dwell
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    assert int(dut.busy.value) == 1 and int(dut.done.value) == 0
    for cycles in range(LIMIT):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            break
    else:
        raise AssertionError(f"no done in {LIMIT} cycles")
    task.cancel()
    assert int(dut.busy.value) == 0 and int(dut.swap.value) == 0
    return int(dut.pd_code.value), int(dut.odt_trim.value), int(dut.timeout.value), cycles


def from_code(first):
    return lambda code: code >= first


@cocotb.test()
async def codes_from_both_searches(dut):
    await reset(dut)
    assert int(dut.pd_code.value) == 16 and int(dut.odt_trim.value) == 8
    for straight, swapped, trim in [(10, 14, 5), (3, 30, 0), (31, 1, 15), (20, 20, 9),
                                    (7, 8, 1)]:
        comparators = Comparators(dut, from_code(straight), from_code(swapped), from_code(trim))
        pd_code, odt_trim, timeout, _ = await calibrate(dut, comparators)
        assert (pd_code, odt_trim, timeout) == ((straight + swapped) >> 1, trim, 0)


@cocotb.test()
async def no_beat_gives_last_codes(dut):
    await reset(dut)

    # the straight search never beats, which is also a time-out
    comparators = Comparators(dut, lambda code: False, from_code(12), lambda code: False)
    assert (await calibrate(dut, comparators))[:3] == ((31 + 12) >> 1, 15, 1)


@cocotb.test()
async def unchanging_comparator_times_out(dut):
    await reset(dut)
    for level in (0, 1):
        # cmp stuck at level in both searches
        comparators = Comparators(dut, lambda code: level == 1, lambda code: level == 0,
                                  from_code(4))
        _, odt_trim, timeout, _ = await calibrate(dut, comparators)
        assert timeout == 1 and odt_trim == 4

    # a comparator stuck in the swapped search only
    comparators = Comparators(dut, from_code(9), lambda code: True, from_code(4))
    pd_code, _, timeout, _ = await calibrate(dut, comparators)
    assert timeout == 1 and pd_code == (9 + 0) >> 1


@cocotb.test()
async def first_beating_code_wins(dut):
    await reset(dut)
    comparators = Comparators(dut, lambda code: code in (6, 7, 20), lambda code: code in (2, 25),
                              lambda code: code in (3, 11))
    assert (await calibrate(dut, comparators))[:3] == ((6 + 2) >> 1, 3, 0)


@cocotb.test()
async def dwell_covers_a_slow_comparator(dut):
    await reset(dut)
    for dwell in (0, 6, 40):
        comparators = Comparators(dut, from_code(10), from_code(14), from_code(5), lag=dwell)
        pd_code, odt_trim, timeout, cycles = await calibrate(dut, comparators, dwell)
        assert (pd_code, odt_trim, timeout) == (12, 5, 0)

        # 32 codes a search and six trim codes, each dwell cycles and the synchronizer
        assert abs(cycles - (64 + 6) * (dwell + 3)) <= 3


@cocotb.test()
async def start_while_busy_is_ignored(dut):
    await reset(dut)
    comparators = Comparators(dut, from_code(10), from_code(14), from_code(5))
    task = cocotb.start_soon(comparators.run())
    dut.start.value = 1
    await FallingEdge(dut.clk)
    await ClockCycles(dut.clk, 50, rising=False)
    assert int(dut.busy.value) == 1
    dut.start.value = 0
    for _ in range(LIMIT):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            break
    task.cancel()
    assert (int(dut.pd_code.value), int(dut.odt_trim.value), int(dut.timeout.value)) == (12, 5, 0)
