# ---------------------------------------------------------------------------
# test_cpu_table.py: CPU-minutes summed by bench
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import cpu_table  # noqa: E402


def log(root, parts, text):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_by_bench_and_counts_missing(tmp_path):
    log(tmp_path, ["dataslice", "spec", "lane", "typical"], "errors = 0\ncpu_seconds = 120.0\n")
    log(tmp_path, ["dataslice", "spec", "lane", "slow"], "cpu_seconds = 60\n")
    log(tmp_path, ["dataslice", "spec", "zq", "fast"], "zq_code = 4\n")
    rows = cpu_table.table(str(tmp_path))
    assert rows["lane"] == (2, pytest.approx(180.0), 0)
    assert rows["zq"] == (1, 0.0, 1)


def test_reset_test_counts_with_the_logic_cases(tmp_path):
    log(tmp_path, ["dataslice", "spec", "logic"],
        "unknown_outputs = 0\nreset_cpu_seconds = 70.5\nfailures = 0\ncpu_seconds = 250.0\n")
    assert cpu_table.table(str(tmp_path))["logic"] == (1, pytest.approx(320.5), 0)


def test_fault_runs_are_kept_apart(tmp_path):
    log(tmp_path, ["dataslice", "faults", "zq", "spec", "zq", "typical"], "cpu_seconds = 30\n")
    assert cpu_table.table(str(tmp_path)) == {"faults/zq": (1, pytest.approx(30.0), 0)}


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit):
        cpu_table.main(["cpu_table.py", str(tmp_path)])


def test_longest_wall_time_by_bench(tmp_path):
    log(tmp_path, ["dataslice", "spec", "dqs", "typical"], "cpu_seconds = 480\nwall_seconds = 150.5\n")
    log(tmp_path, ["dataslice", "spec", "dqs", "slow"], "cpu_seconds = 500\nwall_seconds = 310\n")
    log(tmp_path, ["dataslice", "spec", "dqs", "fast"], "cpu_seconds = 400\nwall_seconds = 120\n")
    rows = cpu_table.table_with_wall(str(tmp_path))
    assert rows["dqs"] == (3, pytest.approx(1380.0), 0, pytest.approx(310.0))
