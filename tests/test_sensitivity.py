import math
import shutil
from pathlib import Path

import pytest

import measure
from sensitivity import (BenchError, UNBOUNDED_ETA, available_dbm, calibrated_eta, core_probes, drive_deck, eta_needed,
                         injection, injection_ratio, lock_edges, locking_ratio, phasor, read_results,
                         replace_once, resonance_below, smallest_lock, tank_q, write_csv)

CASES = Path(__file__).resolve().parent / "cases" / "sensitivity"
NETLIST = Path(__file__).resolve().parent.parent / "netlist"
GHZ = 1e9


# locking-range equation

def test_bracket_at_three_quarter_pi_is_the_closed_form():
    # (1 + eta / 3) / (1 - eta / 3) at eta 0.6
    assert locking_ratio(0.6, 3 * math.pi / 4) == pytest.approx(1.5)
    assert locking_ratio(0.6, math.pi / 4) == pytest.approx(0.8 / 1.2)
    assert locking_ratio(0.0, 1.0) == pytest.approx(1.0)


def test_lock_edges_by_hand():
    # eta 0.6: a = 0.1, x = 0.2 / sqrt(0.99) = 0.201008, brackets 1.503154 and 0.665270,
    # output edges 2.4 GHz (1 + bracket / 20), doubled for the input
    low, high = lock_edges(0.6, 2.4 * GHZ, 10)
    assert high == pytest.approx(5.160757 * GHZ, rel=2e-7)
    assert low == pytest.approx(4.959665 * GHZ, rel=2e-7)


def test_lock_edges_hold_the_free_running_point_at_no_injection():
    low, high = lock_edges(0.0, 2.4 * GHZ, 10)
    assert low == pytest.approx(5.04 * GHZ)
    assert high == pytest.approx(5.04 * GHZ)


def test_upper_edge_has_no_bound_from_six_over_root_five():
    assert math.isinf(lock_edges(UNBOUNDED_ETA + 1e-6, 2.4 * GHZ, 10)[1])
    assert math.isfinite(lock_edges(UNBOUNDED_ETA - 1e-3, 2.4 * GHZ, 10)[1])


def test_eta_needed_by_hand():
    # 5.16 GHz in is 2.58 GHz out, bracket 20 * 0.18 / 2.4 = 1.5, x = 0.2, eta = 1.2 / sqrt(4.04)
    assert eta_needed(5.16 * GHZ, 2.4 * GHZ, 10) == pytest.approx(0.597022, rel=1e-5)
    assert eta_needed(5.04 * GHZ, 2.4 * GHZ, 10) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("eta", [0.2, 1.0, 2.0])
def test_eta_needed_inverts_both_edges(eta):
    low, high = lock_edges(eta, 2.25 * GHZ, 7)
    assert eta_needed(low, 2.25 * GHZ, 7) == pytest.approx(eta, rel=1e-9)
    assert eta_needed(high, 2.25 * GHZ, 7) == pytest.approx(eta, rel=1e-9)


def test_no_eta_reaches_below_the_tank_band():
    assert math.isinf(eta_needed(2 * 2.4 * GHZ * (1 - 1 / 20) - 1e6, 2.4 * GHZ, 10))


def test_resonance_sits_below_the_free_running_frequency():
    assert resonance_below(2.52 * GHZ, 10) == pytest.approx(2.4 * GHZ)


def test_eta_takes_one_pair_of_the_two_on_a_tail():
    assert injection_ratio(100e-6, 800e-6) == pytest.approx(0.25)


CALIBRATION = [{"drive_v": 0.2, "eta": 1.0}, {"drive_v": 0.02, "eta": 0.1}, {"drive_v": 2.0, "eta": 3.0}]


def test_calibrated_eta_between_and_beyond_the_rows():
    assert calibrated_eta(0.02, CALIBRATION) == pytest.approx(0.1)
    assert calibrated_eta(0.01, CALIBRATION) == pytest.approx(0.05)
    assert calibrated_eta(0.2 * 10 ** 0.5, CALIBRATION) == pytest.approx(3 ** 0.5)
    assert calibrated_eta(20.0, CALIBRATION) == pytest.approx(9.0)


