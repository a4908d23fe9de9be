import math
import re
import subprocess

import numpy as np
import pytest

import gate
from measure import MeasureError

PERIOD = gate.PERIOD
AMPLITUDE = 0.16


def square(crossings, start, stop, step=1e-12, first=AMPLITUDE):
    """A two-level wave that changes sign at each of the given times."""
    times, values = [], []
    level = first
    pending = sorted(crossings)
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        time = start + index * step
        while pending and pending[0] <= time:
            pending.pop(0)
            level = -level
        times.append(time)
        values.append(level)
    return times, values


def test_half_periods_of_a_sine():
    times = [index * 1e-12 for index in range(10001)]
    values = [math.sin(2 * math.pi * gate.CLOCK_HZ * time + 0.3) for time in times]
    widths = [width for _, width in gate.pulse_widths(times, values)]
    assert len(widths) == 47
    for width in widths:
        assert width == pytest.approx(PERIOD / 2, abs=0.1e-12)


def test_square_pulses_have_their_drawn_widths():
    edges = [1.0e-9, 1.1e-9, 1.35e-9, 1.4e-9]
    times, values = square(edges, 0.5e-9, 2e-9)
    widths = [width for _, width in gate.pulse_widths(times, values)]
    assert widths == pytest.approx([100e-12, 250e-12, 50e-12], abs=1e-12)


def runt_after(edge_kind):
    """Whole half-periods, a runt of 30 ps after the edge of the named kind, and whole pulses after the other."""
    half = PERIOD / 2
    crossings = [1e-9 + index * half for index in range(4)]
    # parked high from the last crossing until the runt
    runt_start = 3e-9
    crossings += [runt_start, runt_start + 30e-12]
    crossings += [runt_start + 30e-12 + index * half for index in range(1, 4)]
    times, values = square(crossings, 0.5e-9, 4.5e-9, first=-AMPLITUDE)
    pulses = gate.pulse_widths(times, values)
    late, early = 2.5e-9, 1.2e-9
    if edge_kind == "on":
        return gate.shortest_pulses(pulses, [late], [early])
    return gate.shortest_pulses(pulses, [early], [late])


def test_runt_counts_against_the_edge_before_it():
    after_on = runt_after("on")
    assert after_on["on"] == pytest.approx(30e-12, abs=1e-12)
    assert after_on["off"] == pytest.approx(PERIOD / 2, abs=1e-12)
    after_off = runt_after("off")
    assert after_off["off"] == pytest.approx(30e-12, abs=1e-12)
    assert after_off["on"] == pytest.approx(PERIOD / 2, abs=1e-12)
    assert min(after_on.values()) == min(after_off.values())


def test_shortest_pulse_in_both_orders():
    pulses = [(1e-9, 200e-12), (1.2e-9, 90e-12), (1.3e-9, 150e-12)]
    assert gate.shortest_pulses(pulses, [0.5e-9], [1.25e-9]) == {"on": 200e-12, "off": 90e-12}
    reverse = [(1e-9, 150e-12), (1.2e-9, 90e-12), (1.3e-9, 200e-12)]
    assert gate.shortest_pulses(reverse, [0.5e-9], [1.25e-9]) == {"on": 150e-12, "off": 90e-12}


def test_pulses_missing_after_one_direction_fail():
    with pytest.raises(MeasureError):
        gate.shortest_pulses([(1e-9, 200e-12)], [0.5e-9], [2e-9])
    with pytest.raises(MeasureError):
        gate.shortest_pulses([(1e-9, 200e-12)], [], [])


def test_swing_and_mean():
    times = [index * 1e-12 for index in range(5001)]
    values = [AMPLITUDE * math.sin(2 * math.pi * gate.CLOCK_HZ * time) for time in times]
    assert gate.peak_to_peak(times, values, 1e-9, 4e-9) == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    ramp = [time / times[-1] for time in times]
    assert gate.mean(times, ramp, 0.0, times[-1]) == pytest.approx(0.5, rel=1e-9)
    assert gate.mean(times, ramp, 0.0, times[-1] / 2) == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(MeasureError):
        gate.mean(times, ramp, 1e-9, 6e-9)


