import math

import numpy
import pytest

import loop_noise


def write_spectrum(path, frequencies, densities):
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequencies, densities)))


def test_spectrum_squares_the_densities(tmp_path):
    frequencies = numpy.logspace(3, 10, 141)
    write_spectrum(tmp_path / "n.txt", frequencies, numpy.full(len(frequencies), 3e-9))
    measured, psd = loop_noise.spectrum(tmp_path / "n.txt")
    assert measured == pytest.approx(frequencies, rel=1e-7)
    assert psd == pytest.approx(numpy.full(len(frequencies), 9e-18), rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "-1e-9", "0", "x"])
def test_spectrum_with_a_bad_density_fails(tmp_path, bad):
    frequencies = numpy.logspace(3, 10, 141)
    lines = [f"{f:.8e} 1e-9" for f in frequencies]
    lines[20] = f"{frequencies[20]:.8e} {bad}"
    (tmp_path / "n.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.spectrum(tmp_path / "n.txt")


def test_missing_or_short_spectrum_fails(tmp_path):
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.spectrum(tmp_path / "none.txt")
    write_spectrum(tmp_path / "short.txt", [1e3, 1e4, 1e5], [1e-9] * 3)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.spectrum(tmp_path / "short.txt")
    (tmp_path / "three.txt").write_text("".join(f"{10.0 ** k} 1e-9 1e-9\n" for k in range(3, 15)))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.spectrum(tmp_path / "three.txt")


def test_integral_of_a_flat_spectrum():
    frequencies = numpy.logspace(3, 9, 601)
    assert loop_noise.integrated(frequencies, numpy.full(len(frequencies), 2.0)) == pytest.approx(2 * (1e9 - 1e3), rel=1e-4)


def trapezoid(times, rise, fall, edge=40e-12, high=1.8):
    return high * numpy.clip(numpy.minimum((times - rise) / edge + 0.5, (fall - times) / edge + 0.5), 0, 1)


def test_overlap_of_two_pulses():
    # up from 1.0 to 1.3 ns, down from 1.1 to 1.35 ns at half swing: both on for 200 ps of a 150 MHz period
    times = numpy.arange(0, 5e-9, 1e-12)
    up, down = trapezoid(times, 1.0e-9, 1.3e-9), trapezoid(times, 1.1e-9, 1.35e-9)
    fraction = loop_noise.overlap_fraction(list(times), list(up), list(down), 1.8, (0, 5e-9), 150e6)
    assert fraction == pytest.approx(200e-12 * 150e6, rel=0.005)
    # the same pulses swapped give the same overlap
    assert loop_noise.overlap_fraction(list(times), list(down), list(up), 1.8, (0, 5e-9), 150e6) == pytest.approx(fraction)
    # samples 20 ps apart give it by interpolation
    coarse = slice(None, None, 20)
    assert loop_noise.overlap_fraction(list(times[coarse]), list(up[coarse]), list(down[coarse]), 1.8, (0, 5e-9),
                                       150e6) == pytest.approx(fraction, rel=0.005)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.overlap_fraction(list(times), list(up), list(numpy.zeros(len(times))), 1.8, (0, 5e-9), 150e6)


def test_slew_of_a_ramp_in_each_direction():
    times = list(numpy.arange(0, 4e-9, 1e-12))
    # triangle at 20 V/ns up and 10 V/ns down, period 270 ps
    values = []
    for t in times:
        phase = t % 270e-12
        values.append(20e9 * phase if phase < 90e-12 else 1.8 - 10e9 * (phase - 90e-12))
    assert loop_noise.slew_at_crossings(times, values, 0.9) == pytest.approx(20e9, rel=1e-3)
    assert loop_noise.slew_at_crossings(times, values, 0.9, rising=False) == pytest.approx(10e9, rel=1e-3)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.slew_at_crossings(times[:40], values[:40], 0.9)


def test_edge_of_a_held_pin_by_hand():
    # 1e-22 A^2/Hz white on 10 fF, 1 V swing at 10 V/ns: a 100 ps window, 1e-16 C rms over 1e-4 A
    frequencies = numpy.logspace(3, 10, 141)
    stage = {"frequencies": frequencies, "current_psd": numpy.full(len(frequencies), 1e-22), "capacitance_f": 10e-15,
             "slew": 10e9, "swing": 1.0}
    spectrum, sigma = loop_noise.edge_spectrum(stage, numpy.array([1e4, 1e6]), 150e6)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 100e-12 / 2) / 1e-4, rel=1e-6)
    assert spectrum == pytest.approx([2 * sigma ** 2 / 150e6] * 2, rel=1e-6)
    # a slower edge or a larger capacitance is worse
    slower = dict(stage, slew=5e9)
    assert loop_noise.edge_spectrum(slower, numpy.array([1e4]), 150e6)[1] > sigma
    larger = dict(stage, capacitance_f=20e-15)
    assert loop_noise.edge_spectrum(larger, numpy.array([1e4]), 150e6)[1] < sigma


