# ---------------------------------------------------------------------------
# fault_cases.py: monitors, ZQ pins, slicers and strobes that go wrong
# ---------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Timer

import harness
from harness import Bench, check

STEP_SLICE = 6
STEP_CODE  = 100             # inside the typical set's widest window
STUCK      = {2: 0, 3: 1}

shared = {}


async def never_locks(dut, name, coarse):
    """Vref training on a monitor without two levels must time out on every slice."""
    bench = Bench(dut)
    await bench.reset(name, settings={**harness.LONGER, harness.SAMPLES_COARSE: coarse})
    status = await bench.train()
    check(status & harness.VREF_FAILED and not status & harness.DONE,
          f"status {status:#06x}: Vref training did not time out")
    codes = await bench.codes()
    for index, code in enumerate(codes["slices"]):
        check(code["vref_timeout"], f"slice {index} locked at Vref {code['vref_code']}")
        model = harness.model_on_counts(bench.sweep_counts(index), coarse,
                                        bench.settings[harness.SAMPLES_FINE])
        check(model.timed_out, f"slice {index}: the model locks on the same counts")


async def zq_fails(dut, name):
    bench = Bench(dut)
    await bench.reset(name, settings=harness.LONGER)
    status = await bench.train()
    check(status & harness.ZQ_FAILED and not status & harness.DONE,
          f"status {status:#06x}: ZQ calibration did not time out")
    check((status >> 8) & 7 == 0, f"status {status:#06x}: the sequence went on past ZQ")
    return bench


async def cut_and_stuck(dut) -> dict:
    """One training on the cut delay range with slices 2 and 3 stuck low and high."""
    if not shared:
        bench = Bench(dut)
        await bench.reset("cut", stuck=STUCK, settings=harness.LONGER)
        shared["status"] = await bench.train()
        shared["codes"] = await bench.codes()
    return shared


async def step_strobe(dut):
    """Raise the phase step of one slice once its sweep reaches STEP_CODE."""
    while True:
        await Timer(100, unit="ns")
        step = (int(dut.data_logic.status.value) >> 8) & 7
        code = (int(dut.dqs_code.value) >> (8 * STEP_SLICE)) & 0xFF
        if step == 3 and code >= STEP_CODE:
            dut.phase_step.value = 1 << STEP_SLICE
            dut._log.info("phase step on slice %d at code %d", STEP_SLICE, code)
            return


# ---------------------------------------------------------------- cases

@cocotb.test()
async def random_monitor(dut):
    """A monitor that answers at random never locks."""
    await never_locks(dut, "random", 16)


@cocotb.test()
async def garbled_monitor(dut):
    """A monitor with its codes in random order never locks."""
    await never_locks(dut, "garbled", 64)


@cocotb.test()
async def zq_open(dut):
    """An open ZQ pin: the comparator never changes and ZQ times out."""
    await zq_fails(dut, "zq_open")


@cocotb.test()
async def zq_short(dut):
    """A shorted ZQ pin: the comparator never changes and ZQ times out."""
    await zq_fails(dut, "zq_short")


@cocotb.test()
async def pull_up_stuck(dut):
    """A pull-up comparator held low: the pull-up search times out after a good pull-down."""
    bench = await zq_fails(dut, "pu_stuck")
    codes = await bench.codes()
    pd_code, trim, _ = harness.make_tables.zq_codes(harness.read_set("pu_stuck")["zq"])
    check((codes["pd_code"], codes["odt_trim"]) == (pd_code, trim),
          f"ZQ {codes['pd_code']}, trim {codes['odt_trim']}; the model's {pd_code}, {trim}")


@cocotb.test()
async def window_cut(dut):
    """Both windows cut by an end of the delay range: the centre of the wider part (R10)."""
    found = await cut_and_stuck(dut)
    strobe = harness.expected_dqs("cut", harness.LONGER[harness.DQS_WINDOW])
    runs = strobe["runs"]
    wider = max(runs, key=lambda run: run[1] - run[0])
    check(len(runs) == 2 and runs[0][0] == 0 and runs[-1][1] == 255,
          f"the cut set's windows are {runs}, not two cut by the ends")
    dut._log.info("DQS codes %s, centre of the wider part %d",
                  [code["dqs_code"] for code in found["codes"]["slices"]], strobe["widest"])
    for index, code in enumerate(found["codes"]["slices"]):
        if index in STUCK:
            continue
        check(abs(code["dqs_code"] - strobe["widest"]) <= 1,
              f"slice {index}: DQS code {code['dqs_code']}, centre of the wider part "
              f"{wider} is {strobe['widest']}")


@cocotb.test()
async def stuck_slicer(dut):
    """Slicers stuck low and stuck high give no window on their slices only (R4)."""
    found = await cut_and_stuck(dut)
    status = found["status"]
    check(status & harness.NO_WINDOW and not status & harness.DONE,
          f"status {status:#06x}: no window not reported")
    flags = [code["no_window"] for code in found["codes"]["slices"]]
    check(flags == [int(index in STUCK) for index in range(harness.SLICES)],
          f"no-window flags {flags}, slices {sorted(STUCK)} stuck")


@cocotb.test()
async def phase_step_sweep(dut):
    """A strobe phase step while the sweep runs leaves no slice a word or some bits off."""
    bench = Bench(dut)
    await bench.reset("typical", settings=harness.LONGER)
    stepper = cocotb.start_soon(step_strobe(dut))
    status = await bench.train()
    check(stepper.done(), "the sweep never reached the step code")
    check(status & harness.DONE, f"training failed, status {status:#06x}")
    await bench.wait_status(harness.DATA_VALID, True)
    record = await bench.record(160)
    latency = harness.latency_of(record)
    if latency is None:
        check(False, "no latency at which every slice holds the words sent; first words "
                     f"{record.received[:2]}")
    errors, bits, slices = harness.word_errors(record, latency)
    check(errors == 0, f"{errors} of {bits} bits wrong, slices {slices}")
