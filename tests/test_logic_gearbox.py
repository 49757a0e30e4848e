# ---------------------------------------------------------------------------
# test_logic_gearbox.py: receive and transmit gearboxes under cocotb and Icarus
# ---------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

sys.dont_write_bytecode = True

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC = os.path.join(ROOT, "logic")
CASES = os.path.join(ROOT, "tests", "logic_gearbox")
BUILD = os.path.join(ROOT, "build", "logic_gearbox")
sys.path.insert(0, CASES)

import gate_check  # noqa: E402

SOURCES = {
    "rx_harness": ["rx_gearbox.sv", "deserializer.sv", "clock_inverter.sv", "hold_delay.sv", "synchronizer.sv",
                   "reset_sync.sv", "dqs_train.sv"],
    "tx_harness": ["tx_gearbox.sv", "clock_inverter.sv", "output_latch.sv", "synchronizer.sv",
                   "reset_sync.sv"],
    "dqs_harness": ["rx_gearbox.sv", "deserializer.sv", "clock_inverter.sv", "hold_delay.sv", "synchronizer.sv",
                    "reset_sync.sv", "dqs_train.sv", "prbs_check.sv", "error_counter.sv"],
    "dqs_train": ["dqs_train.sv"],
}


def run_case(top, case, count=1):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed on PATH")
    from cocotb_tools.runner import get_results, get_runner

    # a harness top, or a logic module driven on its own ports
    harness = [os.path.join(CASES, f"{top}.sv")] if top.endswith("_harness") else []
    build = os.path.join(BUILD, top)
    runner = get_runner("icarus")
    runner.build(
        sources=harness + [os.path.join(LOGIC, name) for name in SOURCES[top]],
        hdl_toplevel=top,
        build_dir=build,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="gearbox_cases",
        hdl_toplevel=top,
        test_filter=f"^gearbox_cases\\.{case}(/|$)",
        build_dir=build,
        test_dir=CASES,
        results_xml=os.path.join(build, f"{case}.xml"),
        extra_env={"PYTHONDONTWRITEBYTECODE": "1"},
        seed=1,
    )
    tests, failed = get_results(results)
    assert tests == count and failed == 0, f"{case}: {failed} of {tests} failed, {count} expected"


def test_fixed_latency():
    run_case("rx_harness", "fixed_latency", count=8)


def test_restart_keeps_alignment():
    run_case("rx_harness", "restart_keeps_alignment")


def test_rate_change():
    run_case("rx_harness", "rate_change", count=8)


def test_transmit_round_trip():
    run_case("tx_harness", "transmit_round_trip")


def test_strobe_sweep():
    run_case("dqs_harness", "strobe_sweep", count=4)


def test_stuck_slicers():
    run_case("dqs_harness", "stuck_slicers")


def test_sweep_patterns():
    run_case("dqs_train", "sweep_patterns")


# ---------------------------------------------------------------- one gate

# The order probe is the one half-period path, used at half speed only.  The
# flops of the 800 MHz clocks, counted so that a design change shows: on each
# strobe, 14 shift and 16 copy, 4 run synchronizer, 8 Johnson, 2 clock copy and 5 order
# probe flops; on the transmit clock, 2 reset synchronizer and 2 start
# synchronizer flops, and in each of 8 lanes two start, 4 Johnson, 4
# complement, 1 clock copy and 8 phase flops and two serializers of
# 8 + 4 + 2 + 1 stage flops, and the odd output's latch, counted on the
# rising edge that closes it.  The word clocks' flops are timed by the
# pre-placement timing run, not here.
@pytest.mark.parametrize("top, clock, files, ports, half_periods, flops", [
    ("rx_gearbox", "sclk", ["rx_gearbox.sv", "deserializer.sv", "clock_inverter.sv", "hold_delay.sv",
                            "synchronizer.sv"],
     {"rx_even", "rx_odd"}, 1,
     30 + 4 + 8 + 2 + 5),
    ("tx_gearbox", "tx_clk", ["tx_gearbox.sv", "clock_inverter.sv", "output_latch.sv", "reset_sync.sv",
                            "synchronizer.sv"],
     set(), 0,
     2 + 2 + 8 * (2 + 4 + 4 + 1 + 8 + 2 * (8 + 4 + 2 + 1) + 1)),
])
def test_one_gate_between_flops(top, clock, files, ports, half_periods, flops):
    module = gate_check.synthesize(top, [os.path.join(LOGIC, name) for name in files])
    worst, violations, inputs, half_period = gate_check.check(module, [clock])
    assert worst.get("flops", 0) == flops, f"{top}: {worst.get('flops', 0)} {clock} flops found, {flops} expected"
    assert violations == []
    assert inputs == ports, f"{top}: ports {sorted(inputs)} reach the {clock} flops"
    assert len(half_period) == half_periods, half_period
