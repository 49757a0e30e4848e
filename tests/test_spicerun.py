# ---------------------------------------------------------------------------
# test_spicerun.py: stepped sources and deck runs of the benches
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import spicerun  # noqa: E402


def test_held_levels_change_only_at_slot_edges():
    points = spicerun.held([0, 1, 1, 0], 1.8, 5e-9, 50e-12)
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0.0, 0.0, 5e-9, 0.0, 5.05e-9, 1.8, 15e-9, 1.8, 15.05e-9, 0.0])


def test_slot_clock_one_pulse_a_slot():
    points = spicerun.slot_clock(2, 2.5e-9, 1.25e-9, 1.9e-9, 1.8, 50e-12)
    highs = [t for t, v in points if v == 1.8]
    assert highs == pytest.approx([1.3e-9, 1.9e-9, 3.8e-9, 4.4e-9])
    assert list(points[-1]) == pytest.approx([4.45e-9, 0.0])


def test_pwl_text():
    assert spicerun.pwl([(0.0, 0.0), (1e-9, 1.8)]) == "PWL(0.0000e+00 0 1.0000e-09 1.8)"


def test_failed_deck_exits(tmp_path):
    with pytest.raises(SystemExit):
        spicerun.run_deck(str(tmp_path), "broken", ["* broken deck", "R1 a 0 nosuchvalue",
                                                     ".end"], "test")


DECK = "\n".join(["* deck", "V1 a 0 1", ".options reltol=1e-3 bypass=1", ".save v(a)",
                  ".control", "tran 1p 1n", ".endc", ".end", ""])


def test_operating_point_deck_drops_bypass_and_save():
    text = spicerun.operating_point_text(DECK, "op.txt")
    assert "bypass" not in text and ".save" not in text
    assert "\nop\nprint all > op.txt\n" in text and "tran" not in text


def test_nodesets_skip_internal_nodes_and_branches(tmp_path):
    point = tmp_path / "op.txt"
    lines = [f"n{index} = {index * 0.1:e}" for index in range(12)]
    lines += ["m.x1.m1#body = 1.0e-11", "v1#branch = -1.0e-03"]
    point.write_text("\n".join(lines) + "\n")
    text = spicerun.with_nodesets(DECK, str(point))
    assert text.count(".nodeset") == 12
    assert ".nodeset v(n3)=3.000000e-01\n" in text and "#" not in text
    assert text.index(".nodeset") < text.index(".control")


def test_nodesets_need_an_operating_point(tmp_path):
    with pytest.raises(SystemExit):
        spicerun.with_nodesets(DECK, str(tmp_path / "missing.txt"))
    (tmp_path / "short.txt").write_text("a = 1\n")
    with pytest.raises(SystemExit):
        spicerun.with_nodesets(DECK, str(tmp_path / "short.txt"))


def test_bypassed_run_takes_the_operating_point_first(tmp_path):
    # a ladder of twelve 1 kohm resistors from 1.2 V, so node n6 sits at 0.6 V
    ladder = [f"R{index} n{index} n{index + 1} 1k" for index in range(12)]
    lines = ["* ladder", "V1 n0 0 1.2", *ladder[:-1], "R11 n11 0 1k", "C1 n6 0 1p",
             ".options bypass=1", ".control", "tran 1p 10p", ".endc", ".end"]
    path, log = spicerun.run_bypassed(str(tmp_path), "deck", lines, "test")
    assert ".nodeset v(n6)=6.000000e-01" in (tmp_path / "deck" / "deck.sp").read_text()
    assert (tmp_path / "deck_op" / "op.txt").is_file()


def test_bypassed_run_needs_bypass(tmp_path):
    with pytest.raises(SystemExit):
        spicerun.run_bypassed(str(tmp_path), "deck", ["* plain", ".control", ".endc", ".end"], "test")


def test_error_check_without_the_singular_warning_still_fails_errors(tmp_path):
    with pytest.raises(SystemExit):
        spicerun.run_deck(str(tmp_path), "broken", ["* broken deck", "R1 a 0 nosuchvalue", ".end"],
                          "test", spicerun.FAILED_ON_ERROR)
    assert spicerun.FAILED_ON_ERROR.search("  Error: no such vector")
    assert not spicerun.FAILED_ON_ERROR.search("Warning: singular matrix:  check node x.r[8]")
    assert spicerun.FAILED.search("Warning: singular matrix:  check node x.r[8]")
