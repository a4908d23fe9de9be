import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
activity = sys.modules["activity"]


def corners_text():
    return (CASES / "corners.rpt").read_text()


def typical_text():
    return (CASES / "power_tt.rpt").read_text()


def swap_corners(text):
    return text.replace("corner slow", "corner other").replace("corner fast", "corner slow").replace(
        "corner other", "corner fast")


def test_route_log_known_answer():
    drc, antenna = flow_run.route_violations((CASES / "route.log").read_text())
    assert (drc, antenna) == (3, 2)


def test_route_log_without_finish_fails():
    text = (CASES / "route.log").read_text()
    truncated = text[:text.index("[INFO DRT-0198]")]
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(truncated)


def test_route_log_without_count_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_corner_figures_known_answer():
    setup, hold, power = flow_run.corner_figures(corners_text())
    assert setup == {"slow": pytest.approx(0.1234), "fast": pytest.approx(0.6314)}
    assert hold == {"slow": pytest.approx(0.5962), "fast": pytest.approx(-0.04)}
    assert power["slow"] == pytest.approx(4.745497e-3)
    assert power["fast"] == pytest.approx(6.928436e-3)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_of_both_orders(swapped):
    text = swap_corners(corners_text()) if swapped else corners_text()
    setup, hold, power = flow_run.corner_figures(text)
    assert min(setup.values()) == pytest.approx(0.1234)
    assert min(hold.values()) == pytest.approx(-0.04)
    assert max(power.values()) == pytest.approx(6.928436e-3)
    worst_setup = "fast" if swapped else "slow"
    assert setup[worst_setup] == pytest.approx(0.1234)


def test_truncated_corner_report_fails():
    text = corners_text()
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_figures(text[:text.index("corner fast power")])


def test_garbled_slack_row_fails():
    text = corners_text().replace("0.6314 (MET)", "0.63x4 (MET)")
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_figures(text)


def test_garbled_power_row_fails():
    text = corners_text().replace("Total                4.596233e-03", "Total                9.596233e-03")
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_figures(text)


def test_empty_section_fails():
    text = corners_text()
    start = text.index("corner fast min")
    end = text.index("corner fast power")
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_figures(text[:start] + "corner fast min\n\n" + text[end:])


def test_design_area_known_answer():
    assert flow_run.design_area((CASES / "route.log").read_text()) == (29731.0, 47.0)


def test_design_area_missing_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.design_area("Design area unknown\n")


def test_figures_from_case_files(tmp_path):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text((CASES / "route.log").read_text())
    (logs / "6_report.log").write_text((CASES / "route.log").read_text())
    (reports / "6_corners.rpt").write_text(corners_text())
    (reports / "6_power_tt.rpt").write_text(typical_text())
    (reports / "6_power_locked.rpt").write_text(locked_text())
    lines = dict(flow_run.figures(logs, reports, LOCKED_PINS))
    assert lines["route_violations"] == 5
    assert lines["setup_slack_ns"] == pytest.approx(0.1234)
    assert lines["hold_slack_ns"] == pytest.approx(-0.04)
    assert lines["area_um2"] == pytest.approx(29731.0)
    assert lines["power_locked_mw"] == pytest.approx(2.663278)
    assert lines["power_locked_clock_mw"] == pytest.approx(1.895654)
    assert lines["power_locked_c600_mw"] == pytest.approx(1.115221 + 0.07565482)
    assert lines["power_locked_tree_pclk_mw"] == pytest.approx(0.1670462)
    assert lines["power_default_mw"] == pytest.approx(6.928436)
    assert lines["power_default_tt_mw"] == pytest.approx(5.428381)
    assert lines["power_default_tt_clock_mw"] == pytest.approx(2.184685)
    assert lines["power_default_tt_tree_pclk_mw"] == pytest.approx(0.2536438)


def test_figures_without_locked_report_fails(tmp_path):
    for name in ("5_2_route.log", "6_report.log"):
        (tmp_path / name).write_text((CASES / "route.log").read_text())
    (tmp_path / "6_corners.rpt").write_text(corners_text())
    (tmp_path / "6_power_tt.rpt").write_text(typical_text())
    with pytest.raises(OSError):
        flow_run.figures(tmp_path, tmp_path, LOCKED_PINS)


def test_figures_missing_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text((CASES / "route.log").read_text())
    with pytest.raises(OSError):
        flow_run.figures(tmp_path, tmp_path, LOCKED_PINS)


