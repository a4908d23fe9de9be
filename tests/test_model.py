import math
import random

import numpy
import pytest

from loop_model import Filter, Interval, LoopModel, default_parameters

PERIOD = 1 / 150e6


def closed_loop(extra=None, close_at=0.5e-6):
    parameters = default_parameters()
    parameters.update(extra or {})
    model = LoopModel(parameters)
    model.control(0.0, 8, 4, 1, 1)
    model.control(close_at, 8, 4, 1, 0)
    return model


def rising(edges, name):
    return [time for time, signal, level in edges if signal == name and level == 1]


def test_locked_loop_holds_32_vco_cycles_a_reference_period():
    model = closed_loop()
    model.run_until(6e-6)
    before = model.vco_cycles()
    edges = model.run_until(6e-6 + 100 * PERIOD)
    assert model.vco_cycles() - before == pytest.approx(3200, abs=0.01)
    assert model.vco_hz() == pytest.approx(4.8e9, rel=1e-6)
    assert model.ilfd_locked()
    reference, feedback = rising(edges, "ref"), rising(edges, "fb")
    assert len(feedback) == pytest.approx(len(reference), abs=1)
    assert abs(model.phase_error_s()) < 1e-12


def test_divider_levels_in_lock():
    model = closed_loop()
    model.run_until(6e-6)
    edges = model.run_until(6e-6 + 50 * PERIOD)
    span = 50 * PERIOD
    assert len(rising(edges, "c600")) == pytest.approx(600e6 * span, abs=1)
    assert len(rising(edges, "c300")) == pytest.approx(300e6 * span, abs=1)
    assert len(rising(edges, "fb")) == pytest.approx(150e6 * span, abs=1)
    assert len(rising(edges, "clk75")) == pytest.approx(75e6 * span, abs=1)
    times = [time for time, _, _ in edges]
    assert times == sorted(times)


def test_adler_mean_frequency_of_an_unlocked_divider():
    parameters = default_parameters()
    model = LoopModel(parameters)
    free = parameters["ilfd"]["free_hz"][4]
    low = free * 0.032
    high = free * 0.05

    # below the range the output is pulled up from half the vco toward the free-running frequency
    vco = 2 * (free - 0.05 * free)
    detuning = vco / 2 - free
    expected = vco / 2 + math.sqrt(detuning ** 2 - low ** 2)
    assert model.ilfd_hz(vco) == pytest.approx(expected, rel=1e-12)
    assert vco / 2 < model.ilfd_hz(vco) < free

    # above the range the long side applies, with the opposite sign
    vco = 2 * (free + 0.07 * free)
    detuning = vco / 2 - free
    expected = vco / 2 - math.sqrt(detuning ** 2 - high ** 2)
    assert model.ilfd_hz(vco) == pytest.approx(expected, rel=1e-12)
    assert free < model.ilfd_hz(vco) < vco / 2

    # inside the lopsided range it follows half the vco exactly
    for share in (-0.031, 0.0, 0.049):
        assert model.lock_state(2 * free * (1 + share))
        assert model.ilfd_hz(2 * free * (1 + share)) == 2 * free * (1 + share) / 2
    for share in (-0.033, 0.051):
        assert not model.lock_state(2 * free * (1 + share))


def test_unlocked_divider_beats_in_the_edge_stream():
    # band 12 sits far below the range, as in a band search probe
    model = LoopModel(default_parameters())
    model.control(0.0, 12, 4, 1, 1)
    model.run_until(2e-6)
    edges = model.run_until(4e-6)
    vco = model.vco_hz()
    assert not model.ilfd_locked()
    measured = 4 * len(rising(edges, "c600")) / 2e-6
    assert measured == pytest.approx(model.ilfd_hz(vco), rel=2e-3)
    assert measured > vco / 2 * 1.01


def test_free_running_divider_with_the_vco_stopped():
    model = LoopModel(default_parameters())
    model.control(0.0, 8, 6, 0, 1)
    edges = model.run_until(2e-6)
    assert model.vco_hz() == 0
    assert not model.ilfd_locked()
    measured = 4 * len(rising(edges, "c600")) / 2e-6
    assert measured == pytest.approx(2.40e9 * 1.03, rel=2e-3)
    assert len(rising(edges, "clk75")) == pytest.approx(measured / 32 * 2e-6, abs=1)


