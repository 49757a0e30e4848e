# ---------------------------------------------------------------------------
# test_logic_reset.py: reset bench of the logic and its planted fault
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic_reset  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "logic_reset.py")
FAULT = os.path.join(ROOT, "tests", "faults", "reset_rx_word.patch")
REPORT = "cycles_checked = 2000\noutput_bits = 323\nunknown_outputs = {}\n"


def bench(*arguments):
    return subprocess.run([sys.executable, BENCH, *arguments], capture_output=True, text=True,
                          env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})


def unknown(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and re.fullmatch(r"unknown_outputs = \d+", lines[0]), result.stdout
    return int(lines[0].split("=")[1])


# ---------------------------------------------------------------- report

def test_figures_of_a_report():
    text = "some line\n" + REPORT.format(3) + "reset_bench.sv:104: $finish called\n"
    assert logic_reset.figures(text)["unknown_outputs"] == 3


@pytest.mark.parametrize("text", [
    "",                                                      # nothing
    REPORT.format(0).replace("unknown_outputs = 0\n", ""),   # no figure
    REPORT.format(0) + "unknown_outputs = 0\n",              # twice
    REPORT.format("x"),                                      # not a number
    REPORT.format(0).replace("2000", "1999"),                # short run
    REPORT.format(324),                                      # more than the outputs
])
def test_figures_reject(text):
    with pytest.raises(ValueError):
        logic_reset.figures(text)


def test_missing_logic_fails(tmp_path):
    result = bench("--logic", str(tmp_path / "nothing"), "--build", str(tmp_path / "build"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


# ---------------------------------------------------------------- planted fault

# The design's own run is the sign-off's logic bench, so it is not repeated here.

def test_planted_register_without_reset(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is needed on PATH")
    shutil.copytree(os.path.join(ROOT, "logic"), tmp_path / "logic")
    with open(FAULT) as patch_file:
        applied = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch_file,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert unknown(bench("--logic", str(tmp_path / "logic"), "--build", str(tmp_path / "build"))) > 0
