#!/usr/bin/env python3
"""Ten reference cycles of the whole davquad loop on transistors, started in lock, and the settling run with a
behavioural oscillator chain fitted at the corner, against which the loop model is compared.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints its figures as 'name = number'.
"""

import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import settle
from model import SimulationError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
VCO_HZ = 32 * REFERENCE_HZ
START_ERROR = 250e-12
CYCLES = 10
WINDOW = (0.4, 1.3)
# before closing, the ten-cycle run must run as its open-loop runs do at its preset; at ff_cold it once came up with
# 0.1 V less swing and 9 MHz faster, which corrects the phase error without the loop
EARLY_WINDOW = (4e-9, 8e-9)
EARLY_TOLERANCE = 1e6

# trim codes at each corner, a table that lags the ilfd bench's picks (5 at ss_hot and 2 at ff_cold); the band code
# and the vctrl around which the open-loop runs search come from the bench's own band search, because the bank moves
# with the drawn core
TRIMS = {"tt": 4, "ss_hot": 4, "ff_cold": 3}
TOPS = {"transistor": ["netlist/vco.spice", "netlist/ccmilfd.spice", "netlist/davquad.spice"],
        "behavioural": ["bench/behavioural/oscillator_chain.spice", "bench/behavioural/davquad_behavioural.spice"]}
SUBCIRCUITS = {"transistor": "davquad", "behavioural": "davquad_behavioural"}
VECTORS = {"transistor": ["vco", "ref", "fb", "supply", "vctrl"], "behavioural": ["ref", "fb", "vctrl"]}

# the settling run: 160 reference periods are 1.07 us, past the undershoot and far into the slow tail of the filter
# zero near 400 kHz, which is still decaying; 180 periods read the last 20 about 1.6 ps lower at tt. It holds no
# tank, so its step is set by the pump's pulses: the error of each period moves by about 1.5 ps from 25 ps to 12.5 ps
SETTLE_PERIODS = 160
SETTLE_STEP = 25e-12


class BenchError(RuntimeError):
    pass


class Progress:
    """Stage lines with the time since the bench started, on stderr and in progress.log of the run folder, which
    signoff keeps until the bench ends and make loop follows meanwhile."""

    def __init__(self, folder):
        self.started = time.monotonic()
        self.path = folder / "progress.log"
        self.path.write_text("")
        self.lock = threading.Lock()

    def __call__(self, text):
        elapsed = time.monotonic() - self.started
        line = f"loop bench, {elapsed // 60:.0f} min {elapsed % 60:02.0f} s: {text}"
        with self.lock:
            print(line, file=sys.stderr, flush=True)
            with open(self.path, "a") as stream:
                stream.write(line + "\n")


FIT_FAILURES = (settle.BenchError, settle.fit.FitError, measure.MeasureError)


def bits(value, width, name):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def deck(settings, vctrl, ref_delay, close_at, stop, waves):
    """The whole loop in one deck; close_at of None leaves the loop open."""
    vdd = settings["vdd"]
    top = settings["top"]
    levels = bits(settings["band"], 4, "band") | bits(settings["trim"], 3, "trim")
    levels |= {"vco_en": 1, "out_en_i": 1, "out_en_q": 1}
    lines = [
        f"* davquad loop, {settings['corner']}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        *[f'.include "{ROOT / path}"' for path in TOPS[top]],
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
        f"outi_p outi_n outq_p outq_n fb c600 c300 clk75 quad_flag rotation vdd 0 {SUBCIRCUITS[top]}",
    ]
    if top == "behavioural":
        lines += [f"+ {name}={value:.9g}" for name, value in settings["chain"].items()]
    lines += [
        "",
        "* filter preset, tank kick",
        f".ic v(xdut.vcp)={vctrl:.6f} v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.nz)={vctrl:.6f}",
    ]
    if top == "behavioural":
        lock = settings["chain"]["vlock"]
        lines.append(f".ic v(xdut.xchain.phase)=0 v(xdut.xchain.slow)={vctrl:.6f} v(xdut.xchain.gate)={lock:.6f} "
                     f"v(xdut.xchain.bias)={lock:.6f}")
    if top == "transistor":
        # the i tank starts at its peak and q at its crossing, the phases of the locked state, so every run
        # of the deck starts its divider chain on the same input cycle
        lines.append(f".ic v(xdut.tank_p)={vdd + 0.05} v(xdut.tank_n)={vdd - 0.05} "
                     f"v(xdut.i_p)={vdd + 0.2} v(xdut.i_n)={vdd - 0.2}")
    lines += [
        # klu gives the same edges and takes about a fifth less cpu on the whole loop
        ".option method=trap klu",
        f".tran {settings['step']:.3e} {stop:.6e} 0 {settings['step']:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        "let vco = v(xdut.tank_p) - v(xdut.tank_n)" if top == "transistor" else "",
        "let ref = v(xdut.ref)",
        "let fb = v(fb)",
        "let supply = -i(vsupply)",
        "let vctrl = v(xdut.vctrl)",
        f"wrdata {waves} {' '.join(VECTORS[top])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def launch(settings, name, **arguments):
    """Start one ngspice run once a process slot is free; each run is one thread."""
    settings["slots"].acquire()
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(settings, waves=waves, **arguments))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    return {"name": name, "process": process, "log": log, "waves": waves, "started": time.monotonic(),
            "settings": settings}


