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
    "prbs_check": 7,
    "hist_train": 7,
    "zq_cal":     8,
}


@pytest.mark.parametrize("module", UNITS)
def test_unit(module, monkeypatch):
    build = BUILD / module
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "logic" / f"{module}.sv"], hdl_toplevel=module,
                 build_dir=build, always=True)

    # the runner hands sys.path to the simulator's Python
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.syspath_prepend(str(BENCH))
    results = runner.test(test_module=f"{module}_cocotb", hdl_toplevel=module,
                          build_dir=build, seed=SEED)

    # a bench that ran fewer tests than it holds fails too
    assert get_results(results) == (UNITS[module], 0)
