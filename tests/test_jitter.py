import math

import numpy
import pytest

import jitter


def test_flat_phase_noise_gives_the_known_jitter():
    frequencies = jitter.grid()
    flat = numpy.full(len(frequencies), 1e-10)
    assert jitter.rms_jitter(frequencies, flat) == pytest.approx(5.93e-12, rel=1e-3)


def test_wider_grid_integrates_only_the_band():
    frequencies = numpy.logspace(3, 9, 121)
    flat = numpy.full(len(frequencies), 1e-10)
    assert jitter.rms_jitter(frequencies, flat) == pytest.approx(5.93e-12, rel=1e-3)


def test_first_order_low_pass_against_its_closed_form():
    frequencies = jitter.grid(points_per_decade=20)
    corner, level = 1e6, 1e-9
    shaped = level / (1 + (frequencies / corner) ** 2)
    exact = level * corner * (math.atan(40e6 / corner) - math.atan(10e3 / corner))
    assert jitter.integral(frequencies, shaped) == pytest.approx(exact, rel=2e-3)
    assert jitter.rms_jitter(frequencies, shaped) == pytest.approx(math.sqrt(2 * exact) / (2 * math.pi * 2.4e9), rel=1e-3)


def test_vco_is_six_db_lower_at_the_output():
    frequencies = jitter.grid()
    far = numpy.full(len(frequencies), 1e12 + 0j)
    free = jitter.oscillator_ssb(frequencies, -110.0, 0.0)
    at_output = jitter.vco_source(frequencies, numpy.zeros(len(frequencies), dtype=complex), free, 1e15)
    assert jitter.dbc(at_output / free) == pytest.approx(numpy.full(len(frequencies), -6.0206), abs=1e-3)
    # inside a loop of huge gain the vco is gone
    assert numpy.all(jitter.vco_source(frequencies, far, free, 1e15) < 1e-20 * free)
    # and the ccmilfd follows it only inside its locking range
    followed = jitter.vco_source(numpy.array([100e6, 1e9]), numpy.zeros(2, dtype=complex), numpy.array([1e-12, 1e-12]), 100e6)
    assert followed == pytest.approx([1e-12 / 4 / 2, 1e-12 / 4 / 101], rel=1e-9)