def finish(run):
    """Wait for a run and read its waves; the run's own CPU time is added to the settings' account."""
    _, status, usage = os.wait4(run["process"].pid, 0)
    run["process"].returncode = code = os.waitstatus_to_exitcode(status)
    run["settings"]["slots"].release()
    run["log"].close()
    seconds = time.monotonic() - run["started"]
    run["settings"]["cpu"][run["name"]] = usage.ru_utime + usage.ru_stime
    text = Path(run["log"].name).read_text()
    failed = measure.spice_failures(text)
    if code != 0 or failed:
        raise BenchError(f"ngspice failed on {run['name']}: {failed[:3] or 'exit ' + str(code)}; see {run['log'].name}")
    return measure.read_wrdata(run["waves"], VECTORS[run["settings"]["top"]]), seconds


def cpu_of(settings, prefix):
    return sum(seconds for name, seconds in settings["cpu"].items() if name.startswith(prefix))


def simulate(settings, name, **arguments):
    return finish(launch(settings, name, **arguments))


def edges(waves, name, level):
    times, values = waves[name]
    return measure.crossings(times, values, level)


def preset(settings):
    """vctrl for 4.80 GHz and the feedback edge there, from two open-loop runs of the same deck and step."""
    stop = settings["warm"] + PERIOD + 1e-9
    centre = settings["vctrl"]
    # 40 mV apart the tuning law's curvature moves the root by well under a millivolt
    trials = [centre - 0.02, centre + 0.02]
    runs = [launch(settings, f"open_{index}", vctrl=vctrl, ref_delay=1e-9, close_at=None, stop=stop)
            for index, vctrl in enumerate(trials)]
    results = [finish(run) for run in runs]
    seconds = max(spent for _, spent in results)
    frequencies, first_edges, means, early = [], [], [], []
    for vctrl, (waves, _) in zip(trials, results):
        vco = [edge for edge in edges(waves, "vco", 0.0) if edge > settings["warm"] - 2e-9]
        frequencies.append(measure.mean_frequency(vco))
        early.append(early_frequency(waves))
        means.append(settle.cycle_mean(*waves["vctrl"], vco[0], vco[-1]))
        feedback = [edge for edge in edges(waves, "fb", settings["vdd"] / 2) if edge > settings["warm"]]
        if not feedback:
            raise BenchError(f"no feedback edge after warm-up in the open-loop run at vctrl {vctrl:.3f} V")
        first_edges.append(feedback[0])
        print(f"open loop: vctrl {vctrl:.4f} V, VCO {frequencies[-1] / 1e9:.6f} GHz, first feedback edge {feedback[0] * 1e9:.4f} ns",
              file=sys.stderr)
    # the VCO's own vctrl sits a few millivolts off the preset, by an amount that differs between the runs
    print(f"tran_open_gain_mhz_per_v = {(frequencies[1] - frequencies[0]) / (means[1] - means[0]) / 1e6:.1f}")
    print(f"tran_preset_gain_mhz_per_v = {(frequencies[1] - frequencies[0]) / (trials[1] - trials[0]) / 1e6:.1f}")
    vctrl = measure.line_root(list(zip(trials, frequencies)), VCO_HZ)
    if not WINDOW[0] <= vctrl <= WINDOW[1] or abs(vctrl - centre) > 0.15:
        raise BenchError(f"4.80 GHz needs vctrl {vctrl:.3f} V at band {settings['band']}, too far from {centre} V")
    if max(first_edges) - min(first_edges) > PERIOD / 4:
        raise BenchError("the open-loop runs do not agree on the first feedback edge")
    edge = measure.line_at(trials, first_edges, vctrl)
    reference = edges(results[0][0], "ref", settings["vdd"] / 2)
    settings["early_hz"] = measure.line_at(trials, early, vctrl)
    return vctrl, edge, reference, seconds


