import math

import pytest

from measure import (MeasureError, count_in, crossings, cycles_between, error_ratio, largest_error, line_at, line_root, mean_frequency,
                     parabola_at, parabola_root, phase_errors, read_wrdata)


def sine(frequency, phase=0.0, stop=10e-9, step=1e-12):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [math.sin(2 * math.pi * frequency * time + phase) for time in times]


def test_rising_crossings_of_a_sine():
    times, values = sine(4.8e9)
    edges = crossings(times, values, 0.0)
    assert edges[0] == pytest.approx(1 / 4.8e9, abs=0.05e-12)
    assert edges[1] - edges[0] == pytest.approx(1 / 4.8e9, rel=1e-4)


def test_falling_crossings_sit_half_a_period_later():
    times, values = sine(2.4e9)
    rising = crossings(times, values, 0.0, rising=True)
    falling = crossings(times, values, 0.0, rising=False)
    assert falling[0] == pytest.approx(0.5 / 2.4e9, abs=0.05e-12)
    assert rising[0] - falling[0] == pytest.approx(0.5 / 2.4e9, rel=1e-4)


def test_count_and_frequency():
    times, values = sine(4.8e9, stop=70e-9)
    edges = crossings(times, values, 0.0)
    assert count_in(edges, 0.1e-9, 0.1e-9 + 320 / 4.8e9) == 320
    assert count_in(edges, 0.1e-9, 0.1e-9 + 32 / 4.8e9) == 32
    assert mean_frequency(edges) == pytest.approx(4.8e9, rel=1e-6)
    assert mean_frequency(crossings(*sine(2.4e9, stop=20e-9), 0.0)) == pytest.approx(2.4e9, rel=1e-6)


def test_cycles_between_ends_on_edges_and_drifting():
    times, values = sine(4.8e9, stop=70e-9)
    edges = crossings(times, values, 0.0)
    period = 1 / 4.8e9
    # an end 1 ps after an edge and the other 1 ps before one: the edge count reads 321, the phase 320
    start, stop = edges[3] + 1e-12, edges[3] + 320 * period + 1e-12
    assert count_in(edges, start - 2e-12, stop) == 321
    cycles, whole = cycles_between(edges, start - 2e-12, stop)
    assert whole == 320 and cycles == pytest.approx(320 + 2e-12 / period, abs=1e-3)
    assert cycles_between(edges, start, start + 32 * period)[1] == 32
    assert cycles_between(edges, start, start + 16 * period + 0.3 * period)[0] == pytest.approx(16.3, abs=1e-3)
    # a divider that counts 33 where 32 are due moves the count by whole cycles
    assert cycles_between(edges, start, start + 330 * period)[1] == 330


@pytest.mark.parametrize("edges, start, stop", [
    ([0.0, 1.0, 2.0], 0.5, 0.5),     # empty window
    ([0.0, 1.0, 2.0], -0.5, 1.5),    # before the first edge
    ([0.0, 1.0, 2.0], 0.5, 2.5),     # after the last edge
    ([0.0, 2.0, 1.0, 3.0], 0.5, 2.5),  # out of order
    ([], 0.0, 1.0),
])
def test_cycles_between_refuses_bad_input(edges, start, stop):
    with pytest.raises(MeasureError):
        cycles_between(edges, start, stop)


def test_phase_error_sign_and_size():
    period = 1 / 150e6
    reference = [index * period for index in range(12)]
    late = [edge + 250e-12 - index * 10e-12 for index, edge in enumerate(reference)]
    early = [edge - 250e-12 + index * 10e-12 for index, edge in enumerate(reference)]
    assert phase_errors(reference, late)[0] == pytest.approx(250e-12)
    assert phase_errors(reference, early)[0] == pytest.approx(-250e-12)
    assert error_ratio(phase_errors(reference, late), 10) == pytest.approx(150 / 250)
    assert error_ratio(phase_errors(reference, early), 10) == pytest.approx(150 / 250)


def test_ratio_turns_negative_when_the_error_changes_sign():
    errors = [200e-12, 100e-12, -50e-12]
    assert error_ratio(errors, 2) == pytest.approx(-0.25)


def test_largest_error_in_both_orders():
    assert largest_error([10e-12, -30e-12, 20e-12]) == -30e-12
    assert largest_error([20e-12, -30e-12, 10e-12]) == -30e-12
    assert largest_error([-10e-12, 30e-12]) == 30e-12
    assert largest_error([30e-12, -10e-12]) == 30e-12