def test_route_log_without_antenna_check_fails():
    text = (CASES / "route.log").read_text()
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(text[:text.index("[INFO GRT-0012]")])


def test_typical_power_known_answer():
    total, groups, trees = flow_run.typical_power(typical_text())
    assert total == pytest.approx(5.428381e-3)
    assert groups["Sequential"] == pytest.approx(2.225160e-3)
    assert groups["Combinational"] == pytest.approx(1.018537e-3)
    assert groups["Clock"] == pytest.approx(2.184685e-3)
    assert trees == {
        "c600": pytest.approx(6.194212e-4),
        "clk75": pytest.approx(1.174859e-3),
        "ref_clk": pytest.approx(1.367617e-4),
        "pclk": pytest.approx(2.536438e-4),
    }


def test_typical_power_without_section_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(typical_text().replace("corner tt power", "corner slow power"))


def test_typical_group_row_garbled_fails():
    text = typical_text().replace("Clock                1.293338e-03", "Clock                1.2933x8e-03")
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(text)


def test_typical_groups_not_adding_up_fails():
    text = typical_text().replace(
        "Sequential           2.057335e-03 1.678180e-04 6.533963e-09 2.225160e-03",
        "Sequential           1.057335e-03 1.678180e-04 6.533963e-09 1.225160e-03")
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(text)


def test_typical_tree_row_missing_fails():
    text = "".join(line for line in typical_text().splitlines(True) if not line.startswith("tree clk75"))
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(text)


def test_typical_tree_row_garbled_fails():
    text = typical_text().replace("tree ref_clk cells 10", "tree ref_clk cells ten")
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(text)


def test_typical_tree_row_not_adding_up_fails():
    text = typical_text().replace("total 1.174859e-03", "total 2.174859e-03")
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(text)


def test_typical_empty_tree_fails():
    text = typical_text().replace("tree pclk cells 31", "tree pclk cells 0")
    with pytest.raises(flow_run.ReportError):
        flow_run.typical_power(text)


def vcd_text():
    return (CASES / "locked_vcd.txt").read_text()


def test_vcd_window_known_answer():
    window = activity.read_vcd(vcd_text(), "davquad_logic")
    assert (window.start, window.end, window.duration) == (1000, 1500, 500)
    assert window.timescale_s == pytest.approx(1e-12)
    assert window.bit("clk75") == (4, 200)
    assert [window.bit(f"capture.cycles[{index}]") for index in range(3)] == [(4, 200), (2, 200), (1, 100)]
    assert [window.bit(f"band[{index}]") for index in range(4)] == [(0, 0), (0, 0), (0, 0), (0, 500)]
    assert window.bit("capture.started") == (0, 500)
    assert window.bit("band_searcher.search_gate.enable") == (2, 200)
    assert window.bit("lock.locked_copy") == window.bit("locked") == (0, 500)


def test_vcd_outside_root_and_reals_left_out():
    window = activity.read_vcd(vcd_text(), "davquad_logic")
    assert "delay_ps" not in window.toggles
    assert "capture.moved" not in window.toggles


def test_vcd_unknown_bit_refused():
    window = activity.read_vcd(vcd_text(), "davquad_logic")
    with pytest.raises(activity.ActivityError):
        window.bit("lock.idle[0]")
    with pytest.raises(activity.ActivityError):
        window.bit("capture.missing")


@pytest.mark.parametrize("change", [
    lambda text: text[:text.index("$dumpoff")],
    lambda text: text.replace("$enddefinitions $end", ""),
    lambda text: text.replace("#1300", "#13x0"),
    lambda text: text.replace("#1300", "#1050"),
    lambda text: text.replace("b11 $", "b1111 $"),
    lambda text: text.replace("b11 (", "b12 ("),
    lambda text: text.replace("#1100", "$dumpoff"),
    lambda text: text.replace("$scope module davquad_logic $end", "$scope module top $end"),
    lambda text: text.replace("\t1ps", "\t3ps"),
    lambda text: "",
])
def test_vcd_garbled_or_truncated_fails(change):
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(change(vcd_text()), "davquad_logic")


def test_netlist_targets_known_answer():
    targets = activity.netlist_targets((CASES / "netlist.v").read_text(), flow_run.CLOCKS)
    assert targets == [
        (None, "locked", "locked"),
        (None, "band[0]", "band[0]"), (None, "band[1]", "band[1]"), (None, "band[2]", "band[2]"),
        (None, "band[3]", "band[3]"),
        ("capture.cycles[2]$_DFF_PN0_", "Q", "capture.cycles[2]"),
        ("capture.started$_DFF_PN1_", "Q", "capture.started"),
        ("band_searcher.search_gate.gate", "GATE", "band_searcher.search_gate.enable"),
    ]


