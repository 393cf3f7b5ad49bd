import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import figures  # noqa: E402
import icarus_sdf  # noqa: E402
from figures import FlowReportError  # noqa: E402

CASES = os.path.join(HERE, "cases")
REPORTS = os.path.join(CASES, "flow_reports")


def case(name):
    with open(os.path.join(REPORTS, name)) as report:
        return report.read()


def paths(text):
    """Library line and path blocks of a timing report."""
    head, body = text.split("\n", 1)
    return head, [block for block in re.split(r"(?m)^(?=Startpoint:)", body) if block.startswith("Startpoint:")]


def with_slack(block, value):
    state = "VIOLATED" if value < 0 else "MET"
    return re.sub(r"(?m)^[ \t]*\S+[ \t]+slack \(\w+\)[ \t]*$", f"           {value:.4f}   slack ({state})", block)


def copy_reports(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(REPORTS, folder)
    return folder


# KNOWN ANSWERS OF A ROUTED RUN
def test_figures_of_the_recorded_run():
    result = figures.figures(REPORTS)
    assert result["setup_slack_slow_ns"] == pytest.approx(9.6137, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3800, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(9.8421, abs=1e-4)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1315, abs=1e-4)
    assert result["violations"] == 0
    assert result["cells"] == 249
    assert result["area_um2"] == pytest.approx(4131.389, abs=1e-3)
    assert result["logic_power_uw"] == pytest.approx(10.040, abs=1e-3)


def test_violations_add_drc_antenna_and_unrouted_nets(tmp_path):
    folder = copy_reports(tmp_path)
    shutil.copy(os.path.join(CASES, "flow_route_drc_three.rpt"), folder / "route_drc.rpt")
    checks = case("checks.rpt").replace("unrouted_nets 0", "unrouted_nets 2").replace("antenna_nets 0", "antenna_nets 5")
    (folder / "checks.rpt").write_text(checks)
    result = figures.figures(folder)
    assert result["routing_drc"] == 3
    assert result["violations"] == 3 + 5 + 2


# WORST SLACK
@pytest.mark.parametrize("report", ["timing_slow.setup", "timing_fast.setup", "timing_slow.hold", "timing_fast.hold"])
def test_worst_slack_in_either_order(report):
    head, blocks = paths(case(report))
    first, second = with_slack(blocks[0], 2.5), with_slack(blocks[1], 0.75)
    delay = "max" if report.endswith("setup") else "min"
    corner = report.split("_")[1].split(".")[0]
    for order in ([first, second], [second, first]):
        assert figures.worst_slack(head + "\n" + "".join(order), delay, corner) == pytest.approx(0.75)


def test_negative_slack_keeps_its_sign():
    head, blocks = paths(case("timing_slow.setup"))
    text = head + "\n" + with_slack(blocks[0], 3.0) + with_slack(blocks[1], -0.25)
    assert figures.worst_slack(text, "max", "slow") == pytest.approx(-0.25)


def test_slack_whose_state_contradicts_its_sign_fails():
    text = case("timing_slow.setup").replace("9.6137   slack (MET)", "-9.6137   slack (MET)")
    with pytest.raises(FlowReportError):
        figures.worst_slack(text, "max", "slow")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(FlowReportError):
        figures.worst_slack(case("timing_slow.hold"), "max", "slow")


def test_fast_report_read_as_slow_fails():
    with pytest.raises(FlowReportError):
        figures.worst_slack(case("timing_fast.setup"), "max", "slow")


def test_swapped_corner_files_fail(tmp_path):
    folder = copy_reports(tmp_path)
    shutil.copy(os.path.join(REPORTS, "timing_fast.hold"), folder / "timing_slow.hold")
    with pytest.raises(FlowReportError):
        figures.figures(folder)


def test_report_cut_inside_a_path_fails():
    text = case("timing_fast.hold")
    with pytest.raises(FlowReportError):
        figures.worst_slack(text[: text.rindex("slack (MET)") - 20], "min", "fast")


def test_report_with_no_path_fails():
    with pytest.raises(FlowReportError):
        figures.worst_slack("library sg13g2_stdcell_slow_1p08V_125C\nNo paths found.\n", "max", "slow")


# DRC, CHECKS AND POWER
def test_drc_report_counts_each_violation():
    with open(os.path.join(CASES, "flow_route_drc_three.rpt")) as report:
        assert figures.drc_violations(report.read()) == 3
    assert figures.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowReportError):
        figures.drc_violations("detailed route aborted\n")


def test_checks_report_missing_a_count_fails():
    text = "\n".join(line for line in case("checks.rpt").splitlines() if not line.startswith("unrouted_nets"))
    with pytest.raises(FlowReportError):
        figures.block_checks(text)


def test_power_is_the_total_in_microwatts():
    assert figures.total_power_w(case("power.rpt"), case("power.log")) * 1e6 == pytest.approx(10.040, abs=1e-3)


def test_power_without_vcd_activity_fails():
    with pytest.raises(FlowReportError):
        figures.total_power_w(case("power.rpt"), "[INFO ORD-0030] Using 2 thread(s).\n")


def test_power_total_that_is_not_its_sum_fails():
    text = case("power.rpt").replace("1.0040e-05 100.0%", "2.0080e-05 100.0%")
    with pytest.raises(FlowReportError):
        figures.total_power_w(text, case("power.log"))


# COMMAND LINE
def run(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "flow", "figures.py"), str(folder)],
                          capture_output=True, text=True)


def test_main_prints_every_figure():
    done = run(REPORTS)
    assert done.returncode == 0, done.stderr
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                 "violations", "cells", "area_um2", "logic_power_uw"):
        assert re.search(rf"^{name} = \S+$", done.stdout, re.M), name
    assert "hold_slack_fast_ns = 0.1315" in done.stdout


@pytest.mark.parametrize("missing", ["timing_fast.hold", "route_drc.rpt", "checks.rpt", "power.rpt"])
def test_main_fails_on_a_missing_report(tmp_path, missing):
    folder = copy_reports(tmp_path)
    os.remove(folder / missing)
    done = run(folder)
    assert done.returncode != 0
    assert " = " not in done.stdout


# SDF FOR ICARUS
def test_icarus_sdf_keeps_unconditional_paths_only():
    with open(os.path.join(CASES, "flow_sta.sdf")) as source:
        converted = icarus_sdf.convert(source.read())
    assert "INTERCONNECT" not in converted and "COND" not in converted and "VOLTAGE" not in converted
    assert 'CELLTYPE "sar_ctrl"' not in converted
    assert converted.count("(IOPATH ") == 6
    assert converted.count("(") == converted.count(")")


def test_icarus_sdf_cut_short_fails():
    with open(os.path.join(CASES, "flow_sta.sdf")) as source:
        text = source.read()
    with pytest.raises(ValueError):
        icarus_sdf.convert(text[: text.index("(TIMINGCHECK")])