def test_lowest_level_away_from_the_crossings():
    times = [index * 1e-12 for index in range(5001)]
    values = [AMPLITUDE * math.sin(2 * math.pi * gate.CLOCK_HZ * time + 0.3) for time in times]
    expected = AMPLITUDE * math.sin(2 * math.pi / 5)
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 5) == pytest.approx(expected, rel=0.01)
    half = PERIOD / 2
    crossings = [1e-9 + index * half for index in range(6)]
    times, values = square(crossings, 0.5e-9, 4e-9)
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4) == pytest.approx(AMPLITUDE)
    dipped = [0.02 if 3.0e-9 <= time <= 3.01e-9 else value for time, value in zip(times, values)]
    assert gate.lowest_level(times, dipped, 0.5e-9, PERIOD / 4) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        gate.lowest_level(times, [AMPLITUDE] * len(times), 0.5e-9, PERIOD / 4)


def test_phases_and_their_count():
    clock = [index * PERIOD for index in range(40)]
    edges = [(4 * index + index / 16) * PERIOD + PERIOD / 32 for index in range(9)]
    shares = gate.phases(edges, clock, PERIOD)
    assert shares[1] - shares[0] == pytest.approx(1 / 16, abs=1e-9)
    assert gate.distinct(shares) == 9
    assert gate.distinct([0.0, 0.004, 0.996, 0.5]) == 2
    with pytest.raises(MeasureError):
        gate.phases([-1e-9], clock, PERIOD)


def deck_waves(hold, retimed, step=2e-12, stop=63e-9):
    """Waves that follow the deck's schedule, for an ideal driver that is either retimed or switched at once."""
    rise = 3.95e-9
    sweep = 7.95e-9
    edges = [(rise, True)] + [(sweep + index * hold * PERIOD, index % 2 == 1) for index in range(40)]
    edges = [(time, level) for time, level in edges if time < stop - 1e-9]
    switch_times = []
    for time, level in edges:
        if retimed:
            # the middle of the next positive half-period
            time = (math.floor(time / PERIOD - 0.25) + 1.25) * PERIOD
        switch_times.append((time, level))
    times, vd, vi, enable, supply = [], [], [], [], []
    for index in range(int(stop / step) + 1):
        time = index * step
        phase = math.sin(2 * math.pi * gate.CLOCK_HZ * time + 1e-3)
        level = [on for when, on in edges if when <= time]
        active = [on for when, on in switch_times if when <= time]
        times.append(time)
        vi.append(0.5 * phase)
        enable.append(1.8 if level and level[-1] else 0.0)
        driving = active[-1] if active else False
        vd.append(AMPLITUDE * (1 if phase >= 0 else -1) if driving else AMPLITUDE)
        supply.append(4.7e-3 if driving else 4.8e-3)
    return {"vd": (times, vd), "vi": (times, vi), "out_en": (times, enable), "supply": (times, supply)}, edges


def expected_shortest(edges):
    """Runts of an enable applied without retiming: a negative half cut at the edge's phase."""
    widths = [PERIOD / 2]
    for time, on in edges[1:]:
        share = (time % PERIOD) / PERIOD
        if share > 0.5:
            widths.append((1 - share if on else share - 0.5) * PERIOD)
    return min(widths)


def test_whole_pulses_from_an_ideal_retimed_driver():
    waves, _ = deck_waves(4.03125, retimed=True)
    figures = gate.figures(waves)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.5)
    assert figures["on_phases"] == 16
    assert figures["off_phases"] >= 16
    assert figures["swing_mv"] == pytest.approx(2000 * AMPLITUDE, rel=1e-6)
    assert figures["supply_gated_ma"] == pytest.approx(4.8, rel=1e-9)
    assert figures["supply_ungated_ma"] == pytest.approx(4.7, rel=1e-9)


def test_runts_from_an_enable_that_is_not_retimed():
    waves, edges = deck_waves(4.03125, retimed=False)
    figures = gate.figures(waves)
    expected = 100 * expected_shortest(edges) / PERIOD
    assert expected < 10
    assert figures["min_pulse_pct"] == pytest.approx(expected, abs=0.5)


