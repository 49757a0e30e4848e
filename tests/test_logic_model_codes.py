# ---------------------------------------------------------------------------
# test_logic_model_codes.py: codes of the logic on the model, against the searches
# ---------------------------------------------------------------------------

import os
import stat
import sys
from types import SimpleNamespace

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dataslice  # noqa: E402

FIGURES = {"zq_code": "14", "pu_code": "19", "odt_trim_code": "7", "termination_ohm_0": "60",
           "vref_code_0": "73", "dqs_code_0": "9"}


def searches(zq=14, pu=19, trim=7):
    return SimpleNamespace(zq=zq, pu=pu, trim=trim)


def model():
    return SimpleNamespace(vref_code=72, termination=60)


def test_codes_print_the_pull_up_beside_the_zq_code(capsys):
    codes = dataslice.print_codes(searches(), FIGURES, model())
    assert codes["pu_code"] == 19 and codes["zq_code"] == 14
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["zq_code = 14", "pu_code = 19", "odt_trim_code = 7"]


@pytest.mark.parametrize("found", [searches(pu=18), searches(pu=20), searches(zq=13),
                                   searches(trim=8)])
def test_codes_that_differ_from_the_searches_stop(found):
    with pytest.raises(SystemExit):
        dataslice.print_codes(found, FIGURES, model())


def test_codes_without_the_pull_up_figure_stop():
    figures = {name: value for name, value in FIGURES.items() if name != "pu_code"}
    with pytest.raises(KeyError):
        dataslice.print_codes(searches(), figures, model())


@pytest.mark.parametrize("decisions", [None, [0] * 32 + [1] * 31])
def test_tables_need_the_pull_up_decisions(tmp_path, decisions):
    found = SimpleNamespace(zq_decisions=[0] * 64, trim_decisions=[0] * 16)
    if decisions is not None:
        found.pu_decisions = decisions
    with pytest.raises(SystemExit):
        dataslice.logic_tables(found, str(tmp_path), 60, 64)
    assert not os.listdir(tmp_path)


def test_run_reads_the_pull_up_figure(tmp_path, monkeypatch):
    harness = tmp_path / "Vmodel_top"
    harness.write_text("#!/bin/sh\n" + "".join(f"echo {name} = {value}\n"
                                               for name, value in FIGURES.items())
                       + "echo harness_done = 1\n")
    harness.chmod(harness.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(dataslice, "HARNESS", str(harness))
    figures = dataslice.run_logic(str(tmp_path), "train", [])
    assert figures["pu_code"] == 19.0 and figures["zq_code"] == 14.0


def test_run_that_does_not_finish_stops(tmp_path, monkeypatch):
    harness = tmp_path / "Vmodel_top"
    harness.write_text("#!/bin/sh\necho pu_code = 19\n")
    harness.chmod(harness.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(dataslice, "HARNESS", str(harness))
    with pytest.raises(SystemExit):
        dataslice.run_logic(str(tmp_path), "train", [])
