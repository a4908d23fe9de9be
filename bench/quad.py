#!/usr/bin/env python3
"""Quadrature error of one mismatch sample, locked at the trim code that the sample's own trim search picks."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from ilfd import CODES, STEP as SWEEP_STEP, BenchError, pick_trim

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "bench" / "quad_tb.spice"
PARENT = ROOT / "netlist" / "ccmilfd.spice"

INPUT_HZ = 4.8e9
AMPLITUDE = 0.5

# free-running sweep, at the ilfd bench's step so that both benches count the same tank; 9 ns of code 0
# and 2 ns a code read every code within 0.09% of a sweep at the ilfd bench's 10 and 2.6 ns, with the same pick
SWEEP_START = 9e-9
SWEEP_SEGMENT = 2.0e-9
SWEEP_WINDOW = 1.3e-9

# locked run from the operating point with no kick, so a sample that prefers the reverse mode reads 180;
# the oscillation grows from numerical noise
STEP = 10e-12
WINDOW = 3e-9

# A sample is run again from the operating point to the last stop unless it locked LEAD before the first run's
# window, because a later lock still moved the figure by 0.011 degree (ss_hot, locked at 15.6 ns).
# The stops are ten 1.25 ns periods of the input and the step grid apart, so both windows meet the grid at the
# same phase. At 18 ns the interpolated edges alone moved the figure by up to 0.015 degree.
STOPS = (19.5e-9, 32e-9)
LEAD = 3e-9

# lock: every cycle of the window within these of the window's mean, and no drift across it
FREQUENCY_TOLERANCE = 1e-3
INJECTION_TOLERANCE_DEG = 1.0
QUADRATURE_TOLERANCE_DEG = 0.2
DRIFT_LIMIT_DEG_PER_NS = 0.1

# the operating points of the two runs of one sample agree to within the printed digits
OFFSET_TOLERANCE_V = 1e-9


def fold(degrees):
    """The same angle in (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)


def read_waves(path):
    """Times, i and q of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise measure.MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not times, i and q")
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: the times do not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def rising_edges(times, wave):
    """Rising zero crossings by linear interpolation."""
    index = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    share = -wave[index] / (wave[index + 1] - wave[index])
    return times[index] + share * (times[index + 1] - times[index])


def circular_mean(degrees):
    """Mean angle in [0, 360), which cycles on both sides of 0 do not pull toward 180."""
    total = np.sum(np.exp(1j * np.radians(degrees)))
    if abs(total) < 1e-9 * len(degrees):
        raise measure.MeasureError("the phases cancel and have no mean")
    return np.degrees(np.angle(total)) % 360.0


def quadrature_phases(i_edges, q_edges, frequency):
    """Phase in degrees from each rising edge of i to the next rising edge of q, for the i edges that have one."""
    following = np.searchsorted(q_edges, i_edges)
    has = following < len(q_edges)
    return i_edges[has], np.mod((q_edges[following[has]] - i_edges[has]) * frequency * 360.0, 360.0)


def quadrature(times, i_wave, q_wave, input_hz=INPUT_HZ, window=WINDOW):
    """Quadrature error, i frequency, the spread of the window's cycles and the time of lock.

    The error is the i-to-q phase less 90 degrees, so a reversed rotation reads near 180. The sample is locked
    from the first i edge after which both i against the input and i against q stay within their tolerances of
    the window's mean. A sample that is not locked before the window starts has no error.
    """
    start = times[-1] - window
    output_hz = input_hz / 2
    i_edges = rising_edges(times, i_wave)
    q_edges = rising_edges(times, q_wave)
    for name, edges in (("i", i_edges), ("q", q_edges)):
        inside = edges[edges >= start]
        if len(inside) < 3:
            raise measure.MeasureError(f"{len(inside)} rising edges of {name} in the window, so it does not run")
        hertz = (len(inside) - 1) / (inside[-1] - inside[0])
        if abs(hertz / output_hz - 1) > FREQUENCY_TOLERANCE:
            raise measure.MeasureError(f"{name} runs at {hertz / 1e9:.5f} GHz, not {output_hz / 1e9:.5f} GHz: not locked")

    edges, phases = quadrature_phases(i_edges, q_edges, output_hz)
    injection = np.mod(edges * output_hz, 1.0) * 360.0
    inside = edges >= start
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three cycles hold an edge of both waves in the window")
    injection_off = fold(injection - circular_mean(injection[inside]))
    middle = circular_mean(phases[inside])
    quadrature_off = fold(phases - middle)
    outside = (np.abs(injection_off) > INJECTION_TOLERANCE_DEG) | (np.abs(quadrature_off) > QUADRATURE_TOLERANCE_DEG)
    last = np.flatnonzero(outside)
    if len(last) and last[-1] + 1 >= len(edges):
        raise measure.MeasureError("the last cycle is outside the lock tolerances: not locked")
    locked = edges[last[-1] + 1] if len(last) else edges[0]
    if locked > start:
        raise measure.MeasureError(f"settled only at {locked * 1e9:.2f} ns, after the window starts at {start * 1e9:.2f} ns: not locked")
    drift = np.polyfit(edges[inside] * 1e9, injection_off[inside], 1)[0]
    if abs(drift) > DRIFT_LIMIT_DEG_PER_NS:
        raise measure.MeasureError(f"i drifts by {drift:.3f} degrees a ns against the input: not locked")
    i_inside = i_edges[i_edges >= start]
    return {"error_deg": float(fold(middle - 90.0)), "i_hz": (len(i_inside) - 1) / (i_inside[-1] - i_inside[0]),
            "spread_deg": float(np.max(np.abs(quadrature_off[inside]))), "lock_s": float(locked)}


def free_frequencies(times, i_wave, start=SWEEP_START, segment=SWEEP_SEGMENT, window=SWEEP_WINDOW):
    """Free-running frequency of each code at the end of its segment of the sweep."""
    edges = rising_edges(times, i_wave)
    frequencies = []
    for code in range(CODES):
        stop = start + code * segment
        frequencies.append(measure.mean_frequency(list(edges[(edges >= stop - window) & (edges <= stop)])))
    return frequencies


def trim_pick(times, i_wave):
    """The code that the trim search picks from the sweep, and the free-running frequency of every code."""
    frequencies = free_frequencies(times, i_wave)
    return pick_trim(frequencies), frequencies


def level(code, bit, vdd):
    return vdd * ((code >> bit) & 1)


def sweep_sources(vdd, start=SWEEP_START, segment=SWEEP_SEGMENT):
    """Trim levels that hold code 0 from the start and then step through every code, one a segment."""
    sources = []
    for bit in range(3):
        points = [f"0 {level(0, bit, vdd)}"]
        for code in range(1, CODES):
            change = start + (code - 1) * segment
            points += [f"{change:.4e} {level(code - 1, bit, vdd)}", f"{change + 50e-12:.4e} {level(code, bit, vdd)}"]
        sources.append(f"vt{bit} trim{bit}_level 0 pwl({' '.join(points)})")
    return sources


def deck(settings, name, code, stop=None):
    """The sweep (code None: vco stopped, kicked, every code in turn) or the locked run at one code to stop."""
    vdd = settings["vdd"]
    lines = [
        f"* quad {name}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f'.include "{PARENT}"',
        f'.include "{CIRCUIT}"',
    ]
    if code is None:
        stop = SWEEP_START + (CODES - 1) * SWEEP_SEGMENT
        lines += [".param amplitude=0", *sweep_sources(vdd), "ikick 0 i_p pulse(0 1m 0 20p 20p 150p 1)"]
        lines += [".control", "set wr_singlescale", "save v(i_p) v(i_n) v(q_p) v(q_n)",
                  f"tran {SWEEP_STEP:.3e} {stop:.4e} 0 {SWEEP_STEP:.3e}"]
    else:
        lines += [f".param amplitude={AMPLITUDE}"]
        lines += [f"vt{bit} trim{bit}_level 0 {level(code, bit, vdd)}" for bit in range(3)]
        lines += [".control", "set wr_singlescale", "save v(i_p) v(i_n) v(q_p) v(q_n) i(vddl)",
                  f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
                  f"meas tran ilfd_current avg i(vddl) from={stop - WINDOW:.4e} to={stop:.4e}"]
    lines += ["let vi = v(i_p) - v(i_n)", "let vq = v(q_p) - v(q_n)", f"wrdata {name}.txt vi vq", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(settings, name, code, stop=None):
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(settings, name, code, stop))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        returned = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = measure.spice_failures(text)
    if returned != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(returned)}")
    return read_waves(waves), text


def check_same_sample(sweep_offset, locked_offset):
    """Each deck draws its mismatch from the sample's seed, so operating points that differ mean another sample."""
    if not np.allclose(locked_offset, sweep_offset, rtol=1e-6, atol=OFFSET_TOLERANCE_V):
        raise BenchError(f"the sweep starts at {list(sweep_offset)} V and the locked run at {list(locked_offset)} V "
                         "of i and q, so they do not hold one sample")


