# ---------------------------------------------------------------------------
# zq_cal_cocotb.py: cocotb bench of zq_cal
# ---------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

LIMIT = 20000       # core cycles a calibration may take in this bench


class Comparators:
    """Pull-down, trim and pull-up comparators, each a function of the codes,
    lagging by lag cycles.  The pull-up's beats default to the pull-down's."""

    def __init__(self, dut, straight, swapped, trim, lag=0, up_straight=None, up_swapped=None):
        self.dut = dut
        self.straight = straight      # beats(code) with straight inputs
        self.swapped = swapped        # beats(code) with swapped inputs
        self.trim = trim              # trim_cmp(code)
        self.up_straight = straight if up_straight is None else up_straight
        self.up_swapped = swapped if up_swapped is None else up_swapped
        self.lag = lag

    @staticmethod
    def level(code, swap, straight, swapped):
        if swap:
            return 0 if swapped(code) else 1
        return 1 if straight(code) else 0

    def decide(self):
        swap = int(self.dut.swap.value)
        return (self.level(int(self.dut.pd_code.value), swap, self.straight, self.swapped),
                1 if self.trim(int(self.dut.odt_trim.value)) else 0,
                self.level(int(self.dut.pu_code.value), swap, self.up_straight, self.up_swapped))

    async def run(self):
        pending = []
        while True:
            await FallingEdge(self.dut.clk)
            pending.append(self.decide())
            cmp, trim, pull_up = pending.pop(0) if len(pending) > self.lag else pending[0]
            self.dut.cmp.value = cmp
            self.dut.trim_cmp.value = trim
            self.dut.pu_cmp.value = pull_up


async def reset(dut):
    Clock(dut.clk, 10, unit="ns", impl="gpi").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cmp.value = 0
    dut.trim_cmp.value = 0
    dut.pu_cmp.value = 0
    dut.dwell.value = 4
    await ClockCycles(dut.clk, 2, rising=False)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def calibrate(dut, comparators, dwell=4):
    """Run one calibration; return pd_code, odt_trim, timeout, its cycles and pu_code."""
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
    return (int(dut.pd_code.value), int(dut.odt_trim.value), int(dut.timeout.value), cycles,
            int(dut.pu_code.value))


def from_code(first):
    return lambda code: code >= first


@cocotb.test()
async def codes_from_both_searches(dut):
    await reset(dut)
    assert int(dut.pd_code.value) == 16 and int(dut.odt_trim.value) == 8
    assert int(dut.pu_code.value) == 16
    for straight, swapped, trim, up_straight, up_swapped in [
            (10, 14, 5, 19, 22), (3, 30, 0, 30, 2), (31, 1, 15, 1, 31), (20, 20, 9, 5, 5),
            (7, 8, 1, 25, 27)]:
        comparators = Comparators(dut, from_code(straight), from_code(swapped), from_code(trim),
                                  up_straight=from_code(up_straight),
                                  up_swapped=from_code(up_swapped))
        pd_code, odt_trim, timeout, _, pu_code = await calibrate(dut, comparators)
        assert (pd_code, odt_trim, timeout) == ((straight + swapped) >> 1, trim, 0)
        assert pu_code == (up_straight + up_swapped) >> 1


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
        _, odt_trim, timeout, _, _ = await calibrate(dut, comparators)
        assert timeout == 1 and odt_trim == 4

    # a comparator stuck in the swapped search only
    comparators = Comparators(dut, from_code(9), lambda code: True, from_code(4),
                              up_straight=from_code(12), up_swapped=from_code(14))
    pd_code, _, timeout, _, pu_code = await calibrate(dut, comparators)
    assert timeout == 1 and pd_code == (9 + 0) >> 1 and pu_code == 13


@cocotb.test()
async def unchanging_pull_up_times_out(dut):
    await reset(dut)
    for level in (0, 1):
        # the pull-up comparator stuck at level, the pull-down and trim good
        comparators = Comparators(dut, from_code(10), from_code(14), from_code(5),
                                  up_straight=lambda code: level == 1,
                                  up_swapped=lambda code: level == 0)
        pd_code, odt_trim, timeout, _, _ = await calibrate(dut, comparators)
        assert (pd_code, odt_trim, timeout) == (12, 5, 1)

    # stuck in the swapped pull-up search only
    comparators = Comparators(dut, from_code(10), from_code(14), from_code(5),
                              up_straight=from_code(20), up_swapped=lambda code: False)
    pd_code, odt_trim, timeout, _, pu_code = await calibrate(dut, comparators)
    assert (pd_code, odt_trim, timeout, pu_code) == (12, 5, 1, (20 + 31) >> 1)


@cocotb.test()
async def pull_up_follows_its_own_comparator(dut):
    await reset(dut)

    # the pull-down comparator never changes in the pull-up search, nor the reverse
    comparators = Comparators(dut, from_code(6), from_code(8), from_code(3),
                              up_straight=from_code(24), up_swapped=from_code(26))
    pd_code, odt_trim, timeout, _, pu_code = await calibrate(dut, comparators)
    assert (pd_code, odt_trim, timeout, pu_code) == (7, 3, 0, 25)


@cocotb.test()
async def first_beating_code_wins(dut):
    await reset(dut)
    comparators = Comparators(dut, lambda code: code in (6, 7, 20), lambda code: code in (2, 25),
                              lambda code: code in (3, 11),
                              up_straight=lambda code: code in (9, 30),
                              up_swapped=lambda code: code in (13, 14))
    assert (await calibrate(dut, comparators))[:3] == ((6 + 2) >> 1, 3, 0)
    assert int(dut.pu_code.value) == (9 + 13) >> 1


@cocotb.test()
async def dwell_covers_a_slow_comparator(dut):
    await reset(dut)
    for dwell in (0, 6, 40):
        comparators = Comparators(dut, from_code(10), from_code(14), from_code(5), lag=dwell)
        pd_code, odt_trim, timeout, cycles, pu_code = await calibrate(dut, comparators, dwell)
        assert (pd_code, odt_trim, timeout, pu_code) == (12, 5, 0, 12)

        # 32 codes a search, two searches each way, and six trim codes, each
        # dwell cycles and the synchronizer
        assert abs(cycles - (128 + 6) * (dwell + 3)) <= 3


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
    assert int(dut.pu_code.value) == 12