def test_injection_scale_zero_never_locks():
    model = closed_loop({"ilfd_injection_scale": 0.0})
    model.run_until(1e-6)
    assert not model.ilfd_locked()


def test_filter_step_response_against_its_closed_form():
    values = default_parameters()["filter"]
    r1, c1, c2, r3 = values["r1_ohm"], values["c1_f"], values["c2_f"], values["r3_ohm"]
    c3 = 0.8e-12
    current = 100e-6
    network = Filter(values, {"vpreset_v": 0.9, "thevenin_ohm": 5e3})
    interval = Interval(network.modes(False, c3), [0.0, 0.0, 0.0], current, 0.9, c2)

    # v3(s) = I (1 + s r1 c1) / (s^2 d(s)), with d the quadratic below
    d2 = c2 * r1 * c1 * r3 * c3
    d1 = c2 * (r1 * c1 + r3 * c3) + c1 * r3 * c3 + c3 * r1 * c1
    d0 = c1 + c2 + c3
    poles = numpy.roots([d2, d1, d0]).real

    def closed_form(t):
        total = c1 + c2 + c3
        ramp = current * t / total
        # residue of the double pole at zero gives the step offset
        offset = current * (r1 * c1 * d0 - d1) / d0 ** 2
        tail = 0.0
        for pole in poles:
            other = [p for p in poles if p != pole][0]
            residue = current * (1 + pole * r1 * c1) / (pole ** 2 * d2 * (pole - other))
            tail += residue * math.exp(pole * t)
        return ramp + offset + tail

    for t in (0.5e-9, 2e-9, 5e-9, 20e-9, 100e-9, 1e-6):
        assert interval.vctrl(t) == pytest.approx(closed_form(t), rel=1e-7, abs=1e-12)
    total = c1 + c2 + c3
    assert interval.vctrl(1e-6) == pytest.approx(current * (1e-6 / total + r1 * (c1 / total) ** 2), rel=0.01)

    # a current pushed in with the wrong sign or twice the size misses
    doubled = Interval(network.modes(False, c3), [0.0, 0.0, 0.0], 2 * current, 0.9, c2)
    assert doubled.vctrl(20e-9) != pytest.approx(closed_form(20e-9), rel=0.1)


def test_filter_integral_matches_the_trapezoid():
    values = default_parameters()["filter"]
    network = Filter(values, {"vpreset_v": 0.9, "thevenin_ohm": 5e3})
    interval = Interval(network.modes(True, 0.8e-12), [0.8, 1.0, 0.7], -300e-6, 0.9, values["c2_f"])
    steps = 20000
    span = 3e-9
    total = sum((interval.vctrl(span * k / steps) + interval.vctrl(span * (k + 1) / steps)) / 2 for k in range(steps))
    assert interval.vctrl_integral(span) == pytest.approx(total * span / steps, rel=1e-6)


def test_loop_open_relaxes_to_the_preset():
    parameters = default_parameters()
    parameters["preset"] = {"vpreset_v": 0.7, "thevenin_ohm": 5e3}
    model = LoopModel(parameters)
    model.voltages = [1.2, 1.2, 1.2]
    model.begin_interval()
    model.run_until(0.1e-6)
    assert 0.7 < model.vctrl_v() < 1.2
    model.run_until(6e-6)
    assert model.vctrl_v() == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("share", [0.0, 0.1, 0.3, 0.5, 0.7, 0.9, 0.99])
def test_first_pulse_after_closing_is_up(share):
    # the reference phase moves the closing instant over a whole period
    model = closed_loop({"reference_phase_s": share * PERIOD}, close_at=1e-6)
    model.run_until(1e-6 + 3 * PERIOD)
    errors = []
    while len(errors) < 1:
        model.run_until(model.now + PERIOD / 4)
        if not math.isnan(model.phase_error_s()):
            errors.append(model.phase_error_s())
    assert errors[0] > 0


def test_phase_error_sign_follows_the_late_feedback():
    # a vco that runs slow puts the feedback late, which must pump up
    model = closed_loop()
    model.run_until(6e-6)
    model.voltages = [v - 0.02 for v in model.voltages]
    model.begin_interval()
    start = model.vctrl_v()
    model.run_until(6e-6 + 20 * PERIOD)
    assert model.phase_error_s() > 0 or model.vctrl_v() > start


