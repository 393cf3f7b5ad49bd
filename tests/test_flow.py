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
    assert result["setup_slack_slow_ns"] == pytest.approx(9.7216, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3220, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(9.8846, abs=1e-4)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1013, abs=1e-4)
    assert result["violations"] == 0
    assert result["cells"] == 193
    assert result["area_um2"] == pytest.approx(4383.590, abs=1e-3)
    assert result["icg_setup_slack_slow_ns"] == pytest.approx(414.361, abs=1e-3)
    assert result["icg_hold_slack_slow_ns"] == pytest.approx(0.3220, abs=1e-4)
    assert result["icg_setup_slack_fast_ns"] == pytest.approx(415.575, abs=1e-3)
    assert result["icg_hold_slack_fast_ns"] == pytest.approx(0.1013, abs=1e-4)
    assert result["logic_power_uw"] == pytest.approx(3.7951, abs=1e-4)
    assert result["logic_power_slow_uw"] == pytest.approx(3.2702, abs=1e-4)
    assert result["logic_power_fast_uw"] == pytest.approx(4.7803, abs=1e-4)
    assert result["flip_flops"] == 51
    assert result["clock_gates"] == 15
    assert result["flip_flops_clk"] == 4
    assert result["flip_flops_gate_run"] == 4
    assert result["flip_flops_gate_word"] == 12
    assert result["standby_power_uw"] == pytest.approx(0.76133, abs=1e-5)
    assert result["leakage_uw"] == pytest.approx(0.056674, abs=1e-6)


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
    text = re.sub(r"(?m)^([ \t]*)(\d\S*)([ \t]+slack \(MET\))", r"\1-\2\3", case("timing_slow.setup"), count=1)
    assert "-" in re.search(r"(?m)^.*slack \(MET\)", text).group(0)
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
    assert figures.total_power_w(case("power.rpt"), case("power.log")) * 1e6 == pytest.approx(3.7951, abs=1e-4)


def test_power_without_vcd_activity_fails():
    with pytest.raises(FlowReportError):
        figures.total_power_w(case("power.rpt"), "[INFO ORD-0030] Using 2 thread(s).\n")


def test_power_total_that_is_not_its_sum_fails():
    text = case("power.rpt").replace("3.7951e-06 100.0%", "7.5902e-06 100.0%")
    with pytest.raises(FlowReportError):
        figures.total_power_w(text, case("power.log"))


# CLOCK DOMAINS
NETLIST = """module small (clk, d, q);
 input clk;
 input d;
 output [2:0] q;

 sg13g2_buf_1 root (.A(clk),
    .X(clk_root));
 sg13g2_dfrbpq_1 \\free$_DFF_  (.CLK(clk_root),
    .D(d),
    .Q(q[0]));
 sg13g2_lgcp_1 \\outer[1]_latch_and  (.CLK(clk_root),
    .GATE(d),
    .GCLK(clk_outer));
 sg13g2_buf_1 fanout (.A(clk_outer),
    .X(clk_outer_buffered));
 sg13g2_dfrbpq_1 \\first[0]  (.CLK(clk_outer_buffered),
    .D(d),
    .Q(q[1]));
 sg13g2_lgcp_1 inner_latch_and (.CLK(clk_outer),
    .GATE(d),
    .GCLK(clk_inner));
 sg13g2_dfrbpq_1 second (.CLK(clk_inner),
    .D(d),
    .Q(q[2]));
 sg13g2_dfrbpq_1 third (.CLK(clk_inner_alias),
    .D(d),
    .Q(unused));
 assign clk_inner_alias = clk_inner;
endmodule
"""


def test_clock_domains_of_a_small_netlist():
    counts, gates = figures.clock_domains(NETLIST)
    assert counts == {"clk": 1, "outer_1": 1, "inner": 2}
    assert sorted(gates) == ["inner", "outer_1"]


def test_clock_domains_of_the_recorded_run():
    counts, gates = figures.clock_domains(case("sar_ctrl_routed.v"))
    assert len(gates) == 15
    assert counts["clk"] == 4 and counts["gate_run"] == 4 and counts["gate_phase"] == 3
    assert counts["gate_word"] == 12 and counts["gate_ring"] == 10
    assert counts["gate_early"] == 0 and counts["gate_late"] == 0
    assert all(counts[f"bits_{bit}_gate"] == 2 for bit in range(9))
    assert sum(counts.values()) == 51


def test_flip_flop_clocked_by_logic_fails():
    text = NETLIST.replace(" sg13g2_buf_1 fanout (.A(clk_outer),", " sg13g2_and2_1 fanout (.A(clk_outer),")
    with pytest.raises(FlowReportError):
        figures.clock_domains(text)


def test_flip_flop_clocked_from_an_undriven_net_fails():
    with pytest.raises(FlowReportError):
        figures.clock_domains(NETLIST.replace(".CLK(clk_inner),", ".CLK(clk_nowhere),"))