@pytest.mark.parametrize("drive, table", [(0.1, CALIBRATION[:1]), (0.0, CALIBRATION),
                                          (0.1, [{"drive_v": 0.2, "eta": 1.0}, {"drive_v": 0.2, "eta": 1.1}]),
                                          (0.1, [{"drive_v": 0.2, "eta": 1.0}, {"drive_v": 0.4, "eta": -1.0}])])
def test_calibrated_eta_refuses_a_garbled_table(drive, table):
    with pytest.raises(BenchError):
        calibrated_eta(drive, table)


def test_available_power_of_the_two_sided_drive():
    # 1 V differential open-circuit peak across 300 ohm: 1 / 2400 W
    assert available_dbm(0.5) == pytest.approx(10 * math.log10(1 / 2.4), abs=1e-9)


@pytest.mark.parametrize("arguments", [(-0.1, 1.0), (6.0, 1.0), (math.nan, 1.0)])
def test_equation_refuses_an_eta_out_of_range(arguments):
    with pytest.raises(BenchError):
        locking_ratio(*arguments)


@pytest.mark.parametrize("arguments", [(5 * GHZ, 0.0, 10), (5 * GHZ, 2.4 * GHZ, 0.0), (-5 * GHZ, 2.4 * GHZ, 10)])
def test_equation_refuses_a_missing_tank(arguments):
    with pytest.raises(BenchError):
        eta_needed(*arguments)


# bisection

def scripted(outcomes):
    asked = []

    def probe(amplitude):
        asked.append(amplitude)
        return outcomes[len(asked) - 1]

    return probe, asked


def test_bisection_walks_down_after_a_lock_and_up_after_a_miss():
    probe, asked = scripted([True, True, False, True, False, False, True])
    amplitude, bounded, outcomes = smallest_lock(probe, 0.01, 0.64, 6)
    # 0.01 to 0.64 is a ratio of 64, so the steps are 8, 2 ** 1.5, 2 ** 0.75, ...
    assert asked[0] == pytest.approx(0.64)
    assert asked[1] == pytest.approx(0.08)
    assert asked[2] == pytest.approx(0.08 / 2 ** 1.5)
    assert asked[3] == pytest.approx(0.08 / 2 ** 1.5 * 2 ** 0.75)
    assert amplitude == pytest.approx(asked[6])
    assert bounded
    assert len(outcomes) == 7


@pytest.mark.parametrize("threshold", [0.02, 0.3])
def test_bisection_brackets_a_threshold_from_either_side(threshold):
    amplitude, bounded, outcomes = smallest_lock(lambda value: value >= threshold, 0.0125, 0.8, 6)
    assert threshold <= amplitude <= threshold * 64 ** (1 / 64) * 1.0001
    assert bounded
    assert max(value for value, locked in outcomes if not locked) < threshold


def test_bisection_says_so_when_nothing_below_failed():
    amplitude, bounded, _ = smallest_lock(lambda value: True, 0.0125, 0.8, 6)
    assert amplitude == pytest.approx(0.0125 * 64 ** (1 / 64))
    assert not bounded


def test_bisection_stops_when_the_largest_drive_does_not_lock():
    amplitude, _, outcomes = smallest_lock(lambda value: False, 0.0125, 0.8, 6)
    assert amplitude is None
    assert outcomes == [(0.8, False)]


def test_bisection_refuses_a_probe_without_an_answer():
    with pytest.raises(BenchError):
        smallest_lock(lambda value: None, 0.0125, 0.8, 6)


# waveforms

def sampled(function, stop, step):
    count = math.ceil(stop / step - 1e-9)
    times = [index * step for index in range(count)] + [stop]
    return times, [function(t) for t in times]


