#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py: CPU-minutes of each bench from a sign-off run
# ---------------------------------------------------------------------------
"""Sum the cpu_seconds figure of every command bench run under a folder.

A run is one command.log below .../spec/BENCH/WHERE/.  Runs of planted
faults sit in their own copies and are summed apart under "faults".  The
wall time of the longest run of each bench is printed beside its CPU, because
a run's time-out is on the clock.
"""

import glob
import os
import re
import sys

FIGURE = re.compile(r"^cpu_seconds\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)

# The logic bench's command runs the reset test before the cases, and the
# reset test prints its own CPU under this name.
RESET = re.compile(r"^reset_cpu_seconds\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
WALL = re.compile(r"^wall_seconds\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def bench_of(path):
    parts = path.split(os.sep)
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts) - 1:
        return None
    bench = parts[index + 1]
    return f"faults/{bench}" if "faults" in parts or "fault" in parts else bench


def table(folder):
    """Runs, CPU seconds and runs without a figure, by bench."""
    return {bench: row[:3] for bench, row in table_with_wall(folder).items()}


def table_with_wall(folder):
    """Runs, CPU seconds, runs without a figure and the longest run's wall seconds, by bench."""
    rows = {}
    for path in sorted(glob.glob(os.path.join(folder, "**", "command.log"), recursive=True)):
        bench = bench_of(os.path.relpath(path, folder))
        if bench is None:
            continue
        with open(path, errors="replace") as handle:
            text = handle.read()
        found, wall, reset = FIGURE.findall(text), WALL.findall(text), RESET.findall(text)
        runs, seconds, missing, longest = rows.get(bench, (0, 0.0, 0, 0.0))
        if wall:
            longest = max(longest, float(wall[-1]))
        if found:
            spent = float(found[-1]) + (float(reset[-1]) if reset else 0.0)
            rows[bench] = (runs + 1, seconds + spent, missing, longest)
        else:
            rows[bench] = (runs + 1, seconds, missing + 1, longest)
    return rows


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        raise SystemExit("usage: cpu_table.py FOLDER")
    rows = table_with_wall(argv[1])
    if not rows:
        raise SystemExit(f"cpu_table.py: no bench run under {argv[1]}")
    print(f"{'bench':<24}{'runs':>6}{'CPU-minutes':>14}{'longest run, minutes':>22}  note")
    total = 0.0
    for bench, (runs, seconds, missing, longest) in sorted(rows.items()):
        note = f"{missing} run(s) printed no cpu_seconds" if missing else ""
        print(f"{bench:<24}{runs:>6}{seconds / 60:>14.1f}{longest / 60:>22.1f}  {note}")
        total += seconds
    print(f"{'total':<24}{'':>6}{total / 60:>14.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
