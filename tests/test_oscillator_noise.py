import math
from pathlib import Path

import numpy
import pytest

import oscillator_noise as noise

CASES = Path(__file__).resolve().parent / "cases" / "oscillator_noise"
PERIOD = 1 / 4.8e9
RISING = numpy.arange(400) * PERIOD


def even(phase):
    return 0.1e12 + 0.2e12 * numpy.sin(4 * math.pi * phase)


def isf(phase):
    # rad/C, largest at the rising zero crossing, with a mean and a second harmonic
    return 0.8e12 * numpy.cos(2 * math.pi * phase) + even(phase)


def waves(kicks, stop, tail=0.0, tau=2.0, quadrature=False):
    """A sine whose phase steps at each kick by isf times charge, reached through an exponential tail, and the same
    sine unkicked."""
    times = numpy.arange(0, stop, 1e-12)
    phase = numpy.zeros_like(times)
    for moment, charge, common in kicks:
        before = numpy.interp(moment, times, phase)
        place = (moment / PERIOD + before / (2 * math.pi)) % 1.0
        shift = (2 * even(place) if common else isf(place)) * charge
        later = times > moment
        settling = 1 - tail * numpy.exp(-(times[later] - moment) / (tau * PERIOD))
        phase[later] += shift * settling
    angle = 2 * math.pi * times / PERIOD
    kicked = {"i": numpy.sin(angle + phase)}
    unkicked = {"i": numpy.sin(angle)}
    if quadrature:
        kicked["q"] = numpy.sin(angle + phase - math.pi / 2)
        unkicked["q"] = numpy.sin(angle - math.pi / 2)
    return times, kicked, unkicked


def measured(kicks, stop, **options):
    times, kicked, unkicked = waves(kicks, stop, **options)
    found, baseline = noise.edges(times, kicked["i"]), noise.edges(times, unkicked["i"])
    if "q" in kicked:
        found = noise.common_edges(found, noise.edges(times, kicked["q"]))
        baseline = noise.common_edges(baseline, noise.edges(times, unkicked["q"]))
    return noise.sensitivity(found, baseline, noise.edges(times, kicked["i"]), kicks, PERIOD, 1.0)


def test_kicked_sine_gives_the_known_isf_with_its_sign():
    kicks = noise.kick_plan(RISING, 2e-9, 20, 3, 10e-15)
    phases, per_charge, residual, _ = measured(kicks, kicks[-1][0] + 6 * PERIOD)
    assert residual < 1e-15
    assert numpy.array(per_charge) == pytest.approx(isf(numpy.array(phases)), abs=0.01e12)


def test_common_kicks_give_twice_the_even_part():
    kicks = noise.kick_plan(RISING, 2e-9, 24, 3, 10e-15, common=4)
    assert [kick[2] for kick in kicks[:6]] == [False, False, True, False, False, True]
    assert [kick[1] for kick in kicks[:3]] == [10e-15, -10e-15, 40e-15]
    phases, per_charge, _, _ = measured(kicks, kicks[-1][0] + 6 * PERIOD)
    common = [kick[2] for kick in kicks]
    expected = [2 * even(phase) if both else isf(phase) for phase, both in zip(phases, common)]
    assert numpy.array(per_charge) == pytest.approx(numpy.array(expected), abs=0.01e12)
    coefficients = noise.symmetric_fit(phases, per_charge, common)
    points = numpy.array([0.1, 0.37, 0.8])
    assert noise.fourier_at(coefficients, points) == pytest.approx(isf(points), abs=0.01e12)
    # the other node, half a cycle on, shares the even part and flips the odd one
    assert noise.fourier_at(coefficients, points - 0.5) == pytest.approx(2 * even(points) - isf(points), abs=0.01e12)
    with pytest.raises(noise.NoiseError):
        noise.symmetric_fit(phases, per_charge, [False] * len(phases))


def test_settling_tail_is_fitted_out():
    kicks = noise.kick_plan(RISING, 2e-9, 20, 3, 10e-15)
    phases, per_charge, _, tau = measured(kicks, kicks[-1][0] + 6 * PERIOD, tail=-0.3, tau=2.0)
    assert tau == 2.0
    assert numpy.array(per_charge) == pytest.approx(isf(numpy.array(phases)), abs=0.02e12)


def test_shared_phase_of_quadrature_tanks():
    kicks = noise.kick_plan(RISING, 2e-9, 20, 3, 10e-15)
    phases, per_charge, _, _ = measured(kicks, kicks[-1][0] + 6 * PERIOD, quadrature=True)
    assert numpy.array(per_charge) == pytest.approx(isf(numpy.array(phases)), abs=0.02e12)


