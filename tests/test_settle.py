import math
import subprocess
from pathlib import Path

import numpy
import pytest

import fit
import measure
import settle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_tuning_curve_finds_the_lock_point_and_recentres():
    points = [(v, 4.8e9 + 5e8 * (v - 0.8) + 1e8 * (v - 0.8) ** 2) for v in (0.45, 0.77, 0.8, 0.83, 1.25)]
    lock, coefficients = settle.tuning_curve(points, 0.82)
    assert lock == pytest.approx(0.8, abs=1e-6)
    assert coefficients[0] == pytest.approx(0.0, abs=10.0)
    assert coefficients[1] == pytest.approx(5e8, rel=1e-6)
    assert coefficients[2] == pytest.approx(1e8, rel=1e-5)
    assert coefficients[3] == pytest.approx(0.0, abs=1e3)


def test_tuning_curve_refuses_a_falling_curve_and_a_lock_outside_the_window():
    falling = [(v, 4.8e9 - 5e8 * (v - 0.8)) for v in (0.45, 0.77, 0.8, 0.83, 1.25)]
    with pytest.raises(fit.FitError):
        settle.tuning_curve(falling, 0.8)
    high = [(v, 4.5e9 + 5e8 * (v - 0.8)) for v in (0.45, 0.77, 0.8, 0.83, 1.25)]
    with pytest.raises(fit.FitError):
        settle.tuning_curve(high, 0.8)


def test_delay_is_taken_from_the_last_start_before_each_end():
    starts = [index * 100e-12 for index in range(40)]
    ends = [30e-12 + index * 200e-12 for index in range(15)]
    assert settle.delay_after(starts, ends, 100e-12) == pytest.approx(30e-12, abs=1e-15)
    assert settle.delay_after(starts, [end + 60e-12 for end in ends], 100e-12) == pytest.approx(90e-12, abs=1e-15)
    with pytest.raises(fit.FitError):
        settle.delay_after(starts[20:], ends[:3], 100e-12)


def test_near_moves_by_whole_periods():
    assert settle.near(205e-12, 10e-12, 200e-12) == pytest.approx(5e-12)
    assert settle.near(-190e-12, 10e-12, 200e-12) == pytest.approx(10e-12)


def trapezoid(rise, fall, period=1e-9, cycles=4, step=1e-12):
    times, values = [], []
    for index in range(int(cycles * period / step)):
        t = index * step
        phase = t % period
        if phase < rise:
            value = phase / rise
        elif phase < period / 2:
            value = 1.0
        elif phase < period / 2 + fall:
            value = 1 - (phase - period / 2) / fall
        else:
            value = 0.0
        times.append(t)
        values.append(value)
    return times, values


def test_rise_time_reads_the_rising_edges_only():
    times, values = trapezoid(50e-12, 150e-12)
    assert settle.rise_time(times, values, 0.1, 0.9) == pytest.approx(40e-12, abs=1.5e-12)
    times, values = trapezoid(150e-12, 50e-12)
    assert settle.rise_time(times, values, 0.1, 0.9) == pytest.approx(120e-12, abs=1.5e-12)
    with pytest.raises(measure.MeasureError):
        settle.rise_time(times, [0.05] * len(times), 0.1, 0.9)


def test_input_network_recovers_the_pole():
    fast, slow, tau = 0.6e-12, 0.1e-12, 150e-9
    frequencies = [10 ** (5 + index / 20) for index in range(81)]
    admittances = [2j * math.pi * f * (fast + slow / (1 + 2j * math.pi * f * tau)) for f in frequencies]
    found = settle.input_network(frequencies, admittances)
    assert found[0] == pytest.approx(fast, rel=0.01)
    assert found[1] == pytest.approx(slow, rel=0.02)
    assert found[2] == pytest.approx(tau, rel=0.03)
    with pytest.raises(fit.FitError):
        settle.input_network(frequencies, [-y for y in admittances])
    with pytest.raises(fit.FitError):
        settle.input_network(frequencies[::-1], admittances[::-1])