def early_frequency(waves):
    return measure.mean_frequency([edge for edge in edges(waves, "vco", 0.0) if EARLY_WINDOW[0] <= edge < EARLY_WINDOW[1]])


def placement(settings, first_edge, reference, cycles):
    """Reference delay, closing time and stop time that put a reference edge START_ERROR ahead of the first
    feedback edge after warm-up."""
    target = first_edge - START_ERROR
    shift = (target - reference[0]) % PERIOD
    return {"ref_delay": 1e-9 + shift, "close_at": target - 1e-9, "stop": target + cycles * PERIOD + 1e-9}


def closed_errors(waves, settings, close_at, cycles, pairing=measure.phase_errors):
    reference = [edge for edge in edges(waves, "ref", settings["vdd"] / 2) if edge > close_at]
    if len(reference) < cycles + 1:
        raise BenchError(f"the closed run holds {len(reference)} reference edges where {cycles + 1} are needed")
    feedback = edges(waves, "fb", settings["vdd"] / 2)
    return reference[:cycles + 1], feedback, pairing(reference[:cycles + 1], feedback)


def ten_cycle_figures(settings, waves, closed):
    vdd = settings["vdd"]
    reference, feedback, errors = closed_errors(waves, settings, closed["close_at"], CYCLES)
    ratio = measure.error_ratio(errors, CYCLES)
    paired = [min(feedback, key=lambda edge: abs(edge - one)) for one in reference]
    # read as the VCO's phase: the CCMILFD's delay moves with the VCO's frequency (+0.32 ps/MHz at tt), and a
    # feedback edge that sits within a picosecond of a VCO edge would flip a plain edge count by one
    exact, cycles = measure.cycles_between(edges(waves, "vco", 0.0), paired[0], paired[-1])
    times, supply = waves["supply"]
    start, end = reference[0], reference[CYCLES]
    window = [(t, i) for t, i in zip(times, supply) if start <= t <= end]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    power = vdd * (charge / (end - start) + 20e-6)
    print("ten-cycle run (every block as transistors): preset_vctrl_v, tran_*", file=sys.stderr)
    print(f"tran_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"tran_end_error_ps = {errors[CYCLES] * 1e12:.3f}")
    print(f"tran_vco_cycles = {cycles}")
    print(f"tran_vco_phase_cycles = {exact:.3f}")
    print(f"tran_error_ratio = {ratio:.4f}")
    print(f"tran_power_mw = {power * 1e3:.3f}")
    offset = early_frequency(waves) - settings["early_hz"]
    print(f"tran_closing_offset_mhz = {offset / 1e6:.2f}")
    if abs(offset) > EARLY_TOLERANCE:
        print(f"loop bench: before closing, the ten-cycle run's VCO runs {offset / 1e6:+.2f} MHz off its open-loop runs at "
              f"the same preset, so part of its correction is not the loop's", file=sys.stderr)
    for index, error in enumerate(errors):
        print(f"ten-cycle error {index}: {error * 1e12:.2f} ps", file=sys.stderr)
    return errors


def settling_start(settings):
    """Preset, reference and feedback timing of the behavioural loop held open at the fitted lock point.

    The pump's preset path holds vctrl a few millivolts off vpreset, so a first open run measures that offset and
    a second one, preset against it, starts the VCO at its lock point, as the ten-cycle run's presets do."""
    stop = settings["warm"] + PERIOD + 1e-9
    lock = settings["chain"]["vlock"]
    waves, _ = simulate(settings, "settle_offset", vctrl=lock, ref_delay=1e-9, close_at=None, stop=stop)
    offset = settle.cycle_mean(*waves["vctrl"], settings["warm"] - 2e-9, stop) - lock
    preset = lock - offset
    waves, _ = simulate(settings, "settle_open", vctrl=preset, ref_delay=1e-9, close_at=None, stop=stop)
    feedback = [edge for edge in edges(waves, "fb", settings["vdd"] / 2) if edge > settings["warm"]]
    if not feedback:
        raise BenchError("no feedback edge after warm-up in the open behavioural run")
    print(f"settle_preset_offset_mv = {offset * 1e3:.2f}")
    return preset, placement(settings, feedback[0], edges(waves, "ref", settings["vdd"] / 2), SETTLE_PERIODS)


def settling_figures(settings, waves, closed):
    _, _, errors = closed_errors(waves, settings, closed["close_at"], SETTLE_PERIODS, settle.nearest_errors)
    chain = settings["chain"]
    print("settling run (transistor bias, reference buffer, pfd, pump and filter; behavioural VCO, CCMILFD and "
          "dividers fitted at this corner): settle_*", file=sys.stderr)
    print(f"settle_vctrl_v = {chain['vlock']:.5f}")
    print(f"settle_gain_mhz_per_v = {chain['k1'] / 1e6:.1f}")
    print(f"settle_gate_share = {chain['gate_share']:.4f}")
    print(f"settle_gate_ns = {chain['gate_tau'] * 1e9:.2f}")
    print(f"settle_bias_share = {chain['bias_share']:.4f}")
    print(f"settle_bias_ns = {chain['bias_tau'] * 1e9:.0f}")
    print(f"settle_input_pf = {(chain['cfast'] + chain['cslow']) * 1e12:.4f}")
    print(f"settle_input_ns = {chain['tau'] * 1e9:.2f}")
    print(f"settle_delay_ps = {chain['delay'] * 1e12:.1f}")
    print(f"settle_edge_ps = {chain['edge'] * 1e12:.1f}")
    print(f"settle_start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"settle_periods = {SETTLE_PERIODS}")
    print(f"settle_error_ps = {settle.settle_error(errors) * 1e12:.3f}")
    return errors


def comparison(fitted, errors, ten_cycle):
    """The model's response to the settling run's phase step, and their agreement; with the ten-cycle run, the
    model's ratio from that run's own starting error."""
    started = time.process_time()
    if ten_cycle:
        steps = settle.fit.phase_step_errors(fitted["parameters"], fitted["model_band"], fitted["model_vctrl"],
                                             start_error=ten_cycle[0], periods=CYCLES)
        print(f"model_ten_cycle_ratio = {measure.error_ratio(steps, CYCLES):.4f}")
    periods = max(settle.compared_periods(errors), max(settle.REPORT_PERIODS))
    model = settle.fit.phase_step_errors(fitted["parameters"], fitted["model_band"], fitted["model_vctrl"],
                                         start_error=errors[0], periods=periods)
    percent, last = settle.agreement(model, errors)
    print("model (edge-by-edge, fitted to block runs at this corner) against the settling run: model_*", file=sys.stderr)
    print(f"model_vctrl_v = {fitted['model_vctrl']:.5f}")
    print(f"model_compared_periods = {last}")
    print(f"model_error_pct = {percent:.2f}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")
    for index in settle.REPORT_PERIODS:
        print(f"phase step, period {index}: settling run {errors[index] * 1e12:.2f} ps, model {model[index] * 1e12:.2f} ps",
              file=sys.stderr)


def settling_end(settings, behavioural, settling, waves, fitted, ten_cycle):
    errors = settling_figures(behavioural, waves, settling)
    if ten_cycle:
        worst = max(abs(a - b) for a, b in zip(errors, ten_cycle))
        print(f"settling run against the ten-cycle run: largest difference {worst * 1e12:.1f} ps over "
              f"{len(ten_cycle) - 1} periods", file=sys.stderr)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"settle_fit_cpu_s = {children.ru_utime + children.ru_stime - sum(settings['cpu'].values()):.1f}")
    print(f"settle_run_cpu_s = {cpu_of(settings, 'settle'):.1f}")
    for index, error in enumerate(errors):
        print(f"settling error {index}: {error * 1e12:.2f} ps", file=sys.stderr)
    try:
        comparison(fitted, errors, ten_cycle)
    except (settle.fit.FitError, measure.MeasureError) as error:
        print(f"loop bench: the model gives no phase step, so model_error_pct is not given: {error}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warm", type=float, default=10e-9, help="time before the loop closes, s")
    parser.add_argument("--step", type=float, default=1e-12, help="largest time step of the transistor runs, s")
    parser.add_argument("--settling-only", action="store_true", help="leave out the transistor runs")
    parser.add_argument("--processes", type=int, default=4, help="ngspice processes at once, at least 2")
    options = parser.parse_args()
    if options.processes < 2:
        raise BenchError("the two open-loop runs need two processes at once")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing or corner not in TRIMS:
        raise BenchError(f"run by signoff at one of the corners {', '.join(TRIMS)}; missing {missing or 'corner'}")
    settings = dict(trim=TRIMS[corner], corner=corner, vdd=float(os.environ["SIGNOFF_VDD"]), top="transistor",
                    header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                    folder=Path(os.environ["SIGNOFF_DIR"]), warm=options.warm, step=options.step,
                    slots=threading.BoundedSemaphore(options.processes), cpu={})

    progress = Progress(settings["folder"])
    waiter = ThreadPoolExecutor(max_workers=1)

    progress("band search started (VCO loaded by the CCMILFD at vpreset)")
    searching = settle.SettleBench(settings["slots"])
    settings["band"], settings["vctrl"] = settle.pick_band(searching, settings["trim"], progress)
    print(f"tran_band = {settings['band']}")

    # block runs for the behavioural chain and the model beside the open-loop runs, then the ten-cycle run
    progress("settling fit started (VCO, CCMILFD, divider, filter and pump block runs)")
    fitting = settle.Fitting(settings["band"], settings["trim"], settings["vctrl"], settings["slots"], progress)
    fitting.start()
    if not options.settling_only:
        progress("presets started (two open-loop runs of the whole transistor deck)")
        vctrl, first_edge, reference, open_seconds = preset(settings)
        print(f"preset_vctrl_v = {vctrl:.6f}")
        progress(f"presets done, vctrl {vctrl:.4f} V, {cpu_of(settings, 'open_'):.0f} s cpu")
        closed = placement(settings, first_edge, reference, CYCLES)
        closed_run = launch(settings, "closed", vctrl=vctrl, **closed)
        progress(f"ten-cycle run started ({CYCLES} reference periods of the whole transistor deck)")
    fitting.join()

    # a fit that fails leaves the settling run and the comparison unprinted, so their rows fail as not measured
    # while the ten-cycle figures still count; a simulation that fails voids the bench
    failed = fitting.error
    if failed is not None and (isinstance(failed, SimulationError) or not isinstance(failed, FIT_FAILURES)):
        raise failed
    if fitting.error:
        print(f"loop bench: the behavioural chain could not be fitted, so the settling run and the comparison are "
              f"not given: {fitting.error}", file=sys.stderr)
    else:
        behavioural = dict(settings, top="behavioural", step=SETTLE_STEP, chain=fitting.result["chain"])
        progress(f"settling run started ({SETTLE_PERIODS} reference periods, behavioural oscillator chain)")
        start, settling = settling_start(behavioural)
        settling_run = waiter.submit(finish, launch(behavioural, "settle", vctrl=start, **settling))
        settling_run.add_done_callback(lambda run: progress(f"settling run {'failed' if run.exception() else 'done'}, "
                                                            f"{cpu_of(settings, 'settle'):.0f} s cpu"))

    ten_cycle = []
    if not options.settling_only:
        waves, closed_seconds = finish(closed_run)
        progress(f"ten-cycle run done, {settings['cpu']['closed']:.0f} s cpu")
        ten_cycle = ten_cycle_figures(settings, waves, closed)
        print(f"tran_open_seconds = {open_seconds:.1f}")
        print(f"tran_closed_seconds = {closed_seconds:.1f}")
        transistor = sum(seconds for name, seconds in settings["cpu"].items() if not name.startswith("settle"))
        print(f"tran_cpu_seconds = {transistor:.1f}")
    if not fitting.error:
        waves = settling_run.result()[0]
        progress("model comparison started")
        settling_end(settings, behavioural, settling, waves, fitting.result, ten_cycle)
        progress("model comparison done")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, settle.BenchError, settle.fit.FitError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
