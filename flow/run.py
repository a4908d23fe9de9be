import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
VERIF = ROOT / "verif"
CORNERS = ("slow", "fast")
CLOCKS = ("c600", "clk75", "ref_clk", "pclk")
GROUPS = {"Sequential": "seq", "Combinational": "comb", "Clock": "clock"}

# the locked state's activity: one window after lock, then four whole windows of 128 reference periods,
# inside the six windows that the typical cold start holds lock for
WINDOW_PS = 128 * 1e12 / 150e6
ACTIVITY_DELAY_PS = round(WINDOW_PS)
ACTIVITY_LENGTH_PS = round(4 * WINDOW_PS)
ACTIVITY_CASE = "cold_start_typical"

sys.path[:0] = [str(FLOW), str(VERIF)]
from activity import ActivityError, netlist_targets, read_vcd, saif_text  # noqa: E402

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def last_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} found")
    return found[-1]


def route_violations(route_log):
    """Detailed-route violations after the last pass and the antenna net violations checked after it."""
    drc = int(last_match(r"Number of violations = (\d+)\.?\s*$", route_log, "final violation count"))
    if "Complete detail routing" not in route_log:
        raise ReportError("detailed routing did not finish")
    antenna = int(last_match(r"Found (\d+) net violations", route_log, "antenna check"))
    return drc, antenna


def corner_sections(text):
    """Split the corner report into {(corner, side): body}, side being max, min or power."""
    sections = {}
    parts = re.split(r"^corner (\S+) (max|min|power)\s*$", text, flags=re.MULTILINE)
    for index in range(1, len(parts) - 2, 3):
        sections[(parts[index], parts[index + 1])] = parts[index + 2]
    return sections


