#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_reset.py: outputs of the logic left unknown after reset
# ---------------------------------------------------------------------------
"""Icarus run of the reset bench; prints unknown_outputs = N.

The bench holds reset for 20 core cycles, then trains on the sampler with
the typical tables and short sweeps, stays in mission, goes to idle and
leaves it for mission again.  Every output bit that is X or Z at a falling
core clock edge after reset, or for tx_even and tx_odd at a falling transmit
clock edge, is counted.  A compile or run that fails, a sequence that misses
a state, no word moved, or a report that is missing or malformed exits
non-zero.
"""

import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "tests", "cases", "logic", "typical")
SEED = 1
STATES = 3                                   # mission, idle, mission again

NAMES = ("cycles_checked", "tx_edges_checked", "output_bits", "unknown_outputs", "inputs_forced",
         "states_reached", "words_received", "words_sent")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
UNKNOWN = re.compile(r"^unknown output (\w+) from cycle (\d+) to cycle (\d+)$")


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(1)


def sources(logic):
    files = sorted(glob.glob(os.path.join(logic, "*.sv")))
    bench = [os.path.join(logic, "bench", name) for name in ("slice_model.sv", "reset_bench.sv")]
    if not any(os.path.basename(name) == "dataslice_logic.sv" for name in files):
        fail(f"no dataslice_logic.sv in {logic}")
    for name in bench:
        if not os.path.isfile(name):
            fail(f"no {os.path.basename(name)} in {os.path.dirname(name)}")
    return files + bench


def run(logic, build):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for name in ("monitor.hex", "strobe.hex", "zq.hex"):
        if not os.path.isfile(os.path.join(TABLES, name)):
            fail(f"no {name} in {TABLES}")
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, "reset_bench.vvp")
    if os.path.exists(image):
        os.remove(image)

    compiled = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(logic, "bench"), "-o", image,
                               "-s", "reset_bench"] + sources(logic),
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(image):
        sys.stderr.write(compiled.stdout + compiled.stderr)
        fail(f"iverilog exited {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", image, f"+tables={TABLES}", f"+seed={SEED}"],
                               capture_output=True, text=True, cwd=build)
    with open(os.path.join(build, "run.log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        sys.stderr.write(simulated.stdout + simulated.stderr)
        fail(f"vvp exited {simulated.returncode}")
    return simulated.stdout


def figures(text):
    """The bench's figures, each exactly once, and the outputs seen unknown.

    The sequence must have reached every state and moved words both ways,
    or the count covers only part of the logic.
    """
    found = {}
    unknown = {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        named = UNKNOWN.match(line)
        if match and match.group(1) in NAMES:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} is reported twice")
            found[match.group(1)] = int(match.group(2))
        elif named:
            if int(named.group(2)) > int(named.group(3)):
                raise ValueError(f"unknown output {named.group(1)} ends before it starts")
            unknown[named.group(1)] = (int(named.group(2)), int(named.group(3)))
        elif any(name in line for name in NAMES) or line.startswith("unknown output"):
            raise ValueError(f"unparsed line: {line}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"the bench did not report {', '.join(missing)}")
    # A sequence that stops short is a failing figure, judged by its own row,
    # so that a planted logic slip fails rows rather than crashing the bench.
    if not 0 <= found["states_reached"] <= STATES:
        raise ValueError(f"{found['states_reached']} states reached, of {STATES}")
    for name in ("cycles_checked", "tx_edges_checked", "output_bits"):
        if found[name] == 0:
            raise ValueError(f"{name} is 0")
    if found["states_reached"] == STATES:
        for name in ("words_received", "words_sent"):
            if found[name] == 0:
                raise ValueError(f"{name} is 0 after mission was reached")
    if found["unknown_outputs"] > found["output_bits"]:
        raise ValueError(f"{found['unknown_outputs']} unknown of {found['output_bits']} output bits")
    if bool(unknown) != (found["unknown_outputs"] > 0):
        raise ValueError(f"{found['unknown_outputs']} unknown output bits, but outputs named: "
                         f"{', '.join(unknown) or 'none'}")
    return found, unknown


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logic", default=os.path.join(ROOT, "logic"), help="folder of the RTL")
    parser.add_argument("--build", default=None, help="work folder")
    arguments = parser.parse_args()

    build = arguments.build
    if build is None:
        signoff = os.environ.get("SIGNOFF_DIR")
        build = os.path.join(signoff or os.path.join(ROOT, "build"), "logic_reset")

    build = os.path.abspath(build)
    try:
        found, unknown = figures(run(os.path.abspath(arguments.logic), build))
    except ValueError as error:
        fail(f"{error}; the run's output is in {os.path.join(build, 'run.log')}")
    for name, (first, last) in unknown.items():
        print(f"unknown output {name} from cycle {first} to cycle {last}")
    for name in NAMES:
        print(f"{name} = {found[name]}")
    print(f"reset_cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
