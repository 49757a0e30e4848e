# ---------------------------------------------------------------------------
# test_header.py: corner headers and their check
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import header  # noqa: E402

TEXT = "\n".join([".include /kit/continuous/parameters_fet_ss.spice",
                  ".include /kit/corners/ss.spice", ".temp -40.0", ".param vdd=1.71", ""])


def test_numbers_match_in_any_format():
    assert header.mismatch(TEXT, "ss", -40, 1.71) == ""


def test_wrong_temperature_process_or_supply_is_named():
    assert "temperature" in header.mismatch(TEXT, "ss", 105, 1.71)
    assert "vdd" in header.mismatch(TEXT, "ss", -40, 1.89)
    assert "parameters_fet_ff" in header.mismatch(TEXT, "ff", -40, 1.71)


def test_missing_or_doubled_lines_fail():
    assert header.mismatch(TEXT.replace(".temp -40.0\n", ""), "ss", -40, 1.71)
    assert header.mismatch(TEXT + ".temp 25\n", "ss", -40, 1.71)
    assert header.mismatch(TEXT.replace("-40.0", "cold"), "ss", -40, 1.71)


def test_written_headers_pass_their_own_check(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    for corner, (process, _, _, vdd, temp) in {**header.CORNERS, **header.CROSSED}.items():
        text = header.header(corner, str(tmp_path))
        assert header.mismatch(text, process, temp, vdd) == "", corner
