# ---------------------------------------------------------------------------
# test_flow_report.py: the flow bench's report reader on planted reports
# ---------------------------------------------------------------------------
"""A routed design with one unclocked pin, or a report with a section
missing, must never read as clean (design review, finding V2)."""

import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow_report")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def paths(library, slack, clocks=flow_report.CLOCKS):
    """One timed path for each clock, as flow/flow_sta.tcl writes them."""
    sections = [f"corner {library}"]
    for clock in clocks:
        sections.append(f"#### clock {clock}")
        sections.append(case("path.rpt").format(clock=clock, slack=slack))
    return "\n".join(sections) + "\n"


def build(folder, checks="checks.rpt", clocks=flow_report.CLOCKS, antennas="antenna_nets.txt"):
    """A flow build folder whose every report is there and clean."""
    for corner, library in flow_report.CORNERS.items():
        write(os.path.join(folder, "sta", f"checks_{corner}.rpt"), case(checks))
        write(os.path.join(folder, "sta", f"setup_{corner}.rpt"), paths(library, "0.318", clocks))
        write(os.path.join(folder, "sta", f"hold_{corner}.rpt"), paths(library, "0.052"))
        write(os.path.join(folder, "sta", f"design_{corner}.rpt"), case("design.rpt"))
        write(os.path.join(folder, "sta", f"latency_{corner}.rpt"),
              "".join(case("latency.rpt").format(clock=clock) for clock in flow_report.CLOCKS))
        write(os.path.join(folder, "sta", f"skew_{corner}.rpt"),
              "".join(case("skew.rpt").format(clock=clock) for clock in flow_report.CLOCKS))
    write(os.path.join(folder, "reports", "sky130hd", "dataslice", "base", "5_route_drc.rpt"),
          case("drc.rpt"))
    write(os.path.join(folder, "reports", "sky130hd", "dataslice", "base", "antenna_nets.txt"),
          case(antennas))
    shutil.copy(os.path.join(CASES, "flow.time"), os.path.join(folder, "flow.time"))
    for corner in flow_report.CORNERS:
        shutil.copy(os.path.join(CASES, "sta.time"), os.path.join(folder, "sta", f"time_{corner}.txt"))
    return str(folder)


def figure(lines, name):
    values = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def test_clean_build_reads_clean(tmp_path):
    lines, failures = flow_report.figures(build(tmp_path))
    assert failures == []
    assert figure(lines, "violations") == "0"
    assert figure(lines, "setup_slack_slow_ns") == "0.318"
    assert figure(lines, "hold_slack_fast_ns") == "0.052"
    assert figure(lines, "flow_cpu_minutes") == "151.0"
    assert figure(lines, "utilization_pct") == "41.3"
    assert figure(lines, "tree_latency_max_slow_ns.strobe") == "0.471"
    assert figure(lines, "tree_skew_fast_ns.core") == "0.036"
    assert figure(lines, "cpu_seconds") == "9121.3"
    assert figure(lines, "antenna_nets") == "0"
    assert figure(lines, "antenna_repair_passes") == "1"


def test_unclocked_pin_is_a_violation(tmp_path):
    lines, failures = flow_report.figures(build(tmp_path, checks="unclocked.rpt"))
    assert failures == []
    assert figure(lines, "violations") == "1"


def test_missing_clock_section_fails(tmp_path):
    clocks = [clock for clock in flow_report.CLOCKS if clock != "lane_word[5]"]
    lines, failures = flow_report.figures(build(tmp_path, clocks=clocks))
    assert any("lane_word[5]" in failure for failure in failures)
    assert flow_report.main(["flow_report.py", str(tmp_path)]) == 1


def test_missing_report_fails(tmp_path):
    folder = build(tmp_path)
    os.remove(os.path.join(folder, "reports", "sky130hd", "dataslice", "base", "5_route_drc.rpt"))
    lines, failures = flow_report.figures(folder)
    assert any("5_route_drc.rpt" in failure for failure in failures)
    assert not any(line.startswith("violations") for line in lines)


def test_antenna_net_left_is_a_violation(tmp_path):
    lines, failures = flow_report.figures(build(tmp_path, antennas="antenna_left.txt"))
    assert failures == []
    assert figure(lines, "antenna_nets") == "2"
    assert figure(lines, "violations") == "2"


def test_missing_antenna_summary_fails(tmp_path):
    folder = build(tmp_path)
    os.remove(os.path.join(folder, "reports", "sky130hd", "dataslice", "base", "antenna_nets.txt"))
    lines, failures = flow_report.figures(folder)
    assert any("antenna_nets.txt" in failure for failure in failures)
    assert not any(line.startswith("violations") for line in lines)
    assert flow_report.main(["flow_report.py", str(tmp_path)]) == 1


def test_antenna_summary_without_count_fails(tmp_path):
    lines, failures = flow_report.figures(build(tmp_path, antennas="antenna_cut.txt"))
    assert any("antenna_nets" in failure for failure in failures)
    assert not any(line.startswith("violations") for line in lines)
