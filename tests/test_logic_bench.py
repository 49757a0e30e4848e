# ---------------------------------------------------------------------------
# test_logic_bench.py: the logic bench builds and runs one case
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def normal_typical(tmp_path_factory):
    """The bench on its one case of normal training on the typical tables."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path_factory.mktemp("logic")))
    env.pop("SIGNOFF_NETLIST", None)
    return subprocess.run([sys.executable, "benches/logic_bench.py", "normal_typical"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    return dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))


def test_bench_builds_and_runs_the_case(normal_typical):
    assert normal_typical.returncode == 0, normal_typical.stderr[-2000:]
    assert figures(normal_typical).get("cases") == "1"


def test_normal_typical_passes(normal_typical):
    assert figures(normal_typical).get("failures") == "0", normal_typical.stdout[-2000:]


def test_tables_are_generated_ones():
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "tests/logic_cases/make_tables.py", "--check"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
