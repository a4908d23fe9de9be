import math
from pathlib import Path

import numpy
import pytest

import loop_noise
import measure

CASES = Path(__file__).parent / "cases" / "loop_noise"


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


def test_kicked_edge_by_hand():
    # sigma^2 = (1e4^2 * 1e-22 * 10 ps + 2e4^2 * 1e-22 * 20 ps) / 2
    sigma, slow = loop_noise.kicked_edge([1e4, -2e4], [10e-12, 20e-12], 1e-22)
    assert sigma == pytest.approx(math.sqrt(4.5e-25), rel=1e-9, abs=0)
    assert slow == pytest.approx(1e4 * 10e-12 - 2e4 * 20e-12, rel=1e-9, abs=0)
    for bad in ([[1e4, float("nan")], [1e-11, 1e-11], 1e-22], [[1e4], [1e-11, 1e-11], 1e-22],
                [[1e4, 1e4], [1e-11, 1e-11], 0.0], [[1e4, 1e4], [1e-11, 1e-11], float("nan")]):
        with pytest.raises(loop_noise.NoiseError):
            loop_noise.kicked_edge(*bad)


def test_phase_widths_in_the_kicks_order():
    widths = loop_noise.phase_widths([-10e-12, -90e-12, -50e-12], (100e-12, 10e-12))
    assert widths == pytest.approx([40e-12, 30e-12, 40e-12], rel=1e-9, abs=0)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.phase_widths([-10e-12, -120e-12], (100e-12, 10e-12))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.phase_widths([-10e-12], (100e-12, 10e-12))


def flat_stage(psd, count=20, window=(100e-12, 0.0), height=1e4):
    frequencies = numpy.logspace(3, 10, 141)
    offsets = -window[0] + (numpy.arange(count) + 0.5) / count * sum(window)
    return {"frequencies": frequencies, "current_psd": psd(frequencies),
            "sensitivity": {"offsets": list(offsets), "per_charge": [height] * count, "window_s": list(window)}}


def test_edge_of_a_flat_sensitivity_by_hand():
    # 1e4 s/C (10 fF at 10 V/ns) over 100 ps and 1e-22 A^2/Hz white
    stage = flat_stage(lambda f: numpy.full(len(f), 1e-22))
    spectrum, sigma = loop_noise.edge_spectrum(stage, numpy.array([1e4, 1e6]), 150e6)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 100e-12 / 2) * 1e4, rel=1e-9, abs=0)
    assert spectrum == pytest.approx([2 * sigma ** 2 / 150e6] * 2, rel=1e-9, abs=0)
    # the sign of the sensitivity does not matter, twice its height doubles sigma
    negative = flat_stage(lambda f: numpy.full(len(f), 1e-22), height=-1e4)
    assert loop_noise.edge_spectrum(negative, numpy.array([1e4]), 150e6)[1] == pytest.approx(sigma, rel=1e-9, abs=0)
    double = flat_stage(lambda f: numpy.full(len(f), 1e-22), height=2e4)
    assert loop_noise.edge_spectrum(double, numpy.array([1e4]), 150e6)[1] == pytest.approx(2 * sigma, rel=1e-9, abs=0)


def test_flicker_moves_every_edge_by_the_integral():
    stage = flat_stage(lambda f: 1e-22 * (1 + 1e6 / f))
    spectrum, sigma = loop_noise.edge_spectrum(stage, numpy.array([1e4]), 150e6)
    white = 1e-22 * (1 + 1e6 / 1e9)
    assert sigma == pytest.approx(math.sqrt(white * 100e-12 / 2) * 1e4, rel=1e-9, abs=0)
    expected = 2 * sigma ** 2 / 150e6 + (1e-22 * (1 + 1e6 / 1e4) - white) * (1e4 * 100e-12) ** 2
    assert spectrum[0] == pytest.approx(expected, rel=1e-3, abs=0)


# a chain of ideal edges: div2 follows every d1 crossing 60 ps later, c600 rises on every other d2 crossing, each
# tspc toggles on its clock's rising edge

FB = 16 / 2.4e9
STEP = 5e-12
RAMP = 100e-12


def chain_edges(stop, start=1e-9):
    d1 = list(start + numpy.arange(int((stop - start) / (FB / 16))) * FB / 16)
    d2 = [moment + 60e-12 for moment in d1]
    c600 = [(moment + 100e-12, index % 2 == 0) for index, moment in enumerate(d2)]
    c300, level = [], False
    for moment, rising in c600:
        if rising:
            level = not level
            c300.append((moment + 150e-12, level))
    fb, level = [], False
    for moment, rising in c300:
        if rising:
            level = not level
            fb.append((moment + 150e-12, level))
    return {"div1": [(moment, index % 2 == 0) for index, moment in enumerate(d1)],
            "div2": [(moment, index % 2 == 0) for index, moment in enumerate(d2)], "c2c": c600, "div4a": c300,
            "div4b": fb}


def wave(times, edges):
    """-1 to +1 with a linear ramp of RAMP centred on every edge."""
    values = numpy.full(len(times), -1.0 if edges[0][1] else 1.0)
    for moment, rising in edges:
        values += (2 if rising else -2) * numpy.clip((times - moment) / RAMP + 0.5, 0, 1)
    return values