def test_too_few_phases_fail():
    waves, _ = deck_waves(4.0, retimed=True)
    with pytest.raises(MeasureError):
        gate.figures(waves)


def test_missing_and_garbled_waves_fail(tmp_path):
    waves = tmp_path / gate.WAVES
    with pytest.raises(MeasureError):
        gate.sweep_figures(waves)
    waves.write_text("0 0.1 0.2 0 4e-3\n2e-12 0.1 nan? 0 4e-3\n")
    with pytest.raises(MeasureError):
        gate.sweep_figures(waves)
    waves.write_text("0 0.1 0.2 0\n2e-12 0.1 0.2 0\n")
    with pytest.raises(MeasureError):
        gate.sweep_figures(waves)


def gated_wave(notches, step=1e-12):
    """Whole half-periods, a level held for four and a half periods as while gated, then half-periods again,
    each (time, depth, width) notch pulling the magnitude toward zero."""
    half = PERIOD / 2
    crossings = [1e-9 + index * half for index in range(6)]
    crossings += [crossings[-1] + 9 * half + index * half for index in range(6)]
    times, values = square(crossings, 0.5e-9, 5e-9, step=step, first=-AMPLITUDE)
    shaped = []
    for time, value in zip(times, values):
        for centre, depth, width in notches:
            value -= math.copysign(depth, value) * math.exp(-((time - centre) / width) ** 2)
        shaped.append(value)
    return times, shaped, crossings


def test_notch_of_known_depth_while_parked():
    _, _, crossings = gated_wave([])
    centre = crossings[5] + 2 * PERIOD
    times, values, _ = gated_wave([(centre, 0.1, 15e-12)])
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4) == pytest.approx(AMPLITUDE - 0.1, abs=1e-3)
    times, values, _ = gated_wave([(centre, 0.05, 15e-12)])
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4) == pytest.approx(AMPLITUDE - 0.05, abs=1e-3)


def test_dip_near_a_crossing_does_not_count():
    _, _, crossings = gated_wave([])
    times, values, _ = gated_wave([(crossings[5] + 40e-12, 0.12, 10e-12), (crossings[6] - 40e-12, 0.12, 10e-12)])
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4) == pytest.approx(AMPLITUDE, abs=1e-3)


def test_deeper_of_two_notches_in_both_orders():
    _, _, crossings = gated_wave([])
    early, late = crossings[5] + 140e-12, crossings[6] - 140e-12
    for first, second in ((0.12, 0.06), (0.06, 0.12)):
        times, values, _ = gated_wave([(early, first, 10e-12), (late, second, 10e-12)])
        assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4) == pytest.approx(AMPLITUDE - 0.12, abs=1e-3)


def test_notch_before_the_start_is_left_out():
    _, _, crossings = gated_wave([])
    centre = crossings[5] + 2 * PERIOD
    times, values, _ = gated_wave([(centre, 0.1, 15e-12)])
    assert gate.lowest_level(times, values, centre + 100e-12, PERIOD / 4) == pytest.approx(AMPLITUDE, abs=1e-3)


def test_notch_in_the_deck_figure():
    waves, _ = deck_waves(4.03125, retimed=True)
    times, vd = waves["vd"]
    centre = 3.85e-9
    vd = [value - math.copysign(0.1, value) * math.exp(-((time - centre) / 15e-12) ** 2)
          for time, value in zip(times, vd)]
    waves["vd"] = (times, vd)
    assert gate.figures(waves)["lowest_level_mv"] == pytest.approx(1000 * (AMPLITUDE - 0.1), abs=2)


def test_lowest_level_of_missing_or_flat_input_fails():
    with pytest.raises(MeasureError):
        gate.lowest_level([], [], 0.0, PERIOD / 4)
    times, values, _ = gated_wave([])
    with pytest.raises(MeasureError):
        gate.lowest_level(times, values, times[-1] + 1e-9, PERIOD / 4)
    with pytest.raises(MeasureError):
        gate.lowest_level(times, [AMPLITUDE] * len(times), 0.5e-9, PERIOD / 4)


