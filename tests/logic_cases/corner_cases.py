# ---------------------------------------------------------------------------
# corner_cases.py: training on the slow and fast tables
# ---------------------------------------------------------------------------

import cocotb

import harness
from harness import Bench, check


async def normal_training(dut, name):
    """ZQ codes, Vref on the drawn counts and DQS near the model's centre."""
    bench = Bench(dut)
    await bench.reset(name, settings=harness.LONGER)
    status = await bench.train()
    dut._log.info("training took %d core cycles", bench.train_cycles)
    check(status & harness.DONE, f"training failed, status {status:#06x}")
    codes = await bench.codes()
    problems = harness.training_problems(bench, name, codes)

    # every slice holds the words sent, at one latency
    await bench.wait_status(harness.DATA_VALID, True)
    if harness.latency_of(await bench.record(160)) is None:
        problems.append("no latency at which every slice holds the words sent")
    check(not problems, "; ".join(problems))


@cocotb.test()
async def normal_slow(dut):
    """Slow tables: every code as the model trains on the same counts."""
    await normal_training(dut, "slow")


@cocotb.test()
async def normal_fast(dut):
    """Fast tables: every code as the model trains on the same counts."""
    await normal_training(dut, "fast")