def test_unlocked_feedback_fails():
    period = 1 / 150e6
    reference = [index * period for index in range(5)]
    with pytest.raises(MeasureError):
        phase_errors(reference, [period * 2.5])


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["a", "b"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(MeasureError):
        read_wrdata(backwards, ["a"])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        error_ratio([0.0, 1e-12], 1)
    with pytest.raises(MeasureError):
        error_ratio([1e-12], 10)
    with pytest.raises(MeasureError):
        count_in([1.0], 2.0, 1.0)
    with pytest.raises(MeasureError):
        mean_frequency([1.0, 2.0])


def test_reads_two_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 5.0\n 1e-12 2.0 6.0\n")
    waves = read_wrdata(path, ["a", "b"])
    assert waves["a"][1] == [1.0, 2.0]
    assert waves["b"][1] == [5.0, 6.0]


def test_parabola_root_on_a_curved_tuning_law():
    def frequency(vctrl):
        return 4.8e9 + 600e6 * (vctrl - 0.85) - 300e6 * (vctrl - 0.85) ** 2

    points = [(vctrl, frequency(vctrl)) for vctrl in (0.82, 0.85, 0.88)]
    assert parabola_root(points, 4.81e9) == pytest.approx(0.8668079, abs=1e-6)
    assert parabola_root(list(reversed(points)), 4.79e9) == pytest.approx(0.8334700, abs=1e-6)
    falling = [(vctrl, 9.6e9 - f) for vctrl, f in points]
    assert parabola_root(falling, 9.6e9 - 4.81e9) == pytest.approx(0.8668079, abs=1e-6)
    straight = [(0.8, 4.77e9), (0.85, 4.80e9), (0.9, 4.83e9)]
    assert parabola_root(straight, 4.815e9) == pytest.approx(0.875)


def test_parabola_at_three_points():
    assert parabola_at([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 1.5) == pytest.approx(2.25)
    assert parabola_at([2.0, 0.0, 1.0], [4.0, 0.0, 1.0], -1.0) == pytest.approx(1.0)


def test_parabola_rejects_bad_points():
    with pytest.raises(MeasureError):
        parabola_root([(0.8, 1.0), (0.8, 2.0), (0.9, 3.0)], 2.5)
    with pytest.raises(MeasureError):
        parabola_root([(0.8, 1.0), (0.9, 2.0)], 1.5)
    with pytest.raises(MeasureError):
        parabola_root([(0.0, 1.0), (1.0, 2.0), (2.0, 1.0)], 5.0)
    with pytest.raises(MeasureError):
        parabola_at([0.0, 0.0, 1.0], [1.0, 2.0, 3.0], 0.5)


def test_spice_failures_flags_each_kind_and_passes_a_clean_log():
    from measure import spice_failures
    clean = "Circuit: davquad\nNo. of Data Rows : 8877\nNote: Simulation executed from .control section\n"
    assert spice_failures(clean) == []
    broken = clean + "Error: unknown subckt: xdut\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert len(spice_failures(broken)) == 2
    stepping = "Warning: singular matrix:  check node xdut.ka\nNote: Source stepping completed\n"
    assert spice_failures(stepping) == []
    assert spice_failures(stepping, singular=True)
    assert spice_failures("  fatal error in model\n")
    assert spice_failures("run simulation(s) aborted\n")


def test_line_root_in_both_orders():
    points = [(0.83, 4.7898e9), (0.87, 4.8102e9)]
    assert line_root(points, 4.80e9) == pytest.approx(0.85, abs=1e-9)
    assert line_root(list(reversed(points)), 4.80e9) == pytest.approx(0.85, abs=1e-9)
    falling = [(0.83, 11.8e-9), (0.87, 11.4e-9)]
    assert line_root(falling, 11.5e-9) == pytest.approx(0.86, abs=1e-9)


def test_line_at_two_points():
    assert line_at([0.83, 0.87], [11.8e-9, 11.4e-9], 0.86) == pytest.approx(11.5e-9, rel=1e-9, abs=0)
    assert line_at([0.87, 0.83], [11.4e-9, 11.8e-9], 0.84) == pytest.approx(11.7e-9, rel=1e-9, abs=0)


def test_line_needs_two_distinct_points():
    with pytest.raises(MeasureError):
        line_root([(0.85, 4.8e9)], 4.8e9)
    with pytest.raises(MeasureError):
        line_root([(0.85, 4.7e9), (0.85, 4.9e9)], 4.8e9)
    with pytest.raises(MeasureError):
        line_root([(0.83, 4.8e9), (0.87, 4.8e9)], 4.81e9)
    with pytest.raises(MeasureError):
        line_at([0.85, 0.85], [1.0, 2.0], 0.85)
