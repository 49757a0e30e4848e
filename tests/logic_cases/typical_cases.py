# ---------------------------------------------------------------------------
# typical_cases.py: typical training, idle exits and the rate change
# ---------------------------------------------------------------------------
"""One training on the typical tables serves every case of this module.

Slice 5's strobe lands one bit late throughout.  That changes neither the
codes nor the windows, only the half that holds the first bit, so the
training is still a normal one for the code checks.
"""

import cocotb
from cocotb.triggers import FallingEdge

import harness
from harness import Bench, check
from model.prbs import prbs

LATE_SLICE  = 5
IDLE_SETTLE = 300
IDLE_CYCLES = 2000
WORDS       = 160            # core cycles of words recorded for a comparison
TX_WORDS    = 200
TX_ENABLE   = 8
RING_CYCLES = 200            # core cycles of mission at half speed
IDLE_STEP   = 6              # status step in idle

trained = {}


async def ensure_trained(dut) -> Bench:
    bench = Bench(dut)
    if trained:
        return bench
    await bench.reset("typical", late={LATE_SLICE: 1})
    status = await bench.train()
    trained["status"] = status
    trained["cycles"] = bench.train_cycles
    trained["codes"] = await bench.codes()
    check(status & harness.DONE, f"training failed, status {status:#06x}")
    await bench.wait_status(harness.DATA_VALID, True)
    trained["latency"] = harness.latency_of(await bench.record(WORDS))
    return bench


def same_codes(before, after):
    for index, (old, new) in enumerate(zip(before["slices"], after["slices"])):
        check(old == new, f"slice {index} codes changed: {old} then {new}")
    zq_codes = ("pd_code", "odt_trim", "pu_code")
    check([before[name] for name in zq_codes] == [after[name] for name in zq_codes],
          "ZQ codes changed")


async def compare(bench, latency, what):
    record = await bench.record(WORDS)
    check(record.received, f"{what}: no words received")
    errors, bits, slices = harness.word_errors(record, latency)
    found = harness.latency_of(record)
    bench.dut._log.info("%s: latency %s, the words fit %s, %d errors", what, latency, found, errors)
    check(errors == 0, f"{what}: {errors} of {bits} bits wrong at latency {latency} "
                       f"(slices {slices}; the words fit latency {found})")


async def idle_and_back(bench, lost):
    bench.dut.edges_lost.value = lost & 0xFF
    await bench.write(harness.CTRL, harness.IDLE)
    await bench.wait_status(harness.IDLE_ON, True)
    await bench.cycles(IDLE_CYCLES)
    await bench.write(harness.CTRL, 0)
    await bench.wait_status(harness.DATA_VALID, True)
    bench.dut.edges_lost.value = 0


# ---------------------------------------------------------------- cases

@cocotb.test()
async def normal_typical(dut):
    """Typical tables: ZQ codes, Vref on the drawn counts, DQS near the model's centre."""
    bench = await ensure_trained(dut)
    dut._log.info("training took %d core cycles", trained["cycles"])
    problems = harness.training_problems(bench, "typical", trained["codes"])
    check(not problems, "; ".join(problems))


@cocotb.test()
async def late_strobe_full_speed(dut):
    """A slice whose strobe lands one bit late lines up with the others at full speed."""
    bench = await ensure_trained(dut)
    check(trained["latency"] is not None, "no latency at which every slice holds the words sent")
    orders = [code["odd_first"] for code in trained["codes"]["slices"]]
    check(len(set(orders[:LATE_SLICE] + orders[LATE_SLICE + 1:])) == 1 and
          orders[LATE_SLICE] != orders[0], f"half orders {orders}: only the late slice differs")
    await compare(bench, trained["latency"], "full speed")


