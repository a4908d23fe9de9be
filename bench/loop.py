#!/usr/bin/env python3
"""Ten reference cycles of the whole davquad loop on transistors, started in lock.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints its figures as 'name = number'.
"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
VCO_HZ = 32 * REFERENCE_HZ
START_ERROR = 250e-12
CYCLES = 10
WINDOW = (0.4, 1.3)

# band and trim codes at each corner from the block benches, and the vctrl around which the open-loop runs search
CODES = {
    "tt": {"band": 7, "trim": 4, "vctrl": 0.82},
    "ss_hot": {"band": 6, "trim": 4, "vctrl": 0.88},
    "ff_cold": {"band": 10, "trim": 3, "vctrl": 0.85},
}
TOPS = {"transistor": ["netlist/davquad.spice"],
        "behavioural": ["bench/behavioural/oscillator_chain.spice", "bench/behavioural/davquad_behavioural.spice"]}
SUBCIRCUITS = {"transistor": "davquad", "behavioural": "davquad_behavioural"}
VECTORS = ["vco", "ref", "fb", "supply", "vctrl"]


class BenchError(RuntimeError):
    pass


def bits(value, width, name):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def deck(settings, vctrl, ref_delay, close_at, stop, waves):
    """The whole loop in one deck; close_at of None leaves the loop open."""
    vdd = settings["vdd"]
    levels = bits(settings["band"], 4, "band") | bits(settings["trim"], 3, "trim")
    levels |= {"vco_en": 1, "out_en_i": 1, "out_en_q": 1}
    lines = [
        f"* davquad loop, {settings['corner']}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        *[f'.include "{ROOT / path}"' for path in TOPS[settings["top"]]],
        ".param vdd=" + f"{vdd}",
        "vsupply vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "",
        "* reference from a pad with real edges",
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 300p 300p {PERIOD / 2 - 300e-12:.6e} {PERIOD:.6e})",
        "rref ref_source ref_in 50",
        "",
        "* logic outputs held at preset levels",
    ]
    for name, level in levels.items():
        lines += [f"v{name} {name}_level 0 {vdd * level}", f"r{name} {name}_level {name} 1k"]
    if close_at is None:
        lines.append("vloop_open loop_open_level 0 {vdd}")
    else:
        lines.append(f"vloop_open loop_open_level 0 pwl(0 {{vdd}} {close_at:.6e} {{vdd}} {close_at + 100e-12:.6e} 0)")
    lines += [
        "rloop_open loop_open_level loop_open 1k",
        f"vpreset vpreset_level 0 {vctrl:.6f}",
        "rpreset vpreset_level vpreset 1k",
        "",
        "* far-end terminations and logic loads",
        "rterm_i outi_p outi_n 100",
        "rterm_q outq_p outq_n 100",
        "cpad_ip outi_p 0 200f",
        "cpad_in outi_n 0 200f",
        "cpad_qp outq_p 0 200f",
        "cpad_qn outq_n 0 200f",
        "cload_fb fb 0 10f",
        "cload_c600 c600 0 10f",
        "cload_c300 c300 0 10f",
        "cload_clk75 clk75 0 20f",
        "cload_flag quad_flag 0 10f",
        "cload_rotation rotation 0 10f",
        "",
        f"xdut ref_in iref band0 band1 band2 band3 trim0 trim1 trim2 vco_en loop_open vpreset out_en_i out_en_q "
        f"outi_p outi_n outq_p outq_n fb c600 c300 clk75 quad_flag rotation vdd 0 {SUBCIRCUITS[settings['top']]}",
        "",
        "* filter preset, tank kick",
        f".ic v(xdut.vcp)={vctrl:.6f} v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.nz)={vctrl:.6f}",
    ]
    if settings["top"] == "behavioural":
        lines.append(".ic v(xdut.xchain.phase)=0")
    if settings["top"] == "transistor":
        # the i tank starts at its peak and q at its crossing, the phases of the locked state, so every run
        # of the deck starts its divider chain on the same input cycle
        lines.append(f".ic v(xdut.tank_p)={vdd + 0.05} v(xdut.tank_n)={vdd - 0.05} "
                     f"v(xdut.i_p)={vdd + 0.2} v(xdut.i_n)={vdd - 0.2}")
    lines += [
        ".option method=trap",
        f".tran {settings['step']:.3e} {stop:.6e} 0 {settings['step']:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        "let vco = v(xdut.tank_p) - v(xdut.tank_n)",
        "let ref = v(xdut.ref)",
        "let fb = v(fb)",
        "let supply = -i(vsupply)",
        "let vctrl = v(xdut.vctrl)",
        f"wrdata {waves} vco ref fb supply vctrl",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def launch(settings, name, **arguments):
    """Start one ngspice run; each run is one thread."""
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(settings, waves=waves, **arguments))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    return {"name": name, "process": process, "log": log, "waves": waves, "started": time.monotonic()}


def finish(run):
    code = run["process"].wait()
    run["log"].close()
    seconds = time.monotonic() - run["started"]
    text = Path(run["log"].name).read_text()
    failed = measure.spice_failures(text)
    if code != 0 or failed:
        raise BenchError(f"ngspice failed on {run['name']}: {failed[:3] or 'exit ' + str(code)}; see {run['log'].name}")
    return measure.read_wrdata(run["waves"], VECTORS), seconds


def simulate(settings, name, **arguments):
    return finish(launch(settings, name, **arguments))


def edges(waves, name, level):
    times, values = waves[name]
    return measure.crossings(times, values, level)


def preset(settings):
    """vctrl for 4.80 GHz and the feedback edge there, from three open-loop runs of the same deck and step."""
    stop = settings["warm"] + PERIOD + 1e-9
    centre = settings["vctrl"]
    trials = [centre - 0.03, centre, centre + 0.03]
    runs = [launch(settings, f"open_{index}", vctrl=vctrl, ref_delay=1e-9, close_at=None, stop=stop)
            for index, vctrl in enumerate(trials)]
    results = [finish(run) for run in runs]
    seconds = max(spent for _, spent in results)
    frequencies, first_edges = [], []
    for vctrl, (waves, _) in zip(trials, results):
        vco = [edge for edge in edges(waves, "vco", 0.0) if edge > settings["warm"] - 2e-9]
        frequencies.append(measure.mean_frequency(vco))
        feedback = [edge for edge in edges(waves, "fb", settings["vdd"] / 2) if edge > settings["warm"]]
        if not feedback:
            raise BenchError(f"no feedback edge after warm-up in the open-loop run at vctrl {vctrl:.3f} V")
        first_edges.append(feedback[0])
        print(f"open loop: vctrl {vctrl:.4f} V, VCO {frequencies[-1] / 1e9:.6f} GHz, first feedback edge {feedback[0] * 1e9:.4f} ns",
              file=sys.stderr)
    vctrl = measure.parabola_root(list(zip(trials, frequencies)), VCO_HZ)
    if not WINDOW[0] <= vctrl <= WINDOW[1] or abs(vctrl - centre) > 0.15:
        raise BenchError(f"4.80 GHz needs vctrl {vctrl:.3f} V at band {settings['band']}, too far from {centre} V")
    if max(first_edges) - min(first_edges) > PERIOD / 4:
        raise BenchError("the open-loop runs do not agree on the first feedback edge")
    edge = measure.parabola_at(trials, first_edges, vctrl)
    reference = edges(results[1][0], "ref", settings["vdd"] / 2)
    return vctrl, edge, reference, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=sorted(TOPS), default="transistor")
    parser.add_argument("--warm", type=float, default=10e-9, help="time before the loop closes, s")
    parser.add_argument("--step", type=float, default=1e-12, help="largest time step of every run, s")
    options = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing or corner not in CODES:
        raise BenchError(f"run by signoff at one of the corners {', '.join(CODES)}; missing {missing or 'corner'}")
    settings = dict(CODES[corner], corner=corner, vdd=float(os.environ["SIGNOFF_VDD"]), top=options.top,
                    header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                    folder=Path(os.environ["SIGNOFF_DIR"]), warm=options.warm, step=options.step)

    vctrl, first_edge, reference, open_seconds = preset(settings)

    # place a reference edge START_ERROR ahead of the first feedback edge after warm-up
    target = first_edge - START_ERROR
    shift = (target - reference[0]) % PERIOD
    close_at = target - 1e-9
    stop = target + CYCLES * PERIOD + 1e-9
    waves, closed_seconds = simulate(settings, "closed", vctrl=vctrl, ref_delay=1e-9 + shift, close_at=close_at, stop=stop)

    vdd = settings["vdd"]
    reference = [edge for edge in edges(waves, "ref", vdd / 2) if edge > close_at]
    feedback = edges(waves, "fb", vdd / 2)
    errors = measure.phase_errors(reference[:CYCLES + 1], feedback)
    ratio = measure.error_ratio(errors, CYCLES)
    paired = [min(feedback, key=lambda edge: abs(edge - one)) for one in reference[:CYCLES + 1]]
    cycles = measure.count_in(edges(waves, "vco", 0.0), paired[0], paired[-1])
    times, supply = waves["supply"]
    start, end = reference[0], reference[CYCLES]
    window = [(t, i) for t, i in zip(times, supply) if start <= t <= end]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    power = vdd * (charge / (end - start) + 20e-6)

    print(f"preset_vctrl_v = {vctrl:.6f}")
    print(f"tran_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"tran_end_error_ps = {errors[CYCLES] * 1e12:.3f}")
    print(f"tran_vco_cycles = {cycles}")
    print(f"tran_error_ratio = {ratio:.4f}")
    print(f"tran_power_mw = {power * 1e3:.3f}")
    print(f"tran_open_seconds = {open_seconds:.1f}")
    print(f"tran_closed_seconds = {closed_seconds:.1f}")
    print(f"tran_cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    for index, error in enumerate(errors):
        print(f"error {index}: {error * 1e12:.2f} ps", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
