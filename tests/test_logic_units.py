# ---------------------------------------------------------------------------
# test_logic_units.py: cocotb benches of the training logic
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic_units"
BUILD = ROOT / "build" / "logic_units"
SEED  = 1

# module and the number of cocotb tests in its bench
UNITS = {
    "prbs_gen":   3,
    "prbs_check": 9,
    "hist_train": 9,
    "zq_cal":     8,
}

# modules that a unit instantiates
PARTS = {
    "prbs_check": ["error_counter"],
}


def sources(module):
    return [ROOT / "logic" / f"{name}.sv" for name in [module] + PARTS.get(module, [])]


@pytest.mark.parametrize("module", UNITS)
def test_unit(module, monkeypatch):
    build = BUILD / module
    runner = get_runner("icarus")
    runner.build(sources=sources(module), hdl_toplevel=module,
                 build_dir=build, always=True)

    # the runner hands sys.path to the simulator's Python
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.syspath_prepend(str(BENCH))
    results = runner.test(test_module=f"{module}_cocotb", hdl_toplevel=module,
                          build_dir=build, seed=SEED)

    # a bench that ran fewer tests than it holds fails too
    assert get_results(results) == (UNITS[module], 0)


def test_checker_without_count(monkeypatch):
    build = BUILD / "prbs_check_no_count"
    runner = get_runner("icarus")
    runner.build(sources=sources("prbs_check"), hdl_toplevel="prbs_check",
                 build_dir=build, always=True, parameters={"COUNT": 0})

    # the same bench, whose cases expect a count of zero without the counter
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.syspath_prepend(str(BENCH))
    results = runner.test(test_module="prbs_check_cocotb", hdl_toplevel="prbs_check",
                          build_dir=build, seed=SEED)
    assert get_results(results) == (UNITS["prbs_check"], 0)
