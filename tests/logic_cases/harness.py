# ---------------------------------------------------------------------------
# harness.py: register port, training and word checks for the logic cases
# ---------------------------------------------------------------------------

import os
import shutil
import sys

import numpy as np
from cocotb.triggers import FallingEdge, Timer

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
for path in (ROOT, HERE):
    if path not in sys.path:
        sys.path.insert(0, path)

import make_tables  # noqa: E402
from model import histogram, tables  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")
SLICES = 8
PERIOD_NS = 10

# ---------------------------------------------------------------- registers

CTRL           = 0x00
STATUS         = 0x01
SAMPLES_COARSE = 0x02
SAMPLES_FINE   = 0x03
VREF_SETTLE    = 0x04
ZQ_DWELL       = 0x05
DQS_WINDOW     = 0x06
IDLE_SETTLE    = 0x07
ZQ_CODES       = 0x08
DQS_SETTLE     = 0x0A
PU_CODE        = 0x0B
VREF_BASE      = 0x10
DQS_BASE       = 0x18

START, HALF_SPEED, IDLE = 1, 2, 4
BUSY, DONE, ZQ_FAILED, VREF_FAILED, NO_WINDOW, IDLE_ON, DATA_VALID, WORD_FAILED = (
    1 << bit for bit in range(8))

OHMS = {0: 120, 1: 60, 2: 40}

# Short sweeps, so a training costs tens of thousands of core cycles in
# Icarus; the modules that run in Verilator take longer ones.  The Vref check
# compares with the model on the counts the logic drew.
SETTINGS = {
    SAMPLES_COARSE: 16,
    SAMPLES_FINE:   64,
    VREF_SETTLE:    4,
    ZQ_DWELL:       8,
    DQS_WINDOW:     8,
    DQS_SETTLE:     2,
}
LONGER = {**SETTINGS, SAMPLES_COARSE: 64, SAMPLES_FINE: 512}

# At half speed the logic keeps the full-speed latency plus three core cycles.
HALF_EXTRA = 3
LATENCY_MAX = 64


class Failure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise Failure(message)


# ---------------------------------------------------------------- the bench