def test_notch_at_the_centre_of_a_half_period_pulse():
    _, _, crossings = gated_wave([])
    centre = (crossings[2] + crossings[3]) / 2
    times, values, _ = gated_wave([(centre, 0.1, 15e-12)])
    assert gate.lowest_level(times, values, 0.5e-9, gate.NOTCH_GUARD) == pytest.approx(AMPLITUDE - 0.1, abs=1e-3)


def test_notch_guard_is_an_eighth_of_a_period():
    assert gate.NOTCH_GUARD == pytest.approx(PERIOD / 8)
    waves, _ = deck_waves(4.03125, retimed=True)
    times, vd = waves["vd"]
    # a dip inside an ungated pulse, 70 ps after its crossing: inside a quarter period, outside an eighth
    edges = [time for time in gate.measure.crossings(times, vd, 0.0, rising=True) if time > gate.UNGATED[0]]
    centre = edges[0] + 70e-12
    dipped = [value - math.copysign(0.1, value) * math.exp(-((time - centre) / 15e-12) ** 2)
              for time, value in zip(times, vd)]
    waves["vd"] = (times, dipped)
    assert gate.figures(waves)["lowest_level_mv"] == pytest.approx(1000 * (AMPLITUDE - 0.1), abs=2)


# edge runs

def test_crossings_of_a_sine():
    times = np.arange(0, 2001) * 1e-12
    values = np.sin(2 * np.pi * gate.CLOCK_HZ * times + 0.3)
    found, rising = gate.zero_crossings(times, values)
    expected = (np.arange(1, 10) * np.pi - 0.3) / (2 * np.pi * gate.CLOCK_HZ)
    assert found == pytest.approx(expected, abs=0.05e-12)
    assert rising.tolist() == [False, True] * 4 + [False]


def test_crossings_of_an_uneven_square():
    times, values = square([1.0e-9, 1.1e-9, 1.35e-9], 0.5e-9, 2e-9, first=-AMPLITUDE)
    found, rising = gate.zero_crossings(times, values)
    assert found == pytest.approx([1.0e-9, 1.1e-9, 1.35e-9], abs=1e-12)
    assert rising.tolist() == [True, False, True]
    assert gate.zero_crossings(times, [AMPLITUDE] * len(times))[0].size == 0
    with pytest.raises(MeasureError):
        gate.zero_crossings(times, values[:-1])


def edge_waves(direction, crossings, edge, step=1e-12):
    """Waves of one edge run: out_en moves 60 ps after the control edge, vd changes sign at each crossing and ends
    at its parked level when the gate closes."""
    times = np.arange(0, int(round((edge + gate.EDGE_AFTER) / step)) + 1) * step
    crossings = np.sort(np.asarray(crossings))
    count = np.searchsorted(crossings, times, side="right")
    final = 1.0 if direction == "off" else (-1.0) ** crossings.size
    vd = AMPLITUDE * final * (-1.0) ** (crossings.size - count)
    high = times < edge + 60e-12 if direction == "off" else times >= edge + 60e-12
    enable = np.where(high, 1.8, 0.0)
    return {"vd": (times.tolist(), vd.tolist()), "out_en": (times.tolist(), enable.tolist())}


def ideal_gate(step_at, runt=None, latency=1.1e-9, cycles=1):
    """Edge runs of a retimed gate that hands over the given cycles later once the offset reaches step_at.

    A (width, window) runt replaces the last pulse before parking, or the first after enabling, whenever the
    offset lies within window of step_at.
    """
    def run(direction, offset, index):
        edge = gate.EDGE_BASE + offset
        cycle = math.floor((gate.EDGE_BASE + latency) / PERIOD) + cycles * (offset >= step_at)
        handover = (cycle + 0.25) * PERIOD
        near = runt is not None and abs(offset - step_at) < runt[1]
        half = PERIOD / 2
        if direction == "off":
            crossings = list(np.arange(handover, 0.1e-9, -half)[::-1])
            if near:
                crossings[-1] = crossings[-2] + runt[0]
        else:
            crossings = [handover + index * half for index in range(12)]
            if near:
                crossings = [handover, handover + runt[0]] + crossings[2:]
        return edge_waves(direction, crossings, edge)
    return run