def test_kicks_alternate_and_cover_the_cycle():
    # a slow oscillator with a drifting period still gets its kicks spread over the cycle
    rising = numpy.cumsum(numpy.linspace(1.005, 1.01, 400) * PERIOD)
    kicks = noise.kick_plan(rising, 1e-9, 20, 3, 5e-15)
    assert [kick[1] for kick in kicks[:3]] == [5e-15, -5e-15, 5e-15]
    phases = sorted(((moment - rising[rising <= moment][-1]) / PERIOD / 1.0075) % 1.0 for moment, *_ in kicks)
    assert max(numpy.diff(phases + [phases[0] + 1])) < 0.1
    assert kicks[0][0] == rising[numpy.searchsorted(rising, 1e-9)]
    with pytest.raises(noise.NoiseError):
        noise.kick_plan(rising[:60], 1e-9, 20, 3, 5e-15)
    lines = noise.kick_source("isf", "tank_p", kicks, 5e-12)
    assert lines[0] == "bisf 0 tank_p i = 0" and len(lines) == 21
    # each pulse carries its charge
    assert float(lines[1].split()[1].split("*")[0]) * 5e-12 * math.sqrt(2 * math.pi) == pytest.approx(5e-15, rel=1e-6, abs=0)


def test_fourier_fit_recovers_the_isf():
    phases = numpy.linspace(0, 1, 20, endpoint=False) + 0.013
    coefficients = noise.fourier_fit(phases, isf(phases), 4)
    assert noise.fourier_at(coefficients, [0.3, 0.71]) == pytest.approx(isf(numpy.array([0.3, 0.71])), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phases[:8], isf(phases[:8]), 4)


def test_phase_noise_formula_against_a_hand_computed_number():
    # 0.25 * 1e-22 / (8 pi^2 * 1e-24 * 1e12) = 3.1663e-13
    assert noise.ssb_dbc(0.5, 1e-22, 1e-12, 1e6) == pytest.approx(-124.994, abs=0.002)
    assert noise.rate_dbc(0.5 ** 2 * 1e-22 / 1e-12 ** 2, 1e6) == pytest.approx(-124.994, abs=0.002)
    assert noise.ssb_dbc(0.5, 1e-22, 1e-12, 1e5) == pytest.approx(-104.994, abs=0.002)
    with pytest.raises(noise.NoiseError):
        noise.ssb_dbc(0.5, -1e-22, 1e-12, 1e6)


def test_white_part_of_a_differential_mode():
    phases = numpy.arange(10) / 10
    first = 0.8e12 * numpy.cos(2 * math.pi * phases)
    second = numpy.zeros(10)
    alone = numpy.full((10, 7), 1e-22)
    other = numpy.full((10, 7), 3e-22)
    white, slow = noise.noise_terms((first, second), (alone, other, alone + other), phases)
    assert white == pytest.approx(0.8e12 ** 2 * 1e-22 / 2, rel=1e-9)
    assert numpy.all(slow < 1e-9 * white)
    # fully correlated modes with equal isfs double the amplitude
    white, _ = noise.noise_terms((first, first), (alone, alone, 4 * alone), phases)
    assert white == pytest.approx(4 * 0.8e12 ** 2 * 1e-22 / 2, rel=1e-9)


def test_slow_part_follows_the_mean_of_the_isf():
    phases = numpy.arange(10) / 10
    first = 0.1e12 + 0.8e12 * numpy.cos(2 * math.pi * phases)
    alone = numpy.full((10, 3), 1e-22)
    _, slow = noise.noise_terms((first, numpy.zeros(10)), (alone, alone, 2 * alone), phases)
    assert slow == pytest.approx(numpy.full(3, 0.1e12 ** 2 * 1e-22), rel=1e-9)


def test_flicker_corner_and_phase_noise_of_a_known_spectrum():
    frequencies = 4.8e9 / 10.0 ** numpy.arange(6, -1, -1)
    white, knee = 100.0, 1e5
    entry = {"white_power": white, "slow_hz": list(frequencies), "slow_power": list(5.0 + white * knee / frequencies)}
    expected = white * knee / (white + white * knee / frequencies[-1])
    assert noise.flicker_corner(entry) == pytest.approx(expected, rel=0.02)
    assert noise.phase_noise_dbc(entry, 4.8e9) == pytest.approx(noise.rate_dbc(white, 4.8e9), abs=1e-9)
    assert noise.phase_noise_dbc(entry, 1e4) == pytest.approx(noise.rate_dbc(white * (1 + 10), 1e4), abs=0.05)
    # below the sweep the slope carries on
    assert noise.phase_noise_dbc(entry, 1e3) == pytest.approx(noise.rate_dbc(white * (1 + 100), 1e3), abs=0.05)