def test_ilfd_passes_outside_its_locking_range():
    free = numpy.full(3, 1e-14)
    shaped = jitter.ilfd_source(numpy.array([1e6, 100e6, 10e9]), free, 100e6)
    assert shaped == pytest.approx(free * [1e-4 / (1 + 1e-4), 0.5, 1 / (1 + 1e-4)], rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.ilfd_source(numpy.array([1e6, 2e6]), numpy.array([1e-14, float("nan")]), 100e6)


def test_oscillator_levels_and_corner():
    frequencies = numpy.array([1e5, 1e6])
    ssb = jitter.oscillator_ssb(frequencies, -110.0, 1e5)
    assert jitter.dbc(ssb[1]) == pytest.approx(-110 + 10 * math.log10(1.1), abs=1e-9)
    assert jitter.dbc(ssb[0]) == pytest.approx(-90 + 10 * math.log10(2), abs=1e-9)


def test_injection_locking_suppresses_inside_the_half_width():
    frequencies = numpy.array([1e6, 100e6, 10e9])
    shaping = jitter.injection_high_pass(frequencies, 100e6)
    assert shaping == pytest.approx([1e-4 / (1 + 1e-4), 0.5, 1 / (1 + 1e-4)], rel=1e-9)


def test_narrower_lock_side_is_taken_in_both_orders():
    assert jitter.lock_half_width(5.0, 8.0) == pytest.approx(0.05 * 2.4e9)
    assert jitter.lock_half_width(8.0, 5.0) == pytest.approx(0.05 * 2.4e9)
    with pytest.raises(jitter.JitterError):
        jitter.lock_half_width(float("nan"), 5.0)
    with pytest.raises(jitter.JitterError):
        jitter.lock_half_width(5.0, -1.0)


def test_reference_edges_pass_inside_the_bandwidth():
    # 1 ps rms on every reference edge, in a loop of huge gain, is white phase noise of
    # (2 pi 2.4 GHz)^2 * 2 * (1 ps)^2 / 150 MHz / 2 at the output
    frequencies = jitter.grid()
    gain = numpy.full(len(frequencies), 1e9 + 0j)
    ssb = jitter.edge_source(frequencies, gain, jitter.white_edges(1e-12))
    expected = (2 * math.pi * 2.4e9) ** 2 * 1e-24 / 150e6
    assert ssb == pytest.approx(numpy.full(len(frequencies), expected), rel=1e-6)
    # that is 1 ps times sqrt(2 * 40 MHz / 150 MHz)
    assert jitter.rms_jitter(frequencies, ssb) == pytest.approx(1e-12 * math.sqrt(2 * (40e6 - 10e3) / 150e6), rel=1e-4)


def test_pump_noise_referred_by_the_detector_gain():
    frequencies = jitter.grid()
    gain = numpy.full(len(frequencies), 1e9 + 0j)
    current = numpy.full(len(frequencies), 1e-24)
    ssb = jitter.pump_source(frequencies, gain, current, 300e-6)
    expected = 1e-24 / (300e-6 / (2 * math.pi)) ** 2 * 32 ** 2 / 4 / 2
    assert ssb == pytest.approx(numpy.full(len(frequencies), expected), rel=1e-6)


def test_filter_noise_through_the_vco_gain():
    frequencies = jitter.grid()
    gain = numpy.zeros(len(frequencies), dtype=complex)
    voltage = numpy.full(len(frequencies), 1e-16)
    ssb = jitter.filter_source(frequencies, gain, voltage, 500e6)
    assert ssb[0] == pytest.approx((500e6 / 10e3) ** 2 * 1e-16 / 4 / 2, rel=1e-9)
    assert ssb[-1] / ssb[0] == pytest.approx((10e3 / 40e6) ** 2, rel=1e-9)


def test_open_loop_matches_the_integrator_slope():
    frequencies = numpy.array([1e5, 2e5])
    impedances = 1 / (2j * math.pi * frequencies * 100e-12)
    gain = jitter.open_loop(frequencies, 300e-6, 500e6, impedances)
    assert abs(gain[0] / gain[1]) == pytest.approx(4, rel=1e-3)
    assert numpy.angle(gain[0], deg=True) == pytest.approx(180 - 360 * 1e5 / 300e6, abs=1e-6)


def test_budget_needs_every_source():
    frequencies = jitter.grid()
    flat = numpy.full(len(frequencies), 1e-12)
    spectra = {name: flat for name in jitter.SOURCES}
    total, figures = jitter.budget(frequencies, spectra)
    assert figures["total"] == pytest.approx(math.sqrt(6) * figures["pump"], rel=1e-9)
    del spectra["dividers"]
    with pytest.raises(jitter.JitterError, match="dividers"):
        jitter.budget(frequencies, spectra)


def test_nan_or_negative_spectrum_fails():
    frequencies = jitter.grid()
    spectra = {name: numpy.full(len(frequencies), 1e-12) for name in jitter.SOURCES}
    spectra["filter"] = spectra["filter"].copy()
    spectra["filter"][7] = float("nan")
    with pytest.raises(jitter.JitterError, match="filter"):
        jitter.budget(frequencies, spectra)
    spectra["filter"][7] = -1e-12
    with pytest.raises(jitter.JitterError, match="filter"):
        jitter.budget(frequencies, spectra)
    with pytest.raises(jitter.JitterError):
        jitter.pump_source(frequencies, numpy.zeros(len(frequencies)), [float("nan")] * len(frequencies), 300e-6)


def test_spectrum_that_misses_part_of_the_band_fails():
    frequencies = numpy.logspace(5, 8, 31)
    with pytest.raises(jitter.JitterError, match="cover"):
        jitter.rms_jitter(frequencies, numpy.full(len(frequencies), 1e-10))
    with pytest.raises(jitter.JitterError, match="cover"):
        jitter.interpolated(jitter.grid(), frequencies, numpy.full(len(frequencies), 1e-10), "pump")


def test_interpolation_is_log_log():
    values = jitter.interpolated([1e5], [1e4, 1e6], [1e-10, 1e-14], "spectrum")
    assert values == pytest.approx([1e-12], rel=1e-9)


def test_level_at_an_offset():
    frequencies = jitter.grid()
    ssb = 1e-10 * (1e6 / frequencies) ** 2
    assert jitter.at(frequencies, ssb, 1e6) == pytest.approx(-100, abs=1e-6)
    assert jitter.at(frequencies, ssb, 1e5) == pytest.approx(-80, abs=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.at(frequencies, ssb, 100e6)


def test_windowed_white_noise_scales_by_the_duty():
    measured = numpy.logspace(3, 10, 141)
    frequencies = jitter.grid()
    for duty in (0.03, 0.2):
        scaled = jitter.windowed(frequencies, measured, numpy.full(len(measured), 4e-22), duty / 150e6)
        assert scaled == pytest.approx(numpy.full(len(frequencies), duty * 4e-22), rel=1e-4)


def test_windowed_slow_noise_scales_by_the_duty_squared():
    measured = numpy.logspace(3, 10, 141)
    slow = 1e-18 * (1e3 / measured) ** 2
    scaled = jitter.windowed(numpy.array([1e4, 1e5]), measured, slow, 0.03 / 150e6)
    assert scaled == pytest.approx([0.03 ** 2 * 1e-20, 0.03 ** 2 * 1e-22], rel=1e-3)


def test_windowed_needs_a_window_inside_the_period():
    measured = numpy.logspace(3, 10, 141)
    for on_time in (0.0, 1 / 150e6, -1e-12):
        with pytest.raises(jitter.JitterError):
            jitter.windowed(jitter.grid(), measured, numpy.full(len(measured), 1e-22), on_time)