def test_phasor_takes_the_input_tone_and_drops_the_divided_one():
    frequency = 4.8 * GHZ
    wave = sampled(lambda t: 0.3 + 0.02 * math.cos(2 * math.pi * frequency * t + 0.7)
                   + 0.5 * math.cos(math.pi * frequency * t), 20e-9, 7e-12)
    value = phasor(*wave, frequency, 12e-9, 20e-9)
    assert abs(value) == pytest.approx(0.02, rel=2e-3)
    assert cmath_phase(value) == pytest.approx(0.7, abs=0.01)


def cmath_phase(value):
    return math.atan2(value.imag, value.real)


def test_phasor_refuses_a_short_or_uncovered_window():
    wave = sampled(lambda t: math.cos(2 * math.pi * 4.8 * GHZ * t), 20e-9, 7e-12)
    with pytest.raises(BenchError):
        phasor(*wave, 4.8 * GHZ, 19.9e-9, 20e-9)
    with pytest.raises(BenchError):
        phasor(*wave, 4.8 * GHZ, 12e-9, 21e-9)
    with pytest.raises(BenchError):
        phasor(*sampled(lambda t: math.cos(2 * math.pi * 4.8 * GHZ * t), 20e-9, 100e-12), 4.8 * GHZ, 12e-9, 20e-9)


def test_phasor_refuses_a_garbled_wave():
    times, values = sampled(lambda t: 1.0, 20e-9, 7e-12)
    values[100] = math.nan
    with pytest.raises(measure.MeasureError):
        phasor(times, values, 4.8 * GHZ, 12e-9, 20e-9)


def tank(frequency, centre=2.2 * GHZ, q=7.0, resistance=1900.0):
    return resistance / abs(1 + 1j * q * (frequency / centre - centre / frequency))


def test_tank_q_from_the_three_decibel_width():
    frequencies = [1.8 * GHZ + index * 1e6 for index in range(1201)]
    centre, q = tank_q(frequencies, [tank(f) for f in frequencies])
    assert centre == pytest.approx(2.2 * GHZ, abs=0.2e6)
    assert q == pytest.approx(7.0, rel=2e-3)


def test_tank_q_refuses_a_peak_outside_the_sweep_or_a_garbled_point():
    frequencies = [1.8 * GHZ + index * 1e6 for index in range(300)]
    with pytest.raises(BenchError):
        tank_q(frequencies, [tank(f) for f in frequencies])
    frequencies = [1.8 * GHZ + index * 1e6 for index in range(1201)]
    values = [tank(f) for f in frequencies]
    values[50] = math.nan
    with pytest.raises(BenchError):
        tank_q(frequencies, values)


def test_injection_refuses_a_run_without_its_vectors():
    times, values = sampled(lambda t: 0.0, 20e-9, 7e-12)
    with pytest.raises(BenchError):
        injection({"drive": (times, values)}, {}, 4.8 * GHZ, 12e-9, 20e-9)


# netlist and deck

def test_core_probes_find_both_sides_in_an_extraction():
    found = core_probes((CASES / "core.spice").read_text())
    assert [name for name, _ in found["i"]["fingers"]] == ["x0", "x1"]
    assert [name for name, _ in found["q"]["fingers"]] == ["x2"]
    assert found["i"]["injectors"] == [("x3", "sky130_fd_pr__nfet_01v8_lvt")]
    assert found["q"]["injectors"] == [("x4", "sky130_fd_pr__nfet_01v8_lvt")]
    assert (found["i"]["coupling"], found["q"]["coupling"]) == ("x5", "x6")
    assert found["i"]["beside"] == pytest.approx(18.3e-15, rel=1e-6, abs=0)
    assert found["q"]["beside"] == 0.0


def test_core_probes_find_the_drawn_cells_schematic():
    found = core_probes((NETLIST / "ccmilfd_core.spice").read_text())
    assert found["i"]["fingers"] == [("xmti", "sky130_fd_pr__nfet_01v8")]
    assert found["q"]["coupling"] == "xcsn"
    assert found["i"]["injectors"] == [("xmja", "sky130_fd_pr__nfet_01v8_lvt")]