def test_flicker_of_a_held_pin_moves_every_edge():
    frequencies = numpy.logspace(3, 10, 141)
    psd = 1e-22 * (1 + 1e6 / frequencies)
    stage = {"frequencies": frequencies, "current_psd": psd, "capacitance_f": 10e-15, "slew": 10e9, "swing": 1.0}
    spectrum, sigma = loop_noise.edge_spectrum(stage, numpy.array([1e4]), 150e6)
    white = 1e-22 * (1 + 1e6 / 1e9)
    expected = 2 * sigma ** 2 / 150e6 + (1e-22 * (1 + 1e6 / 1e4) - white) * (100e-12 / 1e-4) ** 2
    assert spectrum[0] == pytest.approx(expected, rel=1e-3)


def test_reference_edges_from_input_noise():
    # 10 nV/rtHz at the input, gain 1000 up to 1 GHz, an input slew of 10 V/ns
    frequencies = numpy.logspace(3, 10, 141)
    input_psd = numpy.full(len(frequencies), 1e-16)
    output_psd = numpy.where(frequencies <= 1e9, 1e-16 * 1e6, 1e-30)
    noise = {"frequencies": frequencies, "output_psd": output_psd, "input_psd": input_psd}
    spectrum, sigma = loop_noise.reference_edges(noise, numpy.array([1e5]), 10e9, 150e6)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (1e9 - 75e6)) / 10e9, rel=0.02)
    assert spectrum[0] == pytest.approx(1e-16 / 1e20 + 2 * sigma ** 2 / 150e6, rel=1e-6)


def test_coupled_stage_is_referred_at_the_signal_frequency():
    # an ac-coupled stage: gain 10 above 100 MHz and falling below it, amp noise 1e-16 V^2/Hz flat up to 1 GHz
    frequencies = numpy.logspace(3, 10, 141)
    power_gain = 100 / (1 + (100e6 / frequencies) ** 2)
    output_psd = numpy.where(frequencies <= 1e9, 1e-16, 1e-30)
    noise = {"frequencies": frequencies, "output_psd": output_psd, "input_psd": output_psd / power_gain}
    spectrum, sigma = loop_noise.reference_edges(noise, numpy.array([1e5]), 10e9, 150e6, signal_hz=600e6)
    gain = 100 / (1 + (100 / 600) ** 2)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (1e9 - 75e6) / gain) / 10e9, rel=0.02)
    assert spectrum[0] == pytest.approx(1e-16 / gain / 1e20 + 2 * sigma ** 2 / 150e6, rel=1e-3)
    # referred at the lowest frequency instead, the coupling's loss would inflate it a million times
    assert loop_noise.reference_edges(noise, numpy.array([1e5]), 10e9, 150e6)[1] > 1e3 * sigma


def test_crossing_points_of_the_chain():
    times = numpy.arange(0, 10e-9, 1e-12)
    phase = 2 * math.pi * 1.2e9 * times
    waves = {"d1_p": (times, 1.6 + 0.2 * numpy.sin(phase)), "d1_n": (times, 1.6 - 0.2 * numpy.sin(phase)),
             "d2_p": (times, 1.5 + 0.2 * numpy.sin(phase / 2)), "d2_n": (times, 1.5 - 0.2 * numpy.sin(phase / 2))}
    for name, hz in (("c600", 600e6), ("c300", 300e6), ("fb", 150e6)):
        waves[name] = (times, 0.9 + 0.9 * numpy.clip(3 * numpy.sin(2 * math.pi * hz * times), -1, 1))
    points = loop_noise.crossing_points(times, waves, 1.8, 1e-9)
    assert points["div1"]["level"] == pytest.approx(1.6, abs=1e-3)
    assert points["div2"]["level"] == pytest.approx(1.5, abs=1e-3)
    assert points["div1"]["slew"] == pytest.approx(0.4 * 2 * math.pi * 1.2e9, rel=1e-3)
    assert points["div2"]["slew"] == pytest.approx(0.4 * 2 * math.pi * 0.6e9, rel=1e-3)
    assert points["div1"]["swing"] == pytest.approx(0.8, rel=1e-3)
    assert points["div4a"]["slew"] == pytest.approx(2.7 * 2 * math.pi * 300e6, rel=1e-2)
    stopped = dict(waves, d2_p=(times, numpy.full(len(times), 1.5)), d2_n=(times, numpy.full(len(times), 1.5)))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.crossing_points(times, stopped, 1.8, 1e-9)