def locked_in_stages(run, stops=STOPS, lead=LEAD):
    """The lock judged at each stop in turn until one keeps it; run(stop) gives the waves and log of a run to stop."""
    for stop in stops[:-1]:
        waves, text = run(stop)
        try:
            result = quadrature(*waves)
        except measure.MeasureError as error:
            reason = str(error)
        else:
            if result["lock_s"] <= stop - WINDOW - lead:
                return result, stop, text
            reason = f"locked at {result['lock_s'] * 1e9:.2f} ns, less than {lead * 1e9:g} ns before the window"
        print(f"not kept at {stop * 1e9:g} ns ({reason}), so run again to {stops[-1] * 1e9:g} ns", file=sys.stderr)
    waves, text = run(stops[-1])
    return quadrature(*waves), stops[-1], text


def supply_current(text):
    values = [line.split("=")[1].split()[0] for line in text.splitlines() if line.strip().startswith("ilfd_current")]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of ilfd_current in the locked run's log")
    return -float(values[0])


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {', '.join(missing)}")
    settings = {"vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "folder": Path(os.environ["SIGNOFF_DIR"])}

    # trim search on this sample
    (times, i_wave, q_wave), _ = simulate(settings, "sweep", None)
    code, frequencies = trim_pick(times, i_wave)
    sweep_offset = np.array([i_wave[0], q_wave[0]])

    # locked run at the picked code
    def run(stop):
        waves, text = simulate(settings, f"locked_{stop * 1e9:g}ns", code, stop)
        check_same_sample(sweep_offset, np.array([waves[1][0], waves[2][0]]))
        return waves, text

    result, stop, text = locked_in_stages(run)

    print(f"trim_code = {code}")
    print(f"free_ghz = {frequencies[code] / 1e9:.5f}")
    print(f"error_deg = {result['error_deg']:.4f}")
    print(f"i_ghz = {result['i_hz'] / 1e9:.6f}")
    print(f"spread_deg = {result['spread_deg']:.4f}")
    print(f"lock_ns = {result['lock_s'] * 1e9:.2f}")
    print(f"stop_ns = {stop * 1e9:.1f}")
    print(f"ilfd_ma = {supply_current(text) * 1e3:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