def test_reference_gap_leaves_dn_on_and_pulls_vctrl_down():
    gap = (6e-6, 6e-6 + 20 * PERIOD)
    model = closed_loop({"reference_gaps": [gap]})
    model.run_until(gap[0])
    before = model.vctrl_v()
    edges = model.run_until(gap[0] + 10 * PERIOD)
    assert not rising(edges, "ref")
    assert model.pfd == "dn"
    assert model.vctrl_v() < before - 0.1
    edges = model.run_until(gap[1] + 2 * PERIOD)
    assert rising(edges, "ref")


def test_results_do_not_depend_on_how_time_is_cut():
    def run(cuts):
        model = closed_loop({"reference_gaps": [(2e-6, 2.3e-6)]})
        edges = []
        for cut in cuts:
            edges += model.run_until(cut)
        return edges, model.vctrl_v()

    end = 3e-6
    generator = random.Random(5)
    whole = run([end])
    pieces = run(sorted(generator.uniform(0, end) for _ in range(400)) + [end])
    assert whole == pieces


def test_same_seed_same_edges_and_other_seed_other_phase():
    first = closed_loop().run_until(0.2e-6)
    again = closed_loop().run_until(0.2e-6)
    other = closed_loop({"seed": 7}).run_until(0.2e-6)
    assert first == again
    assert first != other


def test_band_step_moves_the_vco_the_right_way():
    model = LoopModel(default_parameters())
    low = model.tuning.frequency(9, 0.9)
    high = model.tuning.frequency(7, 0.9)
    assert high - low == pytest.approx(120e6, rel=0.05)
    assert model.tuning.gain(8, 0.9) == pytest.approx(590e6, rel=1e-6)
    offset = LoopModel(dict(default_parameters(), vco_offset_pct=-5.0))
    assert offset.tuning.frequency(8, 0.9) == pytest.approx(0.95 * 4.8e9, rel=1e-9)


def test_rotation_and_quadrature_levels():
    normal = LoopModel(default_parameters()).run_until(1e-9)
    assert (0.0, "rotation", 1) in normal
    assert not [edge for edge in normal if edge[1] == "quad_flag"]
    reversed_part = LoopModel(dict(default_parameters(), rotation_reversed=True, quad_error_deg=7.0)).run_until(1e-9)
    assert not [edge for edge in reversed_part if edge[1] == "rotation"]
    assert (0.0, "quad_flag", 1) in reversed_part


def test_bad_input_fails():
    model = closed_loop()
    model.run_until(1e-6)
    with pytest.raises(ValueError):
        model.control(0.5e-6, 8, 4, 1, 0)
    with pytest.raises(ValueError):
        model.run_until(0.5e-6)
    with pytest.raises(ValueError):
        model.control(2e-6, 16, 4, 1, 0)
    parameters = default_parameters()
    parameters["pump"]["error_s"] = [0.0, 1e-10, 2e-10]
    with pytest.raises(ValueError):
        LoopModel(parameters)
    parameters = default_parameters()
    del parameters["filter"]["r1_ohm"]
    with pytest.raises(KeyError):
        LoopModel(parameters)
    parameters = default_parameters()
    del parameters["vco"]["bands"]["3"]
    with pytest.raises(ValueError):
        LoopModel(parameters)


def pulse_charge(first, second, error):
    """Charge added to the filter by one PFD pulse driven by hand, from the capacitor voltages."""
    parameters = default_parameters()
    parameters["filter"]["well_f"] = [[0.4, 0.6e-12], [1.3, 0.6e-12]]
    model = LoopModel(parameters)
    model.controls = dict(model.controls, loop_open=0)
    model.armed = True
    model.begin_interval()
    values = parameters["filter"]
    capacitors = [values["c1_f"], values["c2_f"], values["c3_f"] + 0.6e-12]
    before = sum(c * v for c, v in zip(capacitors, model.voltages))
    getattr(model, first)(0.0)
    model.begin_interval()
    model.advance(abs(error))
    getattr(model, second)(abs(error))
    model.begin_interval()
    model.advance(abs(error) + 50e-9)
    return sum(c * v for c, v in zip(capacitors, model.voltages)) - before, model.phase_error_s()


