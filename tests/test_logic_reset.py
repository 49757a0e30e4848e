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
REPORT = ("cycles_checked = 26496\ntx_edges_checked = 62443\noutput_bits = 330\n"
          "unknown_outputs = {}\ninputs_forced = 0\nstates_reached = 3\n"
          "words_received = 525\nwords_sent = 547\n")
NAMED = "unknown output rx_word from cycle 1 to cycle 17941\n"

# rx_word is loaded by the first word of mission only
RX_WORD_BITS = 128


def bench(*arguments):
    return subprocess.run([sys.executable, BENCH, *arguments], capture_output=True, text=True,
                          env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})


def printed(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+(?:\.\d+)?)$", result.stdout, re.MULTILINE))
    unknown = re.findall(r"^unknown output (\w+) from cycle \d+ to cycle \d+$", result.stdout,
                         re.MULTILINE)
    assert set(found) == set(logic_reset.NAMES) | {"reset_cpu_seconds"}, result.stdout
    return {name: float(value) for name, value in found.items()}, unknown


# ---------------------------------------------------------------- report

def test_figures_of_a_report():
    text = "some line\n" + NAMED + REPORT.format(128) + "reset_bench.sv:354: $finish called\n"
    found, unknown = logic_reset.figures(text)
    assert found["unknown_outputs"] == 128 and found["states_reached"] == 3
    assert unknown == {"rx_word": (1, 17941)}


def test_figures_of_a_clean_report():
    found, unknown = logic_reset.figures(REPORT.format(0))
    assert found["unknown_outputs"] == 0 and unknown == {}


@pytest.mark.parametrize("text", [
    "",                                                              # nothing
    REPORT.format(0).replace("unknown_outputs = 0\n", ""),           # no figure
    REPORT.format(0) + "unknown_outputs = 0\n",                      # twice
    REPORT.format("x"),                                              # not a number
    REPORT.format(0).replace("states_reached = 3", "states_reached = 4"),   # a state too many
    REPORT.format(0).replace("cycles_checked = 26496", "cycles_checked = 0"),
    REPORT.format(0).replace("tx_edges_checked = 62443", "tx_edges_checked = 0"),
    REPORT.format(0).replace("words_received = 525", "words_received = 0"),
    REPORT.format(0).replace("words_sent = 547", "words_sent = 0"),
    NAMED + REPORT.format(331),                                      # more than the outputs
    REPORT.format(128),                                              # a count with no output named
    NAMED + REPORT.format(0),                                        # an output named, no count
    "unknown output rx_word from cycle 1\n" + REPORT.format(128),   # garbled name line
    NAMED.replace("cycle 1 ", "cycle 17942 ") + REPORT.format(128),  # ends before it starts
])
def test_figures_reject(text):
    with pytest.raises(ValueError):
        logic_reset.figures(text)


def test_short_sequence_is_a_figure():
    """A sequence stopped short is reported, for its row to fail, not a crash."""
    text = (REPORT.format(0).replace("states_reached = 3", "states_reached = 2")
            .replace("words_received = 525", "words_received = 0"))
    found, _ = logic_reset.figures(text)
    assert found["states_reached"] == 2 and found["words_received"] == 0


def test_missing_logic_fails(tmp_path):
    result = bench("--logic", str(tmp_path / "nothing"), "--build", str(tmp_path / "build"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


# ---------------------------------------------------------------- design and planted fault

def test_design_leaves_no_unknown_output(tmp_path):
    found, unknown = printed(bench("--build", str(tmp_path / "build")))
    assert found["unknown_outputs"] == 0, unknown
    assert found["states_reached"] == 3


def test_planted_register_without_reset(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is needed on PATH")
    shutil.copytree(os.path.join(ROOT, "logic"), tmp_path / "logic")
    with open(FAULT) as patch_file:
        applied = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch_file,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = bench("--logic", str(tmp_path / "logic"), "--build", str(tmp_path / "build"))
    found, unknown = printed(result)
    assert found["unknown_outputs"] == RX_WORD_BITS
    assert unknown == ["rx_word"]
