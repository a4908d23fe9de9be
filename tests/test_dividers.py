import bisect
import math

import pytest

import dividers
from measure import MeasureError, read_wrdata


def toggles_after(triggers, delay, skip=()):
    """Output toggle times, one a trigger edge, less the trigger indices in skip."""
    return [edge + delay for index, edge in enumerate(triggers) if index not in skip]


def square(times, toggles, low, high, ramp=20e-12):
    """A wave that starts low and toggles at each time in toggles with a linear ramp."""
    values = []
    for time in times:
        count = bisect.bisect_right(toggles, time)
        level = high if count % 2 else low
        if count:
            since = time - toggles[count - 1]
            if since < ramp:
                before = low if count % 2 else high
                level = before + (level - before) * since / ramp
        values.append(level)
    return values


def rising(toggles):
    return toggles[0::2]


def falling(toggles):
    return toggles[1::2]


def input_edges(parts):
    """Rising and falling zero crossings of the piecewise sine."""
    up, down = [], []
    for start, stop, frequency, _ in parts:
        cycles = round((stop - start) * frequency)
        up += [start + index / frequency for index in range(cycles)]
        down += [start + (index + 0.5) / frequency for index in range(cycles)]
    return up, down


def chain_waves(delays, skip=(), step=5e-12):
    """Ideal chain waves over the sweep plan, each stage toggling a fixed delay after its trigger."""
    parts, _ = dividers.sweep_plan()
    stop = parts[-1][1]
    times = [index * step for index in range(int(stop / step) + 1)]
    up, down = input_edges(parts)
    d1 = toggles_after(down, delays["div1"], skip)
    d2 = toggles_after(falling(d1), delays["div2"])
    c600 = toggles_after(sorted(d2), delays["c2c"])
    c300 = toggles_after(rising(c600), delays["tspc"])
    fb = toggles_after(rising(c300), delays["tspc"])
    clk75 = toggles_after(rising(fb), delays["tspc"])

    def sine(time, shift=0.0):
        for start, end, frequency, amplitude in parts:
            if time < end:
                return amplitude * math.sin(2 * math.pi * frequency * (time - start - shift))
        return 0.0

    waves = {"vin": (times, [sine(time) for time in times]), "vq": (times, [sine(time, 1e-12) for time in times])}
    waves["vd1"] = (times, square(times, d1, -0.3, 0.3))
    waves["vd2"] = (times, square(times, d2, -0.3, 0.3))
    for name, toggles in (("c600", c600), ("c300", c300), ("fb", fb), ("clk75", clk75)):
        waves[name] = (times, square(times, toggles, 0.0, 1.8))
    for name in dividers.SUPPLIES:
        waves[f"i_{name}"] = (times, [0.2e-3] * len(times))
    return waves


DELAYS = {"div1": 100e-12, "div2": 120e-12, "c2c": 200e-12, "tspc": 150e-12}


@pytest.fixture(scope="module")
def good_chain():
    return dividers.check_chain(chain_waves(DELAYS), 1.8)


def test_ideal_chain_passes_with_known_delay(good_chain):
    assert good_chain["div_fail_points"] == 0
    assert good_chain["chain_bad_periods"] == 0
    assert good_chain["div_ratio"] == 16
    assert good_chain["delay_ns"] == pytest.approx(0.73, abs=0.002)
    assert good_chain["delay_spread_ps"] == pytest.approx(0.0, abs=1.0)
    assert good_chain["c600_duty_pct"] == pytest.approx(50, abs=1)
    assert good_chain["iq_skew_ps"] == pytest.approx(1.0, abs=0.1)
    assert good_chain["idd_div1_ma"] == pytest.approx(0.2)
    assert good_chain["idd_tspc_ma"] == pytest.approx(0.6)