@pytest.mark.parametrize("error", [25e-12, 100e-12, 400e-12, 2e-9])
def test_pump_charge_per_pulse_follows_the_table(error):
    deficit = 0.4 * 200e-12 * math.tanh(error / 200e-12)
    up, measured_error = pulse_charge("pfd_reference", "pfd_feedback", error)
    assert measured_error == pytest.approx(error, rel=1e-9)
    if error <= 1e-9:
        assert up == pytest.approx(300e-6 * (error - deficit), rel=1e-3)
    else:
        assert up == pytest.approx(300e-6 * (error - 0.4 * 200e-12 * math.tanh(5)), rel=1e-3)
    down, measured_error = pulse_charge("pfd_feedback", "pfd_reference", error)
    assert measured_error == pytest.approx(-error, rel=1e-9)
    assert down == pytest.approx(-up, rel=1e-3)


def test_small_error_charge_is_below_current_times_error():
    up, _ = pulse_charge("pfd_reference", "pfd_feedback", 25e-12)
    assert up < 0.7 * 300e-6 * 25e-12
    assert up > 0.5 * 300e-6 * 25e-12


def test_vco_current_into_vctrl_lifts_it_above_the_preset():
    values = dict(default_parameters()["filter"], vctrl_current_a=1e-6)
    network = Filter(values, {"vpreset_v": 0.9, "thevenin_ohm": 5e3})
    for sign in (1, -1):
        interval = Interval(network.modes(True, 0.8e-12), [0.9] * 3, 0.0, 0.9, values["c2_f"],
                            sign * network.vctrl_current)
        assert interval.state(100e-6)[1] == pytest.approx(0.9 + sign * 1e-6 * 5e3, abs=1e-6)
        assert interval.vctrl(100e-6) == pytest.approx(0.9 + sign * 1e-6 * (5e3 + values["r3_ohm"]), abs=1e-6)


@pytest.mark.parametrize("current", [1e-6, -1e-6])
def test_vco_current_into_vctrl_settles_the_phase_against_it(current):
    # the pump must take back current times the period each period, so a current into vctrl leaves fb early
    parameters = default_parameters()
    model = closed_loop({"filter": dict(parameters["filter"], vctrl_current_a=current)})
    model.run_until(10e-6)
    error = model.phase_error_s()
    assert model.table_charge(error) == pytest.approx(-current * PERIOD, rel=0.1)
    assert error * current < 0
    assert abs(error) > 10e-12


def test_control_follows_vctrl_through_the_lags():
    values = default_parameters()["filter"]
    share, tau = 0.2, 10e-9
    network = Filter(values, {"vpreset_v": 0.9, "thevenin_ohm": 5e3}, lags=[(share, tau)])
    # the filter rests at 1.0 V and the lag state still sits 0.1 V below it, as just after a step up
    interval = Interval(network.modes(False, 0.8e-12), [1.0, 1.0, 1.0, 0.9], 0.0, 0.9, values["c2_f"])
    for t in (0.0, 5e-9, 10e-9, 40e-9):
        assert interval.vctrl(t) == pytest.approx(1.0, abs=1e-9)
        assert interval.control(t) == pytest.approx(1 - share * 0.1 * math.exp(-t / tau), abs=1e-9)
    span = 30e-9
    expected = span - share * 0.1 * tau * (1 - math.exp(-span / tau))
    assert interval.control_integral(span) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        Filter(values, {"vpreset_v": 0.9, "thevenin_ohm": 5e3}, lags=[(0.6, 1e-9), (0.5, 1e-9)])
    with pytest.raises(ValueError):
        Filter(values, {"vpreset_v": 0.9, "thevenin_ohm": 5e3}, lags=[(0.2, -1e-9)])


def test_locked_loop_with_lags_holds_its_frequency():
    parameters = default_parameters()
    parameters["vco"]["lags"] = [[0.15, 12e-9], [0.03, 500e-9]]
    model = LoopModel(parameters)
    model.control(0.0, 8, 4, 1, 1)
    model.control(0.5e-6, 8, 4, 1, 0)
    model.run_until(8e-6)
    assert model.vco_hz() == pytest.approx(4.8e9, rel=1e-5)
    assert abs(model.phase_error_s()) < 2e-12
