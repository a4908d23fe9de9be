import math

import numpy
import pytest

import fit

PLAN = {"r1_ohm": 4e3, "c1_f": 100e-12, "c2_f": 2.5e-12, "r3_ohm": 2e3, "c3_f": 0.3e-12}
GRID = list(numpy.logspace(4, 9, 51))


def test_mean_frequency_of_clean_edges():
    edges = [1e-9 + k / 4.8e9 for k in range(40)]
    assert fit.mean_frequency(edges) == pytest.approx(4.8e9, rel=1e-12)
    assert fit.window_frequencies(edges, [(0, 3e-9), (3e-9, 9e-9)]) == pytest.approx([4.8e9, 4.8e9], rel=1e-9)


def test_mean_frequency_rejects_bad_edges():
    with pytest.raises(fit.FitError):
        fit.mean_frequency([1e-9, 2e-9])
    with pytest.raises(fit.FitError):
        fit.mean_frequency([3e-9, 2e-9, 1e-9])
    with pytest.raises(fit.FitError):
        fit.mean_frequency([1e-9, float("nan"), 3e-9])
    with pytest.raises(ValueError):
        fit.mean_frequency([1e-9, "x", 3e-9])


def test_trapezoid_correction_raises_the_frequency():
    measured = 4.8e9 * (1 - (2 * math.pi * 4.8e9 * 4e-12) ** 2 / 12)
    assert fit.trapezoid_corrected(measured, 4e-12) == pytest.approx(4.8e9, rel=2e-5)
    assert fit.trapezoid_corrected(4.8e9, 0) == 4.8e9
    with pytest.raises(fit.FitError):
        fit.trapezoid_corrected(4.8e9, 50e-12)


def test_plan_loop_figures():
    # the filter values of the plan at 520 MHz/V give 3.0 MHz and 67 degrees
    impedances = [fit.transimpedance(PLAN, f, 0.0) for f in GRID]
    crossover, margin = fit.loop_figures(300e-6, 520e6, GRID, impedances)
    assert crossover == pytest.approx(3.0e6, rel=0.02)
    assert margin == pytest.approx(67, abs=1.0)


def test_loop_figures_scale_with_charge_gain():
    impedances = [fit.transimpedance(PLAN, f, 0.5e-12) for f in GRID]
    full, _ = fit.loop_figures(300e-6, 590e6, GRID, impedances)
    half, _ = fit.loop_figures(150e-6, 590e6, GRID, impedances)
    assert full / half == pytest.approx(1.8, abs=0.25)
    with pytest.raises(fit.FitError):
        fit.loop_figures(-300e-6, 590e6, GRID, impedances)


def test_small_zero_resistor_collapses_the_margin():
    small = dict(PLAN, r1_ohm=400.0)
    impedances = [fit.transimpedance(small, f, 0.8e-12) for f in GRID]
    _, margin = fit.loop_figures(250e-6, 590e6, GRID, impedances)
    assert margin < 45


def test_loop_figures_need_a_crossing():
    impedances = [fit.transimpedance(PLAN, f, 0.0) for f in GRID[:5]]
    with pytest.raises(fit.FitError):
        fit.loop_figures(300e-6, 520e6, GRID[:5], impedances)
    with pytest.raises(fit.FitError):
        fit.loop_figures(300e-6, 520e6, GRID[::-1], impedances)


def admittances(values, frequencies):
    vcp, vctrl = [], []
    for f in frequencies:
        s = 2j * math.pi * f
        vcp.append(s * values["c2_f"] + 1 / (values["r1_ohm"] + 1 / (s * values["c1_f"])) + 1 / values["r3_ohm"])
        vctrl.append(1 / values["r3_ohm"] + s * values["c3_f"])
    return vcp, vctrl


def test_filter_elements_recovered_from_admittances():
    frequencies = list(numpy.logspace(4, 9, 51))
    found = fit.filter_elements(frequencies, *admittances(PLAN, frequencies))
    for key, value in PLAN.items():
        assert found[key] == pytest.approx(value, rel=0.01), key
    small = fit.filter_elements(frequencies, *admittances(dict(PLAN, r1_ohm=400.0), frequencies))
    assert small["r1_ohm"] == pytest.approx(400.0, rel=0.02)


def test_filter_elements_reject_garbled_input():
    frequencies = list(numpy.logspace(4, 9, 51))
    vcp, vctrl = admittances(PLAN, frequencies)
    with pytest.raises(fit.FitError):
        fit.filter_elements(frequencies[:-1], vcp, vctrl)
    with pytest.raises(fit.FitError):
        fit.filter_elements(frequencies, [-y for y in vcp], vctrl)


