#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_reset.py: outputs of the logic left unknown after reset
# ---------------------------------------------------------------------------
"""Icarus run of the reset bench; prints unknown_outputs = N.

The bench holds reset for 20 core cycles with every clock running and the
analog inputs toggling, then marks each output bit that is X or Z at any
falling core clock edge of the next 2,000 cycles.  A compile or run that
fails, or a report that is missing or malformed, exits non-zero.
"""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLES = 2000
FIGURE = re.compile(r"^(cycles_checked|output_bits|unknown_outputs) = (\d+)$")


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(1)


def sources(logic):
    files = sorted(glob.glob(os.path.join(logic, "*.sv")))
    bench = os.path.join(logic, "bench", "reset_bench.sv")
    if not any(os.path.basename(name) == "dataslice_logic.sv" for name in files):
        fail(f"no dataslice_logic.sv in {logic}")
    if not os.path.isfile(bench):
        fail(f"no reset bench at {bench}")
    return files + [bench]


def run(logic, build):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, "reset_bench.vvp")
    if os.path.exists(image):
        os.remove(image)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "reset_bench"] + sources(logic),
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(image):
        sys.stderr.write(compiled.stdout + compiled.stderr)
        fail(f"iverilog exited {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=build)
    if simulated.returncode != 0:
        sys.stderr.write(simulated.stdout + simulated.stderr)
        fail(f"vvp exited {simulated.returncode}")
    return simulated.stdout


def figures(text):
    """The three figures of the bench, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} is reported twice")
            found[match.group(1)] = int(match.group(2))
        elif re.search(r"unknown_outputs|cycles_checked|output_bits", line):
            raise ValueError(f"unparsed line: {line.strip()}")
    missing = {"cycles_checked", "output_bits", "unknown_outputs"} - set(found)
    if missing:
        raise ValueError(f"the bench did not report {', '.join(sorted(missing))}")
    if found["cycles_checked"] != CYCLES:
        raise ValueError(f"{found['cycles_checked']} cycles checked, not {CYCLES}")
    if not 0 <= found["unknown_outputs"] <= found["output_bits"]:
        raise ValueError(f"{found['unknown_outputs']} unknown of {found['output_bits']} output bits")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logic", default=os.path.join(ROOT, "logic"), help="folder of the RTL")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "logic_reset"), help="work folder")
    arguments = parser.parse_args()

    try:
        found = figures(run(os.path.abspath(arguments.logic), os.path.abspath(arguments.build)))
    except ValueError as error:
        fail(str(error))
    print(f"unknown_outputs = {found['unknown_outputs']}")


if __name__ == "__main__":
    main()