def test_noise_outputs_read_the_right_combinations():
    class Bench:
        def vco_lines(self, band, running=True):
            return []

        def ilfd_lines(self, trim, chain=True, outputs=True):
            return []

    bias = {node: [1.8] for node in noise.VCO.held}
    lines = noise.noise_lines(Bench(), noise.VCO, 7, 0.85, 4, bias)
    assert "hout_a0 out_a0 0 vhold_tank_p 1" in lines
    assert "hout_a1 out_a1 out_a0 vhold_tank_n -1" in lines
    assert "hout_b1 out_b1 out_b0 vhold_tank_n 1" in lines
    assert "hout_node0 out_node0 0 vhold_tank_p 1" in lines


def test_noise_files():
    frequencies, densities = noise.read_spectrum(CASES / "spectrum.txt")
    assert frequencies[-1] == 4.8e9 and densities[0] == pytest.approx(9.70307773e-17, rel=1e-9, abs=0)
    for name in ("garbled_spectrum.txt", "negative_spectrum.txt", "nan_spectrum.txt", "missing_spectrum.txt"):
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(CASES / name)


def test_bad_inputs_fail():
    times = numpy.arange(0, 2e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.edges(times, numpy.full(len(times), 0.3))
    with pytest.raises(noise.NoiseError):
        noise.noise_terms((numpy.ones(2), numpy.ones(2)), (numpy.ones((2, 3)), -numpy.ones((2, 3)), numpy.ones((2, 3))),
                          [0, 0.5])
    with pytest.raises(noise.NoiseError):
        noise.noise_terms((numpy.ones(2), numpy.ones(2)), (numpy.ones((3, 3)),) * 3, [0, 0.5])
    assert noise.coil_inductance("l=2.6n f0=4.8g csub=30f") == pytest.approx(2.6e-9, rel=1e-9, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.coil_inductance("f0=4.8g csub=30f")


def test_unpaired_reference_fails():
    kicks = noise.kick_plan(RISING, 2e-9, 20, 3, 10e-15)
    times, kicked, unkicked = waves(kicks, kicks[-1][0] + 6 * PERIOD)
    found = noise.edges(times, kicked["i"])
    shifted = noise.edges(times, numpy.sin(2 * math.pi * times / PERIOD + 2.0))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(found, shifted, kicks, PERIOD, 1.0)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(found[:len(found) // 2], noise.edges(times, unkicked["i"]), kicks, PERIOD, 1.0)


def test_charge_swing_bias_points_and_quadrature_of_a_run():
    ilfd = noise.ILFD
    period = 1 / ilfd.hz
    kicks = noise.kick_plan(numpy.arange(400) * period, ilfd.warm, ilfd.kicks, ilfd.cycles, ilfd.charge)
    times = numpy.arange(0, kicks[-1][0] + 6 * period, 10e-12)
    angle = 2 * math.pi * times / period

    def run(kicked):
        phase = numpy.zeros_like(times)
        if kicked:
            for moment, charge, _ in kicks:
                phase[times > moment] += 2e11 * charge
        tanks = {"i_p": 1.8 + 0.25 * numpy.sin(angle + phase), "i_n": 1.8 - 0.25 * numpy.sin(angle + phase),
                 "q_p": 1.8 + 0.25 * numpy.sin(angle + phase - math.pi / 2),
                 "q_n": 1.8 - 0.25 * numpy.sin(angle + phase - math.pi / 2)}
        return {node: (times, values) for node, values in tanks.items()}

    measured = noise.oscillator_sensitivity(ilfd, run(True), run(False), kicks, 20e-9)
    assert numpy.array(measured["per_charge"]) == pytest.approx(numpy.full(len(kicks), 2e11), rel=0.02)
    # two halves of the tank capacitance in series: 2 / (w^2 L) on each node
    assert measured["qmax_c"] == pytest.approx(2 / ((2 * math.pi * ilfd.hz) ** 2 * 20e-9) * 0.25, rel=0.01, abs=0)
    assert measured["quadrature_delay"] == pytest.approx(0.25, abs=0.01)
    assert measured["bias"]["i_p"][0] == pytest.approx(1.8, abs=0.01)
    assert measured["bias"]["i_p"][noise.BIAS_POINTS // 4] == pytest.approx(1.8 + 0.25 * math.sin(
        2 * math.pi * (noise.BIAS_POINTS // 4) / noise.BIAS_POINTS), abs=0.01)