def test_missing_first_divider_period_fails_its_point():
    parts, begins = dividers.sweep_plan()
    up, down = input_edges(parts)
    middle = (begins[4] + parts[4][1]) / 2
    index = next(number for number, edge in enumerate(down) if edge > middle)
    figures = dividers.check_chain(chain_waves(DELAYS, skip=(index, index + 1)), 1.8)
    assert figures["div_fail_points"] == 1
    assert figures["chain_bad_periods"] >= 1


def test_period_counts_catch_wrong_ratios():
    inputs = [index * 1e-9 for index in range(40)]
    halved = [index * 2e-9 + 0.1e-9 for index in range(20)]
    assert dividers.bad_periods(inputs, halved, 2, 0.0, 40e-9) == (0, 19)
    # nine periods of four edges, and nine periods missing
    assert dividers.bad_periods(inputs, inputs[::4], 2, 0.0, 40e-9) == (18, 9)
    bad, _ = dividers.bad_periods(inputs, [edge + 0.1e-9 for edge in inputs], 2, 0.0, 40e-9)
    assert bad > 0
    assert dividers.bad_periods(inputs, [], 2, 0.0, 40e-9)[0] >= 18
    with pytest.raises(MeasureError):
        dividers.bad_periods(inputs, halved, 2, 5e-9, 5e-9)


def test_chain_delay_traces_the_last_edge_before():
    first = [0.0, 1.0, 2.0, 3.0]
    second = [0.3, 2.3]
    assert dividers.chain_delay([second, first], 2.45) == pytest.approx(0.45)
    assert dividers.chain_delay([first], 2.45) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        dividers.chain_delay([second], 0.2)


def test_traced_periods_hold_across_a_frequency_step():
    inputs = [index * 1.0 for index in range(20)] + [20 + index * 1.3 for index in range(20)]
    outputs = [edge + 0.9 for edge in inputs[::2]]
    assert dividers.traced_bad_periods([inputs], outputs, 2, 0.0, 50.0)[:2] == (0, 19)
    slipped = outputs[:10] + outputs[11:]
    assert dividers.traced_bad_periods([inputs], slipped, 2, 0.0, 50.0)[0] == 1


def test_highest_working_frequency_in_either_order():
    assert dividers.highest_working([1.0, 2.0, 3.0, 4.0], [True, True, False, True]) == 2.0
    assert dividers.highest_working([4.0, 3.0, 2.0, 1.0], [True, False, True, True]) == 2.0
    assert dividers.highest_working([1.0, 2.0], [False, True]) == 0.0
    with pytest.raises(MeasureError):
        dividers.highest_working([1.0, 2.0], [True])


def test_duty_and_rail_levels():
    times = [index * 1e-12 for index in range(10001)]
    toggles = [step * 1e-9 + offset for step in range(10) for offset in (0.0, 0.3e-9)]
    values = square(times, toggles, 0.1, 1.7, ramp=1e-12)
    up, down = rising(toggles), falling(toggles)
    assert dividers.duty(up, down, 0.0, 10e-9) == pytest.approx(0.3, abs=0.002)
    assert dividers.duty(down, up, 0.0, 10e-9) == pytest.approx(0.7, abs=0.002)
    low, high = dividers.rail_levels(times, values, up, 0.0, 10e-9)
    assert (low, high) == (pytest.approx(0.1), pytest.approx(1.7))
    with pytest.raises(MeasureError):
        dividers.rail_levels(times, values, up[:1], 0.0, 10e-9)


def test_average_of_a_ramp():
    times = [index * 1e-9 for index in range(11)]
    assert dividers.average(times, [2 * time for time in times], 0.0, 10e-9) == pytest.approx(10e-9)
    with pytest.raises(MeasureError):
        dividers.average(times, times, 5e-9, 4e-9)


