import math
from pathlib import Path

import pytest

import measure
import pump
from measure import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 150e6


def uneven_times(stop, step=7e-12):
    # uneven steps, as ngspice writes them
    times, time, index = [], 0.0, 0
    while time < stop:
        times.append(time)
        time += step * (0.5 + (index % 3) * 0.5)
        index += 1
    times.append(stop)
    return times


def test_integral_of_a_constant_and_a_ramp():
    times = [0.0, 0.3, 1.0, 2.0]
    assert pump.window_integral(times, [3.0] * 4, 0.25, 0.75) == pytest.approx(1.5)
    assert pump.window_integral(times, times, 0.0, 2.0) == pytest.approx(2.0)
    assert pump.window_integral(times, times, 1.0, 2.0) == pytest.approx(1.5)


def test_integral_outside_the_wave_fails():
    with pytest.raises(MeasureError):
        pump.window_integral([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def pulse_train(widths, current=300e-6, edge=5e-12):
    """Pump output current, one pulse a period starting 1 ns after each reference edge."""
    times, values = [0.0], [0.0]
    for index, width in enumerate(widths):
        start = 2e-9 + index * PERIOD + 1e-9
        sign = 1 if width > 0 else -1
        level = sign * current
        times += [start, start + edge, start + abs(width) - edge, start + abs(width)]
        values += [0.0, level, level, 0.0]
    times.append(2e-9 + len(widths) * PERIOD + 1e-9)
    values.append(0.0)
    return times, values


def test_period_charges_keep_size_and_sign():
    widths = [100e-12, -250e-12, 1e-9]
    times, values = pulse_train(widths)
    edges = [2e-9 + index * PERIOD for index in range(len(widths))]
    flat = [0.85] * len(times)
    charges = pump.period_charges(times, values, flat, 100e-15, edges)
    expected = [300e-6 * (abs(w) - 5e-12) * (1 if w > 0 else -1) for w in widths]
    assert charges == pytest.approx(expected, rel=1e-9)


def test_charge_left_on_the_output_capacitance_is_counted():
    times = [0.0, 1e-9, 20e-9]
    current = [0.0, 0.0, 0.0]
    voltage = [0.85, 0.85, 0.85 + 20e-3 * 19 / 19]
    edges = [3e-9]
    start, stop = edges[0] - 1.5e-9, edges[0] - 1.5e-9 + PERIOD
    rise = 20e-3 * (stop - start) / 19e-9
    assert pump.period_charges(times, current, voltage, 100e-15, edges) == pytest.approx([100e-15 * rise], rel=1e-6, abs=0)
    assert pump.period_charges(times, current, voltage, 0.0, edges) == pytest.approx([0.0])
    with pytest.raises(MeasureError):
        pump.period_charges(times, current, voltage, -1e-15, edges)


def test_charge_gain_of_an_ideal_and_a_weak_pump():
    assert pump.charge_gain(30e-15 + 2e-15, -30e-15 + 2e-15, 100e-12) == pytest.approx(1.0)
    assert pump.charge_gain(15e-15, -15e-15, 100e-12) == pytest.approx(0.5)
    assert pump.charge_gain(-15e-15, 15e-15, 100e-12) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        pump.charge_gain(1e-15, -1e-15, 0.0)


def test_fourier_amplitude_of_a_tone_on_a_drift():
    times = uneven_times(30e-9)
    omega = 2 * math.pi * 150e6
    values = [0.85 + 2e3 * t + 1e-3 * math.sin(omega * t + 0.4) + 0.5e-3 * math.cos(2 * omega * t) for t in times]
    assert pump.fourier_amplitude(times, values, 150e6, 5e-9, 3) == pytest.approx(1e-3, rel=1e-3)
    doubled = [0.85 + 2e-3 * math.cos(omega * t) for t in times]
    assert pump.fourier_amplitude(times, doubled, 150e6, 5e-9, 3) == pytest.approx(2e-3, rel=1e-3)
    assert pump.fourier_amplitude(times, [0.85 + 2e3 * t for t in times], 150e6, 5e-9, 3) < 1e-9


def test_tank_ripple_is_removed_by_cycle_averages():
    times = uneven_times(30e-9, step=2e-12)
    omega, vco = 2 * math.pi * 150e6, 2 * math.pi * 4.884e9
    values = [0.85 + 1e-3 * math.sin(omega * t + 0.4) + 10e-3 * math.sin(vco * t) + 40e-3 * math.cos(2 * vco * t)
              for t in times]
    tank = [math.sin(vco * t + 1.0) for t in times]
    edges = measure.crossings(times, tank, 0.0)
    middles, means = pump.cycle_average(times, values, edges)
    assert pump.fourier_amplitude(middles, means, 150e6, 5e-9, 3) == pytest.approx(1e-3, rel=0.01)
    assert means[5] == pytest.approx(0.85 + 1e-3 * math.sin(omega * middles[5] + 0.4), abs=2e-5)
    with pytest.raises(MeasureError):
        pump.cycle_average(times, values, edges[:2])


def test_fourier_amplitude_needs_whole_periods_inside_the_wave():
    times = uneven_times(20e-9)
    values = [math.sin(2 * math.pi * 150e6 * t) for t in times]
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(times, values, 150e6, 1e-9, 2.5)
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(times, values, 150e6, 1e-9, 3)


def test_spur_from_gain_and_ripple():
    assert pump.spur_dbc(600e6, 1e-3) == pytest.approx(20 * math.log10(0.002))
    assert pump.spur_dbc(600e6, 2e-3) - pump.spur_dbc(600e6, 1e-3) == pytest.approx(20 * math.log10(2))
    assert pump.spur_dbc(600e6, 4e-3) == pytest.approx(-41.94, abs=0.01)
    with pytest.raises(MeasureError):
        pump.spur_dbc(600e6, 0.0)
    with pytest.raises(MeasureError):
        pump.spur_dbc(-600e6, 1e-3)


def test_zero_charge_error_in_either_order():
    points = [(-20e-12, -4e-15), (20e-12, 8e-15), (-50e-12, -13e-15), (50e-12, 17e-15)]
    assert pump.zero_charge_error(points) == pytest.approx(-20e-12 + 40e-12 * 4 / 12, rel=1e-6, abs=0)
    assert pump.zero_charge_error(points[::-1]) == pytest.approx(-20e-12 + 40e-12 * 4 / 12, rel=1e-6, abs=0)
    flipped = [(-error, -charge) for error, charge in points]
    assert pump.zero_charge_error(flipped) == pytest.approx(20e-12 - 40e-12 * 4 / 12)
    with pytest.raises(MeasureError):
        pump.zero_charge_error([(0.0, 1e-15), (20e-12, 5e-15)])


def test_worst_mismatch_in_both_orders():
    up, down = [300.0, 310.0, 305.0], [300.0, 290.0, 300.0]
    assert pump.worst_mismatch_pct(up, down) == pytest.approx(200 * 20 / 600)
    assert pump.worst_mismatch_pct(down, up) == pytest.approx(200 * 20 / 600)
    assert pump.worst_mismatch_pct(up[::-1], down[::-1]) == pytest.approx(200 * 20 / 600)
    with pytest.raises(MeasureError):
        pump.worst_mismatch_pct(up, down[:2])
    with pytest.raises(MeasureError):
        pump.worst_mismatch_pct([300.0, 0.0], [300.0, 300.0])


def test_divider_from_open_voltage_and_short_current():
    top, bottom, vdd = 9e3, 8e3, 1.8
    open_voltage = vdd * bottom / (top + bottom)
    thevenin, current = pump.divider(open_voltage, vdd / top, vdd)
    assert thevenin == pytest.approx(top * bottom / (top + bottom))
    assert current == pytest.approx(vdd / (top + bottom))
    with pytest.raises(MeasureError):
        pump.divider(open_voltage, -vdd / top, vdd)
    with pytest.raises(MeasureError):
        pump.divider(2.0, vdd / top, vdd)


def test_pulse_widths_and_a_pulse_that_never_ends():
    times = [0.0, 1e-9, 1.01e-9, 1.25e-9, 1.26e-9, 3e-9, 3.01e-9, 4e-9]
    values = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert pump.pulse_widths(times, values, 0.9, 0.5e-9, 2e-9) == pytest.approx([0.25e-9])
    with pytest.raises(MeasureError):
        pump.pulse_widths(times, values, 0.9, 2e-9, 4e-9)


def test_garbled_and_missing_waveforms_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "pump_garbled.txt", ["charge", "up_v", "dn_v", "ref_v"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "no_such_file.txt", ["charge"])


def test_missing_log_figure_fails():
    with pytest.raises(pump.BenchError):
        pump.logged("preset_open_v = 0.85\n", "preset_short_a")
    assert pump.logged("preset_open_v = 0.85\n", "preset_open_v") == pytest.approx(0.85)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(pump.BenchError):
        pump.main()


def test_first_pulse_and_a_window_without_one():
    times = [0.0, 1e-9, 1.01e-9, 1.25e-9, 1.26e-9, 3e-9, 3.01e-9, 3.5e-9, 3.51e-9, 4e-9]
    values = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    rise, width = pump.first_pulse(times, values, 0.9, 0.5e-9, 4e-9)
    assert rise == pytest.approx(1.005e-9)
    assert width == pytest.approx(0.25e-9)
    assert pump.first_pulse(times, values, 0.9, 2e-9, 4e-9)[1] == pytest.approx(0.5e-9)
    assert pump.first_pulse(times, values, 0.9, 1.5e-9, 2.9e-9) is None
    assert pump.first_pulse(times[:-3], values[:-3], 0.9, 0.5e-9, 4e-9)[1] == pytest.approx(0.25e-9)
    with pytest.raises(MeasureError):
        pump.first_pulse(times[:-3], values[:-3], 0.9, 2e-9, 4e-9)


def test_first_pulse_order_in_both_orders():
    early, late = (1.0e-9, 0.3e-9), (1.2e-9, 0.3e-9)
    assert pump.first_is_up(early, late) is True
    assert pump.first_is_up(late, early) is False
    assert pump.first_is_up(early, None) is True
    assert pump.first_is_up(None, early) is False
    with pytest.raises(MeasureError):
        pump.first_is_up(None, None)


def test_closing_error_of_a_counted_and_an_ignored_edge():
    reset, lag = 0.25e-9, 1e-9
    counted_up, counted_down = (5e-9, lag + reset), (5e-9 + lag, reset)
    assert pump.closing_error(counted_up, counted_down, lag) == pytest.approx(0.0, abs=1e-15)
    assert pump.closing_error(counted_up, counted_down, 0.0) == pytest.approx(lag)
    ignored_up = (5e-9, PERIOD + lag + reset)
    assert pump.closing_error(ignored_up, (5e-9 + PERIOD + lag, reset), lag) == pytest.approx(PERIOD)
    assert pump.closing_error(counted_down, counted_up, lag) == pytest.approx(2 * lag)
    with pytest.raises(MeasureError):
        pump.closing_error(counted_up, None, lag)


def test_source_pulses_end_before_the_next_edge():
    rises = [1e-9, 4e-9, 4e-9 + PERIOD]
    points = [float(value) for value in pump.edge_pwl(1.8, rises).split()]
    times = points[0::2]
    assert times == sorted(times)
    falls = [time for time, level, after in zip(times, points[1::2], points[3::2]) if level == 1.8 and after == 0]
    assert falls[0] == pytest.approx(rises[1] - 2 * pump.SOURCE_EDGE)
    assert falls[1] == pytest.approx(rises[1] + PERIOD / 2)
    with pytest.raises(pump.BenchError):
        pump.edge_pwl(1.8, [1e-9, 1.2e-9])


def test_closing_cases_close_before_their_edges():
    plan = pump.closing_plan()
    offsets = sorted(round(case["offset"] * 1e12) for case in plan)
    assert offsets == [-3000, -1000, 0, 50, 250, 1000]
    for case, following in zip(plan, plan[1:]):
        assert (following["close"] - case["reopen"]) * PERIOD >= 1e-9 - 1e-15
    settings = {"vdd": 1.8, "corner": "tt", "header": "header.spice", "netlist": CASES.parent.parent / "netlist" / "vco.spice",
                "vctrl": 0.9, "band": 8}
    text, plan, spans, opens, count = pump.closing_deck(settings, "WAVES", 2e-9)
    fb_offsets = pump.closing_offsets(plan, count)
    for case in plan:
        edge, offset = case["edge"], case["offset"]
        assert fb_offsets[edge] == offset
        assert case["close"] < min(edge, edge + offset / PERIOD) - 0.1
        # an ignored feedback edge leaves up on until the next one and its reset
        assert fb_offsets[edge + 1] == offset
        assert case["reopen"] > edge + 1 + (offset + 2e-9) / PERIOD
    assert count > plan[-1]["edge"] + 1
    assert len(spans) == len(plan) and len(opens) == len(plan)
    assert "wrdata WAVES up_v dn_v" in text


def synthetic_bank(offset_hz=0.0, gain_hz_per_v=550e6):
    def frequencies_at(settings, name, points, **_):
        return [5.30e9 + offset_hz - 55e6 * band + gain_hz_per_v * (vctrl - 0.85) for band, vctrl in points]
    return frequencies_at


def test_lock_point_searches_the_band_and_vctrl(monkeypatch, capsys):
    monkeypatch.setattr(pump, "frequencies_at", synthetic_bank())
    # code 9 runs 5 MHz above 4.80 GHz at vpreset, so 4.80 GHz needs vctrl 9 mV below it
    point = pump.lock_point({})
    assert point["band"] == 9
    assert point["vctrl"] == pytest.approx(0.85 - 5e6 / 550e6, abs=1e-6)
    assert "lock_band = 9" in capsys.readouterr().out
    monkeypatch.setattr(pump, "frequencies_at", synthetic_bank(offset_hz=-200e6))
    assert pump.lock_point({})["band"] == 5


def test_lock_point_fails_without_a_band_or_a_tuning_gain(monkeypatch):
    monkeypatch.setattr(pump, "frequencies_at", synthetic_bank(offset_hz=-1e9))
    with pytest.raises(pump.fit.FitError):
        pump.lock_point({})
    monkeypatch.setattr(pump, "frequencies_at", synthetic_bank(gain_hz_per_v=-550e6))
    with pytest.raises(pump.BenchError):
        pump.lock_point({})