class Bench:
    """The logic and its sampler: register port, tables, training and words."""

    def __init__(self, dut):
        self.dut = dut
        self.folder = os.environ["LOGIC_TABLES"]

    # ------------------------------------------------------------ basics

    def cycle(self) -> int:
        return int(self.dut.sampler.cycle.value)

    def status(self) -> int:
        return int(self.dut.data_logic.status.value)

    async def cycles(self, count):
        await Timer(count * PERIOD_NS, unit="ns")

    async def write(self, address, value):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.reg_we.value = 0

    async def read(self, address) -> int:
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        await FallingEdge(self.dut.clk)
        return int(self.dut.reg_rdata.value)

    async def use_tables(self, name):
        """Copy a table set into the sampler's folder and reload it."""
        for filename, _, _ in tables.FILES.values():
            shutil.copy(os.path.join(CASES, name, filename), os.path.join(self.folder, filename))
        self.dut.load.value = 1
        await Timer(1, unit="ns")
        self.dut.load.value = 0
        await Timer(1, unit="ns")

    async def reset(self, name="typical", late=None, stuck=None, lost=0, settings=None):
        """Reset with a table set, late strobes {slice: bits} and stuck slicers {slice: value}."""
        dut = self.dut
        self.settings = dict(SETTINGS if settings is None else settings)
        dut.rst_n.value = 0
        dut.edges_lost.value = lost & 0xFF
        late_bits = 0
        for index, bits in (late or {}).items():
            late_bits |= bits << (4 * index)
        dut.late_bits.value = late_bits
        dut.phase_step.value = 0
        dut.stuck.value = sum(1 << index for index in (stuck or {}))
        dut.stuck_value.value = sum(value << index for index, value in (stuck or {}).items())
        dut.half_phase.value = 0
        await self.use_tables(name)
        await self.cycles(8)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await self.cycles(8)
        for address, value in self.settings.items():
            await self.write(address, value)

    # ------------------------------------------------------------ training

    async def train(self, limit=400_000):
        """Run the whole sequence; returns the status once no step is busy."""
        start = self.cycle()
        await self.write(CTRL, START)
        while not self.status() & BUSY:
            check(self.cycle() - start < 64, "training did not start")
            await FallingEdge(self.dut.clk)
        while self.status() & BUSY:
            check(self.cycle() - start < limit, f"training still busy after {limit} core cycles")
            await self.cycles(500)
        self.train_cycles = self.cycle() - start
        return self.status()

    async def codes(self) -> dict:
        """Codes and flags as the registers give them."""
        zq = await self.read(ZQ_CODES)
        pull_up = await self.read(PU_CODE)
        found = {"pd_code": zq & 0x1F, "odt_trim": (zq >> 8) & 0xF, "pu_code": pull_up & 0x1F,
                 "slices": []}
        for index in range(SLICES):
            vref = await self.read(VREF_BASE + index)
            dqs = await self.read(DQS_BASE + index)
            found["slices"].append({
                "vref_code": vref & 0x7F, "termination": OHMS.get((vref >> 8) & 3),
                "vref_timeout": (vref >> 12) & 1, "dqs_code": dqs & 0xFF,
                "bit_offset": (dqs >> 8) & 0xF, "no_window": (dqs >> 12) & 1,
                "odd_first": (dqs >> 13) & 1})
        return found

    def sweep_counts(self, index) -> np.ndarray:
        """Counts of the three coarse sweeps and the fine sweep of one slice, (4, 128)."""
        memory = self.dut.sweep_counts
        return np.array([int(memory[512 * index + code].value) for code in range(512)],
                        dtype=np.int64).reshape(4, 128)

    # ------------------------------------------------------------ words

    async def record(self, words):
        """Sent and received words by core cycle over the next words cycles."""
        dut = self.dut
        sent, received = {}, []
        for _ in range(words):
            await FallingEdge(dut.clk)
            cycle = self.cycle()
            if int(dut.sent_launch.value):
                sent[cycle] = int(dut.sent_word.value)
            if int(dut.rx_valid.value):
                word = int(dut.rx_word.value)
                received.append((cycle, [(word >> (16 * i)) & 0xFFFF for i in range(SLICES)]))
        return Words(sent, received)

    async def wait_status(self, mask, wanted, limit=20_000):
        start = self.cycle()
        while bool(self.status() & mask) != wanted:
            check(self.cycle() - start < limit,
                  f"status {self.status():#06x} did not reach {mask:#x}={wanted} in {limit} cycles")
            await FallingEdge(self.dut.clk)
        return self.cycle() - start


# ---------------------------------------------------------------- ring enable

def ring_counts(dut) -> dict:
    """The ring-enable counts of logic_top since the simulation began."""
    counts = {name: int(getattr(dut, f"ring_{name}").value)
              for name in ("reset", "half", "coarse", "fine", "stray", "missing")}
    counts["steps"] = [int(dut.ring_steps[step].value) for step in range(8)]
    counts["visited"] = [int(dut.step_cycles[step].value) for step in range(8)]
    counts["half_cycles"] = int(dut.half_cycles.value)
    return counts


# ---------------------------------------------------------------- word checks

class Words:
    """Words the DRAM side sent and the logic received, by core cycle."""

    def __init__(self, sent, received):
        self.sent = sent
        self.received = received
        self.first = min(sent) if sent else 0

    def compared(self, latency):
        """Received words whose word was sent inside the record, with that word."""
        return [(cycle, words, self.sent.get(cycle - latency)) for cycle, words in self.received
                if cycle - latency >= self.first]


def latency_of(record: Words) -> int | None:
    """The one latency, in core cycles, at which every slice holds the word sent."""
    fits = []
    for latency in range(1, LATENCY_MAX + 1):
        pairs = record.compared(latency)
        if len(pairs) >= 16 and all(reference is not None and all(word == reference for word in words)
                                    for _, words, reference in pairs):
            fits.append(latency)
    return fits[0] if len(fits) == 1 else None