@pytest.mark.parametrize("step_at", [100e-12, 300e-12])
@pytest.mark.parametrize("direction", ["off", "on"])
def test_bisection_finds_the_step(direction, step_at):
    offsets = []
    run = ideal_gate(step_at)
    result = gate.edge_search(lambda *args: offsets.append(args[1]) or run(*args), direction)
    assert result["runs"] == 18 == len(offsets)
    assert offsets[:3] == pytest.approx([0, PERIOD, PERIOD / 2], abs=1e-18)
    assert result["decision"] == pytest.approx(step_at, abs=0.01e-12)
    assert 0 < result["bracket"] <= gate.RESOLUTION
    assert result["shortest"] == pytest.approx(PERIOD / 2, abs=1e-12)
    assert result["level"] == pytest.approx(AMPLITUDE)


@pytest.mark.parametrize("direction", ["off", "on"])
def test_runt_at_the_decision_is_found(direction):
    result = gate.edge_search(ideal_gate(300e-12, runt=(20e-12, 0.2e-12)), direction)
    assert result["shortest"] == pytest.approx(20e-12, abs=1e-12)
    assert result["decision"] == pytest.approx(300e-12, abs=0.01e-12)


def test_edge_figures_of_both_directions():
    found = gate.edge_figures(ideal_gate(100e-12, runt=(30e-12, 0.2e-12)))
    assert found["edge_pulse_off_pct"] == pytest.approx(100 * 30e-12 / PERIOD, abs=0.3)
    assert found["edge_pulse_on_pct"] == pytest.approx(100 * 30e-12 / PERIOD, abs=0.3)
    assert found["edge_decision_off_ps"] == pytest.approx(100, abs=0.01)
    assert found["edge_decision_on_ps"] == pytest.approx(100, abs=0.01)
    assert found["edge_bracket_on_ps"] <= 0.01
    assert found["edge_runs"] == 36
    assert found["edge_lowest_level_mv"] == pytest.approx(1000 * AMPLITUDE)


@pytest.mark.parametrize("direction", ["off", "on"])
def test_bracket_that_does_not_span_a_period_fails(direction):
    for cycles in (0, 2):
        with pytest.raises(MeasureError, match="period"):
            gate.edge_search(ideal_gate(200e-12, cycles=cycles), direction)


def test_notch_after_the_stop_is_left_out():
    _, _, crossings = gated_wave([])
    centre = crossings[5] + 2 * PERIOD
    times, values, _ = gated_wave([(centre, 0.1, 15e-12)])
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4, centre - 100e-12) == pytest.approx(AMPLITUDE, abs=1e-3)
    assert gate.lowest_level(times, values, 0.5e-9, PERIOD / 4, centre + 100e-12) == pytest.approx(AMPLITUDE - 0.1,
                                                                                             abs=1e-3)


def test_edge_level_leaves_out_the_end_of_the_run():
    edge = gate.EDGE_BASE + 100e-12
    half = PERIOD / 2
    stop = edge + gate.EDGE_AFTER
    # whole pulses to the end, the last one cut by the end of the run a few picoseconds before its crossing
    crossings = [edge + 1e-9 + index * half for index in range(int((stop - edge - 1e-9) / half) + 2)]
    waves = edge_waves("on", crossings, edge)
    times, vd = waves["vd"]
    ramp = [value * min(1.0, (stop - time) / 20e-12) if time > stop - 20e-12 else value for time, value in zip(times, vd)]
    waves["vd"] = (times, ramp)
    assert gate.edge_measures(waves, edge, "on")["level"] > 0.5 * AMPLITUDE