def test_nearest_band_keeps_the_code_nearest_the_target_once_it_is_bracketed():
    bank = {code: 5.40e9 - 55e6 * code for code in range(16)}
    assert settle.nearest_band({8: bank[8]}) == (None, 11)
    assert settle.nearest_band({8: bank[8], 11: bank[11]}) == (None, 10)
    # 4.80 GHz falls 50 MHz below code 10 and 5 MHz above code 11
    assert settle.nearest_band({10: bank[10], 11: bank[11]}) == (11, None)
    assert settle.nearest_band({10: bank[10] - 40e6, 11: bank[11] - 40e6}) == (10, None)
    slow = {code: 4.70e9 - 55e6 * code for code in range(16)}
    assert settle.nearest_band({8: slow[8]}) == (None, 0)
    with pytest.raises(fit.FitError):
        settle.nearest_band({0: slow[0]})
    with pytest.raises(fit.FitError):
        settle.nearest_band({10: bank[11], 11: bank[10]})
    with pytest.raises(fit.FitError):
        settle.nearest_band({5: float("nan")})


def test_nearest_errors_pair_every_reference_edge_even_when_the_loop_slips():
    reference = [index * 6.667e-9 for index in range(1, 6)]
    feedback = [edge + 30e-12 for edge in reference[:3]] + [edge - 3e-9 for edge in reference[3:]]
    errors = settle.nearest_errors(reference, feedback[::-1])
    assert errors[:3] == pytest.approx([30e-12] * 3)
    assert errors[3] == pytest.approx(-3e-9)
    assert errors[4] == pytest.approx(-3e-9)
    assert settle.nearest_errors([10e-9], [9.9e-9, 10.2e-9]) == pytest.approx([-0.1e-9])
    with pytest.raises(measure.MeasureError):
        settle.nearest_errors(reference, [])


def test_settle_error_is_the_largest_of_the_last_periods_either_way():
    errors = [250e-12] + [1e-12] * 10 + [3e-12, -7e-12] + [2e-12] * 18
    assert settle.settle_error(errors) == pytest.approx(7e-12)
    errors = [250e-12] + [1e-12] * 10 + [-7e-12, 3e-12] + [2e-12] * 18
    assert settle.settle_error(errors) == pytest.approx(7e-12)
    assert settle.settle_error([250e-12, 60e-12] + [1e-12] * 20) == pytest.approx(1e-12)
    with pytest.raises(measure.MeasureError):
        settle.settle_error([1e-12] * 20)
    with pytest.raises(fit.FitError):
        settle.settle_error([1e-12] * 20 + [float("nan")])


def test_agreement_stops_where_the_settling_run_is_within_a_tenth():
    settling = [250e-12, 200e-12, 100e-12, 20e-12, -10e-12, -20e-12]
    model = [250e-12, 230e-12, 110e-12, 30e-12, 80e-12, 80e-12]
    percent, last = settle.agreement(model, settling)
    assert last == 3
    assert percent == pytest.approx(12.0)
    model = [250e-12, 210e-12, 140e-12, 30e-12, 80e-12, 80e-12]
    assert settle.agreement(model, settling)[0] == pytest.approx(16.0)
    never = [250e-12, 200e-12, 150e-12, 100e-12]
    assert settle.agreement(never, [-value for value in never]) == (pytest.approx(200.0), 3)
    with pytest.raises(measure.MeasureError):
        settle.agreement(model[:3], settling)
    with pytest.raises(measure.MeasureError):
        settle.agreement(model, [0.0] + settling[1:])
    assert settle.compared_periods(settling) == 3
    assert settle.compared_periods([-value for value in settling]) == 3
    assert settle.compared_periods(never) == 3


