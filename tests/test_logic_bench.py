# ---------------------------------------------------------------------------
# test_logic_bench.py: result reading and harness use of the logic bench
# ---------------------------------------------------------------------------
"""The bench's cases run once, in the sign-off's logic bench, never here."""

import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic_bench  # noqa: E402

PASSED = '<testcase name="{}" classname="cases"/>'
FAILED = '<testcase name="{}" classname="cases"><failure message="wrong"/></testcase>'
SKIPPED = '<testcase name="{}" classname="cases"><skipped/></testcase>'


def results(tmp_path, *cases):
    path = tmp_path / "cases.xml"
    path.write_text("<testsuites><testsuite>" + "".join(cases) + "</testsuite></testsuites>")
    return str(path)


def fake_harness(tmp_path, script):
    """An executable that prints what a harness run would print."""
    path = tmp_path / "Vmodel_top"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ---------------------------------------------------------------- cocotb results

def test_results_of_passed_and_failed_cases(tmp_path):
    xml = results(tmp_path, PASSED.format("one"), FAILED.format("two"))
    assert logic_bench.read_results(xml, "cases", ["two", "one"]) == {"two": False, "one": True}


@pytest.mark.parametrize("cases", [
    [PASSED.format("one"), SKIPPED.format("two")],         # a skipped case
    [PASSED.format("one")],                                 # a case with no result
])
def test_results_fail(tmp_path, cases):
    with pytest.raises(SystemExit):
        logic_bench.read_results(results(tmp_path, *cases), "cases", ["one", "two"])


def test_results_without_a_file_fail(tmp_path):
    with pytest.raises(SystemExit):
        logic_bench.read_results(str(tmp_path / "none.xml"), "cases", ["one"])


def test_every_case_is_listed_once():
    every = [case for _, cases in logic_bench.MODULES.values() for case in cases]
    every += logic_bench.HARNESS_CASES
    assert len(every) == len(set(every))
    assert {"ring_enable", "pull_up_stuck", "normal_typical", "normal_slow",
            "normal_fast"} <= set(every)


def test_unknown_case_stops_before_a_run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_NETLIST", None)
    result = subprocess.run([sys.executable, "benches/logic_bench.py", "no_such_case"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no case no_such_case" in result.stderr
    assert "failures" not in result.stdout and not (tmp_path / "logic_bench").exists()


# ---------------------------------------------------------------- harness

class Made:
    def __init__(self, returncode):
        self.returncode = returncode
        self.commands = []

    def __call__(self, command, **options):
        self.commands.append((command, options.get("cwd")))
        return subprocess.CompletedProcess(command, self.returncode)


def test_harness_is_the_one_make_verilate_builds(tmp_path, monkeypatch):
    assert logic_bench.HARNESS == os.path.join(ROOT, "build", "verilator", "model_top",
                                               "Vmodel_top")
    made = Made(0)
    monkeypatch.setattr(logic_bench.subprocess, "run", made)
    monkeypatch.setattr(logic_bench, "HARNESS", fake_harness(tmp_path, "exit 0\n"))
    assert logic_bench.build_harness(str(tmp_path)) == logic_bench.HARNESS
    assert made.commands == [(["make", "-s", "verilate"], logic_bench.ROOT)]


@pytest.mark.parametrize("returncode, present", [(2, True), (0, False)])
def test_harness_fails_when_make_fails_or_leaves_none(tmp_path, monkeypatch, returncode, present):
    monkeypatch.setattr(logic_bench.subprocess, "run", Made(returncode))
    harness = fake_harness(tmp_path, "exit 0\n") if present else str(tmp_path / "none")
    monkeypatch.setattr(logic_bench, "HARNESS", harness)
    with pytest.raises(SystemExit):
        logic_bench.build_harness(str(tmp_path))


# ---------------------------------------------------------------- harness cases

FLAT = "".join(f"echo vref_timeout_{index} = {{{index}}}\n" for index in range(8))


@pytest.mark.parametrize("timeouts, passed", [([1] * 8, True), ([1] * 7 + [0], False)])
def test_flat_histogram_needs_every_slice_timed_out(tmp_path, timeouts, passed):
    binary = fake_harness(tmp_path, "echo harness_done = 1\necho vref_timeout = 1\n"
                          "echo trained = 0\n" + FLAT.format(*timeouts))
    assert logic_bench.run_flat(str(tmp_path), binary) == {"flat_histogram": passed}


def test_flat_histogram_that_does_not_finish_fails(tmp_path):
    binary = fake_harness(tmp_path, "echo vref_timeout = 1\n" + FLAT.format(*[1] * 8))
    with pytest.raises(SystemExit):
        logic_bench.run_flat(str(tmp_path), binary)


SWEEP = """\
echo train_cycles = 100
echo harness_done = 1
for part in mission idle half_speed; do
  errors=0
  for argument in "$@"; do
    [ "$argument" = "+data_delay=$WRONG_DELAY" ] && [ $part = half_speed ] && errors=3
  done
  echo ${part}_errors = $errors
  echo ${part}_bits = 1024
done
"""


@pytest.mark.parametrize("wrong, passed", [(0, True), (5, False)])
def test_delay_sweep_finds_a_misaligned_run(tmp_path, monkeypatch, wrong, passed):
    monkeypatch.setenv("WRONG_DELAY", str(wrong))
    binary = fake_harness(tmp_path, SWEEP)
    assert logic_bench.run_sweep(str(tmp_path), binary) == {"data_delay_sweep": passed}


def test_tables_are_generated_ones():
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "tests/logic_cases/make_tables.py", "--check"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
