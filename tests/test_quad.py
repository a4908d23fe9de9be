import math

import pytest

from measure import MeasureError
from quad import cycle_phases, fold, main, mean_angle, quadrature

STEP = 1e-12


def waves(lag_deg, frequency=2.4e9, stop=6e-9, drift_deg=0.0):
    """i as a sine and q lagging it by lag_deg, plus drift_deg spread evenly over the run."""
    count = int(stop / STEP) + 1
    times = [index * STEP for index in range(count)]
    i_wave = [math.sin(2 * math.pi * frequency * time) for time in times]
    q_wave = [math.sin(2 * math.pi * frequency * time - math.radians(lag_deg + drift_deg * time / stop)) for time in times]
    return times, i_wave, q_wave


def test_fold():
    assert fold(0.0) == 0.0
    assert fold(190.0) == pytest.approx(-170.0)
    assert fold(-190.0) == pytest.approx(170.0)
    assert fold(180.0) == pytest.approx(180.0)
    assert fold(-180.0) == pytest.approx(180.0)
    assert fold(725.0) == pytest.approx(5.0)


def test_exact_quadrature_reads_zero():
    times, i_wave, q_wave = waves(90.0)
    error, hertz, spread = quadrature(times, i_wave, q_wave, 1e-9)
    assert error == pytest.approx(0.0, abs=0.01)
    assert hertz == pytest.approx(2.4e9, rel=1e-6)
    assert spread < 0.01


def test_sign_and_size_of_the_error():
    times, i_wave, q_wave = waves(93.0)
    assert quadrature(times, i_wave, q_wave, 1e-9)[0] == pytest.approx(3.0, abs=0.01)
    times, i_wave, q_wave = waves(84.0)
    assert quadrature(times, i_wave, q_wave, 1e-9)[0] == pytest.approx(-6.0, abs=0.01)


def test_reversed_rotation_reads_near_180():
    times, i_wave, q_wave = waves(-90.0)
    assert abs(quadrature(times, i_wave, q_wave, 1e-9)[0]) == pytest.approx(180.0, abs=0.01)
    times, i_wave, q_wave = waves(-88.0)
    assert quadrature(times, i_wave, q_wave, 1e-9)[0] == pytest.approx(-178.0, abs=0.01)
    times, i_wave, q_wave = waves(-92.0)
    assert quadrature(times, i_wave, q_wave, 1e-9)[0] == pytest.approx(178.0, abs=0.01)


def test_swapped_waves_change_the_answer():
    times, i_wave, q_wave = waves(80.0)
    assert quadrature(times, i_wave, q_wave, 1e-9)[0] == pytest.approx(-10.0, abs=0.01)
    assert quadrature(times, q_wave, i_wave, 1e-9)[0] == pytest.approx(-170.0, abs=0.01)


def test_mean_across_the_wrap():
    assert mean_angle([359.0, 1.0, 359.5, 0.5]) in (pytest.approx(0.0, abs=1e-9), pytest.approx(360.0, abs=1e-9))
    assert mean_angle([80.0, 100.0]) == pytest.approx(90.0)
    assert mean_angle([100.0, 80.0]) == pytest.approx(90.0)


def test_cycle_phases_known_delay():
    period = 1 / 2.4e9
    reference = [index * period for index in range(5)]
    other = [edge + period / 4 for edge in reference]
    assert cycle_phases(reference, other, 2.4e9) == pytest.approx([90.0] * 5)
    assert cycle_phases(other, reference, 2.4e9) == pytest.approx([270.0] * 4)


def test_spread_grows_with_drift():
    times, i_wave, q_wave = waves(90.0, drift_deg=4.0)
    spread = quadrature(times, i_wave, q_wave, 1e-9)[2]
    assert 1.4 < spread < 1.9


def test_unlocked_or_missing_waves_fail(tmp_path):
    times, i_wave, q_wave = waves(90.0, frequency=2.3e9)
    with pytest.raises(MeasureError):
        quadrature(times, i_wave, q_wave, 1e-9)
    times, i_wave, _ = waves(90.0)
    with pytest.raises(MeasureError):
        quadrature(times, i_wave, [0.0] * len(times), 1e-9)
    times, i_wave, q_wave = waves(90.0)
    with pytest.raises(MeasureError):
        quadrature(times, i_wave, q_wave, 10e-9)
    with pytest.raises(MeasureError):
        cycle_phases([0.0, 1e-9], [0.5e-9], 0.0)
    with pytest.raises(MeasureError):
        main(tmp_path)
    (tmp_path / "quad.txt").write_text("0 0.1 0.2\n1e-12 0.3 nan-ish\n")
    with pytest.raises(MeasureError):
        main(tmp_path)


def test_reads_the_deck_output(tmp_path, capsys):
    times, i_wave, q_wave = waves(95.0, stop=8e-9)
    rows = [f"{time:.6e} {i:.6f} {q:.6f}" for time, i, q in zip(times, i_wave, q_wave)]
    (tmp_path / "quad.txt").write_text("\n".join(rows) + "\n")
    main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["error_deg"]) == pytest.approx(5.0, abs=0.02)
    assert float(printed["i_ghz"]) == pytest.approx(2.4, rel=1e-5)
