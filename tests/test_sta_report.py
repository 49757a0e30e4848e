# ---------------------------------------------------------------------------
# test_sta_report.py: figures of the logic timing run
# ---------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import sta_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sta")
CLOCKS = ("clk", "sclk[0]")


def run_folder(tmp_path, replaced=None):
    """Copy of the good run with files replaced by a case, or removed with None."""
    folder = tmp_path / "sta"
    shutil.copytree(os.path.join(CASES, "run"), folder)
    for name, case in (replaced or {}).items():
        target = folder / name
        if case is None:
            target.unlink()
        else:
            shutil.copy(os.path.join(CASES, case), target)
    return str(folder)


def values(lines):
    return dict(line.split(" = ") for line in lines)


# ---------------------------------------------------------------- good run

def test_good_run_gives_every_figure(tmp_path):
    lines, failures = sta_report.figures(run_folder(tmp_path), CLOCKS)
    figures = values(lines)
    assert failures == []
    assert figures["sta.setup_slack_ns.clk"] == "-25.580"
    assert figures["sta.crossing_slack_ns.clk"] == "0.174"
    assert figures["sta.recovery_slack_ns.clk"] == "7.500"
    assert figures["sta.setup_slack_ns.sclk[0]"] == "-1.003"
    assert figures["sta.crossing_slack_ns.sclk[0]"] == "-0.143"
    assert figures["sta.hold_slack_ns.clk"] == "0.195"
    assert figures["sta.hold_slack_ns.sclk[0]"] == "0.170"
    assert figures["sta.removal_slack_ns.sclk[0]"] == "0.584"
    assert figures["sta.unconstrained_endpoints"] == "0"
    assert figures["sta.cells"] == "100"
    assert figures["sta.flops"] == "40"
    assert figures["sta.cpu_seconds"] == "137.5"


def test_main_prints_figures_and_exits_zero(tmp_path, capsys):
    assert sta_report.main(["sta_report.py", run_folder(tmp_path)], CLOCKS) == 0
    assert "sta.setup_slack_ns.clk = -25.580" in capsys.readouterr().out


def test_main_exits_nonzero_on_a_failure(tmp_path, capsys):
    folder = run_folder(tmp_path, {"setup.rpt": "setup_missing_clock.rpt"})
    assert sta_report.main(["sta_report.py", folder], CLOCKS) == 1
    assert "clock sclk[0] missing" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(-1.2, -25.58), (-25.58, -1.2)])
def test_worst_of_one_group_in_either_order(first, second):
    block = "Startpoint: a\nPath Group: clk\n{:.3f}   slack (VIOLATED)\n"
    text = "corner ss_100C_1v60\n#### clock clk\n" + block.format(first) + block.format(second)
    assert sta_report.parse_paths(text, "ss_100C_1v60") == {"clk": {"clk": -25.58}}


# ---------------------------------------------------------------- failing runs

@pytest.mark.parametrize("name", ["setup.rpt", "hold.rpt", "checks_setup.rpt",
                                  "checks_hold.rpt", "synth_stat.txt", "synth.cpu",
                                  "sta_hold.cpu"])
def test_missing_report_fails(tmp_path, name):
    lines, failures = sta_report.figures(run_folder(tmp_path, {name: None}), CLOCKS)
    assert any("missing report" in failure for failure in failures)


def test_garbled_slack_fails(tmp_path):
    folder = run_folder(tmp_path, {"setup.rpt": "setup_garbled.rpt"})
    lines, failures = sta_report.figures(folder, CLOCKS)
    assert any("unparsed" in failure for failure in failures)
    assert "sta.setup_slack_ns.clk" not in values(lines)


def test_slack_state_against_sign_fails(tmp_path):
    folder = run_folder(tmp_path, {"setup.rpt": "setup_sign.rpt"})
    lines, failures = sta_report.figures(folder, CLOCKS)
    assert any("sign" in failure for failure in failures)


def test_report_of_other_corner_fails(tmp_path):
    lines, failures = sta_report.figures(
        run_folder(tmp_path, {"setup.rpt": "setup_wrong_corner.rpt"}), CLOCKS)
    assert any("not of corner ss_100C_1v60" in failure for failure in failures)


def test_missing_clock_fails(tmp_path):
    lines, failures = sta_report.figures(
        run_folder(tmp_path, {"setup.rpt": "setup_missing_clock.rpt"}), CLOCKS)
    assert failures == ["setup: clock sclk[0] missing"]
    assert values(lines)["sta.hold_slack_ns.sclk[0]"] == "0.170"


