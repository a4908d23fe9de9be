import math
from pathlib import Path

import pytest

import tuning
import vco
from measure import MeasureError

WINDOW = (0.4, 1.3)


def parabola(vctrl):
    return 4.6e9 + 500e6 * (vctrl - 0.4) + 100e6 * (vctrl - 0.4) ** 2


def curve(function, points=(0.4, 0.85, 1.3)):
    return [(vctrl, function(vctrl)) for vctrl in points]


def linear_bank(step=50e6, top=5.2e9, slope=400e6):
    return {code: curve(lambda vctrl, code=code: top - step * code + slope * (vctrl - 0.85)) for code in range(16)}


def test_crossing_of_a_known_parabola():
    vctrl, gain = tuning.crossing(curve(parabola), 4.8e9)
    offset = (-5 + math.sqrt(33)) / 2
    assert vctrl == pytest.approx(0.4 + offset, abs=1e-6)
    assert gain == pytest.approx(500e6 + 200e6 * offset, rel=1e-6)


def test_crossing_of_a_falling_line():
    vctrl, gain = tuning.crossing([(0.4, 5.0e9), (1.3, 4.55e9)], 4.8e9)
    assert vctrl == pytest.approx(0.4 + 0.2 / 0.45 * 0.9)
    assert gain == pytest.approx(-500e6)


def test_crossing_uses_the_points_near_the_target():
    points = curve(parabola, (0.4, 0.74, 0.8, 0.85, 1.3))
    vctrl, gain = tuning.crossing(points, 4.8e9)
    assert vctrl == pytest.approx(0.4 + (-5 + math.sqrt(33)) / 2, abs=1e-6)


def test_crossing_out_of_reach_fails():
    with pytest.raises(MeasureError):
        tuning.crossing(curve(parabola), 5.2e9)


def test_cover_margin_takes_the_weaker_side():
    assert tuning.cover_margin(curve(lambda v: 4.65e9 + (v - 0.4) / 0.9 * 350e6), 4.8e9, WINDOW) == pytest.approx(150e6)
    assert tuning.cover_margin(curve(lambda v: 4.60e9 + (v - 0.4) / 0.9 * 330e6), 4.8e9, WINDOW) == pytest.approx(130e6)
    assert tuning.cover_margin(curve(lambda v: 4.85e9 + (v - 0.4) / 0.9 * 300e6), 4.8e9, WINDOW) == pytest.approx(-50e6)


def test_cover_margin_needs_both_ends_of_the_window():
    with pytest.raises(MeasureError):
        tuning.cover_margin(curve(parabola, (0.5, 0.85, 1.3)), 4.8e9, WINDOW)
    with pytest.raises(MeasureError):
        tuning.cover_margin(curve(parabola, (0.4, 0.85, 1.2)), 4.8e9, WINDOW)


def test_overlap_share_of_two_codes():
    upper = curve(lambda v: 4.8e9 + (v - 0.4) / 0.9 * 200e6)
    lower = curve(lambda v: 4.75e9 + (v - 0.4) / 0.9 * 200e6)
    assert tuning.overlap_share(upper, lower, WINDOW, 0.85) == pytest.approx(3.0)
    apart = curve(lambda v: 4.5e9 + (v - 0.4) / 0.9 * 200e6)
    assert tuning.overlap_share(upper, apart, WINDOW, 0.85) == pytest.approx(-100 / 300)


def test_overlap_share_of_swapped_codes_fails():
    upper = curve(lambda v: 4.8e9 + (v - 0.4) / 0.9 * 200e6)
    lower = curve(lambda v: 4.75e9 + (v - 0.4) / 0.9 * 200e6)
    with pytest.raises(MeasureError):
        tuning.overlap_share(lower, upper, WINDOW, 0.85)


@pytest.mark.parametrize("narrow, wide", [(2, 12), (12, 2)])
def test_least_overlap_finds_the_worst_pair_in_either_order(narrow, wide):
    bank = linear_bank(step=50e6, slope=100e6)
    # a wider step below a code shrinks its overlap with the next code
    for code in range(narrow + 1, 16):
        bank[code] = [(v, f - 30e6) for v, f in bank[code]]
    for code in range(wide + 1, 16):
        bank[code] = [(v, f - 15e6) for v, f in bank[code]]
    share, code = tuning.least_overlap(bank, WINDOW, 0.85)
    assert code == narrow
    # each code tunes 90 MHz, so a step of 80 MHz leaves 10 MHz of overlap
    assert share == pytest.approx(10 / 80)


def test_least_overlap_known_share():
    share, code = tuning.least_overlap(linear_bank(step=50e6, slope=400e6), WINDOW, 0.85)
    assert share == pytest.approx((360e6 - 50e6) / 50e6)
    assert 0 <= code <= 14


def test_pick_code_keeps_the_nearest_neighbour():
    bank = linear_bank(step=50e6)
    # binary search ends on code 7 (4.85 GHz), its neighbour 8 (4.80 GHz) is nearer 4.81 GHz
    assert tuning.pick_code(bank, 4.81e9, 0.85) == 8
    assert tuning.pick_code(bank, 4.835e9, 0.85) == 7
    assert tuning.pick_code(bank, 4.775e9, 0.85) == 8
    assert tuning.pick_code(bank, 6e9, 0.85) == 0
    assert tuning.pick_code(bank, 3e9, 0.85) == 15