def test_chain_divides_by_its_ratio_and_follows_vctrl(tmp_path):
    deck = tmp_path / "chain.sp"
    deck.write_text("\n".join([
        "* oscillator chain",
        f'.include "{ROOT / "bench" / "behavioural" / "oscillator_chain.spice"}"',
        "vdd vdd 0 1.8",
        "vtune tune 0 pwl(0 0.85 100n 0.85 100.1n 0.86)",
        "rtune tune vctrl 100",
        "xchain vctrl fb vdd 0 oscillator_chain vlock=0.85 k1=5e8 gate_share=0.2 gate_tau=20n bias_share=0 cslow=1f",
        "+ tau=1n delay=100p",
        "cload fb 0 20f",
        ".ic v(xchain.phase)=0 v(xchain.slow)=0.85 v(xchain.gate)=0.85 v(xchain.bias)=0.85 v(vctrl)=0.85",
        ".option method=trap",
        ".tran 20p 300n 0 20p",
        ".control",
        "run",
        f"wrdata {tmp_path / 'fb.txt'} v(fb)",
        f"wrdata {tmp_path / 'eff.txt'} v(xchain.eff)",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and not measure.spice_failures(result.stdout + result.stderr)
    times, values = measure.read_wrdata(tmp_path / "fb.txt", ["fb"])["fb"]
    edges = measure.crossings(times, values, 0.9)
    before = [edge for edge in edges if edge < 100e-9]
    after = [edge for edge in edges if edge > 120e-9]
    assert before[0] == pytest.approx(100e-12, abs=5e-12)
    assert fit.mean_frequency(before) == pytest.approx(4.8e9 / 32, rel=1e-6)
    assert fit.mean_frequency(after) == pytest.approx(4.805e9 / 32, rel=1e-5)
    # a fifth of the step reaches the tank through the gates' 20 ns lag
    times, control = measure.read_wrdata(tmp_path / "eff.txt", ["eff"])["eff"]
    assert numpy.interp(100.5e-9, times, control) == pytest.approx(0.0081, abs=3e-4)
    assert numpy.interp(120.1e-9, times, control) == pytest.approx(0.01 * (1 - 0.2 * math.exp(-1)), abs=2e-4)


def test_admittance_file_is_read_and_garbled_ones_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f" {f:.6e} 0 {2 * math.pi * f * 1e-12:.6e}\n" for f in (1e5, 1e6, 1e7)))
    frequencies, admittances = settle.read_admittance(good)
    assert frequencies == [1e5, 1e6, 1e7]
    assert admittances[1].imag == pytest.approx(2 * math.pi * 1e-6)
    with pytest.raises(settle.BenchError):
        settle.read_admittance(CASES / "settle_input_garbled.txt")
    with pytest.raises(settle.BenchError):
        settle.read_admittance(tmp_path / "none.txt")


def test_garbled_settling_waves_fail(tmp_path):
    waves = tmp_path / "settle.txt"
    waves.write_text((CASES / "settle_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(waves, ["ref", "fb", "vctrl"])


def test_cycle_mean_averages_over_the_window_only():
    times = [index * 1e-12 for index in range(2001)]
    values = [0.8 + 0.1 * math.sin(2 * math.pi * t / 200e-12) for t in times]
    assert settle.cycle_mean(times, values, 100e-12, 1100e-12) == pytest.approx(0.8, abs=1e-6)
    ramp = [t / 1e-9 for t in times]
    assert settle.cycle_mean(times, ramp, 0.5e-9, 1.5e-9) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(fit.FitError):
        settle.cycle_mean(times, values, 1.5e-9, 2.5e-9)


def test_stage_lines_reach_the_progress_file_and_never_read_as_figures(tmp_path):
    import re

    import loop

    progress = loop.Progress(tmp_path)
    progress("presets started")
    progress("presets done, vctrl 0.8593 V, 321 s cpu")
    lines = (tmp_path / "progress.log").read_text().splitlines()
    assert [line.split(": ", 1)[1] for line in lines] == ["presets started", "presets done, vctrl 0.8593 V, 321 s cpu"]
    assert all(line.startswith("loop bench, 0 min 0") for line in lines)
    assert not any(re.match(r"\s*[A-Za-z_]\w*\s*=", line) for line in lines)
    loop.Progress(tmp_path)
    assert (tmp_path / "progress.log").read_text() == ""
