import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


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
    lines = dict(flow_run.figures(logs, reports))
    assert lines["route_violations"] == 5
    assert lines["setup_slack_ns"] == pytest.approx(0.1234)
    assert lines["hold_slack_ns"] == pytest.approx(-0.04)
    assert lines["power_mw"] == pytest.approx(6.928436)
    assert lines["area_um2"] == pytest.approx(29731.0)
    assert lines["power_tt_mw"] == pytest.approx(5.428381)
    assert lines["power_tt_clock_mw"] == pytest.approx(2.184685)
    assert lines["power_tt_tree_pclk_mw"] == pytest.approx(0.2536438)


def test_figures_missing_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text((CASES / "route.log").read_text())
    with pytest.raises(OSError):
        flow_run.figures(tmp_path, tmp_path)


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