def test_pulse_charges_of_known_pulses():
    times = [k * 1e-12 for k in range(3001)]
    currents = [300e-6 if 100e-12 <= t < 200e-12 else -300e-6 if 1100e-12 <= t < 1400e-12 else 0.0 for t in times]
    charges = fit.pulse_charges(times, currents, [(0, 1e-9), (1e-9, 2e-9)])
    assert charges[0] == pytest.approx(30e-15, rel=0.02)
    assert charges[1] == pytest.approx(-90e-15, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.pulse_charges(times, currents, [(2e-9, 4e-9)])
    with pytest.raises(fit.FitError):
        fit.pulse_charges(times[::-1], currents, [(0, 1e-9)])


def test_pin_edges_pair_each_sent_edge():
    sent = [10e-9, 16.67e-9, 23.33e-9]
    reference = [edge + 150e-12 for edge in sent]
    feedback = [reference[0] + 250e-12, reference[1] - 400e-12, reference[2] + 5e-12]
    pairs = fit.pin_edges(reference, feedback, sent, 3e-9)
    assert [fb - ref for ref, fb in pairs] == pytest.approx([250e-12, -400e-12, 5e-12], abs=1e-18)
    assert pairs[0][0] == pytest.approx(10.15e-9, abs=1e-18)
    assert fit.pin_edges(reference[::-1], feedback[::-1], sent, 3e-9) == pairs


def test_pin_edges_fail_on_missing_or_stray_edges():
    sent = [10e-9, 16.67e-9]
    reference = [10.1e-9, 16.77e-9]
    with pytest.raises(fit.FitError):
        fit.pin_edges(reference[:1], [10.2e-9, 16.8e-9], sent, 3e-9)
    with pytest.raises(fit.FitError):
        fit.pin_edges(reference, [10.2e-9], sent, 3e-9)
    with pytest.raises(fit.FitError):
        fit.pin_edges(reference, [10.2e-9, 21e-9], sent, 3e-9)
    with pytest.raises(fit.FitError):
        fit.pin_edges([9e-9, 16.77e-9], [10.2e-9, 16.8e-9], sent, 3e-9)
    with pytest.raises(fit.FitError):
        fit.pin_edges(reference, [10.2e-9, float("nan")], sent, 3e-9)


def test_charge_at_and_outer_currents():
    errors = [-1000e-12, -400e-12, -50e-12, 0, 50e-12, 400e-12, 1000e-12]
    charges = [290e-6 * e if e < 0 else 260e-6 * e for e in errors]
    charges = [q - 4e-15 for q in charges]
    assert fit.charge_at(errors, charges, 0.0) == pytest.approx(-4e-15, rel=1e-9)
    assert fit.charge_at(errors, charges, 25e-12) == pytest.approx(260e-6 * 25e-12 - 4e-15, rel=1e-9)
    up, down = fit.outer_currents(errors, charges)
    assert up == pytest.approx(260e-6, rel=1e-9)
    assert down == pytest.approx(290e-6, rel=1e-9)
    assert fit.outer_currents(errors[::-1], charges[::-1]) == pytest.approx((up, down))
    with pytest.raises(fit.FitError):
        fit.charge_at(errors, charges, 2e-9)
    with pytest.raises(fit.FitError):
        fit.outer_currents(errors[3:], charges[3:])
    with pytest.raises(fit.FitError):
        fit.outer_currents(errors, [-q for q in charges])
    with pytest.raises(fit.FitError):
        fit.charge_at(errors, charges[:-1], 0.0)


def test_charge_gain_and_balance():
    errors = [0, 25e-12, -25e-12, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12]
    charges = [200e-6 * e - 10e-15 for e in errors]
    assert fit.charge_gain(errors, charges) == pytest.approx(200e-6, rel=1e-9)
    assert fit.balance_error(errors, charges) == pytest.approx(50e-12, rel=1e-9)
    assert fit.charge_gain(errors, charges, span=150e-12, centre=50e-12) == pytest.approx(200e-6, rel=1e-9)
    reordered = list(zip(errors, charges))[::-1]
    assert fit.balance_error(*zip(*reordered)) == pytest.approx(50e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.charge_gain(errors, [-q for q in charges])
    with pytest.raises(fit.FitError):
        fit.charge_gain([e for e in errors if e >= 0], [q for e, q in zip(errors, charges) if e >= 0])
    with pytest.raises(fit.FitError):
        fit.balance_error(errors, [q + 1e-12 for q in charges])


def test_tuning_table_and_lock_point():
    def curve(band, v):
        centre = 4.8e9 - 50e6 * (band - 7)
        return centre + 500e6 * (v - 0.85) - 200e6 * (v - 0.85) ** 3

    points = (0.45, 0.65, 0.85, 1.05, 1.25)
    measured = {band: [(v, curve(band, v)) for v in points] for band in (6, 7, 8)}
    table, step = fit.tuning_table(measured, 0.85)
    assert step == pytest.approx(50e6, rel=1e-6)
    assert sorted(int(band) for band in table) == list(range(16))
    assert fit.evaluate(table["7"], 0.1) == pytest.approx(curve(7, 0.95), rel=1e-9)
    assert table["12"][0] == pytest.approx(4.55e9, rel=1e-6)
    assert table["12"][1] < table["7"][1] < table["2"][1]
    band, vctrl, gain = fit.lock_point(table, 4.8e9, (0.4, 1.3), 0.85)
    assert (band, vctrl, gain) == (7, pytest.approx(0.85, abs=1e-6), pytest.approx(500e6, rel=1e-6))
    band, vctrl, _ = fit.lock_point(table, 4.825e9, (0.4, 1.3), 0.85)
    assert band == 6 or (band == 7 and vctrl > 0.85)


def test_tuning_table_rejects_a_wrong_band_order():
    measured = {6: [(0.45, 4.7e9), (0.85, 4.8e9), (1.25, 4.9e9)], 8: [(0.45, 4.8e9), (0.85, 4.9e9), (1.25, 5.0e9)]}
    with pytest.raises(fit.FitError):
        fit.tuning_table(measured, 0.85)
    with pytest.raises(fit.FitError):
        fit.tuning_table({7: [(0.45, 4.7e9), (0.85, 4.8e9)]}, 0.85)


def test_trim_table_runs_faster_with_the_code():
    tank = {code: 2.3e9 * (1 - 0.03 * (code - 4) / 2) ** -0.5 for code in (1, 4, 7)}
    table = fit.trim_table(tank)
    assert table[4] == pytest.approx(2.3e9, rel=1e-9)
    assert table == sorted(table)
    with pytest.raises(fit.FitError):
        fit.trim_table({1: 2.4e9, 7: 2.3e9})


def beat_edges(free, lock, injection, span=20e-9, step=1e-13):
    """Rising edges of a divide-by-2 that follows Adler's relation, integrated finely; the locking term acts
    through the injection's phase, twice the output's."""
    half = injection / 2
    psi, time, phase, edges = 0.0, 0.0, 0.0, []
    while time < span:
        rate = (half - free) - lock * math.sin(4 * math.pi * psi)
        output = half - rate
        previous = phase
        phase += output * step
        psi += rate * step
        time += step
        if math.floor(phase) > math.floor(previous):
            edges.append(time - (phase - math.floor(phase)) / output)
    return edges


@pytest.mark.parametrize("side", [-1, 1])
def test_adler_fit_recovers_detuning_and_width(side):
    free, lock = 2.4e9, 80e6
    injection = 2 * (free + side * 120e6)
    detuning, width = fit.adler_fit(beat_edges(free, lock, injection), injection)
    assert detuning == pytest.approx(side * 120e6, rel=0.02)
    assert width == pytest.approx(lock, rel=0.03)


def test_adler_fit_fails_on_a_locked_output():
    edges = [k / 2.4e9 for k in range(60)]
    with pytest.raises(fit.FitError):
        fit.adler_fit(edges, 4.8e9)
    with pytest.raises(fit.FitError):
        fit.adler_fit(edges[:5], 4.8e9)


def chain_levels(crossings, c600_delay, tspc_delay):
    """Divider levels driven from CCMILFD crossings as the chain does: c600 toggles every second crossing."""
    levels = {name: [] for name in ("c600", "c300", "fb", "clk75")}
    for count, crossing in enumerate(crossings[1::2], 1):
        time = crossing + c600_delay
        levels["c600"].append((time, count % 2))
        if count % 2 == 0:
            continue
        time += tspc_delay
        levels["c300"].append((time, int(count % 4 == 1)))
        if count % 4 != 1:
            continue
        time += tspc_delay
        levels["fb"].append((time, int(count % 8 == 1)))
        if count % 8 == 1:
            levels["clk75"].append((time + tspc_delay, int(count % 16 == 1)))
    return levels


def test_divider_delays_of_a_known_chain():
    crossings = [k / 2.4e9 for k in range(400)]
    delays = fit.divider_delays(crossings, chain_levels(crossings, 180e-12, 90e-12), 0.0, 160e-9)
    assert delays["c600_delay_s"] == pytest.approx(180e-12, abs=1e-15)
    assert delays["tspc_delay_s"] == pytest.approx(90e-12, abs=1e-15)

    # a delay past one ccmilfd period is known only modulo that period
    delays = fit.divider_delays(crossings, chain_levels(crossings, 180e-12 + 1 / 2.4e9, 90e-12), 0.0, 160e-9)
    assert delays["c600_delay_s"] == pytest.approx(180e-12, abs=1e-15)


def test_divider_delays_fail_on_a_stopped_chain():
    crossings = [k / 2.4e9 for k in range(400)]
    levels = chain_levels(crossings, 180e-12, 90e-12)
    levels["fb"] = levels["fb"][:1]
    with pytest.raises(fit.FitError):
        fit.divider_delays(crossings, levels, 0.0, 160e-9)
    del levels["clk75"]
    with pytest.raises(fit.FitError):
        fit.divider_delays(crossings, levels, 0.0, 160e-9)


def test_phase_step_of_an_ideal_pump_matches_the_hand_figure():
    # 300 uA, the plan's filter, 590 MHz/V and 0.81 pF on vctrl correct 250 ps to about 35 ps in ten periods
    from loop_model import default_parameters

    parameters = default_parameters()
    parameters["pump"]["charge_c"] = [300e-6 * error for error in parameters["pump"]["error_s"]]
    parameters["filter"]["well_f"] = [[0.4, 0.61e-12], [1.3, 0.61e-12]]
    errors = fit.phase_step_errors(parameters, 8, 0.9)
    assert errors[0] == pytest.approx(250e-12, abs=1e-15)
    assert errors[10] / errors[0] == pytest.approx(0.14, abs=0.01)
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))