def test_clock_reported_in_one_corner_only_fails(tmp_path):
    lines, failures = sta_report.figures(
        run_folder(tmp_path, {"setup.rpt": "setup_missing_clock.rpt"}), ("clk",))
    assert failures == ["setup: clock sclk[0] missing"]


def test_clock_without_paths_fails_unless_absent(tmp_path):
    folder = run_folder(tmp_path, {"setup.rpt": "setup_no_paths.rpt"})
    lines, failures = sta_report.figures(folder, CLOCKS)
    assert values(lines)["sta.setup_slack_ns.sclk[0]"] == "unconstrained"
    assert failures == ["setup: clock sclk[0] has no timed path"]

    lines, failures = sta_report.figures(folder, CLOCKS, absent=("sclk[0]",))
    assert values(lines)["sta.setup_slack_ns.sclk[0]"] == "unconstrained"
    assert failures == []


def test_unclocked_flop_fails(tmp_path):
    lines, failures = sta_report.figures(
        run_folder(tmp_path, {"checks_hold.rpt": "checks_unclocked.rpt"}), CLOCKS)
    assert values(lines)["sta.unconstrained_endpoints"] == "2"
    assert len(failures) == 2
    assert any("unclocked register" in failure for failure in failures)
    assert any("johnson[1]_reg/D" in failure for failure in failures)


@pytest.mark.parametrize("setup, hold", [("checks_port.rpt", None), (None, "checks_port.rpt")])
def test_unconstrained_ports_counted_in_either_corner(tmp_path, setup, hold):
    replaced = {name: case for name, case in (("checks_setup.rpt", setup),
                                              ("checks_hold.rpt", hold)) if case}
    lines, failures = sta_report.figures(run_folder(tmp_path, replaced), CLOCKS)
    assert values(lines)["sta.unconstrained_endpoints"] == "2"
    assert failures == []


def test_miscounted_check_list_fails(tmp_path):
    lines, failures = sta_report.figures(
        run_folder(tmp_path, {"checks_setup.rpt": "checks_miscounted.rpt"}), CLOCKS)
    assert any("gives 3" in failure for failure in failures)


def test_statistics_that_do_not_add_up_fail():
    text = "      100  1.0E+03 cells\n       40  300.000   sky130_fd_sc_hd__dfrtp_1\n"
    with pytest.raises(sta_report.ReportError):
        sta_report.parse_stat(text)


def test_latches_are_not_flops():
    text = ("       50  1.0E+03 cells\n"
            "       20  300.000   sky130_fd_sc_hd__dfxtp_1\n"
            "       30  300.000   sky130_fd_sc_hd__dlxtp_1\n")
    assert sta_report.parse_stat(text) == (50, 20)


@pytest.mark.parametrize("text", ["", "12.5\n",
                                  "Command exited with non-zero status 1\n1.0 2.0\n"])
def test_garbled_cpu_fails(text):
    with pytest.raises(sta_report.ReportError):
        sta_report.parse_cpu(text)


# ---------------------------------------------------------------- latches

def test_borrowing_latch_counts_its_borrow_left(tmp_path):
    """A latch that borrows ends its path with no slack; its margin is max less actual borrow."""
    lines, failures = sta_report.figures(run_folder(tmp_path, {"setup.rpt": "setup_borrow.rpt"}), CLOCKS)
    assert failures == []
    # the sclk[0] group's worst stays the flop path's -1.003, below the latch's 0.200
    assert values(lines)["sta.setup_slack_ns.sclk[0]"] == "-1.003"


def test_latch_borrow_alone_gives_its_margin():
    text = open(os.path.join(CASES, "setup_borrow.rpt")).read()
    start = text.index("Startpoint: transmit.lanes[0].odd_bit_reg")
    end = text.index("actual time borrow", start)
    path = text[start:text.index("\n", end) + 1]
    report = "corner ss_100C_1v60\n#### clock sclk[0]\n" + path
    assert sta_report.parse_paths(report, "ss_100C_1v60") == {"sclk[0]": {"sclk[0]": pytest.approx(0.2)}}
    with pytest.raises(sta_report.ReportError):
        sta_report.parse_paths(report[:report.index("max time borrow")], "ss_100C_1v60")
