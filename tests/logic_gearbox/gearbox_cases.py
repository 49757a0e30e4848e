# ---------------------------------------------------------------------------
# gearbox_cases.py: cocotb cases of the receive and transmit gearboxes
# ---------------------------------------------------------------------------
"""The strobe of the receive cases is timed as on the pins.

The DRAM's bit j occupies [origin + j*ui, origin + (j+1)*ui), and its strobe
rises at origin + 2m*ui.  The delayed strobe that reaches the slice is that
edge plus `delay`, and a slicer decides the bit that covers the edge, so a
delay of (k + f) ui lands k whole bits late.  Words of the DRAM start at bit
0 of the origin, every 16 bits of the rate in use, and the rate-change case
starts the half-speed words on either core cycle.
"""

import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

CORE_PS = 10000
FULL_UI = 625
HALF_UI = 1250
SLICER_PS = 90
TRAINING_WORD = 0x1357
SEED = 20240611


# ---------------------------------------------------------------- DRAM and strobe

class Dram:
    """Bit streams of both rates and the training word before `training_end`."""

    def __init__(self, seed):
        generator = random.Random(seed)
        self.full = [generator.getrandbits(1) for _ in range(1 << 17)]
        self.half = [generator.getrandbits(1) for _ in range(1 << 16)]
        self.training_end = 0

    def bit(self, index, half):
        if index < self.training_end:
            return (TRAINING_WORD >> (index % 16)) & 1
        return (self.half if half else self.full)[index]

    def word(self, index, half):
        return sum(self.bit(16 * index + i, half) << i for i in range(16))


class Strobe:
    """Delayed strobe and the two slicers, one bit per edge."""

    def __init__(self, dut, dram, origin, delay):
        self.dut = dut
        self.dram = dram
        self.origin = origin
        self.delay = delay
        self.half = False
        self.enabled = True

    @property
    def ui(self):
        return HALF_UI if self.half else FULL_UI

    async def drive(self):
        while True:
            now = get_sim_time("ps")
            if not self.enabled:
                await Timer(100, "ps")
                continue
            edge = math.floor((now - self.origin - self.delay) / self.ui) + 1
            at = self.origin + edge * self.ui + self.delay
            await Timer(at - now, "ps")
            if not self.enabled:
                continue
            rising = edge % 2 == 0
            self.dut.sclk.value = int(rising)
            await Timer(SLICER_PS, "ps")
            bit = self.dram.bit(math.floor((at - self.origin) / self.ui), self.half)
            if rising:
                self.dut.rx_even.value = bit
            else:
                self.dut.rx_odd.value = bit

    async def glitch(self, width):
        """A runt pulse, while the strobe is stopped."""
        self.dut.sclk.value = 1
        await Timer(width, "ps")
        self.dut.sclk.value = 0


# ---------------------------------------------------------------- receive bench