def test_netlist_cut_short_fails():
    text = case("sar_ctrl_routed.v")
    with pytest.raises(FlowReportError):
        figures.clock_domains(text[: len(text) // 2])


def test_netlist_without_flip_flops_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if "dfrbpq" not in line)
    with pytest.raises(FlowReportError):
        figures.clock_domains(text.replace(".Q(", ".QX("))


# CLOCK-GATING CHECKS
GATES = figures.clock_domains(case("sar_ctrl_routed.v"))[1]


def two_gate_paths(report, first_slack, second_slack):
    head, blocks = paths(case(report))
    pair = [with_slack(blocks[0], first_slack), with_slack(blocks[1], second_slack)]
    names = [figures.domain_name(re.search(r"^Endpoint: (\S+)", block, re.M).group(1)) for block in blocks[:2]]
    return head, pair, names


@pytest.mark.parametrize("report", ["timing_slow.icg_setup", "timing_fast.icg_setup", "timing_slow.icg_hold",
                                    "timing_fast.icg_hold"])
def test_gate_slack_is_the_worst_in_either_order(report):
    head, pair, names = two_gate_paths(report, 0.42, 0.17)
    delay = "max" if report.endswith("setup") else "min"
    corner = report.split("_")[1].split(".")[0]
    for order in (pair, pair[::-1]):
        assert figures.gate_slacks(head + "\n" + "".join(order), delay, corner, names) == pytest.approx(0.17)


def test_gate_slacks_of_the_recorded_run():
    assert figures.gate_slacks(case("timing_fast.icg_hold"), "min", "fast", GATES) == pytest.approx(0.1013, abs=1e-4)
    assert figures.gate_slacks(case("timing_slow.icg_setup"), "max", "slow", GATES) == pytest.approx(414.361, abs=1e-3)


def test_gate_report_missing_a_gate_fails():
    head, blocks = paths(case("timing_slow.icg_hold"))
    with pytest.raises(FlowReportError):
        figures.gate_slacks(head + "\n" + "".join(blocks[1:]), "min", "slow", GATES)


def test_gate_report_holding_a_flip_flop_path_fails():
    head, blocks = paths(case("timing_slow.icg_hold"))
    _, flop_paths = paths(case("timing_slow.hold"))
    flop = next(block for block in flop_paths if "clock gating-check" not in block)
    with pytest.raises(FlowReportError):
        figures.gate_slacks(head + "\n" + "".join(blocks) + flop, "min", "slow", GATES)


def test_gate_report_of_the_other_corner_fails():
    with pytest.raises(FlowReportError):
        figures.gate_slacks(case("timing_fast.icg_setup"), "max", "slow", GATES)


def test_garbled_gate_report_fails():
    text = case("timing_slow.icg_setup")
    with pytest.raises(FlowReportError):
        figures.gate_slacks(text[: text.rindex("slack (MET)") - 20], "max", "slow", GATES)


# STANDBY
def test_standby_power_and_leakage():
    internal, switching, leakage, total = figures.power_parts_w(case("power_standby.rpt"), case("power_standby.log"))
    assert total * 1e6 == pytest.approx(0.76133, abs=1e-5)
    assert leakage * 1e6 == pytest.approx(0.056674, abs=1e-6)


def test_standby_power_without_activity_fails():
    with pytest.raises(FlowReportError):
        figures.power_parts_w(case("power_standby.rpt"), "[INFO ORD-0030] Using 2 thread(s).\n")


def test_standby_report_without_leakage_fails():
    text = case("power_standby.rpt").replace("5.6674e-08 7.6133e-07", "0.0000e+00 7.0466e-07")
    with pytest.raises(FlowReportError):
        figures.power_parts_w(text, case("power_standby.log"))


# COMMAND LINE
def run(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "flow", "figures.py"), str(folder)],
                          capture_output=True, text=True)


def test_main_prints_every_figure():
    done = run(REPORTS)
    assert done.returncode == 0, done.stderr
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                 "violations", "cells", "area_um2", "logic_power_uw", "icg_setup_slack_slow_ns", "icg_hold_slack_slow_ns",
                 "icg_setup_slack_fast_ns", "icg_hold_slack_fast_ns", "flip_flops", "clock_gates", "flip_flops_clk",
                 "flip_flops_gate_run", "standby_power_uw", "leakage_uw", "logic_power_slow_uw", "logic_power_fast_uw"):
        assert re.search(rf"^{name} = \S+$", done.stdout, re.M), name
    assert "hold_slack_fast_ns = 0.1013" in done.stdout


@pytest.mark.parametrize("missing", ["timing_fast.hold", "route_drc.rpt", "checks.rpt", "power.rpt", "timing_slow.icg_setup",
                                     "timing_fast.icg_hold", "sar_ctrl_routed.v", "power_standby.rpt", "power_standby.log",
                                     "power_slow.rpt", "power_fast.log"])
def test_main_fails_on_a_missing_report(tmp_path, missing):
    folder = copy_reports(tmp_path)
    os.remove(folder / missing)
    done = run(folder)
    assert done.returncode != 0
    assert " = " not in done.stdout


# POWER AT THE CORNERS
def test_corner_power_reads_its_own_library():
    fast = figures.corner_power_w(case("power_fast.rpt"), case("power_fast.log"), "fast")
    slow = figures.corner_power_w(case("power_slow.rpt"), case("power_slow.log"), "slow")
    assert fast * 1e6 == pytest.approx(4.7803, abs=1e-4)
    assert slow * 1e6 == pytest.approx(3.2702, abs=1e-4)


@pytest.mark.parametrize("report, corner", [("power_fast.rpt", "slow"), ("power_slow.rpt", "fast"), ("power.rpt", "fast")])
def test_corner_power_of_another_library_fails(report, corner):
    with pytest.raises(figures.FlowReportError):
        figures.corner_power_w(case(report), case("power_fast.log"), corner)


def test_corner_power_without_a_library_line_fails():
    text = case("power_fast.rpt").split("\n", 1)[1]
    with pytest.raises(figures.FlowReportError):
        figures.corner_power_w(text, case("power_fast.log"), "fast")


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
