from pathlib import Path

import numpy as np
import pytest

import measure
from ilfd import CODES, BenchError, pick_trim
from measure import MeasureError
from quad import (INPUT_HZ, STOPS, SWEEP_SEGMENT, SWEEP_START, SWEEP_WINDOW, check_same_sample, circular_mean, fold,
                  free_frequencies, locked_in_stages, quadrature, quadrature_phases, read_waves, rising_edges, trim_pick)
from quad import STEP as LOCKED_STEP

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-12
OUTPUT_HZ = 2.4e9


def waves(lag_deg, stop=10e-9, frequency=OUTPUT_HZ, kick_deg=0.0, settle_s=1e-9, drift_deg_per_ns=0.0):
    """i at frequency with a phase step kick_deg that decays with settle_s, and q lagging i by lag_deg."""
    times = np.arange(0.0, stop, STEP)
    phase = np.radians(kick_deg * np.exp(-times / settle_s) + drift_deg_per_ns * times * 1e9)
    i_wave = np.sin(2 * np.pi * frequency * times + phase)
    q_wave = np.sin(2 * np.pi * frequency * times + phase - np.radians(lag_deg))
    return times, i_wave, q_wave


def test_fold():
    assert fold(0.0) == 0.0
    assert fold(190.0) == pytest.approx(-170.0)
    assert fold(-190.0) == pytest.approx(170.0)
    assert fold(180.0) == pytest.approx(180.0)
    assert fold(-180.0) == pytest.approx(180.0)
    assert fold(725.0) == pytest.approx(5.0)


def test_exact_quadrature_reads_zero():
    result = quadrature(*waves(90.0))
    assert result["error_deg"] == pytest.approx(0.0, abs=0.01)
    assert result["i_hz"] == pytest.approx(OUTPUT_HZ, rel=1e-6)
    assert result["spread_deg"] < 0.01


def test_sign_and_size_of_the_error():
    assert quadrature(*waves(93.0))["error_deg"] == pytest.approx(3.0, abs=0.01)
    assert quadrature(*waves(84.0))["error_deg"] == pytest.approx(-6.0, abs=0.01)


def test_reversed_rotation_reads_near_180():
    assert abs(quadrature(*waves(-90.0))["error_deg"]) == pytest.approx(180.0, abs=0.01)
    assert quadrature(*waves(-88.0))["error_deg"] == pytest.approx(-178.0, abs=0.01)
    assert quadrature(*waves(-92.0))["error_deg"] == pytest.approx(178.0, abs=0.01)


def test_swapped_waves_change_the_answer():
    times, i_wave, q_wave = waves(80.0)
    assert quadrature(times, i_wave, q_wave)["error_deg"] == pytest.approx(-10.0, abs=0.01)
    assert quadrature(times, q_wave, i_wave)["error_deg"] == pytest.approx(-170.0, abs=0.01)


def test_mean_across_the_wrap():
    assert fold(circular_mean(np.array([359.0, 1.0, 359.5, 0.5]))) == pytest.approx(0.0, abs=1e-9)
    assert circular_mean(np.array([80.0, 100.0])) == pytest.approx(90.0)
    assert circular_mean(np.array([100.0, 80.0])) == pytest.approx(90.0)
    with pytest.raises(MeasureError):
        circular_mean(np.array([0.0, 180.0]))


def test_quadrature_phases_known_delay():
    period = 1 / OUTPUT_HZ
    reference = np.arange(5) * period
    other = reference + period / 4
    edges, phases = quadrature_phases(reference, other, OUTPUT_HZ)
    assert phases == pytest.approx([90.0] * 5)
    edges, phases = quadrature_phases(other, reference, OUTPUT_HZ)
    assert len(edges) == 4
    assert phases == pytest.approx([270.0] * 4)


def test_rising_edges_by_interpolation():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    edges = rising_edges(times, np.array([-1.0, 3.0, -2.0, -1.0, 1.0]))
    assert edges == pytest.approx([0.25, 3.5])


def test_lock_time_of_a_decaying_step():
    # 30 degrees decaying with 1 ns falls below the 1 degree tolerance at ln(30) ns
    result = quadrature(*waves(90.0, kick_deg=30.0, settle_s=1e-9))
    assert result["lock_s"] == pytest.approx(np.log(30.0) * 1e-9, abs=1 / OUTPUT_HZ)
    later = quadrature(*waves(90.0, kick_deg=30.0, settle_s=1.5e-9))
    assert later["lock_s"] > result["lock_s"] + 1e-9


def test_late_or_missing_lock_fails():
    with pytest.raises(MeasureError, match="settled only"):
        quadrature(*waves(90.0, kick_deg=100.0, settle_s=1e-9, stop=7e-9))
    with pytest.raises(MeasureError, match="drifts"):
        quadrature(*waves(90.0, drift_deg_per_ns=0.5))
    with pytest.raises(MeasureError, match="not locked"):
        quadrature(*waves(90.0, frequency=2.3e9))
    times, i_wave, _ = waves(90.0)
    with pytest.raises(MeasureError):
        quadrature(times, i_wave, np.zeros_like(times))


def test_a_quadrature_that_still_moves_fails():
    times, i_wave, _ = waves(90.0)
    lag = np.radians(90.0 + 10.0 * np.exp(-times / 3e-9))
    q_wave = np.sin(2 * np.pi * OUTPUT_HZ * times - lag)
    with pytest.raises(MeasureError, match="not locked"):
        quadrature(times, i_wave, q_wave)


def staged_run(lag_deg=90.0, **shape):
    """A locked run to any stop, and the stops that it was asked for."""
    stops = []

    def run(stop):
        stops.append(stop)
        return waves(lag_deg, stop=stop, **shape), ""

    return run, stops


