#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py: self-checking cases of the logic on the sampler
# ---------------------------------------------------------------------------
"""Command bench `logic`: the logic and its sampler, case by case.

The cocotb cases run on logic_top, module by module, from a build folder
under $SIGNOFF_DIR, or build/logic_bench when run by hand.  The typical
module, which holds the mission, idle and rate-change cases, runs in Icarus
for its unknown states.  The other modules train with longer sweeps, so they
run in Verilator.  The flat histogram needs 4,096 samples a code before the
peak rule rejects it, 1.6 million core cycles, so that case runs on the
Verilator harness model_top, as does the sweep of the DRAM's read latency:
data delays of 1 to 32 bits, every residue modulo two core cycles, with the
half-speed words starting on the word tick and a core cycle off it.  The
harness is the one that "make verilate" builds for the model benches, made
again by make when a source is newer.

    python3 benches/logic_bench.py                 every case
    python3 benches/logic_bench.py CASE ...        only these cases

It prints failures and cases as figures and lists every failed case.  It
exits non-zero only when it cannot run: a missing tool, a crash or a result
it cannot read.
"""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASE_FOLDER = os.path.join(ROOT, "tests", "logic_cases")
TABLES = os.path.join(ROOT, "tests", "cases", "logic")
SEED = 1

# cocotb modules, their simulator and their cases, in the order they run
MODULES = {
    "typical_cases": ("icarus", ["normal_typical", "late_strobe_full_speed", "idle_exit",
                                 "idle_edges_lost", "idle_edges_added", "transmit_words",
                                 "late_strobe_half_speed", "half_speed_words_off_tick",
                                 "ring_enable"]),
    "corner_cases":  ("verilator", ["normal_slow", "normal_fast"]),
    "fault_cases":   ("verilator", ["random_monitor", "garbled_monitor", "zq_open", "zq_short",
                                    "pull_up_stuck", "window_cut", "stuck_slicer",
                                    "phase_step_sweep"]),
}

# Verilator for cocotb: timing for the sampler's delays, and the loop it
# reports in hist_train comes from making every signal public.
VERILATOR_COCOTB = ["--timing", "-O2", "-Wno-UNOPTFLAT"]
HARNESS_CASES = ["flat_histogram", "data_delay_sweep"]

# data delay sweep: short sweeps, one slice's strobe late by 1 to 3 bits
DATA_DELAYS = range(1, 33)
SWEEP_SETTINGS = ["+samples_coarse=16", "+samples_fine=64", "+vref_settle=4", "+zq_dwell=8",
                  "+dqs_window=8", "+dqs_settle=2", "+bits=8000", "+idle_cycles=300",
                  "+cycle_limit=200000"]

TOOLS = ("iverilog", "vvp", "verilator", "make")
HARNESS = os.path.join(ROOT, "build", "verilator", "model_top", "Vmodel_top")


# ---------------------------------------------------------------- sources and folders

def sources(top):
    logic = sorted(os.path.join(ROOT, "logic", name) for name in os.listdir(os.path.join(ROOT, "logic"))
                   if name.endswith(".sv"))
    return logic + [os.path.join(ROOT, "logic", "bench", "slice_model.sv"),
                    os.path.join(ROOT, "logic", "bench", f"{top}.sv")]


def build_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = os.path.join(folder, "logic_bench") if folder else os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    return folder


def fail(message):
    print(f"logic_bench.py: {message}", file=sys.stderr)
    raise SystemExit(2)


# ---------------------------------------------------------------- cocotb cases

def run_cocotb(folder, wanted):
    """Results {case: passed} of the cocotb modules that hold a wanted case."""
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner

    # one compile job, as every simulator run here takes one core
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 1

    # the runner hands sys.path to the simulator's Python
    sys.path.insert(0, CASE_FOLDER)
    sys.path.insert(0, ROOT)
    runners = {}
    results = {}
    for module, (simulator, cases) in MODULES.items():
        chosen = [case for case in cases if case in wanted]
        if not chosen:
            continue
        build = os.path.join(folder, simulator)
        if simulator not in runners:
            runners[simulator] = get_runner(simulator)
            try:
                runners[simulator].build(
                    sources=sources("logic_top"), hdl_toplevel="logic_top", build_dir=build,
                    always=True, build_args=VERILATOR_COCOTB if simulator == "verilator" else [],
                    log_file=os.path.join(folder, f"{simulator}_build.log"))
            except Exception as error:
                fail(f"logic_top did not build in {simulator}: {error}")
        # each module swaps the tables in its own folder
        scratch = os.path.join(folder, f"tables_{module}")
        os.makedirs(scratch, exist_ok=True)
        for name in ("monitor.hex", "strobe.hex", "zq.hex"):
            shutil.copy(os.path.join(TABLES, "typical", name), os.path.join(scratch, name))
        xml = os.path.join(folder, f"{module}.xml")
        if os.path.exists(xml):
            os.remove(xml)
        try:
            runners[simulator].test(
                test_module=module, hdl_toplevel="logic_top", build_dir=build, test_dir=folder,
                seed=SEED, results_xml=xml, testcase=chosen if len(chosen) < len(cases) else None,
                plusargs=[f"+tables={scratch}", f"+seed={SEED}"],
                extra_env={"LOGIC_TABLES": scratch},
                log_file=os.path.join(folder, f"{module}.log"))
        except (Exception, SystemExit) as error:     # a crash of the simulator or of cocotb
            fail(f"the {module} cases did not run: {error}")
        results.update(read_results(xml, module, chosen))
    return results