def test_phase_step_of_a_weak_pump_settles_more_slowly():
    from loop_model import default_parameters

    errors = fit.phase_step_errors(default_parameters(), 8, 0.9)
    assert 0.25 < errors[10] / errors[0] < 0.4


def test_closing_sweep_locks_at_every_phase():
    from loop_model import default_parameters

    assert fit.closing_sweep(default_parameters(), 8, 1.1, phases=4, settle_s=6e-6) == []


def test_closing_sweep_reports_a_divider_that_cannot_lock():
    from loop_model import default_parameters

    parameters = dict(default_parameters(), ilfd_injection_scale=0.05)
    failures = fit.closing_sweep(parameters, 8, 1.1, phases=2, settle_s=3e-6)
    assert len(failures) == 4
    assert {residual for residual, _ in failures} == {-1.1, 1.1}


def test_charge_gain_reaches_past_a_sparse_span():
    errors = [-100e-12, 0, 100e-12, 200e-12, 400e-12]
    charges = [250e-6 * e - 55e-15 for e in errors]
    balance = fit.balance_error(errors, charges)
    assert balance == pytest.approx(220e-12, rel=1e-9)
    assert fit.charge_gain(errors, charges, span=150e-12, centre=balance) == pytest.approx(250e-6, rel=1e-9)


