import math
from pathlib import Path

import numpy as np
import pytest

import measure
from ilfd import (GATE_BULK, BenchError, count, device_voltage, find_edge, judged_devices, largest_step, lock_decision,
                  output_phases, parse_netlist, phase_lead, pick_trim, shift_edges)

GHZ = 1e9
CASES = Path(__file__).resolve().parent / "cases"


def edges_at(frequency, start, stop, phase=0.0):
    first = math.ceil((start * frequency - phase) - 1e-9)
    last = math.floor(stop * frequency - phase)
    return [(index + phase) / frequency for index in range(first, last + 1)]


def test_count_resolves_a_quarter_percent():
    assert count(2.40 * GHZ) == 400
    assert count(2.406 * GHZ) == 401
    assert count(2.4059 * GHZ) == 400
    assert count(1.20 * GHZ) == 200


@pytest.mark.parametrize("frequency", [0.0, -2.4e9, math.nan, math.inf])
def test_count_refuses_a_garbled_frequency(frequency):
    with pytest.raises(BenchError):
        count(frequency)


def test_trim_pick_keeps_the_nearer_slower_code():
    frequencies = [f * GHZ for f in (2.30, 2.33, 2.36, 2.39, 2.42, 2.45, 2.48, 2.51)]
    assert pick_trim(frequencies) == 3


def test_trim_pick_takes_the_faster_code_when_it_is_nearer():
    frequencies = [f * GHZ for f in (2.30, 2.33, 2.355, 2.377, 2.4066, 2.44, 2.47, 2.50)]
    assert pick_trim(frequencies) == 4


def test_trim_pick_at_both_ends():
    assert pick_trim([f * GHZ for f in (2.41, 2.43, 2.45, 2.47, 2.49, 2.51, 2.53, 2.55)]) == 0
    assert pick_trim([f * GHZ for f in (2.21, 2.23, 2.25, 2.27, 2.29, 2.31, 2.33, 2.35)]) == 7


def test_trim_pick_refuses_bad_lists():
    with pytest.raises(BenchError):
        pick_trim([2.4 * GHZ] * 7)
    with pytest.raises(BenchError):
        pick_trim([f * GHZ for f in (2.30, 2.33, 2.36, 2.35, 2.42, 2.45, 2.48, 2.51)])
    with pytest.raises(BenchError):
        pick_trim([f * GHZ for f in (2.30, 2.33, math.nan, 2.39, 2.42, 2.45, 2.48, 2.51)])


def test_largest_step_in_both_orders():
    assert largest_step([1.00, 1.01, 1.0302]) == pytest.approx(0.02)
    assert largest_step([1.00, 1.02, 1.0302]) == pytest.approx(0.02)
    with pytest.raises(BenchError):
        largest_step([2.4 * GHZ])


def test_edges_move_inward_and_with_the_residual():
    low, high = shift_edges(4.60 * GHZ, 5.00 * GHZ, 0.012, 0.0025, 0.004)
    assert low == pytest.approx(4.60 * GHZ * 1.0045)
    assert high == pytest.approx(5.00 * GHZ * 0.9875)
    low, high = shift_edges(4.60 * GHZ, 5.00 * GHZ, 0.012, 0.0025, -0.004)
    assert low == pytest.approx(4.60 * GHZ * 1.0125)
    assert high == pytest.approx(5.00 * GHZ * 0.9955)


def test_edge_shift_refuses_bad_input():
    with pytest.raises(BenchError):
        shift_edges(5.0 * GHZ, 4.6 * GHZ, 0.012, 0.0025, 0.0)
    with pytest.raises(BenchError):
        shift_edges(4.6 * GHZ, 5.0 * GHZ, -0.012, 0.0025, 0.0)


def test_locked_output_passes():
    fin = 4.8 * GHZ
    assert lock_decision(edges_at(fin / 2, 0, 20e-9, 0.3), fin, 12e-9, 20e-9)


def test_output_five_megahertz_off_fails():
    fin = 4.8 * GHZ
    assert not lock_decision(edges_at(fin / 2 + 5e6, 0, 20e-9, 0.3), fin, 12e-9, 20e-9)