def test_search_on_the_middle_frequencies_alone_agrees():
    bank = linear_bank(step=50e6)
    middle = tuning.bank_middle(bank, 0.85)
    for target in (4.81e9, 4.835e9, 4.775e9, 6e9, 3e9):
        assert tuning.search(middle, target) == tuning.pick_code(bank, target, 0.85)
    assert tuning.search(middle, 4.81e9) == 8
    del middle[3]
    with pytest.raises(MeasureError):
        tuning.search(middle, 4.8e9)

def test_garbled_curves_fail():
    with pytest.raises(MeasureError):
        tuning.check_curve([(0.4, 4.8e9)])
    with pytest.raises(MeasureError):
        tuning.check_curve([(0.4, 4.8e9), (0.85, float("nan"))])
    with pytest.raises(MeasureError):
        tuning.check_curve([(0.4, 4.8e9), (0.4, 4.9e9)])
    with pytest.raises(MeasureError):
        tuning.check_curve([(0.4, "4.8e9x"), (0.85, 4.9e9)])
    with pytest.raises(MeasureError):
        tuning.check_curve([(0.4, 4.8e9), (0.85, 0.0)])


def test_bank_with_a_missing_code_fails():
    bank = linear_bank()
    del bank[9]
    with pytest.raises(MeasureError):
        tuning.pick_code(bank, 4.8e9, 0.85)
    with pytest.raises(MeasureError):
        tuning.least_overlap(bank, WINDOW, 0.85)


def test_frequency_at_a_point_not_simulated_fails():
    with pytest.raises(MeasureError):
        tuning.frequency_at(curve(parabola), 0.6)


def sine_run(frequency=4.8e9, amplitude=1.3, stop=4e-9, step=2e-12):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [amplitude * math.sin(2 * math.pi * frequency * time) for time in times]
    return {"code": 8, "vctrl": 0.85, "data": {"vco": (times, values), "supply": (times, [3e-3] * len(times))}}


def test_oscillation_frequency_swing_and_current():
    result = vco.oscillation(sine_run(), 2.5e-9, 4e-9)
    assert result["frequency"] == pytest.approx(4.8e9, rel=1e-5)
    assert result["swing"] == pytest.approx(1.3, rel=1e-3)
    assert result["current"] == pytest.approx(3e-3)


def test_a_stopped_oscillator_fails():
    with pytest.raises(vco.BenchError):
        vco.oscillation(sine_run(amplitude=0.0), 2.5e-9, 4e-9)


def test_charge_of_a_settling_step():
    resistance, capacitance, volts = 2e3, 0.6e-12, 0.06
    tau = resistance * capacitance
    times = [index * 4e-12 for index in range(2001)]
    current = [volts / resistance * math.exp(-time / tau) for time in times]
    assert vco.integral((times, current), 0.0, 8e-9) / volts == pytest.approx(capacitance, rel=1e-3)


def test_subcircuit_ports_follow_continuation_lines():
    text = "* cell\n.subckt ccmilfd tank_p tank_n i_p i_n\n+ q_p q_n ib vdd vss\nm1 a b c d nfet\n.ends\n"
    assert vco.subcircuit_ports(text, "ccmilfd") == ["tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n", "ib", "vdd", "vss"]
    assert vco.instance("xilfd", "ccmilfd", text) == "xilfd tank_p tank_n i_p i_n q_p q_n ib_ilfd vdd 0 ccmilfd"


def test_unknown_or_missing_subcircuit_fails():
    with pytest.raises(vco.BenchError):
        vco.subcircuit_ports(".subckt vco a b\n.ends\n", "ccmilfd")
    with pytest.raises(vco.BenchError):
        vco.instance("xilfd", "ccmilfd", ".subckt ccmilfd tank_p tank_n offset0 vdd vss\n.ends\n")


def schematic_settings(tmp_path):
    root = Path(__file__).resolve().parent.parent
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{root / "netlist" / "coil.spice"}"\n')
    return {"corner": "tt", "vdd": 1.8, "header": str(header), "netlist": str(root / "netlist" / "vco_core.spice"),
            "folder": tmp_path, "loads": [root / "netlist" / f"{name}.spice" for name in vco.LOADS]}


def test_judged_devices_are_the_whole_vco_and_the_injection_pair(tmp_path):
    judged = vco.deck_devices(schematic_settings(tmp_path))
    own = [path for path in judged if path.startswith("xvco.")]
    assert len(own) == 56
    assert {"xvco.xcore.xsw3", "xvco.xcore.xpull_up0_n", "xvco.xcore.xvarhi_p0", "xvco.xcore.xcasc", "xvco.xinv_n2"} <= set(own)
    assert sorted(path for path in judged if not path.startswith("xvco.")) == ["xilfd.xcore.xmja", "xilfd.xcore.xmjb"]
    assert judged["xvco.xcore.xcore_p"] == {"d": "tank_p", "g": "tank_n", "s": "xvco.xcore.tail", "b": "0"}


def test_judged_devices_need_every_netlist(tmp_path):
    settings = schematic_settings(tmp_path)
    settings["loads"] = settings["loads"][1:]
    with pytest.raises(vco.BenchError):
        vco.deck_devices(settings)
