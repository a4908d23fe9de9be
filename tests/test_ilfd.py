import math

import pytest

import measure
from ilfd import (BenchError, count, find_edge, largest_step, lock_decision, output_phases, phase_lead, pick_trim,
                  shift_edges)

GHZ = 1e9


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


@pytest.mark.parametrize("guess", [4.60e9, 4.65e9, 4.70e9])
def test_low_edge_from_either_side(guess):
    edge = 4.627e9
    locked, unlocked = find_edge(lambda frequency: frequency >= edge, 4.80e9, guess)
    assert unlocked < edge <= locked
    assert locked - unlocked <= 10e6 + 1


@pytest.mark.parametrize("guess", [4.90e9, 4.95e9, 5.00e9])
def test_high_edge_from_either_side(guess):
    edge = 4.963e9
    locked, unlocked = find_edge(lambda frequency: frequency <= edge, 4.80e9, guess)
    assert locked <= edge < unlocked
    assert unlocked - locked <= 10e6 + 1


def test_edge_search_gives_up_and_catches_a_bad_probe():
    with pytest.raises(BenchError):
        find_edge(lambda frequency: True, 4.80e9, 4.70e9)
    with pytest.raises(BenchError):
        find_edge(lambda frequency: None, 4.80e9, 4.70e9)


def test_phase_lead_sign():
    frequency = 2.4 * GHZ
    first = edges_at(frequency, 1e-9, 10e-9)
    quarter = 0.25 / frequency
    assert phase_lead(first, [edge + quarter for edge in first], frequency) == pytest.approx(90)
    assert phase_lead(first, [edge - quarter for edge in first], frequency) == pytest.approx(-90)
    with pytest.raises(BenchError):
        phase_lead(first[:2], first[:2], frequency)