def test_a_sample_locked_early_runs_once():
    run, stops = staged_run(kick_deg=30.0, settle_s=0.5e-9)
    result, stop, _ = locked_in_stages(run, (10e-9, 16e-9), lead=3e-9)
    assert stops == [10e-9] and stop == 10e-9
    assert result["lock_s"] == pytest.approx(np.log(30.0) * 0.5e-9, abs=1 / OUTPUT_HZ)


def test_a_late_sample_runs_again_to_the_last_stop():
    # 100 degrees decaying with 1 ns locks at 4.6 ns, inside the 10 ns run's lead (4 to 7 ns)
    run, stops = staged_run(kick_deg=100.0, settle_s=1e-9)
    result, stop, _ = locked_in_stages(run, (10e-9, 16e-9), lead=3e-9)
    assert stops == [10e-9, 16e-9] and stop == 16e-9
    assert result["lock_s"] == pytest.approx(np.log(100.0) * 1e-9, abs=1 / OUTPUT_HZ)
    assert result["error_deg"] == pytest.approx(0.0, abs=0.01)

    # with 1.6 ns it locks at 7.4 ns, after the 10 ns run's window opens
    run, stops = staged_run(lag_deg=95.0, kick_deg=100.0, settle_s=1.6e-9)
    result, stop, _ = locked_in_stages(run, (10e-9, 16e-9), lead=3e-9)
    assert stops == [10e-9, 16e-9] and stop == 16e-9
    assert result["error_deg"] == pytest.approx(5.0, abs=0.01)


def test_a_sample_not_locked_at_the_last_stop_fails():
    run, stops = staged_run(frequency=2.3e9)
    with pytest.raises(MeasureError, match="not locked"):
        locked_in_stages(run, (10e-9, 16e-9), lead=3e-9)
    assert stops == [10e-9, 16e-9]
    run, stops = staged_run(kick_deg=100.0, settle_s=3e-9)
    with pytest.raises(MeasureError, match="not locked"):
        locked_in_stages(run, (10e-9, 16e-9), lead=3e-9)
    assert stops == [10e-9, 16e-9]


def test_stops_are_whole_periods_of_the_input_and_the_grid_apart():
    period = 6 / INPUT_HZ
    assert period / LOCKED_STEP == pytest.approx(round(period / LOCKED_STEP), abs=1e-6)
    gap = (STOPS[-1] - STOPS[0]) / period
    assert gap == pytest.approx(round(gap), abs=1e-6)
    assert STOPS[0] < STOPS[-1]


def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "locked.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2\n1e-12 0.3 nan-ish\n")
    with pytest.raises(MeasureError):
        read_waves(garbled)
    garbled.write_text("0 0.1 0.2\n1e-12 0.3\n")
    with pytest.raises(MeasureError):
        read_waves(garbled)
    garbled.write_text("0 0.1 0.2\n1e-12 0.3 nan\n")
    with pytest.raises(MeasureError):
        read_waves(garbled)
    garbled.write_text("0 0.1 0.2\n")
    with pytest.raises(MeasureError):
        read_waves(garbled)


def test_reads_what_the_deck_writes(tmp_path):
    times, i_wave, q_wave = waves(95.0)
    path = tmp_path / "locked.txt"
    np.savetxt(path, np.column_stack([times, i_wave, q_wave]), fmt="%.10e")
    assert quadrature(*read_waves(path))["error_deg"] == pytest.approx(5.0, abs=0.02)


def stepped_sweep(frequencies):
    """A free-running i whose frequency steps to each code's at the sweep's code changes."""
    times = np.arange(0.0, SWEEP_START + (CODES - 1) * SWEEP_SEGMENT, STEP)
    code = np.clip(np.floor((times - SWEEP_START) / SWEEP_SEGMENT) + 1, 0, CODES - 1).astype(int)
    phase = 2 * np.pi * np.cumsum(np.asarray(frequencies)[code]) * STEP
    return times, np.sin(phase)


def test_free_frequencies_follow_the_codes():
    frequencies = 2.33e9 + 0.021e9 * np.arange(CODES)
    measured = free_frequencies(*stepped_sweep(frequencies))
    assert measured == pytest.approx(list(frequencies), rel=1e-4)
    assert trim_pick(*stepped_sweep(frequencies))[0] == pick_trim(list(frequencies)) == 3


def test_recorded_sweep_picks_as_the_trim_search():
    times, i_wave, _ = read_waves(CASES / "quad_sweep_tt.txt")
    code, frequencies = trim_pick(times, i_wave)
    edges = measure.crossings(list(times), list(i_wave), 0.0)
    stops = [SWEEP_START + index * SWEEP_SEGMENT for index in range(CODES)]
    expected = [measure.mean_frequency([edge for edge in edges if stop - SWEEP_WINDOW <= edge <= stop]) for stop in stops]
    assert frequencies == pytest.approx(expected, rel=1e-9)
    assert code == pick_trim(expected) == 4


def test_falling_sweep_fails():
    frequencies = 2.47e9 - 0.021e9 * np.arange(CODES)
    with pytest.raises(Exception, match="does not rise"):
        trim_pick(*stepped_sweep(frequencies))


def test_runs_of_another_sample_fail():
    sample = np.array([6.7190850552e-04, -1.7441665014e-04])
    check_same_sample(sample, sample.copy())
    check_same_sample(np.zeros(2), np.zeros(2))
    other = np.array([3.8993476248e-04, 2.0461614013e-04])
    with pytest.raises(BenchError):
        check_same_sample(sample, other)
    with pytest.raises(BenchError):
        check_same_sample(other, sample)
    with pytest.raises(BenchError):
        check_same_sample(np.zeros(2), sample)