def test_tspc_check_finds_the_first_failing_clock():
    parts, _ = dividers.tspc_plan()
    times = [index * 5e-12 for index in range(int(parts[-1][1] / 5e-12) + 1)]
    clock = [edge for start, stop, frequency, _ in parts
             for edge in (start + (index + offset) / frequency for index in range(round((stop - start) * frequency))
                          for offset in (0.0, 0.5))]
    up = rising(clock)
    good = [edge + 50e-12 for edge in up]
    # above 2.1 GHz the stage follows its clock instead of dividing
    limit = next(start for start, _, frequency, _ in parts if frequency > 2.1e9)
    output = sorted([edge for edge in good if edge < limit] + [edge + 50e-12 for edge in clock if edge >= limit])
    waves = {}
    for index in (1, 2, 3):
        waves[f"t{index}_clk"] = (times, square(times, clock, 0.0, 1.8, ramp=5e-12))
        waves[f"t{index}_out"] = (times, square(times, good if index > 1 else output, 0.0, 1.8, ramp=5e-12))
    figures = dividers.check_tspc(waves, 1.8)
    assert figures["tspc_c300_fmax_mhz"] == pytest.approx(2100)
    assert figures["tspc_fb_fmax_mhz"] == pytest.approx(max(dividers.TSPC_HZ) / 1e6)
    assert figures["tspc_c300_margin"] == pytest.approx(3.5)


def test_flat_feedback_fails_every_period():
    waves = chain_waves(DELAYS)
    times = waves["fb"][0]
    waves["fb"] = (times, [0.0] * len(times))
    figures = dividers.check_chain(waves, 1.8)
    working = dividers.check_chain(chain_waves(DELAYS), 1.8)
    assert working["chain_bad_periods"] == 0
    assert figures["chain_bad_periods"] > 10
    assert "delay_ns" not in figures and "div_ratio" not in figures


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("0 1 2\n1e-12 1 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vin", "vd1"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", ["vin"])


def test_ports_read_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd ref fb\n+ loop_open vdd vss\nx1 a b c\n.ends pfd\n")
    assert dividers.ports(netlist, "pfd") == ["ref", "fb", "loop_open", "vdd", "vss"]
    line = dividers.instance({"netlist": netlist}, "xpfd", "pfd", {"fb": "fb", "vdd": "vdd", "vss": "0"})
    assert line == "xpfd pfd_ref fb pfd_loop_open vdd 0 pfd"
    with pytest.raises(dividers.BenchError):
        dividers.ports(netlist, "cp")


def test_segments_hold_whole_periods():
    parts, begins = dividers.sweep_plan()
    for (start, stop, frequency, _), begin in zip(parts, begins):
        assert (stop - start) * frequency == pytest.approx(round((stop - start) * frequency), abs=1e-6)
        assert start < begin < stop
    assert parts[0][2:] == dividers.START
    assert parts[1][2:] == dividers.NOMINAL
    assert sorted(part[2:] for part in parts) == sorted(
        (frequency, amplitude) for frequency in dividers.SWEEP_HZ for amplitude in dividers.SWEEP_V)


def start_waves(failing):
    step = 5e-12
    times = [index * step for index in range(int(dividers.START_STOP / step) + 1)]
    waves = {}
    for index, frequency in enumerate(dividers.START_HZ, 1):
        cycles = int(dividers.START_STOP * frequency)
        down = [(number + 0.5) / frequency for number in range(cycles)]
        d1 = [edge + 80e-12 for edge in down]
        d2 = [edge + 90e-12 for edge in falling(d1)]
        if index in failing:
            # the second divider follows its clock instead of dividing
            d2 = sorted(d2 + [edge + 90e-12 for edge in rising(d1)])
        waves[f"s{index}_in"] = (times, [math.sin(2 * math.pi * frequency * time) for time in times])
        waves[f"s{index}_d1"] = (times, square(times, d1, -0.3, 0.3))
        waves[f"s{index}_d2"] = (times, square(times, d2, -0.3, 0.3))
    return waves


def test_start_up_counts_each_failing_frequency():
    assert dividers.check_start(start_waves(())) == {"start_fail_points": 0}
    assert dividers.check_start(start_waves((2,))) == {"start_fail_points": 1}
    assert dividers.check_start(start_waves((1, 2))) == {"start_fail_points": 2}