def test_undivided_output_fails():
    fin = 2.4 * GHZ
    assert not lock_decision(edges_at(fin, 0, 20e-9), fin, 12e-9, 20e-9)


def test_settling_phase_passes_and_a_starting_slip_fails():
    fin = 4.8 * GHZ
    period = 2 / fin
    settling = [index * period + 4e-12 * math.exp(-index * period / 3e-9) for index in range(48)]
    assert lock_decision(settling, fin, 12e-9, 20e-9)
    slipping = [index * period + 0.4e-12 * math.exp(index * period / 4e-9) for index in range(48)]
    assert not lock_decision(slipping, fin, 12e-9, 20e-9)


def test_lock_decision_needs_edges():
    with pytest.raises(BenchError):
        lock_decision(edges_at(2.4 * GHZ, 0, 20e-9), 4.8 * GHZ, 19e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        lock_decision([1e-9] * 20, 4.8 * GHZ, 0, 2e-9)


def test_output_phases_unwrap():
    fin = 4.8 * GHZ
    phases = output_phases(edges_at(fin / 2 + 10e6, 0, 10e-9), fin)
    steps = [later - earlier for earlier, later in zip(phases, phases[1:])]
    assert all(step == pytest.approx(-360 * 10e6 / (fin / 2 + 10e6), abs=1e-6) for step in steps)


def recorded(name):
    """Probe decisions of a case file as a probe: a frequency between two recorded points that agree takes
    their decision, and one outside the table or between points that disagree gets no answer."""
    points = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            frequency, decision = line.split(",")
            points.append((float(frequency) * GHZ, {"locked": True, "unlocked": False}[decision.strip()]))
    points.sort()
    asked = []

    def probe(frequency):
        asked.append(frequency)
        for (below, first), (above, second) in zip(points, points[1:]):
            if below - 1 <= frequency <= above + 1:
                if abs(frequency - below) <= 1:
                    return first
                if abs(frequency - above) <= 1:
                    return second
                return first if first == second else None
        return None

    return probe, asked


@pytest.mark.parametrize("direction", [-1, 1])
def test_recorded_edges_do_not_depend_on_the_start(direction):
    probe, _ = recorded("ilfd_probes_tt.csv")
    first = find_edge(probe, 4.80 * GHZ, direction)
    assert find_edge(probe, 4.83 * GHZ, direction) == pytest.approx(first)
    assert find_edge(probe, 4.80 * GHZ, direction, stride=80e6) == pytest.approx(first)
    assert abs(first[1] - first[0]) == pytest.approx(10e6)


def test_recorded_edges_are_the_bench_edges():
    probe, _ = recorded("ilfd_probes_tt.csv")
    low = find_edge(probe, 4.80 * GHZ, -1)
    high = find_edge(probe, 4.80 * GHZ, 1)
    assert low == pytest.approx((4.57 * GHZ, 4.56 * GHZ))
    assert high == pytest.approx((5.09 * GHZ, 5.10 * GHZ))


@pytest.mark.parametrize("edge", [4.627e9, 4.551e9, 4.7901e9])
def test_low_edge_of_a_threshold(edge):
    locked, unlocked = find_edge(lambda frequency: frequency >= edge, 4.80e9, -1)
    assert unlocked < edge <= locked
    assert locked - unlocked == pytest.approx(10e6)


@pytest.mark.parametrize("edge", [4.963e9, 5.155e9, 4.8101e9])
def test_high_edge_of_a_threshold(edge):
    locked, unlocked = find_edge(lambda frequency: frequency <= edge, 4.80e9, 1)
    assert locked <= edge < unlocked
    assert unlocked - locked == pytest.approx(10e6)


def test_an_island_beyond_a_gap_gives_the_inner_edge():
    probe, asked = recorded("ilfd_probes_island.csv")
    locked, unlocked = find_edge(probe, 4.80 * GHZ, -1)
    assert (locked, unlocked) == pytest.approx((4.65 * GHZ, 4.64 * GHZ))
    assert all(frequency > 4.40 * GHZ for frequency in asked)


def test_every_probe_inside_the_edge_is_locked():
    decisions = {}

    def probe(frequency):
        decisions[round(frequency / 1e6)] = 4.70e9 <= frequency <= 4.95e9 or 4.55e9 <= frequency <= 4.61e9
        return decisions[round(frequency / 1e6)]

    locked, unlocked = find_edge(probe, 4.80e9, -1)
    assert not decisions[round(unlocked / 1e6)]
    assert all(decision for megahertz, decision in decisions.items() if megahertz * 1e6 >= locked)
    assert locked == pytest.approx(4.70e9)


def test_edge_search_gives_up_and_catches_a_bad_probe():
    with pytest.raises(BenchError):
        find_edge(lambda frequency: True, 4.80e9, -1, limit=2)
    with pytest.raises(BenchError):
        find_edge(lambda frequency: None, 4.80e9, -1)
    with pytest.raises(BenchError):
        find_edge(lambda frequency: "locked", 4.80e9, 1)
    with pytest.raises(BenchError):
        find_edge(lambda frequency: 1, 4.80e9, 1)
    with pytest.raises(BenchError):
        find_edge(lambda frequency: True, 4.80e9, 0)
    with pytest.raises(BenchError):
        find_edge(lambda frequency: True, 4.80e9, 1, stride=15e6)


def test_a_recorded_case_with_a_hole_fails():
    probe, _ = recorded("ilfd_probes_hole.csv")
    with pytest.raises(BenchError):
        find_edge(probe, 4.80 * GHZ, -1)


def test_phase_lead_sign():
    frequency = 2.4 * GHZ
    first = edges_at(frequency, 1e-9, 10e-9)
    quarter = 0.25 / frequency
    assert phase_lead(first, [edge + quarter for edge in first], frequency) == pytest.approx(90)
    assert phase_lead(first, [edge - quarter for edge in first], frequency) == pytest.approx(-90)
    with pytest.raises(BenchError):
        phase_lead(first[:2], first[:2], frequency)


TIMES = np.linspace(0, 2e-9, 401)
SINE = 1.8 + 0.7 * np.sin(2 * np.pi * 2.4e9 * TIMES)


def waves_of(**nodes):
    return {name: (TIMES, np.broadcast_to(values, TIMES.shape)) for name, values in nodes.items()}


def test_device_voltage_of_a_swinging_gate():
    devices = {"x1": {"d": "drain", "g": "gate", "s": "0", "b": "0"}}
    waves = waves_of(drain=np.full_like(TIMES, 0.3), gate=SINE)
    volts, device, pair = device_voltage(devices, waves, 0, 2e-9)
    assert volts == pytest.approx(2.5, abs=1e-3)
    assert (device, pair) == ("x1", "gs")


def test_device_voltage_skips_the_junctions():
    devices = {"x1": {"d": "drain", "g": "gate", "s": "source", "b": "0"}}
    waves = waves_of(drain=np.full_like(TIMES, 3.0), gate=np.full_like(TIMES, 2.0), source=np.full_like(TIMES, 1.5))
    volts, _, pair = device_voltage(devices, waves, 0, 2e-9)
    assert volts == pytest.approx(1.5)
    assert pair == "ds"


def test_gate_to_bulk_is_its_own_figure():
    devices = {"x1": {"d": "drain", "g": "gate", "s": "drain", "b": "0"}}
    waves = waves_of(drain=np.full_like(TIMES, 1.5), gate=SINE)
    volts, _, pair = device_voltage(devices, waves, 0, 2e-9)
    assert volts == pytest.approx(1.0, abs=1e-3)
    assert pair in ("gs", "gd")
    volts, _, pair = device_voltage(devices, waves, 0, 2e-9, GATE_BULK)
    assert volts == pytest.approx(2.5, abs=1e-3)
    assert pair == "gb"


def test_device_voltage_takes_the_drain_below_the_gate():
    devices = {"x1": {"d": "drain", "g": "gate", "s": "gate", "b": "gate"}}
    waves = waves_of(drain=1.8 - 0.7 * np.sin(2 * np.pi * 2.4e9 * TIMES), gate=np.full_like(TIMES, 0.2))
    volts, _, pair = device_voltage(devices, waves, 0, 2e-9)
    assert volts == pytest.approx(2.3, abs=1e-3)
    assert pair in ("gd", "ds")


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_device_voltage_picks_the_worst_in_either_order(order):
    terminals = {"small": {"d": "a", "g": "b", "s": "0", "b": "0"}, "large": {"d": "c", "g": "d", "s": "0", "b": "0"}}
    devices = {name: terminals[name] for name in order}
    waves = waves_of(a=np.full_like(TIMES, 1.0), b=np.full_like(TIMES, 1.2), c=np.full_like(TIMES, 0.1), d=SINE)
    volts, device, pair = device_voltage(devices, waves, 0, 2e-9)
    assert device == "large"
    assert volts == pytest.approx(2.5, abs=1e-3)
    assert pair == "gs"


def test_device_voltage_looks_only_inside_its_window():
    devices = {"x1": {"d": "drain", "g": "0", "s": "0", "b": "0"}}
    waves = waves_of(drain=np.where(TIMES < 1e-9, 2.5, 1.0))
    volts, _, _ = device_voltage(devices, waves, 1.2e-9, 2e-9)
    assert volts == pytest.approx(1.0)


def test_device_voltage_fails_on_a_missing_node():
    devices = {"x1": {"d": "drain", "g": "gate", "s": "0", "b": "0"}}
    with pytest.raises(BenchError):
        device_voltage(devices, waves_of(drain=SINE), 0, 2e-9)
    with pytest.raises(BenchError):
        device_voltage({}, waves_of(drain=SINE), 0, 2e-9)
    with pytest.raises(BenchError):
        device_voltage(devices, waves_of(drain=SINE, gate=SINE), 3e-9, 4e-9)


LOAD = """* load
.subckt load in_p in_n vdd vss
xcin in_p ck sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrck bias ck vss sky130_fd_pr__res_high_po w=0.35 l=14
xmclock drain ck tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xmdirect out in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4
+ l=0.15
xmlatch out drain tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xmtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
cw_ck ck vss 4f
.ends load
.subckt divider p n vss
xmcore p n tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
.ends divider
"""

TOP = """* top
xilfd i_p i_n 0 divider
xload i_p i_n vdd 0 load
vdd vdd 0 1.8
.control
run
.endc
"""


def test_judged_devices_follow_the_netlist():
    subckts, _ = parse_netlist(LOAD)
    _, top = parse_netlist(TOP)
    judged = judged_devices(subckts, top, divider=("divider",))
    assert set(judged) == {"xilfd.xmcore", "xilfd.xmtail", "xload.xmclock", "xload.xmdirect"}
    assert judged["xload.xmclock"] == {"d": "xload.drain", "g": "xload.ck", "s": "xload.tail", "b": "0"}
    assert judged["xload.xmdirect"]["g"] == "i_n"
    assert judged["xilfd.xmtail"]["d"] == "xilfd.tail"


def test_judged_devices_refuse_a_broken_netlist():
    with pytest.raises(BenchError):
        parse_netlist(LOAD.replace(".ends divider", ""))
    with pytest.raises(BenchError):
        parse_netlist("xm1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    subckts, _ = parse_netlist(LOAD)
    _, top = parse_netlist(TOP.replace("0 load", "0 missing"))
    with pytest.raises(BenchError):
        judged_devices(subckts, top, divider=("missing",))
    _, top = parse_netlist("xload i_p i_n vdd load\n")
    with pytest.raises(BenchError):
        judged_devices(subckts, top)


def test_edge_walk_stops_at_its_reach():
    asked = []

    def probe(frequency):
        asked.append(frequency)
        return frequency >= 3.60 * GHZ

    locked, unlocked = find_edge(probe, 4.80 * GHZ, -1)
    assert unlocked is None
    assert locked == pytest.approx(4.32 * GHZ)
    assert min(asked) == pytest.approx(4.32 * GHZ)
    locked, unlocked = find_edge(lambda frequency: frequency <= 6.0 * GHZ, 4.80 * GHZ, 1)
    assert (locked, unlocked) == (pytest.approx(5.28 * GHZ), None)


def test_edge_walk_inside_its_reach_is_unchanged():
    locked, unlocked = find_edge(lambda frequency: frequency >= 4.335 * GHZ, 4.80 * GHZ, -1)
    assert locked == pytest.approx(4.34 * GHZ)
    assert unlocked == pytest.approx(4.33 * GHZ)