def chain_waves(times, edges):
    waves = {}
    for stage, nodes in loop_noise.KICKED_NODES.items():
        values = wave(times, edges[stage])
        if len(nodes) == 2:
            waves[nodes[0]], waves[nodes[1]] = (times, 1.6 + 0.15 * values), (times, 1.6 - 0.15 * values)
        else:
            waves[nodes[0]] = (times, 0.9 + 0.9 * values)
    return waves


def true_sensitivity(stage, offset):
    scale = {"div1": 3e3, "div2": -5e3, "c2c": -2e3, "div4a": 1.5e3, "div4b": -1e3}[stage]
    return scale * math.exp(offset / 200e-12)


def shifted(edges, moves):
    return {stage: [(moment + moves.get((stage, moment), 0.0), rising) for moment, rising in stage_edges]
            for stage, stage_edges in edges.items()}


def test_known_shifts_give_the_known_sensitivity():
    periods, gain_periods, quiet_periods = 4, 2, 0.5
    stop = 2e-9 + (periods + gain_periods + quiet_periods + 2) * FB
    times = numpy.arange(0, stop, STEP)
    edges = chain_edges(stop)
    reference = chain_waves(times, edges)
    cones = loop_noise.cones(reference, 1.8, 2e-9)
    windows = {stage: (300e-12, 20e-12) for stage in loop_noise.STAGE_ORDER}
    kicks = loop_noise.chain_kick_plan(cones, windows, periods=periods, gain_periods=gain_periods,
                                       quiet_periods=quiet_periods)
    assert sorted({kick["stage"] for kick in kicks if not kick["gain"]}) == sorted(loop_noise.STAGE_ORDER)
    # each kick moves its stage's edge in its cone, and every edge after it in the cone by as much
    moves = {}
    for kick in kicks:
        stage, cone = kick["stage"], cones[kick["cone"]]
        pair = 2 if len(loop_noise.KICKED_NODES[stage]) == 2 else 1
        shift = true_sensitivity(stage, kick["offset"]) * kick["charge"] * pair
        for later in loop_noise.STAGE_ORDER[loop_noise.STAGE_ORDER.index(stage):]:
            moves[(later, cone[later])] = moves.get((later, cone[later]), 0.0) + shift
    kicked = chain_waves(times, shifted(edges, moves))
    count = int(round(2 * (periods + gain_periods + quiet_periods)))
    shifts = loop_noise.cone_shifts(kicked, reference, cones, count)
    gains = loop_noise.stage_gains(shifts, 2 * periods)
    for stage in loop_noise.STAGE_ORDER[1:]:
        assert gains[stage][0] == pytest.approx(1.0, rel=1e-3, abs=0)
        assert numpy.abs(gains[stage][1:]) == pytest.approx(numpy.zeros(len(gains[stage]) - 1), abs=1e-3)
    found = loop_noise.chain_sensitivities(shifts, kicks, gains)
    for stage in loop_noise.STAGE_ORDER:
        expected = [true_sensitivity(stage, offset) for offset in found[stage]["offsets"]]
        assert len(expected) == periods
        assert found[stage]["per_charge"] == pytest.approx(expected, rel=2e-3, abs=0)


def test_kicked_run_on_another_grid_fails():
    stop = 2e-9 + 3 * FB
    times = numpy.arange(0, stop, STEP)
    reference = chain_waves(times, chain_edges(stop))
    cones = loop_noise.cones(reference, 1.8, 2e-9)
    other = chain_waves(times + 1e-13, chain_edges(stop))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.cone_shifts(other, reference, cones, 2)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.cone_shifts(reference, reference, cones, len(cones) + 1)
    moved = chain_waves(times, shifted(chain_edges(stop), {("div4a", cones[0]["div4a"]): 8e-12}))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.cone_shifts(moved, reference, cones, 2)


def test_chain_without_a_stage_fails():
    stop = 2e-9 + 3 * FB
    times = numpy.arange(0, stop, STEP)
    waves = chain_waves(times, chain_edges(stop))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.cones({name: values for name, values in waves.items() if name != "c300"}, 1.8, 2e-9)
    waves["fb"] = (times, numpy.full(len(times), 0.9))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.cones(waves, 1.8, 2e-9)


def test_gains_need_enough_quiet_cones():
    shifts = [{stage: 1e-13 for stage in loop_noise.STAGE_ORDER} for _ in range(4)]
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.stage_gains(shifts, 2)


def test_drive_amplitude():
    times = numpy.arange(0, 10e-9, 5e-12)
    assert loop_noise.drive_amplitude(times, 0.48 * numpy.sin(2 * math.pi * 2.4e9 * times)) == pytest.approx(0.48, rel=1e-3, abs=0)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.drive_amplitude(times, numpy.zeros(len(times)))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.drive_amplitude(times[:5], times[:5])


def test_garbled_chain_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "chain_garbled.txt", ["d1_p", "d1_n", "d2_p", "d2_n", "c600", "c300", "fb"])