def test_phase_step_presets_against_the_vco_current_into_vctrl():
    # the preset's resistance must not matter, because the step starts at the lock point whatever lifts vctrl
    from loop_model import default_parameters

    parameters = default_parameters()
    parameters["filter"]["vctrl_current_a"] = 1e-6
    errors = {}
    for thevenin in (2e3, 4e3):
        parameters["preset"]["thevenin_ohm"] = thevenin
        errors[thevenin] = fit.phase_step_errors(parameters, 8, 0.9)
    assert errors[2e3] == pytest.approx(errors[4e3], abs=2e-12)
    plain = fit.phase_step_errors(default_parameters(), 8, 0.9)
    assert errors[2e3][10] < plain[10] - 5e-12


def test_lag_response_between_its_limits():
    lags = [(0.15, 12e-9), (0.03, 500e-9)]
    assert fit.lag_response(lags, 1.0) == pytest.approx(1.0, abs=1e-6)
    assert abs(fit.lag_response(lags, 1e11)) == pytest.approx(0.82, abs=1e-3)
    # a lag alone at its own corner loses half its share in magnitude terms of the real part
    assert fit.lag_response([(0.2, 10e-9)], 1 / (2 * math.pi * 10e-9)).real == pytest.approx(0.9, abs=1e-9)
    assert fit.lag_response((), 3e6) == 1