@cocotb.test()
async def idle_exit(dut):
    """Idle keeps every code, turns the analog paths off and waits its settling count."""
    bench = await ensure_trained(dut)
    check(trained["latency"] is not None, "no mission latency to compare against")
    await bench.write(harness.IDLE_SETTLE, IDLE_SETTLE)
    before = await bench.codes()
    await bench.write(harness.CTRL, harness.IDLE)
    await bench.wait_status(harness.IDLE_ON, True)
    await bench.cycles(IDLE_CYCLES // 2)
    check(int(dut.strobe_en.value) == 0 and int(dut.rx_en.value) == 0 and
          int(dut.ring_en.value) == 0, "strobe, receiver or ring left on in idle")
    same_codes(before, await bench.codes())

    await FallingEdge(dut.clk)
    await bench.write(harness.CTRL, 0)
    waited = await bench.wait_status(harness.DATA_VALID, True)
    check(waited >= IDLE_SETTLE, f"data valid {waited} core cycles after idle, before the "
                                 f"settling count of {IDLE_SETTLE}")
    same_codes(before, await bench.codes())
    await compare(bench, trained["latency"], "after idle")


@cocotb.test()
async def idle_edges_lost(dut):
    """Three strobe edges lost at idle exit leave no slice a word or some bits off."""
    bench = await ensure_trained(dut)
    check(trained["latency"] is not None, "no mission latency to compare against")
    await idle_and_back(bench, 3)
    await compare(bench, trained["latency"], "after idle, 3 edges lost")


@cocotb.test()
async def idle_edges_added(dut):
    """Three strobe edges added at idle exit leave no slice a word or some bits off."""
    bench = await ensure_trained(dut)
    check(trained["latency"] is not None, "no mission latency to compare against")
    await idle_and_back(bench, -3)
    await compare(bench, trained["latency"], "after idle, 3 edges added")


@cocotb.test()
async def transmit_words(dut):
    """Words from the core leave on every lane in order, the lanes on the same bit."""
    bench = await ensure_trained(dut)
    bits = prbs(7, 16 * TX_WORDS, seed=0x7F)
    words = [sum(int(bit) << i for i, bit in enumerate(bits[16 * k:16 * k + 16]))
             for k in range(TX_WORDS)]

    # Lane i sends the word with i + 1 in each nibble, so a swapped lane shows
    # and no lane's bits repeat with the 127-bit period of PRBS7.
    def lane_word(word, lane):
        return word ^ (0x1111 * (lane + 1))

    await bench.write(harness.CTRL, TX_ENABLE)
    streams = [[] for _ in range(harness.SLICES)]
    taken = 0
    last_count = int(dut.tx_count.value)
    for _ in range(TX_WORDS + 40):
        await FallingEdge(dut.clk)
        word = words[min(taken, TX_WORDS - 1)]
        dut.tx_word.value = sum(lane_word(word, lane) << (16 * lane)
                                for lane in range(harness.SLICES))
        if int(dut.tx_ready.value) and int(dut.oe.value):
            taken += 1
        count = int(dut.tx_count.value)
        fresh = count - last_count
        check(fresh <= 64, f"{fresh} transmit bits in one core cycle")
        history = int(dut.tx_history.value)
        for lane in range(harness.SLICES):
            lane_bits = (history >> (64 * lane)) & ((1 << 64) - 1)
            streams[lane].extend((lane_bits >> bit) & 1 for bit in range(64 - fresh, 64))
        last_count = count
    await bench.write(harness.CTRL, 0)
    check(taken >= TX_WORDS // 2, f"only {taken} words taken")

    starts = []
    for lane, stream in enumerate(streams):
        pattern = [(lane_word(words[k], lane) >> i) & 1 for k in range(8, 40) for i in range(16)]
        text, wanted = "".join(map(str, stream)), "".join(map(str, pattern))
        check(wanted in text, f"lane {lane} does not send words 8 to 39 in order")
        starts.append(text.index(wanted))
    check(len(set(starts)) == 1, f"lanes start word 8 at bits {starts}")


@cocotb.test()
async def late_strobe_half_speed(dut):
    """After the switch to 0.8 Gb/s, every slice, the late one too, holds the words sent.

    The DRAM side starts its half-speed words on the logic's word ticks.
    """
    bench = await ensure_trained(dut)
    check(trained["latency"] is not None, "no mission latency to compare against")
    await bench.write(harness.CTRL, harness.HALF_SPEED)
    await bench.wait_status(harness.DATA_VALID, False)
    await bench.wait_status(harness.DATA_VALID, True)
    try:
        await compare(bench, trained["latency"] + harness.HALF_EXTRA, "half speed")
    finally:
        await bench.write(harness.CTRL, 0)
        await bench.wait_status(harness.DATA_VALID, False)
        await bench.wait_status(harness.DATA_VALID, True)


@cocotb.test()
async def half_speed_words_off_tick(dut):
    """The same switch with the DRAM's half-speed words starting a core cycle off the tick.

    A read latency one full-speed word longer starts them there too, and the
    trained state is the same, so the logic must align either.  Back at full
    speed first, which must keep the trained alignment.
    """
    bench = await ensure_trained(dut)
    check(trained["latency"] is not None, "no mission latency to compare against")
    await compare(bench, trained["latency"], "back at full speed")
    dut.half_phase.value = 1
    await bench.write(harness.CTRL, harness.HALF_SPEED)
    await bench.wait_status(harness.DATA_VALID, False)
    await bench.wait_status(harness.DATA_VALID, True)
    await compare(bench, trained["latency"] + harness.HALF_EXTRA, "half speed, words off the tick")


@cocotb.test()
async def ring_enable(dut):
    """The ring runs only while the Vref sweeps count (T13).

    It is off in reset, ZQ, the strobe sweep, the word offset search,
    mission, idle and at half speed, and follows the coarse and fine sweeps
    a cycle late.  The counts run from the start of the simulation, so idle
    and half speed are entered here only when no case before did.
    """
    bench = await ensure_trained(dut)
    check(trained["status"] & harness.DONE, f"training failed, status {trained['status']:#06x}")
    if not harness.ring_counts(dut)["visited"][IDLE_STEP]:
        await idle_and_back(bench, 0)
    if not harness.ring_counts(dut)["half_cycles"]:
        await bench.write(harness.CTRL, harness.HALF_SPEED)
        await bench.wait_status(harness.DATA_VALID, False)
        await bench.wait_status(harness.DATA_VALID, True)
        await bench.cycles(RING_CYCLES)

    ring = harness.ring_counts(dut)
    dut._log.info("ring enable counts %s", ring)
    unvisited = [step for step in range(1, 7) if not ring["visited"][step]]
    check(not unvisited and ring["half_cycles"], f"steps {unvisited} or half speed not run: {ring}")
    check(ring["coarse"] > 0 and ring["fine"] > 0,
          f"the ring did not run through both sweeps: {ring}")
    check(ring["stray"] == 0 and ring["missing"] == 0,
          f"the ring differs from the sweeps in {ring['stray']} cycles on and "
          f"{ring['missing']} off")
    outside = {step: count for step, count in enumerate(ring["steps"]) if step != 2 and count}
    check(not outside, f"the ring ran outside the Vref step, cycles by step {outside}")
    check(ring["reset"] == 0 and ring["half"] == 0,
          f"the ring ran {ring['reset']} cycles in reset and {ring['half']} at half speed")
