import math

import pytest

from measure import MeasureError
from monitor import CASES, decision, expected_flag, judge, level, main, sample_period

SUPPLY = 1.8
PERIOD = 1 / 2.4e9


def steady(volts, stop=2e-9, step=2e-12, ripple=0.0):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [volts + ripple * math.sin(2 * math.pi * 2.4e9 * time) for time in times]


def test_sample_period_known_phases():
    times = [index * 1e-12 for index in range(2001)]
    ramp = [time * 1e9 for time in times]
    samples = sample_period(times, ramp, period=1e-9, count=4)
    assert samples == pytest.approx([1.0, 1.25, 1.5, 1.75])


def test_sample_period_needs_a_whole_period():
    times, values = steady(1.8, stop=0.3e-9)
    with pytest.raises(MeasureError):
        sample_period(times, values)


def test_levels():
    assert level(1.75, SUPPLY) == 1
    assert level(0.05, SUPPLY) == 0
    assert level(0.9, SUPPLY) is None
    assert level(1.6, SUPPLY) is None
    assert level(0.2, SUPPLY) is None
    with pytest.raises(MeasureError):
        level(1.0, 0.0)


def test_decision_needs_every_sample():
    assert decision([1.8, 1.79, 1.75], SUPPLY) == 1
    assert decision([0.0, 0.1], SUPPLY) == 0
    assert decision([1.8, 0.0], SUPPLY) is None
    assert decision([0.0, 1.8], SUPPLY) is None
    assert decision([1.8, 1.0], SUPPLY) is None
    with pytest.raises(MeasureError):
        decision([], SUPPLY)


def test_expected_flag_at_the_trip_point():
    assert [expected_flag(error) for error in (0, 5, -5, 7, -7)] == [0, 0, 0, 1, 1]


def healthy():
    waves = {}
    for tag, (error, rotation) in CASES.items():
        times, flag = steady(SUPPLY * expected_flag(error))
        waves[tag] = (times, flag, steady(SUPPLY * rotation)[1])
    return waves


def test_healthy_monitor_has_no_wrong_decision():
    figures = judge(healthy(), SUPPLY)
    assert figures["wrong_flags"] == 0
    assert figures["wrong_rotations"] == 0
    assert figures["flag_p7"] == 1 and figures["flag_m5"] == 0
    assert figures["rotation_p0"] == 1 and figures["rotation_reverse"] == 0


def test_wrong_flags_are_counted_either_way():
    waves = healthy()
    times = waves["m7"][0]
    waves["m7"] = (times, steady(0.0)[1], waves["m7"][2])
    waves["p5"] = (times, steady(SUPPLY)[1], waves["p5"][2])
    figures = judge(waves, SUPPLY)
    assert figures["wrong_flags"] == 2
    assert figures["flag_m7"] == 0 and figures["flag_p5"] == 1


def test_flag_between_the_rails_is_wrong():
    waves = healthy()
    waves["p7"] = (waves["p7"][0], steady(0.9)[1], waves["p7"][2])
    figures = judge(waves, SUPPLY)
    assert figures["wrong_flags"] == 1
    assert figures["flag_p7"] == -1


def test_reversed_rotation_and_ripple_are_counted_per_sample():
    waves = healthy()
    times = waves["p0"][0]
    waves["reverse"] = (times, waves["reverse"][1], steady(SUPPLY)[1])
    assert judge(waves, SUPPLY)["wrong_rotations"] == 24
    waves = healthy()
    waves["p5"] = (times, waves["p5"][1], steady(1.3, ripple=0.6)[1])
    figures = judge(waves, SUPPLY)
    assert 0 < figures["wrong_rotations"] < 24
    assert figures["rotation_p5"] == -1


def test_missing_or_garbled_input_fails(tmp_path):
    waves = healthy()
    del waves["m5"]
    with pytest.raises(MeasureError):
        judge(waves, SUPPLY)
    with pytest.raises(MeasureError):
        main(tmp_path, SUPPLY)
    for tag in CASES:
        (tmp_path / f"case_{tag}.txt").write_text("0 0 1.8\n1e-12 0 1.8\n")
    (tmp_path / "case_p7.txt").write_text("0 0 1.8\n1e-12 zero 1.8\n")
    with pytest.raises(MeasureError):
        main(tmp_path, SUPPLY)


def test_reads_the_deck_output(tmp_path, capsys):
    for tag, (times, flag, rotation) in healthy().items():
        rows = [f"{time:.6e} {a:.4f} {b:.4f}" for time, a, b in zip(times, flag, rotation)]
        (tmp_path / f"case_{tag}.txt").write_text("\n".join(rows) + "\n")
    main(tmp_path, SUPPLY)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["wrong_flags"] == "0"
    assert printed["wrong_rotations"] == "0"
    assert printed["flag_m7"] == "1"