def test_lags_lower_the_crossover_and_the_margin():
    impedances = [fit.transimpedance(PLAN, f, 0.0) for f in GRID]
    plain = fit.loop_figures(300e-6, 520e6, GRID, impedances)
    lagged = fit.loop_figures(300e-6, 520e6, GRID, impedances, lags=[(0.15, 12e-9)])
    assert lagged[0] < plain[0]
    assert plain[1] - lagged[1] == pytest.approx(1.7, abs=0.6)
    # a gain that loses 12% at the crossover, as the 200 fF bias did, moves the crossover by about that much
    slow = fit.loop_figures(300e-6, 520e6, GRID, impedances, lags=[(0.12, 200e-9)])
    assert slow[0] / plain[0] == pytest.approx(0.88, abs=0.04)


def test_gain_lags_recover_a_known_step_response():
    delays = numpy.arange(2e-9, 14e-9, 2e-9)
    ratios = 1 - 0.03 - 0.12 * numpy.exp(-delays / 9e-9)
    share, tau = fit.gain_lags(delays, ratios, 0.03)
    assert share == pytest.approx(0.12, abs=0.002)
    assert tau == pytest.approx(9e-9, rel=0.03)
    noisy = ratios + 0.002 * numpy.cos(numpy.arange(len(delays)) * 2.1)
    assert fit.gain_lags(delays, noisy, 0.03)[0] == pytest.approx(0.12, abs=0.02)
    # the divider's share taken as zero lengthens the gates' lag instead
    assert fit.gain_lags(delays, ratios)[1] > 12e-9


def test_gain_lags_reject_garbled_steps():
    delays = numpy.arange(2e-9, 14e-9, 2e-9)
    # a gain that falls after the step, as a step with the wrong sign reads
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays, 1 + 0.15 * numpy.exp(-delays / 9e-9))
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays, 0.4 * numpy.ones_like(delays))
    # a lag far slower than the run cannot be told from the divider's share
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays, 1 - 0.15 * numpy.exp(-delays / 300e-9))
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays[:3], numpy.ones(3))
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays[::-1], numpy.ones_like(delays))
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays, [float("nan")] * len(delays))
    with pytest.raises(fit.FitError):
        fit.gain_lags(delays, numpy.ones_like(delays), slow=-0.1)


def test_bias_pole_of_a_known_divider():
    frequencies = list(numpy.geomspace(1e4, 1e8, 41))
    for tau, gate in ((100e-9, 2e-9), (500e-9, 10e-9)):
        responses = [0.03 * (2j * math.pi * f * tau) / (1 + 2j * math.pi * f * tau) / (1 + 2j * math.pi * f * gate)
                     for f in frequencies]
        found, plateau = fit.bias_pole(frequencies, responses)
        assert found == pytest.approx(tau, rel=0.1)
        assert plateau == pytest.approx(0.03, rel=0.1)
    with pytest.raises(fit.FitError):
        fit.bias_pole(frequencies, [0.03] * len(frequencies))
    with pytest.raises(fit.FitError):
        fit.bias_pole(frequencies, [0.0] * len(frequencies))
    with pytest.raises(fit.FitError):
        fit.bias_pole(frequencies[::-1], [0.03] * len(frequencies))
    with pytest.raises(fit.FitError):
        fit.bias_pole(frequencies[:2], [0.0, 0.03])


def test_vco_lags_leave_out_negligible_shares():
    assert fit.vco_lags(0.12, 9e-9, 0.001, 500e-9) == [[0.12, 9e-9]]
    assert fit.vco_lags(0.12, 9e-9, 0.03, 500e-9) == [[0.12, 9e-9], [0.03, 500e-9]]


def test_phase_step_with_lags_corrects_more_slowly():
    from loop_model import default_parameters

    plain = fit.phase_step_errors(default_parameters(), 8, 0.9)
    parameters = default_parameters()
    parameters["vco"]["lags"] = [[0.15, 12e-9], [0.1, 200e-9]]
    lagged = fit.phase_step_errors(parameters, 8, 0.9)
    assert lagged[0] == pytest.approx(plain[0], abs=1e-15)
    assert lagged[10] / lagged[0] > plain[10] / plain[0] + 0.01