def word_errors(record: Words, latency) -> tuple[int, int, list]:
    """Bit errors, bits and the slices that differ, against the words sent at one latency."""
    errors, bits, slices = 0, 0, set()
    for _, words, reference in record.compared(latency):
        for index, word in enumerate(words):
            bits += 16
            wrong = 16 if reference is None else bin(word ^ reference).count("1")
            errors += wrong
            if wrong:
                slices.add(index)
    return errors, bits, sorted(slices)


# ---------------------------------------------------------------- model expectations

def model_on_counts(counts, coarse, fine) -> histogram.Training:
    """The model's training on the counts the logic drew, the sweeps in their order."""
    calls = iter(range(4))

    def sweep(termination, samples):
        index = next(calls)
        return counts[3] if index == 3 else counts[tables.ODT_SELECT.index(termination)]
    return histogram.train(sweep, coarse_samples=coarse, fine_samples=fine)


def counts_follow(counts, monitor_table, coarse, fine, chosen) -> list:
    """Codes whose count lies more than six sigma from the sampler's probability."""
    probability = np.asarray(monitor_table, dtype=float).reshape(3, 128) / tables.MONITOR_FULL
    outliers = []
    rows = [(0, coarse, 0), (1, coarse, 1), (2, coarse, 2)]
    if chosen is not None:
        rows.append((3, fine, tables.ODT_SELECT.index(chosen)))
    for sweep, samples, row in rows:
        mean = samples * probability[row]
        limit = 6 * np.sqrt(samples * probability[row] * (1 - probability[row])) + 2
        for code in np.nonzero(np.abs(counts[sweep] - mean) > limit)[0]:
            outliers.append((sweep, int(code), int(counts[sweep][code]), float(mean[code])))
    return outliers


def training_problems(bench, name, codes) -> list:
    """What differs from the model: ZQ, Vref on the drawn counts and the strobe code."""
    found = read_set(name)
    problems = []
    pd_code, trim, pu_code = make_tables.zq_codes(found["zq"])
    if (codes["pd_code"], codes["odt_trim"]) != (pd_code, trim):
        problems.append(f"ZQ {codes['pd_code']}, trim {codes['odt_trim']}; the model's "
                        f"{pd_code}, {trim}")
    if abs(codes["pu_code"] - pu_code) > 1:
        problems.append(f"pull-up {codes['pu_code']}; the model's {pu_code}")
    coarse, fine = bench.settings[SAMPLES_COARSE], bench.settings[SAMPLES_FINE]
    strobe = expected_dqs(name, bench.settings[DQS_WINDOW])
    for index, code in enumerate(codes["slices"]):
        counts = bench.sweep_counts(index)
        model = model_on_counts(counts, coarse, fine)
        if (code["termination"], code["vref_code"]) != (model.termination, model.vref_code):
            problems.append(f"slice {index}: {code['termination']} ohm, Vref {code['vref_code']}; "
                            f"the model on the same counts {model.termination} ohm, "
                            f"Vref {model.vref_code}")
        outliers = counts_follow(counts, found["monitor"], coarse, fine, model.termination)
        if outliers:
            problems.append(f"slice {index}: counts off the table's probability {outliers[:4]}")
        if abs(code["dqs_code"] - strobe["model"]) > 1:
            problems.append(f"slice {index}: DQS code {code['dqs_code']}, the model's "
                            f"{strobe['model']}")
        if code["no_window"] or code["vref_timeout"]:
            problems.append(f"slice {index}: flags {code}")
    return problems


def read_set(name) -> dict:
    return tables.read_tables(os.path.join(CASES, name))


def expected_dqs(name, window_words) -> dict:
    """Runs of clean codes, the widest run's centre and, for a corner, the model's own code."""
    found = read_set(name)
    passing = make_tables.passing_codes(found["strobe"], window_words)
    result = {"runs": make_tables.runs(passing), "widest": make_tables.widest_centre(passing)}
    if name in make_tables.CORNERS:
        corner = make_tables.CORNERS[name]
        trained = make_tables.expected_training(found["monitor"], histogram.COARSE_SAMPLES,
                                                histogram.FINE_SAMPLES)
        strobe = make_tables.strobe(corner, trained.termination, trained.vref_code)
        result["model"] = make_tables.model_dqs_code(corner, strobe)
    return result