def test_resistive_pin_forgets_older_noise():
    # 3.6 kohm on 40 fF holds at most 72 ps of noise, less than the 290 ps the slew alone would give
    frequencies = numpy.logspace(3, 10, 141)
    stage = {"frequencies": frequencies, "current_psd": numpy.full(len(frequencies), 1e-22), "capacitance_f": 40e-15,
             "slew": 3e9, "swing": 0.87, "conductance_s": 1 / 3.6e3}
    _, sigma = loop_noise.edge_spectrum(stage, numpy.array([1e4]), 150e6)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 72e-12 / 2) / (40e-15 * 3e9), rel=1e-6)
    _, unlimited = loop_noise.edge_spectrum(dict(stage, conductance_s=0.0), numpy.array([1e4]), 150e6)
    assert unlimited == pytest.approx(sigma * math.sqrt(290 / 72), rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(8e9, 4e9), (4e9, 8e9)])
def test_slower_differential_direction_is_taken(rise, fall):
    times = numpy.arange(0, 12e-9, 1e-12)
    period = 0.8 / rise + 0.8 / fall
    difference = []
    for t in times:
        phase = t % period
        difference.append(-0.4 + rise * phase if phase < 0.8 / rise else 0.4 - fall * (phase - 0.8 / rise))
    difference = numpy.array(difference)
    waves = {"d1_p": (times, 1.6 + difference / 2), "d1_n": (times, 1.6 - difference / 2),
             "d2_p": (times, 1.6 + difference / 2), "d2_n": (times, 1.6 - difference / 2)}
    for name in ("c600", "c300", "fb"):
        waves[name] = (times, 0.9 + 0.9 * numpy.clip(difference / 0.2, -1, 1))
    points = loop_noise.crossing_points(times, waves, 1.8, 1e-9)
    assert points["div1"]["slew"] == pytest.approx(4e9, rel=1e-3)
    assert points["div1"]["swing"] == pytest.approx(0.8, rel=1e-2)


def write_raw(path, names, rows):
    text = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    text.append("Values:")
    for point, row in enumerate(rows):
        text.append(f" {point}\t{row[0]:.15e}")
        text += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(text) + "\n")


NAMES = ["frequency", "onoise_spectrum", "onoise.m.xdiv1.xmmd_p.msky130_fd_pr__nfet_01v8_lvt",
         "onoise.m.xdiv1.xmmd_p.msky130_fd_pr__nfet_01v8_lvt.id", "onoise.m.xdiv1.xmsd_p.msky130_fd_pr__nfet_01v8_lvt",
         "onoise_r.xdiv1.xrm_p.rbody", "onoise_r.xdiv1.xrm_p.rbody_thermal", "onoise_r.xdiv1.xrs_p.rhead",
         "onoise.m.xload_div1.xmmd_p.msky130_fd_pr__nfet_01v8_lvt"]


def test_share_of_the_working_devices(tmp_path):
    # master pair 3, master load 1, slave pair 2, slave load 1, next stage's master 1 (in power units)
    rows = []
    for frequency in (1e3, 1e6, 1e9):
        powers = [3.0, 2.0, 1.0, 1.0, 1.0]
        rows.append([frequency, math.sqrt(sum(powers)), math.sqrt(3.0), math.sqrt(3.0), math.sqrt(2.0), 1.0, 1.0, 1.0, 1.0])
    write_raw(tmp_path / "d.raw", NAMES, rows)
    table = loop_noise.raw_vectors(tmp_path / "d.raw")
    frequencies, shares = loop_noise.working_share(table, "xdiv1", loop_noise.IDLE_AT_CROSSING["cml_div2"])
    assert frequencies == pytest.approx([1e3, 1e6, 1e9])
    # the next stage's devices of the same names stay in
    assert shares == pytest.approx([4 / 8] * 3, rel=1e-9)


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    rows = [[f, 10.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0] for f in (1e3, 1e6)]
    write_raw(tmp_path / "d.raw", NAMES, rows)
    with pytest.raises(loop_noise.NoiseError, match="add up"):
        loop_noise.working_share(loop_noise.raw_vectors(tmp_path / "d.raw"), "xdiv1", loop_noise.IDLE_AT_CROSSING["cml_div2"])


def test_garbled_rawfile_fails(tmp_path):
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.raw_vectors(tmp_path / "none.raw")
    rows = [[f, 2.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0] for f in (1e3, 1e6)]
    write_raw(tmp_path / "d.raw", NAMES, rows)
    text = (tmp_path / "d.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.raw_vectors(tmp_path / "short.raw")
    (tmp_path / "word.raw").write_text("\n".join(text[:-1] + ["\tnan?"]) + "\n")
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.raw_vectors(tmp_path / "word.raw")