def test_edge_runs_that_do_not_settle_fail():
    edge = gate.EDGE_BASE + 100e-12
    half = PERIOD / 2
    with pytest.raises(MeasureError, match="does not cross"):
        gate.edge_measures(edge_waves("off", [1e-9, 1e-9 + half], edge), edge, "off")
    still_running = list(np.arange(0.1e-9, edge + gate.EDGE_AFTER - 0.5e-9, half))
    with pytest.raises(MeasureError, match="still crosses"):
        gate.edge_measures(edge_waves("off", still_running, edge), edge, "off")
    with pytest.raises(MeasureError, match="2 output pulses"):
        gate.edge_measures(edge_waves("on", [edge + 1e-9 + index * half for index in range(3)], edge), edge, "on")
    whole = [edge + 1e-9 + index * half for index in range(6)]
    assert gate.edge_measures(edge_waves("on", whole, edge), edge, "on")["handover"] == pytest.approx(whole[0], abs=1e-12)
    with pytest.raises(MeasureError, match="exactly once"):
        gate.edge_measures(edge_waves("on", whole, edge), edge, "off")


def test_pulse_cut_by_the_edge_counts():
    edge = gate.EDGE_BASE + 100e-12
    half = PERIOD / 2
    crossings = list(np.arange(0.1e-9, edge - 20e-12, half))
    crossings.append(edge + 40e-12)
    measured = gate.edge_measures(edge_waves("off", crossings, edge), edge, "off")
    assert measured["shortest"] == pytest.approx(edge + 40e-12 - crossings[-2], abs=1e-12)
    assert measured["handover"] == pytest.approx(edge + 40e-12, abs=1e-12)


def test_missing_and_garbled_edge_waves_fail(tmp_path, monkeypatch):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("Circuit: out_driver enable edge\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(gate.subprocess, "run", fake_ngspice)
    with pytest.raises(MeasureError):
        gate.simulate(tmp_path, "edge_off_00", "* deck\n", gate.EDGE_NAMES)

    def garbling_ngspice(command, cwd, stdout, stderr):
        (tmp_path / "edge_off_00.txt").write_text("0 0.1 1.8\n2e-12 0.1 ?\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(gate.subprocess, "run", garbling_ngspice)
    with pytest.raises(MeasureError):
        gate.simulate(tmp_path, "edge_off_00", "* deck\n", gate.EDGE_NAMES)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def failing_ngspice(command, cwd, stdout, stderr):
        (tmp_path / "edge_on_03.txt").write_text("0 0.1 1.8\n2e-12 0.1 1.8\n")
        stdout.write("Error: no such vector vd\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(gate.subprocess, "run", failing_ngspice)
    with pytest.raises(gate.BenchError, match="edge_on_03"):
        gate.simulate(tmp_path, "edge_on_03", "* deck\n", gate.EDGE_NAMES)

    def crashing_ngspice(command, cwd, stdout, stderr):
        return subprocess.CompletedProcess(command, 1)
    monkeypatch.setattr(gate.subprocess, "run", crashing_ngspice)
    with pytest.raises(gate.BenchError):
        gate.simulate(tmp_path, "edge_on_03", "* deck\n", gate.EDGE_NAMES)


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(gate.BenchError):
        gate.main()


def test_edge_deck_places_the_ramp_to_the_femtosecond():
    settings = {"corner": "tt", "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    ramps = {}
    for direction in ("off", "on"):
        for offset in (163.8921e-12, 163.8985e-12):
            deck = gate.edge_deck(settings, direction, offset, "edge.txt")
            words = re.search(r"^vctl ctl 0 pwl\((.*)\)$", deck, re.M)[1].split()
            ramps[direction, offset] = [float(word) for word in words]
            assert re.search(r"^tran 2\.000e-12 (\S+) 0 2\.000e-12$", deck, re.M)
            assert '.include "header.spice"' in deck and '.include "cells.spice"' in deck
    assert ramps["off", 163.8985e-12][2] - ramps["off", 163.8921e-12][2] == pytest.approx(0.0064e-12, abs=1e-18)
    assert ramps["off", 163.8985e-12][2] == pytest.approx(gate.EDGE_BASE + 163.8985e-12, abs=1e-18)
    assert ramps["off", 163.8985e-12][4] - ramps["off", 163.8985e-12][2] == pytest.approx(100e-12, abs=1e-18)
    assert ramps["off", 163.8921e-12][1::2] == [0.0, 0.0, 1.8]
    assert ramps["on", 163.8921e-12][1::2] == [1.8, 1.8, 0.0]