def worst_slack(body, side):
    """Least slack among the path ends of an 'end' format report, each row checked against its times."""
    slacks = []
    for line in body.splitlines():
        if not line.rstrip().endswith(("(MET)", "(VIOLATED)")):
            continue
        try:
            required, actual, slack = (float(word) for word in line.split()[-4:-1])
        except ValueError:
            raise ReportError(f"unreadable path row: {line.strip()}")
        expected = required - actual if side == "max" else actual - required
        if abs(expected - slack) > 2e-4:
            raise ReportError(f"path row does not add up: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise ReportError("no path slack found")
    return min(slacks)


def power_row(body, group):
    """Total power in watts of one group row of report_power, checked against its parts."""
    row = last_match(rf"^{group}\s+(.*)$", body, f"{group.lower()} power row")
    values = re.findall(NUMBER, row)
    if len(values) < 4:
        raise ReportError(f"the {group.lower()} power row is truncated")
    internal, switching, leakage, total = (float(value) for value in values[:4])
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
        raise ReportError(f"the {group.lower()} power row does not add up")
    return total


def total_power(body):
    """Total power in watts from the 'Total' row of report_power."""
    return power_row(body, "Total")


def group_power(body):
    """Total and per-group power in watts, the groups checked against the total."""
    total = total_power(body)
    groups = {group: power_row(body, group) for group in ("Sequential", "Combinational", "Clock", "Macro", "Pad")}
    if abs(sum(groups.values()) - total) > 1e-3 * max(abs(total), 1e-12):
        raise ReportError("the power groups do not add up to the total")
    return total, groups


def cell_rows(text, label, clocks=CLOCKS):
    """Power in watts of the cells of one kind under each clock, from rows 'LABEL CLOCK cells N ...'."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith(label + " "):
            continue
        found = re.fullmatch(re.escape(label) + r" (\S+) cells (\d+) internal " + NUMBER + " switching " + NUMBER
                             + " leakage " + NUMBER + " total " + NUMBER, line.strip())
        if not found:
            raise ReportError(f"unreadable {label} row: {line.strip()}")
        internal, switching, leakage, total = (float(value) for value in found.groups()[2:])
        if int(found.group(2)) == 0:
            raise ReportError(f"clock {found.group(1)} has no {label} cells")
        if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
            raise ReportError(f"the {found.group(1)} {label} row does not add up")
        rows[found.group(1)] = total
    for clock in clocks:
        if clock not in rows:
            raise ReportError(f"clock {clock} has no {label} row")
    return rows


def tree_power(text, clocks=CLOCKS):
    """Power in watts of the buffers, inverters and clock gates of each clock's tree."""
    return cell_rows(text, "tree", clocks)


def typical_power(text):
    """Figures in watts from the typical-corner report: total, groups and clock trees."""
    sections = corner_sections(text)
    if ("tt", "power") not in sections:
        raise ReportError("the report has no typical power section")
    total, groups = group_power(sections[("tt", "power")])
    trees = tree_power(text)
    if sum(trees.values()) > groups["Clock"] * (1 + 1e-3):
        raise ReportError("the clock trees take more than the clock group")
    return total, groups, trees


def locked_power(text, annotated):
    """Figures in watts in lock: total, groups, and each clock's tree and registers. Every pin that the
    activity file names must have been annotated."""
    if not re.search(r"^corner tt locked power\s*$", text, re.MULTILINE):
        raise ReportError("the report has no locked power section")
    pins = int(last_match(r"^saif\s+(\d+)\s*$", text, "activity annotation count"))
    if pins != annotated:
        raise ReportError(f"{pins} pins annotated from the activity file, which names {annotated}")
    total, groups = group_power(text)
    trees = cell_rows(text, "locked tree")
    registers = cell_rows(text, "locked registers")
    if sum(trees.values()) > groups["Clock"] * (1 + 1e-3):
        raise ReportError("the clock trees take more than the clock group")
    if sum(registers.values()) > groups["Sequential"] * (1 + 1e-3):
        raise ReportError("the clocked registers take more than the sequential group")
    return total, groups, trees, registers


def corner_figures(text, corners=CORNERS):
    """Worst setup and hold slack over the corners and the power at each."""
    sections = corner_sections(text)
    setup, hold, power = {}, {}, {}
    for corner in corners:
        for side in ("max", "min", "power"):
            if (corner, side) not in sections:
                raise ReportError(f"corner {corner} has no {side} section")
        setup[corner] = worst_slack(sections[(corner, "max")], "max")
        hold[corner] = worst_slack(sections[(corner, "min")], "min")
        power[corner] = total_power(sections[(corner, "power")])
    return setup, hold, power


def design_area(report_log):
    area, utilisation = last_match(
        r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization", report_log, "design area")
    return float(area), float(utilisation)


def figures(logs, reports, annotated):
    drc, antenna = route_violations((logs / "5_2_route.log").read_text())
    setup, hold, power = corner_figures((reports / "6_corners.rpt").read_text())
    typical, groups, trees = typical_power((reports / "6_power_tt.rpt").read_text())
    locked, locked_groups, locked_trees, locked_registers = locked_power(
        (reports / "6_power_locked.rpt").read_text(), annotated)
    area, utilisation = design_area((logs / "6_report.log").read_text())
    worst_power = max(power, key=power.get)
    lines = [
        ("route_violations", drc + antenna),
        ("route_drc_violations", drc),
        ("antenna_violations", antenna),
        ("setup_slack_ns", min(setup.values())),
        ("hold_slack_ns", min(hold.values())),
    ]
    lines += [(f"setup_slack_{corner}_ns", setup[corner]) for corner in setup]
    lines += [(f"hold_slack_{corner}_ns", hold[corner]) for corner in hold]
    lines += [("area_um2", area), ("utilisation_pct", utilisation)]

    # lock, with the activity of the RTL bench
    lines.append(("power_locked_mw", locked * 1e3))
    lines += [(f"power_locked_{name}_mw", locked_groups[group] * 1e3) for group, name in GROUPS.items()]
    lines += [(f"power_locked_{clock}_mw", (locked_trees[clock] + locked_registers[clock]) * 1e3)
              for clock in locked_trees]
    lines += [(f"power_locked_tree_{clock}_mw", locked_trees[clock] * 1e3) for clock in locked_trees]

    # the tool's default activity, every clock running
    lines.append(("power_default_mw", power[worst_power] * 1e3))
    lines += [(f"power_default_{corner}_mw", power[corner] * 1e3) for corner in power]
    lines.append(("power_default_tt_mw", typical * 1e3))
    lines += [(f"power_default_tt_{name}_mw", groups[group] * 1e3) for group, name in GROUPS.items()]
    lines += [(f"power_default_tt_tree_{clock}_mw", trees[clock] * 1e3) for clock in trees]
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def locked_activity(build):
    """The typical cold start of the logic bench, dumping the locked state's activity; returns the VCD."""
    from cocotb_tools.runner import get_runner
    from run_logic import read_outcomes

    vcd = build / "locked.vcd"
    results = build / "results.xml"
    for path in (vcd, results):
        path.unlink(missing_ok=True)
    sys.path.append(str(ROOT / "model"))
    runner = get_runner("icarus")
    runner.build(sources=[*sorted((ROOT / "rtl").glob("*.sv")), VERIF / "activity_dump.sv"],
                 hdl_toplevel="davquad_logic", build_dir=build / "sim", defines={"DAVQUAD_METASTABILITY": 1},
                 timescale=("1ps", "1ps"), build_args=["-g2012", "-s", "activity_dump"], always=True,
                 log_file=build / "build.log")
    # the runner hands vvp -none, which suppresses every dump, unless a later option names the format
    os.environ["SIM_CMD_SUFFIX"] = "-vcd"
    runner.test(test_module="test_logic", hdl_toplevel="davquad_logic", testcase=ACTIVITY_CASE,
                build_dir=build / "sim", test_dir=build, results_xml=str(results), seed=1,
                timescale=("1ps", "1ps"), plusargs=[f"+activity_vcd={vcd}", f"+activity_delay_ps={ACTIVITY_DELAY_PS}",
                                                    f"+activity_length_ps={ACTIVITY_LENGTH_PS}"],
                log_file=build / "test.log")
    outcomes = read_outcomes(results.read_text(), 1)
    if outcomes != {ACTIVITY_CASE: "pass"}:
        raise ActivityError(f"the activity run ended {outcomes}")
    return vcd


def activity_file(vcd, netlist, saif):
    """The VCD's window written as SAIF for the routed netlist; returns the pins it names and the window."""
    window = read_vcd(vcd.read_text(), "davquad_logic")
    length_ps = window.duration * window.timescale_s / 1e-12
    if abs(length_ps - ACTIVITY_LENGTH_PS) > 1:
        raise ActivityError(f"the activity window lasts {length_ps:.0f} ps, not {ACTIVITY_LENGTH_PS} ps")
    targets = netlist_targets(netlist.read_text(), CLOCKS)
    saif.write_text(saif_text(window, targets, "davquad_logic"))
    return len(targets), length_ps


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # the locked state's activity comes first, because without it the bench has no locked figure
    try:
        vcd = locked_activity(work / "activity")
    except Exception as error:
        print(f"cpu_s = {cpu_seconds():.1f}")
        sys.exit(f"activity run: {error}")

    environment = dict(os.environ, FLOW_HOME=str(flow_home), DAVQUAD_ROOT=str(ROOT),
                       DAVQUAD_FLOW=str(FLOW), DAVQUAD_SDC=str(FLOW / "davquad_logic.sdc"))
    # one thread, because on a loaded machine a second thread adds about an eighth to the CPU time
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"cpu_s = {cpu_seconds():.1f}")
        print((work / "make.log").read_text()[-3000:], file=sys.stderr)
        sys.exit(f"the flow stopped with status {result.returncode}")

    base = Path("sky130hd") / "davquad_logic" / "base"
    saif = work / "locked.saif"
    try:
        annotated, length_ps = activity_file(vcd, work / "results" / base / "6_final.v", saif)
    except (OSError, ActivityError) as error:
        print(f"cpu_s = {cpu_seconds():.1f}")
        sys.exit(f"activity file: {error}")

    # typical corner, default activity and lock
    typical = dict(environment, RESULTS_DIR=str(work / "results" / base), REPORTS_DIR=str(work / "reports" / base),
                   DAVQUAD_ACTIVITY=str(saif))
    typical_log = work / "logs" / base / "6_power_tt.log"
    with open(typical_log, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power_tt.tcl")],
                                cwd=work, env=typical, stdout=log, stderr=subprocess.STDOUT)
    print(f"cpu_s = {cpu_seconds():.1f}")
    if result.returncode != 0:
        print(typical_log.read_text()[-3000:], file=sys.stderr)
        sys.exit(f"the typical power step stopped with status {result.returncode}")

    try:
        lines = figures(work / "logs" / base, work / "reports" / base, annotated)
    except (OSError, ReportError) as error:
        sys.exit(f"flow reports: {error}")
    lines += [("activity_pins", annotated), ("activity_window_us", length_ps * 1e-6)]
    for name, value in lines:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