def read_results(xml, module, cases):
    if not os.path.isfile(xml):
        fail(f"{module} left no results file")
    found = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        name = case.get("name")
        if case.find("skipped") is not None:
            fail(f"{module}.{name} was skipped")
        found[name] = case.find("failure") is None and case.find("error") is None
    missing = [case for case in cases if case not in found]
    if missing:
        fail(f"{module} has no result for {', '.join(missing)}")
    return {case: found[case] for case in cases}


# ---------------------------------------------------------------- harness cases

def build_harness(folder):
    """The model benches' harness, brought up to date by make."""
    with open(os.path.join(folder, "verilator_build.log"), "w") as log:
        if subprocess.run(["make", "-s", "verilate"], stdout=log, stderr=subprocess.STDOUT,
                          cwd=ROOT).returncode:
            fail("make verilate failed, see verilator_build.log")
    if not os.access(HARNESS, os.X_OK):
        fail(f"make verilate left no harness {HARNESS}")
    return HARNESS


def run_flat(folder, binary):
    """The flat histogram: every slice's Vref must time out."""
    run = os.path.join(folder, "flat_histogram")
    os.makedirs(run, exist_ok=True)
    result = subprocess.run([binary, f"+tables={os.path.join(TABLES, 'flat')}", "+mode=train",
                             "+samples_coarse=4096", "+samples_fine=65535", "+vref_settle=4",
                             f"+seed={SEED}", "+cycle_limit=3000000"],
                            cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+) = (-?\d+)\s*$", result.stdout, re.MULTILINE))
    if result.returncode or figures.get("harness_done") != "1":
        fail("the flat histogram run did not finish, see flat_histogram/run.log")
    timeouts = [figures.get(f"vref_timeout_{index}") for index in range(8)]
    passed = figures.get("vref_timeout") == "1" and figures.get("trained") == "0" and \
        timeouts == ["1"] * 8
    print(f"flat histogram: Vref time-outs {' '.join(map(str, timeouts))}")
    return {"flat_histogram": passed}


def run_sweep(folder, binary):
    """Training, mission, idle and half speed at every data delay and both half-speed phases.

    Each run must train and hold the words sent, without an error, at the
    latency found at full speed, after idle, and at that latency plus three
    core cycles at half speed.  A run the harness stops, because training
    failed, no latency fits or its cycle limit passed, is a misaligned run.
    """
    run = os.path.join(folder, "data_delay_sweep")
    os.makedirs(run, exist_ok=True)
    wrong = []
    with open(os.path.join(run, "runs.log"), "w") as log:
        for delay in DATA_DELAYS:
            for phase in (0, 1):
                late = [f"+late_slice={delay % 8}", f"+late_bits={1 + delay % 3}"]
                result = subprocess.run(
                    [binary, f"+tables={os.path.join(TABLES, 'typical')}", "+mode=mission",
                     f"+data_delay={delay}", f"+half_phase={phase}", f"+seed={SEED}",
                     *late, *SWEEP_SETTINGS], cwd=run, capture_output=True, text=True)
                log.write(f"# data_delay {delay}, half_phase {phase}\n{result.stdout}{result.stderr}")
                if result.returncode < 0:
                    fail(f"the harness crashed at data delay {delay}, see data_delay_sweep/runs.log")
                figures = dict(re.findall(r"^(\w+) = (-?\d+)\s*$", result.stdout, re.MULTILINE))
                if "train_cycles" not in figures and "harness_timeout" not in figures:
                    fail(f"the harness gave no result at data delay {delay}, "
                         "see data_delay_sweep/runs.log")
                clean = figures.get("harness_done") == "1" and all(
                    figures.get(f"{part}_errors") == "0" and int(figures.get(f"{part}_bits", 0)) > 0
                    for part in ("mission", "idle", "half_speed"))
                if not clean:
                    wrong.append(f"{delay}/{phase}")
    runs = 2 * len(DATA_DELAYS)
    print(f"data delay sweep: {runs - len(wrong)} of {runs} runs aligned"
          + (f", misaligned (delay/phase) {' '.join(wrong)}" if wrong else ""))
    return {"data_delay_sweep": not wrong}


# ---------------------------------------------------------------- main

def main(arguments):
    # The runner judges the results itself under pytest; here the bench does.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and not os.path.isfile(netlist):
        fail(f"SIGNOFF_NETLIST {netlist} does not exist")

    every = [case for _, cases in MODULES.values() for case in cases] + HARNESS_CASES
    unknown = [case for case in arguments if case not in every]
    if unknown:
        fail(f"no case {', '.join(unknown)}; the cases are {', '.join(every)}")
    wanted = arguments or every

    folder = build_folder()
    results = run_cocotb(folder, wanted)
    if any(case in wanted for case in HARNESS_CASES):
        binary = build_harness(folder)
        if "flat_histogram" in wanted:
            results.update(run_flat(folder, binary))
        if "data_delay_sweep" in wanted:
            results.update(run_sweep(folder, binary))

    for case in every:
        if case in results:
            print(f"case {case}: {'passed' if results[case] else 'FAILED'}")
    failed = [case for case, passed in results.items() if not passed]
    for case in failed:
        print(f"failed: {case}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(results)}")


if __name__ == "__main__":
    sys.path.insert(0, HERE)
    import cputime
    cputime.report_at_exit()
    main(sys.argv[1:])