class Receive:
    def __init__(self, dut, clock_phase, origin, delay, seed=SEED):
        self.dut = dut
        self.dram = Dram(seed)
        self.strobe = Strobe(dut, self.dram, origin, delay)
        self.clock_phase = clock_phase
        self.cycle = 0
        self.words = []

    async def start(self):
        dut = self.dut
        for name in ("rst_n", "sclk", "rx_even", "rx_odd", "run", "half_speed", "find_offset"):
            getattr(dut, name).value = 0
        # times count from a whole core period, so every case sees its own phases
        now = get_sim_time("ps")
        begin = (now // CORE_PS + 1) * CORE_PS
        self.strobe.origin += begin
        await Timer(begin + self.clock_phase - now, "ps")
        cocotb.start_soon(Clock(dut.clk, CORE_PS, "ps").start())
        cocotb.start_soon(self.strobe.drive())
        cocotb.start_soon(self.monitor())
        await self.cycles(4)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def monitor(self):
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.cycle += 1
            if int(self.dut.popped.value):
                self.words.append((get_sim_time("ps"), int(self.dut.word.value)))

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def on_tick(self):
        """Just after a core edge of one parity, so every restart keeps the word tick."""
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        await RisingEdge(self.dut.clk)
        if self.cycle % 2 == 0:
            await RisingEdge(self.dut.clk)

    async def stop(self):
        self.dut.run.value = 0
        await self.cycles(2)
        for _ in range(200):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if int(self.dut.stopped.value):
                await RisingEdge(self.dut.clk)
                return
        raise AssertionError("the gearbox did not drain")

    async def restart(self, late=False):
        """On a tick, or a core cycle later."""
        await self.on_tick()
        if late:
            await RisingEdge(self.dut.clk)
        self.dut.run.value = 1
        self.words = []
        await RisingEdge(self.dut.clk)
        self.started = get_sim_time("ps")

    async def search(self):
        """The offset search on the training word, from a restart on a tick."""
        self.dram.training_end = 1 << 30
        await self.restart()
        await self.cycles(8)
        self.dut.find_offset.value = 1
        await self.cycles(1)
        self.dut.find_offset.value = 0
        for _ in range(200):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if int(self.dut.done.value):
                break
        else:
            raise AssertionError("no training word found")
        await RisingEdge(self.dut.clk)

    def random_soon(self):
        """The stream turns random a little after the present bit."""
        now = get_sim_time("ps")
        self.dram.training_end = math.floor((now - self.strobe.origin) / self.strobe.ui) + 64

    async def train(self):
        await self.search()
        self.random_soon()

    async def train_half(self):
        """At half speed the search also tells on which core cycle to restart."""
        await self.search()
        late = bool(int(self.dut.restart_late.value))
        await self.stop()
        self.random_soon()
        await self.restart(late)

    def latency(self, settle_words=8):
        """Pin time of each word's first bit to the core edge it is taken on.

        Each taken word must be one whole DRAM word, the words must follow
        one another, and the latency must not move.
        """
        half = self.strobe.half
        ui = self.strobe.ui
        first = -(-self.dram.training_end // 16) + 1
        taken = self.words[settle_words:]
        assert len(taken) > 20, f"only {len(taken)} words taken"
        latencies = set()
        previous = None
        for edge, value in taken:
            if previous is None:
                # words whose first bit crossed the pin up to 100 ns before
                newest = math.floor((edge - self.strobe.origin) / (16 * ui))
                matches = [m for m in range(newest - 100000 // (16 * ui), newest + 1)
                           if m >= first and self.dram.word(m, half) == value]
                if not matches:
                    continue
                assert len(matches) == 1, f"word {value:04x} is ambiguous"
                m = matches[0]
            else:
                m = previous + 1
                got = self.dram.word(m, half)
                assert value == got, f"word {m} taken as {value:04x}, sent as {got:04x}"
            previous = m
            latencies.add(edge - (self.strobe.origin + 16 * m * ui))
        assert previous is not None, "no whole DRAM word taken"
        assert len(latencies) == 1, f"latency moved: {sorted(latencies)}"
        return latencies.pop()

    async def collect(self, cycles):
        await self.cycles(cycles)
        return list(self.words)


# cases: clock phase, DRAM origin, strobe delay in ps
CASES = [
    (1300, 7400, 410),       # k = 0
    (4100, 2150, 980),       # k = 1
    (8650, 5325, 1530),      # k = 2
    (300, 9110, 2100),       # k = 3
    (6020, 480, 190),        # k = 0
    (2710, 8830, 770),       # k = 1
    (9480, 3390, 1410),      # k = 2
    (5560, 6610, 2360),      # k = 3
]


async def trained(dut, case):
    bench = Receive(dut, *case)
    await bench.start()
    await bench.train()
    return bench


@cocotb.test()
@cocotb.parametrize(case=CASES)
async def fixed_latency(dut, case):
    """Words come back whole and at one latency at full speed."""
    bench = await trained(dut, case)
    await bench.collect(300)
    latency = bench.latency()
    dut._log.info("latency %d ps, offset %d, odd first %d", latency,
                  int(dut.offset.value), int(dut.odd_first.value))


@cocotb.test()
async def restart_keeps_alignment(dut):
    """Edges lost, added or stopped while run is low change nothing."""
    bench = await trained(dut, CASES[1])
    await bench.collect(200)
    before = bench.latency()

    disturbances = [
        ("three edges lost", 3 * FULL_UI + 100, []),
        ("strobe stopped", 37 * FULL_UI + 330, []),
        ("two runt pulses", 0, [170, 240]),
        ("five lost and a runt pulse", 5 * FULL_UI + 20, [200]),
    ]
    for label, gap, runts in disturbances:
        await bench.stop()
        await Timer(3000, "ps")
        bench.strobe.enabled = False
        await Timer(gap + 50, "ps")
        for width in runts:
            await bench.strobe.glitch(width)
            await Timer(900, "ps")
        bench.strobe.enabled = True
        await bench.cycles(20)
        await bench.restart()
        await bench.collect(200)
        after = bench.latency()
        assert after == before, f"{label}: latency {after} ps, was {before} ps"


@cocotb.test()
@cocotb.parametrize(case=CASES)
async def rate_change(dut, case):
    """Half speed keeps the full-speed latency plus three core cycles, and back.

    The DRAM starts its half-speed words on either core cycle, so the one the
    logic restarts on comes from the training word at half speed.
    """
    bench = await trained(dut, case)
    await bench.collect(100)
    full = bench.latency()

    for shift in (0, CORE_PS):
        await bench.stop()
        bench.strobe.half = True
        bench.strobe.origin += shift
        dut.half_speed.value = 1
        await bench.cycles(30)
        await bench.train_half()
        await bench.collect(300)
        half = bench.latency()
        assert half == full + 3 * CORE_PS, \
            f"words {shift} ps later: half-speed latency {half} ps, full {full} ps"

        # lost edges and a runt pulse at half speed
        await bench.stop()
        bench.strobe.enabled = False
        await Timer(3 * HALF_UI + 400, "ps")
        await bench.strobe.glitch(220)
        bench.strobe.enabled = True
        await bench.cycles(20)
        await bench.restart(bool(int(dut.restart_late.value)))
        await bench.collect(200)
        assert bench.latency() == half, "half-speed latency moved after a stop"

        await bench.stop()
        bench.strobe.half = False
        bench.strobe.origin -= shift
        dut.half_speed.value = 0
        await bench.cycles(30)
        await bench.restart()
        await bench.collect(200)
        assert bench.latency() == full, "full-speed latency moved after half speed"
        dut._log.info("delay %d ps, words %d ps later: latency %d ps at full and %d ps at "
                      "half speed", case[2], shift, full, half)


# ---------------------------------------------------------------- transmit bench

class Transmit:
    """ser2 sends even then odd in each transmit clock period."""

    def __init__(self, dut, seed=SEED):
        self.dut = dut
        self.generator = random.Random(seed)
        self.clock = None
        self.sent = []
        self.bits = [[], []]

    async def start(self):
        dut = self.dut
        for name in ("rst_n", "tx_clk", "run", "take", "word"):
            getattr(dut, name).value = 0
        cocotb.start_soon(Clock(dut.clk, CORE_PS, "ps").start())
        await Timer(3170, "ps")
        self.rate(FULL_UI)
        for _ in range(4):
            await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        # the serializers' plain flops are known a few periods into reset
        cocotb.start_soon(self.serial())

    def rate(self, ui):
        if self.clock is not None:
            self.clock.cancel()
        self.clock = cocotb.start_soon(Clock(self.dut.tx_clk, 2 * ui, "ps").start())

    async def serial(self):
        while True:
            # the odd output follows the even one half a period later
            await RisingEdge(self.dut.tx_clk)
            await ReadOnly()
            even = int(self.dut.tx_even.value)
            await FallingEdge(self.dut.tx_clk)
            await ReadOnly()
            odd = int(self.dut.tx_odd.value)
            for lane in range(2):
                self.bits[lane] += [(even >> lane) & 1, (odd >> lane) & 1]

    async def send(self, cycles, half):
        dut = self.dut
        self.sent, self.bits = [], [[], []]
        dut.run.value = 1
        for cycle in range(cycles):
            await RisingEdge(dut.clk)
            word = self.generator.getrandbits(32)
            dut.word.value = word
            dut.take.value = int(not half or cycle % 2 == 0)
            await ReadOnly()
            if int(dut.taken.value):
                self.sent.append(word)
        await RisingEdge(dut.clk)
        dut.take.value = 0
        await Timer(20 * CORE_PS, "ps")
        dut.run.value = 0
        await Timer(10 * CORE_PS, "ps")

    def check(self):
        """Every lane sends the words in order from one bit on, the same in both."""
        assert len(self.sent) > 20, f"only {len(self.sent)} words taken"
        starts = []
        for lane in range(2):
            stream = self.bits[lane]
            words = [(w >> (16 * lane)) & 0xFFFF for w in self.sent]
            pattern = [(words[n] >> i) & 1 for n in range(2) for i in range(16)]
            start = next((s for s in range(len(stream) - 32) if stream[s:s + 32] == pattern), None)
            assert start is not None, f"lane {lane}: first words not sent"
            for n, value in enumerate(words[:-4]):
                got = sum(stream[start + 16 * n + i] << i for i in range(16))
                assert got == value, f"lane {lane}: word {n} sent as {got:04x}, not {value:04x}"
            starts.append(start)
        assert starts[0] == starts[1], f"lanes start on bits {starts}"


@cocotb.test()
async def transmit_round_trip(dut):
    """Words leave the serializers in order at full speed, after a stop and at half speed."""
    bench = Transmit(dut)
    await bench.start()
    await Timer(50000, "ps")
    await bench.send(120, half=False)
    bench.check()

    await bench.send(80, half=False)
    bench.check()

    bench.rate(HALF_UI)
    await Timer(30000, "ps")
    await bench.send(160, half=True)
    bench.check()


# ---------------------------------------------------------------- strobe sweep

def sweep_passes(base, step, eye):
    """Codes whose delayed edge falls in the middle `eye` of a bit, in permille."""
    return [abs(((base + code * step) / FULL_UI) % 1.0 - 0.5) * 2000 <= eye for code in range(256)]


def sweep_code(passes):
    """The shortest code at the phase of the centre of the first whole run.

    Runs close after more than two failing codes, and whole runs (cut by
    neither end of the range) shorter than four codes are dropped.  The code
    lies half the first whole run's width, rounded down, back from the true
    end of the run that starts at code 0, or else at the centre of the first
    whole run.  When every run is cut by an end, the centre of the widest.
    """
    runs = []
    for code in range(256):
        if not passes[code]:
            continue
        if runs and code - runs[-1][1] <= 3:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    runs = [run for run in runs if run[0] == 0 or run[1] == 255 or run[1] - run[0] >= 3]
    if not runs:
        return None
    whole = [run for run in runs if run[0] != 0 and run[1] != 255]
    if not whole:
        start, end = max(runs, key=lambda run: run[1] - run[0])
        return start + (end - start) // 2
    start, end = whole[0]
    half = (end - start) // 2
    if runs[0][0] == 0 and runs[0][1] != 255 and runs[0][1] >= half:
        return runs[0][1] - half
    return start + half


class Sweep:
    def __init__(self, dut):
        self.dut = dut

    async def start(self, base, step, eye, stuck=False):
        dut = self.dut
        for name in ("rst_n", "start", "find_offset", "training_word"):
            getattr(dut, name).value = 0
        dut.stuck.value = int(stuck)
        dut.base_ps.value = base
        dut.step_ps.value = step
        dut.eye_permille.value = eye
        cocotb.start_soon(Clock(dut.clk, CORE_PS, "ps").start())
        await self.cycles(4)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def pulse(self, name):
        getattr(self.dut, name).value = 1
        await self.cycles(1)
        getattr(self.dut, name).value = 0
        for _ in range(40000):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if int(self.dut.done.value) and not int(self.dut.busy.value):
                await RisingEdge(self.dut.clk)
                return
        raise AssertionError(f"{name} did not finish")


SWEEPS = [
    (100, 4, 550),           # first run whole
    (147, 5, 550),           # phase inside the run cut by code 0
    (375, 4, 550),           # run cut by code 0 too short for the phase
    (200, 4, 590),           # wide run cut by code 0
]


@cocotb.test()
@cocotb.parametrize(sweep=SWEEPS)
async def strobe_sweep(dut, sweep):
    """The code is the shortest at the phase of the window centre."""
    bench = Sweep(dut)
    await bench.start(*sweep)
    await bench.pulse("start")
    expected = sweep_code(sweep_passes(*sweep))
    assert not int(dut.no_window.value), "no window"
    assert int(dut.dqs_code.value) == expected, f"code {int(dut.dqs_code.value)}, not {expected}"

    # the training word comes back whole at the offset found
    dut.training_word.value = 1
    await bench.cycles(20)
    await bench.pulse("find_offset")
    words = []
    for _ in range(20):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.popped.value):
            words.append(int(dut.word.value))
    assert words and all(value == TRAINING_WORD for value in words), \
        f"words {[hex(value) for value in words]}"


@cocotb.test()
async def stuck_slicers(dut):
    """Slicers stuck low pass no code."""
    bench = Sweep(dut)
    await bench.start(100, 4, 550, stuck=True)
    await bench.pulse("start")
    assert int(dut.no_window.value), "a window on stuck slicers"


# ---------------------------------------------------------------- flickering sweeps

def flicker_patterns(seed=SEED):
    """Pass patterns with edges that pass and fail by chance, and two extremes.

    Each window of about 31 codes opens over a few codes at each edge, as the
    strobe tables of the logic bench do, and the range may cut it at either
    end.
    """
    generator = random.Random(seed)
    patterns = [[False] * 256, [True] * 256]
    for _ in range(40):
        period = generator.uniform(26, 40)
        width = generator.uniform(0.55, 0.8) * period
        phase = generator.uniform(0, period)
        soft = generator.uniform(0.5, 3.0)
        pattern = []
        for code in range(256):
            place = (code - phase) % period
            inside = min(place, width - place) if place < width else -min(place - width,
                                                                          period - place)
            chance = min(1.0, max(0.0, 0.5 + inside / (2 * soft)))
            pattern.append(generator.random() < chance)
        patterns.append(pattern)
    return patterns


@cocotb.test()
async def sweep_patterns(dut):
    """Gaps closed, short runs dropped and the code placed as the rule says, on 42 sweeps."""
    dut.start.value = 0
    dut.find_offset.value = 0
    dut.cancel.value = 0
    dut.half_speed.value = 0
    dut.word_delay.value = 0
    dut.window.value = 2
    dut.settle.value = 1
    dut.rst_n.value = 0
    for name in ("even_first_word", "odd_first_word", "odd_first_locked", "odd_first_errors"):
        getattr(dut, name).value = 0
    dut.even_first_locked.value = 1
    cocotb.start_soon(Clock(dut.clk, CORE_PS, "ps").start())
    for _ in range(4):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1

    for index, pattern in enumerate(flicker_patterns()):
        dut.start.value = 1
        await RisingEdge(dut.clk)
        dut.start.value = 0
        for _ in range(20000):
            await RisingEdge(dut.clk)
            await ReadOnly()
            done = int(dut.done.value) and not int(dut.busy.value)
            running = int(dut.run.value)
            code = int(dut.dqs_code.value)
            await Timer(1, "ps")
            if done:
                break
            # the capture drains at once, then every core cycle brings a word
            dut.stopped.value = int(not running)
            dut.popped.value = running
            dut.even_first_errors.value = 0 if pattern[code] else 1
        else:
            raise AssertionError(f"sweep {index} did not finish")
        expected = sweep_code(pattern)
        assert int(dut.no_window.value) == (expected is None), f"sweep {index}: no_window"
        if expected is not None:
            assert int(dut.dqs_code.value) == expected, \
                f"sweep {index}: code {int(dut.dqs_code.value)}, the rule's {expected}"