def test_netlist_without_flops_or_ports_fails():
    text = (CASES / "netlist.v").read_text()
    with pytest.raises(activity.ActivityError):
        activity.netlist_targets(text.replace("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__xx"), flow_run.CLOCKS)
    with pytest.raises(activity.ActivityError):
        activity.netlist_targets(text.replace(" input ", " wire ").replace(" output ", " wire "), flow_run.CLOCKS)
    with pytest.raises(activity.ActivityError):
        activity.netlist_targets(text.replace("\\capture.started$_DFF_PN1_", "_77_"), flow_run.CLOCKS)


def test_saif_known_answer():
    window = activity.read_vcd(vcd_text(), "davquad_logic")
    targets = activity.netlist_targets((CASES / "netlist.v").read_text(), flow_run.CLOCKS)
    text = activity.saif_text(window, targets, "davquad_logic")
    assert "(DURATION 500)" in text and "(TIMESCALE 1 ps)" in text
    assert "(INSTANCE davquad_logic\n" in text
    assert "(band[3] (T0 0) (T1 500) (TX 0) (TC 0))" in text
    assert "(INSTANCE capture.cycles[2]$_DFF_PN0_\n      (NET (Q (T0 400) (T1 100) (TX 0) (TC 1))))" in text
    assert "(INSTANCE band_searcher.search_gate.gate\n      (NET (GATE (T0 300) (T1 200) (TX 0) (TC 2))))" in text
    assert text.count("(INSTANCE ") == 4


def test_saif_of_a_register_missing_from_the_vcd_fails():
    window = activity.read_vcd(vcd_text(), "davquad_logic")
    with pytest.raises(activity.ActivityError):
        activity.saif_text(window, [("capture.other$_DFF_PN0_", "Q", "capture.other")], "davquad_logic")


def locked_text():
    return (CASES / "power_locked.rpt").read_text()


LOCKED_PINS = 597
LOCKED_TOTAL = 2.663278e-3
LOCKED_CLOCK = 1.895654e-3
LOCKED_TREES = {"c600": 1.115221e-3, "clk75": 4.658698e-4, "ref_clk": 1.475106e-4, "pclk": 1.670462e-4}
LOCKED_REGISTERS = {"c600": 7.565482e-5, "clk75": 3.259957e-4, "ref_clk": 1.914333e-4, "pclk": 6.374173e-5}


def test_locked_power_known_answer():
    total, groups, trees, registers = flow_run.locked_power(locked_text(), LOCKED_PINS)
    assert total == pytest.approx(LOCKED_TOTAL)
    assert groups["Clock"] == pytest.approx(LOCKED_CLOCK)
    assert trees == {clock: pytest.approx(value) for clock, value in LOCKED_TREES.items()}
    assert registers == {clock: pytest.approx(value) for clock, value in LOCKED_REGISTERS.items()}


def test_locked_power_annotation_short_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.locked_power(locked_text(), LOCKED_PINS + 1)
    text = "".join(line for line in locked_text().splitlines(True) if not line.startswith("saif"))
    with pytest.raises(flow_run.ReportError):
        flow_run.locked_power(text, LOCKED_PINS)


def test_locked_power_without_section_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.locked_power(locked_text().replace("corner tt locked power", "corner tt power"), LOCKED_PINS)


def test_locked_power_clock_row_missing_or_garbled_fails():
    text = "".join(line for line in locked_text().splitlines(True)
                   if not line.startswith("locked registers clk75"))
    with pytest.raises(flow_run.ReportError):
        flow_run.locked_power(text, LOCKED_PINS)
    with pytest.raises(flow_run.ReportError):
        flow_run.locked_power(locked_text().replace("locked tree c600 cells ", "locked tree c600 cells x"),
                              LOCKED_PINS)


def test_locked_power_swapped_totals_fail():
    text = locked_text()
    row = next(line for line in text.splitlines() if line.startswith("Total "))
    internal, switching = row.split()[1:3]
    with pytest.raises(flow_run.ReportError):
        flow_run.locked_power(text.replace(row, row.replace(internal, "9.000000e-03", 1)), LOCKED_PINS)