def test_core_probes_refuse_a_core_without_its_coupling_capacitor():
    text = "\n".join(line for line in (CASES / "core.spice").read_text().splitlines() if not line.startswith("X5"))
    with pytest.raises(BenchError):
        core_probes(text)
    with pytest.raises(BenchError):
        core_probes("* empty\n")


def test_drive_deck_sets_the_amplitude_on_both_sides(tmp_path):
    settings = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice", "loads": [], "rot_det": True}
    probes = core_probes((CASES / "core.spice").read_text())
    text, vectors = drive_deck(settings, 4, 4.8 * GHZ, 0.125, 20e-9, tmp_path / "run.txt", probes)
    assert "sin(1.8 1.250000e-01 4.800000e+09 0 0 0)" in text
    assert "sin(1.8 1.250000e-01 4.800000e+09 0 0 180)" in text
    assert "@c.xilfd.xcore.x5.c1[i]" in text
    assert f"wrdata {tmp_path / 'run.txt'} {' '.join(vectors)}" in text
    assert "ikick" in text and "rstop_i" not in text


def test_stopped_deck_loads_both_tanks_and_holds_no_kick(tmp_path):
    settings = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice", "loads": [], "rot_det": True}
    probes = core_probes((CASES / "core.spice").read_text())
    text, _ = drive_deck(settings, 4, 4.8 * GHZ, 0.125, 10e-9, tmp_path / "run.txt", probes, stopped=True)
    assert "rstop_i i_p i_n 50" in text and "rstop_q q_p q_n 50" in text
    assert "ikick" not in text


def test_a_deck_edit_that_misses_fails():
    with pytest.raises(BenchError):
        replace_once("run\nrun\n", "run\n", "go\n")


# results

def write_results(folder):
    write_csv(folder / "sensitivity_summary.csv", [{"code": 4, "free_hz": 2.4e9, "tank_q": 7, "resonance_hz": 2.24e9,
                                                    "tail_a": 7.8e-4, "eta": 3.0, "reference_drive_v": 0.99,
                                                    "equation_low_hz": 4.6e9, "equation_high_hz": math.inf}])
    write_csv(folder / "sensitivity_points.csv", [{"frequency_hz": 4.3e9, "amplitude_v": "", "bounded": 1, "drive_v": "",
                                                   "eta": "", "eta_run": "", "eta_needed": math.inf},
                                                  {"frequency_hz": 4.9e9, "amplitude_v": 0.05, "bounded": 1,
                                                   "drive_v": 0.1, "eta": 0.5, "eta_run": 0.6, "eta_needed": 0.4}])
    write_csv(folder / "sensitivity_calibration.csv", [{"amplitude_v": 0.05, "drive_v": 0.1, "injected_a": 2e-4,
                                                        "delivered_a": 1.7e-4, "tail_a": 7.8e-4, "eta": 0.51}])
    write_csv(folder / "sensitivity_probes.csv", [{"frequency_hz": 4.9e9, "amplitude_v": 0.05, "drive_v": 0.1,
                                                   "injected_a": 2e-4, "delivered_a": 1.7e-4, "tail_a": 7.8e-4,
                                                   "eta": 0.5, "locked": 1, "supply_a": 3e-3}])


def test_results_read_back(tmp_path):
    write_results(tmp_path)
    summary, points, probes, calibration = read_results(tmp_path)
    assert summary["code"] == 4 and math.isinf(summary["equation_high_hz"])
    assert points[0]["amplitude_v"] is None and points[1]["eta"] == 0.5
    assert probes[0]["locked"] == 1
    assert calibration[0]["eta"] == 0.51


@pytest.mark.parametrize("case", ["garbled_points.csv", "short_points.csv"])
def test_results_refuse_a_garbled_table(tmp_path, case):
    write_results(tmp_path)
    shutil.copy(CASES / case, tmp_path / "sensitivity_points.csv")
    with pytest.raises(BenchError):
        read_results(tmp_path)


def test_results_refuse_a_missing_table(tmp_path):
    write_results(tmp_path)
    (tmp_path / "sensitivity_probes.csv").unlink()
    with pytest.raises(BenchError):
        read_results(tmp_path)
