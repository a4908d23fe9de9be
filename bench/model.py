#!/usr/bin/env python3
"""Block figures at one corner, the loop model fitted to them, and the logic run against that model."""

import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model")]
# the levels above the drawn cores, which signoff does not supply
PARENTS = [ROOT / "netlist" / "vco.spice", ROOT / "netlist" / "ccmilfd.spice"]

import fit  # noqa: E402
import jitter  # noqa: E402
import loop_noise  # noqa: E402
import measure  # noqa: E402
import numpy  # noqa: E402
from loop_model import interpolate  # noqa: E402

REFERENCE_HZ = 150e6
VCO_HZ = 32 * REFERENCE_HZ
WINDOW = (0.4, 1.3)
CENTRE = 0.85
TUNING_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
TRIM_CODES = (4, 7)
# the band of the first tuning run at each corner; a stale guess costs runs but changes no result
BAND_GUESS = {"tt": 7, "ss_hot": 5, "ff_cold": 10}
# one period apart, each side falling from its largest error and the late side below 300 ps by a factor of about 0.9
# a period, as in a loop that corrects a phase step, because after a pulse of its own sign the pump delivers less
# charge, the more so the larger that pulse was
PUMP_ERRORS = (-1000e-12, -400e-12, -200e-12, -100e-12, -50e-12, -25e-12, 1000e-12, 500e-12, 300e-12, 270e-12, 245e-12,
               220e-12, 195e-12, 170e-12, 150e-12, 130e-12, 112e-12, 95e-12, 80e-12, 66e-12, 53e-12, 41e-12, 30e-12,
               20e-12, 10e-12, 0)
PUMP_SPACING = 1 / REFERENCE_HZ
VCO_STEP = 5e-12
ILFD_STEP = 5e-12
# 20 ps steps hold every pulse's charge within about 1 fC of a 10 ps run
PUMP_STEP = 20e-12
SMALLEST_SWING = 1.0
# the gain step: two copies of the VCO on their coils, each loaded by its own CCMILFD, held at the lock point, one of
# them stepped down by GAIN_DELTA at GAIN_STEP_AT, and a short run held GAIN_DELTA below for the static gain. The two
# copies start alike, so the start-up drops out of their difference. The step is that of the ten-cycle run, because
# at 8 ps the trapezoidal rule slows the gates' recovery threefold
GAIN_DELTA = 0.03
GAIN_STEP = 4e-12
GAIN_STATIC = (2.5e-9, 4e-9)
GAIN_STEP_AT = 4e-9
GAIN_STOP = 18e-9
GAIN_WINDOW = 2e-9


class BenchError(RuntimeError):
    pass


class SimulationError(BenchError):
    pass


class Bench:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"run by signoff; missing {', '.join(missing)}")
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.ports = subckt_ports(Path(self.netlist))
        for parent in PARENTS:
            self.ports |= subckt_ports(parent)
        self.coils = coil_values(ROOT / "netlist" / "davquad.spice")
        self.cpu = 0.0
        self.jitter_cpu = 0.0
        self.cpu_lock = threading.Lock()
        self.pump_waves = None
        self.chain_waves = None

    # decks

    def instance(self, name, cell, nets):
        """One instance line, with every port of the cell's .subckt line connected by name."""
        if cell not in self.ports:
            raise BenchError(f"the netlist holds no subcircuit {cell}")
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise BenchError(f"{cell} has ports this bench does not know: {', '.join(missing)}")
        return f"x{name} " + " ".join(nets[port] for port in self.ports[cell]) + f" {cell}"

    def deck(self, title, lines, analysis):
        return "\n".join([
            f"* {title}, {self.corner}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            *[f'.include "{parent}"' for parent in PARENTS],
            f"vsupply vdd 0 {self.vdd}",
            *lines,
            ".option method=trap",
            ".control",
            "set num_threads=1",
            *analysis,
            ".endc",
            ".end",
        ]) + "\n"

    def simulate(self, name, text):
        """Run one deck to completion and return its log; any error voids the bench.

        Decks may run from several threads at once, so each run's CPU time is taken from its own process.
        """
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        started = time.monotonic()
        with open(self.folder / f"{name}.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        spent = usage.ru_utime + usage.ru_stime
        with self.cpu_lock:
            if threading.current_thread() is threading.main_thread():
                self.cpu += spent
            else:
                self.jitter_cpu += spent
        log = (self.folder / f"{name}.log").read_text()
        failed = measure.spice_failures(log, singular=True)
        if process.returncode != 0 or failed:
            raise SimulationError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(process.returncode)}; see {name}.log")
        print(f"{name}: {spent:.1f} s cpu, {time.monotonic() - started:.1f} s", file=sys.stderr)
        return log

    def bias(self, node):
        """A 20 uA bias current into the pin, standing in for the bias block's pfet cascode."""
        return f"i{node} vdd {node} 20u"

    def level(self, name, value, resistance="1k"):
        return [f"v{name} {name}_level 0 {value}", f"r{name} {name}_level {name} {resistance}"]

    # chains of blocks shared by the decks

    def vco_lines(self, band, running=True, vctrl="vctrl", tag=""):
        """The VCO with its coil; a tag adds a second copy that shares the first one's band and enable lines."""
        lines = []
        if not tag:
            for bit in range(4):
                lines += self.level(f"band{bit}", self.vdd * ((band >> bit) & 1))
            lines += self.level("vco_en", self.vdd if running else 0)
        lines.append(f"iib_vco{tag} vdd ib_vco{tag} 20u")
        lines.append(self.instance(f"vco{tag}", "vco", {
            "vctrl": vctrl, "band0": "band0", "band1": "band1", "band2": "band2", "band3": "band3",
            "vco_en": "vco_en", "tank_p": f"tank{tag}_p", "tank_n": f"tank{tag}_n", "ib": f"ib_vco{tag}", "vdd": "vdd",
            "vss": "0"}))
        lines.append(f"xcoil_vco{tag} tank{tag}_p tank{tag}_n vdd coil {self.coils['xcoil_vco']}")
        lines += [f"cw_tank{tag}_p tank{tag}_p 0 15f", f"cw_tank{tag}_n tank{tag}_n 0 15f"]
        return lines

    def ilfd_lines(self, trim, chain=True, outputs=True, tag=""):
        """The CCMILFD with its coils and trims, loaded as in the top by the divider chain, the dummy load and, with
        outputs, both drivers' input stages, both XOR detectors and the rotation detector. A tag adds a second copy,
        loaded by its first divider alone, on the tank of the VCO copy with the same tag."""
        if tag and (chain or outputs):
            raise BenchError("a tagged CCMILFD carries its first divider alone")
        lines = []
        if not tag:
            for bit in range(3):
                lines += self.level(f"trim{bit}", self.vdd * ((trim >> bit) & 1))
        for node in ("ib_ilfd", "ib_div1", "ib_div2", "ib_dummy", "ib_c2c", "ib_drvi", "ib_drvq", "ib_xori", "ib_xorq"):
            if not tag or node in ("ib_ilfd", "ib_div1", "ib_dummy"):
                lines.append(self.bias(node + tag))
        i_p, i_n, q_p, q_n = (f"{side}{tag}_{pole}" for side in "iq" for pole in "pn")
        lines.append(self.instance(f"ilfd{tag}", "ccmilfd", {
            "tank_p": f"tank{tag}_p", "tank_n": f"tank{tag}_n", "i_p": i_p, "i_n": i_n, "q_p": q_p,
            "q_n": q_n, "ib": f"ib_ilfd{tag}", "vdd": "vdd", "vss": "0"}))
        lines += [f"xcoil_i{tag} {i_p} {i_n} vdd coil {self.coils['xcoil_i']}",
                  f"xcoil_q{tag} {q_p} {q_n} vdd coil {self.coils['xcoil_q']}"]
        for side, p, n in (("i", i_p, i_n), ("q", q_p, q_n)):
            lines.append(self.instance(f"trim_{side}{tag}", "ilfd_trim", {
                "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "p": p, "n": n, "vdd": "vdd", "vss": "0"}))
        lines += [f"cw_{node} {node} 0 20f" for node in (i_p, i_n, q_p, q_n)]
        lines.append(self.instance(f"dummy{tag}", "dummy_load", {"q_p": q_p, "q_n": q_n, "ib": f"ib_dummy{tag}",
                                                                 "vdd": "vdd", "vss": "0"}))
        if tag:
            lines.append(self.instance(f"div1{tag}", "cml_div2", {"in_p": i_p, "in_n": i_n, "out_p": f"d1{tag}_p",
                                                                  "out_n": f"d1{tag}_n", "ib": f"ib_div1{tag}",
                                                                  "vdd": "vdd", "vss": "0"}))
            return lines
        if outputs:
            lines += self.output_loads()
        if chain:
            lines.append(self.instance("div1", "cml_div2", {"in_p": "i_p", "in_n": "i_n", "out_p": "d1_p", "out_n": "d1_n",
                                                            "ib": "ib_div1", "vdd": "vdd", "vss": "0"}))
            lines.append(self.instance("div2", "cml_div2", {"in_p": "d1_p", "in_n": "d1_n", "out_p": "d2_p", "out_n": "d2_n",
                                                            "ib": "ib_div2", "vdd": "vdd", "vss": "0"}))
            lines.append(self.instance("c2c", "cml2cmos", {"in_p": "d2_p", "in_n": "d2_n", "out": "c600", "ib": "ib_c2c",
                                                           "vdd": "vdd", "vss": "0"}))
            for name, clock, out in (("div4a", "c600", "c300"), ("div4b", "c300", "fb"), ("div75", "fb", "clk75")):
                lines.append(self.instance(name, "tspc_div2", {"clk": clock, "out": out, "outb": f"{out}b", "vdd": "vdd", "vss": "0"}))
            lines += ["cload_c600 c600 0 5f", "cload_c300 c300 0 5f", "cload_fb fb 0 15f", "cload_clk75 clk75 0 10f"]
        else:
            lines.append(self.instance("div1", "cml_div2", {"in_p": "i_p", "in_n": "i_n", "out_p": "d1_p", "out_n": "d1_n",
                                                            "ib": "ib_div1", "vdd": "vdd", "vss": "0"}))
        return lines

    def output_loads(self):
        lines = self.level("out_en", 0)
        for side, p, n in (("i", "i_p", "i_n"), ("q", "q_p", "q_n")):
            lines.append(self.instance(f"drv_{side}", "out_driver", {
                "in_p": p, "in_n": n, "out_en": "out_en", "out_p": f"out{side}_p", "out_n": f"out{side}_n",
                "ib": f"ib_drv{side}", "vdd": "vdd", "vss": "0"}))
            lines.append(f"rterm_{side} out{side}_p out{side}_n 100")
        lines.append(self.instance("xor_i", "xor_pd", {"a_p": "i_p", "a_n": "i_n", "b_p": "q_p", "b_n": "q_n",
                                                       "out_p": "xi_p", "out_n": "xi_n", "ib": "ib_xori", "vdd": "vdd", "vss": "0"}))
        lines.append(self.instance("xor_q", "xor_pd", {"a_p": "q_n", "a_n": "q_p", "b_p": "i_p", "b_n": "i_n",
                                                       "out_p": "xq_p", "out_n": "xq_n", "ib": "ib_xorq", "vdd": "vdd", "vss": "0"}))
        lines += ["rxi xi_p xi_n 100k", "rxq xq_p xq_n 100k", self.bias("ib_rot")]
        lines.append(self.instance("rot", "rot_det", {"i_p": "i_p", "i_n": "i_n", "q_p": "q_p", "q_n": "q_n",
                                                      "rotation": "rotation", "ib": "ib_rot", "vdd": "vdd", "vss": "0"}))
        lines.append("cload_rotation rotation 0 5f")
        return lines

    def waves(self, name, vectors):
        path = self.folder / f"{name}.txt"
        return measure.read_wrdata(path, vectors)

    # vco

    def band_run(self, band, trim):
        """VCO frequency at each tuning point of one band, each in its own run after 3 ns of start-up, with vctrl
        through the loop filter and the CCMILFD running on the tank as in the loop.

        Every point has its own run, because the varactor gates follow a step of vctrl through their bias for some
        10 ns, and a run that inherits the last point's state can bring the CCMILFD up in the other rotation.
        The CCMILFD gets the rotation-neutral kick on i. The step is 5 ps and each frequency is corrected for the
        trapezoidal rule's known lowering, which holds the absolute frequency to about 1 MHz at a fifth of the cost of
        a 1 ps run.
        """
        points, swing = [], 0.0
        for index, vctrl in enumerate(TUNING_POINTS):
            frequency, peak = self.probe(band, trim, vctrl, f"vco_band{band}_{index}")
            points.append((vctrl, frequency))
            swing = max(swing, peak)
            print(f"vco band {band} at {vctrl:.3f} V: {frequency / 1e9:.5f} GHz", file=sys.stderr)
        print(f"vco swing at band {band}: {swing:.3f} V", file=sys.stderr)
        return points

    def probe(self, band, trim, vctrl, name):
        """Frequency and peak swing of the VCO at one band and vctrl, loaded by the CCMILFD as in band_run."""
        warm, stop = 3e-9, 4.5e-9
        lines = self.vco_lines(band)
        lines += self.ilfd_lines(trim, chain=False, outputs=False)
        lines += [f"vtune tune 0 {vctrl}", "rtune tune vcp 100", "cw_vcp vcp 0 10f", "cw_vctrl vctrl 0 15f",
                  self.instance("lpf", "lpf", {"vcp": "vcp", "vctrl": "vctrl", "vss": "0"}),
                  "ikick 0 tank_p pwl(0 0 20p 1m 200p 1m 220p 0)", "ikick_i 0 i_p pwl(0 0 20p 1m 170p 1m 190p 0)"]
        analysis = [f"tran {VCO_STEP:.1e} {stop:.4e} {warm - 0.5e-9:.4e} {VCO_STEP:.1e}", "set wr_singlescale",
                    "let tank = v(tank_p) - v(tank_n)", f"wrdata {name}.txt tank"]
        self.simulate(name, self.deck(f"vco tuning at {vctrl} V with the CCMILFD as load", lines, analysis))
        times, tank = self.waves(name, ["tank"])["tank"]
        edges = [edge for edge in measure.crossings(times, tank, 0.0) if warm <= edge <= stop]
        frequency = fit.trapezoid_corrected(fit.mean_frequency(edges), VCO_STEP)
        return frequency, max(abs(value) for t, value in zip(times, tank) if t >= warm)

    def tuning(self, trim):
        """Tuning curves of the two adjacent bands whose frequencies at the window centre bracket 4.80 GHz, found
        from the corner's first guess by steps toward 4.80 GHz. The other bands come from these in the tuning table."""
        band, measured = BAND_GUESS.get(self.corner, 8), {}
        while True:
            measured[band] = self.band_run(band, trim)
            following = band + (1 if dict(measured[band])[CENTRE] > VCO_HZ else -1)
            if following in measured or not 0 <= following <= 15:
                break
            band = following
        if len(measured) < 2:
            other = band - 1 if band == 15 else band + 1
            measured[other] = self.band_run(other, trim)
        table, step = fit.tuning_table(measured, CENTRE)
        return table, step, sorted(measured)

    def gain_step(self, band, trim, vctrl, name="gain_step"):
        """Shares and time constants of the tuning gain's lags behind vctrl at one band and vctrl, and the static
        gain of the same deck. Each VCO copy carries its own CCMILFD with the first divider, as band_run's does.

        Frequencies come from the tank crossings and vctrl is averaged over whole VCO cycles. The decks stay on the
        default solver, because KLU stops with a segmentation fault on the VCO loaded by the CCMILFD.
        """
        runs = {name: (GAIN_STOP, {"": f"dc {vctrl:.6f}", "_b": f"dc {vctrl:.6f} ac 1"}),
                f"{name}_static": (GAIN_STATIC[1], {"": f"dc {vctrl - GAIN_DELTA:.6f}"})}
        waves = {}
        for run, (stop, sources) in runs.items():
            lines = []
            for tag, source in sources.items():
                node = f"vctrl{tag}"
                lines += self.vco_lines(band, vctrl=node, tag=tag)
                lines += self.ilfd_lines(trim, chain=False, outputs=False, tag=tag)
                lines += [f"vtune{tag} tune{tag}_level 0 {source}", f"rtune{tag} tune{tag} {node} 100",
                          f"cw_{node} {node} 0 15f", f"ikick{tag} 0 tank{tag}_p pwl(0 0 20p 1m 200p 1m 220p 0)",
                          f"ikick_i{tag} 0 i{tag}_p pwl(0 0 20p 1m 170p 1m 190p 0)"]
            lines.append("vstep tune tune_level 0")
            vectors = ["tank", "vctrl"]
            analysis = [f"tran {GAIN_STEP:.1e} {stop:.4e} 0 {GAIN_STEP:.1e}", "set wr_singlescale",
                        "let tank = v(tank_p) - v(tank_n)"]
            if "_b" in sources:
                lines.append(f"vstep_b tune_b tune_b_level pulse(0 {-GAIN_DELTA:.4f} {GAIN_STEP_AT:.4e} 100p 100p 1 2)")
                vectors += ["tank_b", "vctrl_b"]
                analysis.append("let tank_b = v(tank_b_p) - v(tank_b_n)")
            analysis.append(f"wrdata {run}.txt {' '.join(vectors)}")
            if "_b" in sources:
                analysis += ["ac dec 10 1e4 1e8", "let hi = v(xvco_b.bias_hi) / v(vctrl_b)",
                             "let lo = v(xvco_b.bias_lo) / v(vctrl_b)", f"wrdata {run}_ac.txt real(hi) imag(hi) real(lo) imag(lo)"]
            self.simulate(run, self.deck("vco gain against time after a vctrl step", lines, analysis))
            read = self.waves(run, vectors)
            for tag, suffix in (("a", ""), ("b", "_b")):
                if f"tank{suffix}" in read:
                    waves[(run, tag)] = (measure.crossings(*read[f"tank{suffix}"], 0.0), read[f"vctrl{suffix}"])

        def window(key, start, stop):
            edges, control = waves[key]
            inside = [edge for edge in edges if start <= edge < stop]
            return fit.mean_frequency(inside), cycle_mean(*control, inside[0], inside[-1])

        (held_hz, held_v), (low_hz, low_v) = window((name, "a"), *GAIN_STATIC), window((f"{name}_static", "a"), *GAIN_STATIC)
        static = (held_hz - low_hz) / (held_v - low_v)
        if static <= 0 or held_v - low_v < GAIN_DELTA / 2:
            raise fit.FitError(f"the VCO gain at band {band} reads {static / 1e6:.1f} MHz/V over {(held_v - low_v) * 1e3:.1f} mV")
        delays, ratios = [], []
        for start in numpy.arange(GAIN_STEP_AT + 1e-9, GAIN_STOP - GAIN_WINDOW / 2, GAIN_WINDOW):
            (held_hz, held_v), (stepped_hz, stepped_v) = (window((name, tag), start, start + GAIN_WINDOW) for tag in "ab")
            delays.append(start + GAIN_WINDOW / 2 - GAIN_STEP_AT)
            ratios.append((held_hz - stepped_hz) / (held_v - stepped_v) / static)
        # the bias nodes follow vctrl by a plateau share between the divider's pole and the gates', and the gates
        # follow the bias there, so that share is the divider's share of the gain
        rows = read_table(self.folder / f"{name}_ac.txt", 5)
        frequencies = [row[0] for row in rows]
        poles = [fit.bias_pole(frequencies, [complex(row[1 + 2 * side], row[2 + 2 * side]) for row in rows]) for side in (0, 1)]
        bias_tau, slow = (float(numpy.mean(values)) for values in zip(*poles))
        share, tau = fit.gain_lags(delays, ratios, slow)
        for delay, ratio in zip(delays, ratios):
            print(f"gain step at band {band}, {delay * 1e9:.0f} ns after: {ratio * static / 1e6:.1f} MHz/V", file=sys.stderr)
        print(f"gain step at band {band}: static {static / 1e6:.1f} MHz/V, gate share {share:.3f} over {tau * 1e9:.2f} ns, "
              f"bias_hi and bias_lo {poles[0][1]:.3f} and {poles[1][1]:.3f} of vctrl over {poles[0][0] * 1e9:.0f} and "
              f"{poles[1][0] * 1e9:.0f} ns", file=sys.stderr)
        return {"static": static, "share": share, "tau": tau, "slow": slow, "bias_tau": bias_tau,
                "lags": fit.vco_lags(share, tau, slow, bias_tau)}

    # filter

    def filter_ac(self, band, vctrl, vctrl_points):
        """The filter's driving-point admittances alone, the VCO's well capacitance on vctrl at each point, and the
        pump's view of the filter with the VCO on vctrl at the lock point."""
        lines = [
            "* filter alone, each port driven with the other grounded",
            self.instance("lpf_a", "lpf", {"vcp": "fa", "vctrl": "0", "vss": "0"}),
            "vfa fa 0 dc 0 ac 1",
            self.instance("lpf_b", "lpf", {"vcp": "0", "vctrl": "fb_", "vss": "0"}),
            "vfb fb_ 0 dc 0 ac 1",
            "* vco control input alone",
            "vwell well_bias 0 dc 0.85",
            "vwell_ac well_bias vctrl dc 0 ac 1",
            "* pump current into the filter loaded by the vco",
            self.instance("lpf_z", "lpf", {"vcp": "zcp", "vctrl": "zctrl", "vss": "0"}),
            "izcp 0 zcp dc 0 ac 1",
            "rzcp zcp zbias 1g",
            "vzbias zbias 0 dc 0.85",
        ]
        lines += self.vco_lines(band, running=False)
        lines += self.vco_lines(band, running=False, vctrl="zctrl", tag="_z")
        analysis = ["ac dec 10 1e4 1e9", "set wr_singlescale", "set wr_vecnames",
                    "let ya = -i(vfa)", "let yb = -i(vfb)", "let z = v(zctrl)",
                    "wrdata filter_ac.txt real(ya) imag(ya) real(yb) imag(yb) real(z) imag(z)"]
        for point in vctrl_points:
            analysis += [f"alter vwell dc = {point}", "ac lin 1 1e7 1e7",
                         "let yw = -i(vwell_ac)", "let cwell = imag(yw) / (2 * pi * 1e7)", f'echo "well {point} = $&cwell"']
        analysis = [f"alter vzbias dc = {vctrl:.4f}"] + analysis
        log = self.simulate("filter_ac", self.deck("filter and vco control input, small signal", lines, analysis))
        rows = read_table(self.folder / "filter_ac.txt", 7)
        frequencies = [row[0] for row in rows]
        vcp_admittance = [complex(row[1], row[2]) for row in rows]
        vctrl_admittance = [complex(row[3], row[4]) for row in rows]
        impedance = [complex(row[5], row[6]) for row in rows]
        wells = []
        for point in vctrl_points:
            match = re.search(rf"^well {re.escape(str(point))} = (\S+)", log, re.MULTILINE)
            if not match:
                raise BenchError(f"no well capacitance at {point} V in filter_ac.log")
            wells.append((point, float(match.group(1))))
        return frequencies, vcp_admittance, vctrl_admittance, impedance, wells

    # pump

    def pump_charges(self, vctrl, band):
        """Net charge into the filter against the phase error between the edges at the PFD's own inputs, with the
        VCO's control input on vctrl.

        Reference and feedback come through equal buffers, and the error is taken at the PFD's pins as the loop
        bench takes it, so a buffer's delay does not enter the table. The feedback pin carries the top's wire and
        the divide-by-2 that clk75 hangs on.
        """
        start = 12e-9
        lines = [self.bias("ib_cp"), f"vloop_open loop_open_level 0 pwl(0 {self.vdd} 10n {self.vdd} 10.1n 0)",
                 "rloop_open loop_open_level loop_open 1k"]
        lines += [f"vpre vpre_level 0 {vctrl:.4f}", "rpre vpre_level vpreset 1k"]
        # the first pair arms the feedback input with a long up pulse, which the filter is given 15 ns to absorb
        events = [(start, 2e-9)] + [(start + 15e-9 + index * PUMP_SPACING, error) for index, error in enumerate(PUMP_ERRORS)]
        reference = [moment for moment, _ in events]
        feedback = [moment + error for moment, error in events]
        for name, rises in (("ref", reference), ("fb", feedback)):
            lines += [f"v{name}_src {name}_src 0 pwl({pulse_train(rises, self.vdd)})", f"r{name}_src {name}_src {name}_in 100",
                      f"c{name}_pad {name}_in 0 0.3p",
                      self.instance(f"{name}buf", "refbuf", {"ref_in": f"{name}_in", "ref": name, "vdd": "vdd", "vss": "0"})]
        lines += ["cw_ref ref 0 10f", "cw_fb fb 0 15f",
                  self.instance("div75", "tspc_div2", {"clk": "fb", "out": "clk75", "outb": "clk75b", "vdd": "vdd", "vss": "0"}),
                  "cload_clk75 clk75 0 10f",
                  self.instance("pfd", "pfd", {"ref": "ref", "fb": "fb", "loop_open": "loop_open", "up": "up", "upb": "upb",
                                               "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
                  self.instance("cp", "cp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vcp": "vcp_pump",
                                             "loop_open": "loop_open", "vpreset": "vpreset", "ib": "ib_cp", "vdd": "vdd", "vss": "0"}),
                  "vsense vcp_pump vcp 0",
                  self.instance("lpf", "lpf", {"vcp": "vcp", "vctrl": "vctrl", "vss": "0"}),
                  "cw_vcp vcp 0 10f", "cw_vctrl vctrl 0 15f"]
        lines += self.vco_lines(band, running=False)
        lines.append(f".ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xlpf.nz)={vctrl:.4f}")
        stop = events[-1][0] + PUMP_SPACING
        analysis = [f"tran {PUMP_STEP:.1e} {stop:.4e} 0 {PUMP_STEP:.1e}", "set wr_singlescale",
                    "let ipump = i(vsense)", "let vref = v(ref)", "let vfb = v(fb)", "let vref_in = v(ref_in)",
                    "let vup = v(up)", "let vdn = v(dn)", "wrdata pump.txt ipump vref vfb vref_in vup vdn"]
        self.simulate("pump", self.deck("pfd and pump charge against phase error", lines, analysis))
        waves = self.waves("pump", ["ipump", "vref", "vfb", "vref_in", "vup", "vdn"])
        self.pump_waves = waves
        times, current = waves["ipump"]
        rises = [measure.crossings(*waves[name], self.vdd / 2) for name in ("vref", "vfb")]
        edges = fit.pin_edges(rises[0], rises[1], reference, PUMP_SPACING / 2)[1:]
        errors = [fb - ref for ref, fb in edges]
        windows = [(ref + min(error, 0) - 1.5e-9, ref + min(error, 0) - 1.5e-9 + PUMP_SPACING)
                   for (ref, _), error in zip(edges, errors)]
        charges = fit.pulse_charges(times, current, windows)
        for nominal, error, charge in zip(PUMP_ERRORS, errors, charges):
            print(f"pump error {nominal * 1e12:+.0f} ps, {error * 1e12:+.1f} ps at the pins: {charge * 1e15:+.2f} fC",
                  file=sys.stderr)
        return errors, charges

    def preset_source(self):
        """vpreset of the pump's own divider and its Thevenin resistance, from two operating points."""
        lines = [self.bias("ib_cp")]
        lines += self.level("loop_open", self.vdd) + self.level("up", 0) + self.level("upb", self.vdd)
        lines += self.level("dn", 0) + self.level("dnb", self.vdd)
        lines += ["ipull vpreset 0 0", "rleak vpreset 0 1g",
                  self.instance("cp", "cp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vcp": "vcp",
                                             "loop_open": "loop_open", "vpreset": "vpreset", "ib": "ib_cp", "vdd": "vdd", "vss": "0"}),
                  self.instance("lpf", "lpf", {"vcp": "vcp", "vctrl": "vctrl", "vss": "0"})]
        analysis = ["op", "let open = v(vpreset)", 'echo "open = $&open"', "alter ipull dc = 10u", "op",
                    "let loaded = v(vpreset)", 'echo "loaded = $&loaded"']
        log = self.simulate("preset", self.deck("preset divider", lines, analysis))
        open_v, loaded_v = (float(re.search(rf"^{key} = (\S+)", log, re.MULTILINE).group(1)) for key in ("open", "loaded"))
        return open_v, (open_v - loaded_v) / 10e-6

    # ccmilfd

    def ilfd_free(self):
        """Free-running frequency at each trim code with the VCO stopped, and the divider chain's delays.

        Each code has its own run, because a trim bit settles through its 150 kohm bias resistors far more slowly
        than a run could afford to wait. The run at code 4 carries the whole divider chain for the delays.
        """
        free, delays, swing = {}, None, 0.0
        for code in TRIM_CODES:
            chain = code == 4
            stop = 15e-9 if chain else 8e-9
            lines = self.vco_lines(8, running=False)
            lines += [f"vtune vctrl 0 {CENTRE}"]
            lines += self.ilfd_lines(code, chain=chain)
            lines += ["ikick_i 0 i_p pwl(0 0 20p 0.3m 200p 0.3m 220p 0)", "ikick_q 0 q_p pwl(0 0 120p 0.3m 300p 0.3m 320p 0)"]
            vectors = ["iout", "c600", "c300", "fb", "clk75", "d1_p", "d1_n", "d2_p", "d2_n"] if chain else ["iout"]
            analysis = [f"tran {ILFD_STEP:.1e} {stop:.4e} 0 {ILFD_STEP:.1e}", "set wr_singlescale", "let iout = v(i_p) - v(i_n)"]
            analysis += [f"let {name} = v({name})" for name in vectors[1:]]
            analysis.append(f"wrdata ilfd_free{code}.txt {' '.join(vectors)}")
            self.simulate(f"ilfd_free{code}", self.deck(f"free-running CCMILFD at trim {code} with its loads", lines, analysis))
            waves = self.waves(f"ilfd_free{code}", vectors)
            times, iout = waves["iout"]
            edges = measure.crossings(times, iout, 0.0)
            try:
                free[code] = fit.trapezoid_corrected(fit.mean_frequency([e for e in edges if stop - 3e-9 <= e < stop]), ILFD_STEP)
            except fit.FitError as error:
                if chain:
                    raise
                print(f"ccmilfd at trim {code} does not run free: {error}", file=sys.stderr)
                continue
            print(f"ccmilfd free at trim {code}: {free[code] / 1e9:.5f} GHz", file=sys.stderr)
            if chain:
                self.chain_waves = waves
                swing = max(abs(v) for t, v in zip(times, iout) if t > stop - 3e-9)
                levels = {}
                for name in ("c600", "c300", "fb", "clk75"):
                    wave_times, values = waves[name]
                    levels[name] = [(edge, 1) for edge in measure.crossings(wave_times, values, self.vdd / 2)]
                    levels[name] += [(edge, 0) for edge in measure.crossings(wave_times, values, self.vdd / 2, rising=False)]
                delays = fit.divider_delays(edges, levels, 3.5e-9, stop)
        return free, swing, delays

    def ilfd_lock(self, free_hz, trim):
        """Locking half-widths below and above the free-running frequency at one trim code, in percent, from Adler
        fits of the beat under an injection outside the range on each side, at the VCO's smallest swing.

        This deck loads the CCMILFD with the divider and the dummy load only, to keep the bench in its CPU budget.
        The missing input stages raise the free-running frequency by some 3%, which each run measures for itself
        before the injection starts, but hardly move the width of the range relative to it. The first injection above
        therefore sits further out than the one below, and a side that shows no beat is tried again further out.
        """
        widths = {}
        for attempt, (below_pct, above_pct) in enumerate(((9, 12), (14, 16))):
            wanted = [side for side in ("below", "above") if side not in widths]
            if not wanted:
                break
            own_free, fits = self.beat_run(f"ilfd_lock{attempt}", free_hz, trim, below_pct, above_pct)
            for side in wanted:
                if fits[side] is not None:
                    widths[side] = fits[side][1] / own_free * 100
        missing = [side for side in ("below", "above") if side not in widths]
        if missing:
            raise BenchError(f"the CCMILFD shows no beat {' or '.join(missing)} its range even 14% away")
        return widths["below"], widths["above"]

    def beat_run(self, name, free_hz, trim, below_pct, above_pct):
        free_stop, side = 10e-9, 18e-9
        below, above = 2 * free_hz * (1 - below_pct / 100), 2 * free_hz * (1 + above_pct / 100)
        switch = free_stop + side
        phase = (f"(time < {free_stop:.4e} ? 0 : time < {switch:.4e} ? {below:.6e}*(time-{free_stop:.4e}) : "
                 f"{below * side:.6e} + {above:.6e}*(time-{switch:.4e}))")
        amplitude = f"(time < {free_stop:.4e} ? 0 : {SMALLEST_SWING / 2})"
        lines = [f"binj_p inj_p 0 v = {self.vdd} + {amplitude} * sin(2*pi*{phase})",
                 f"binj_n inj_n 0 v = {self.vdd} - {amplitude} * sin(2*pi*{phase})",
                 "rinj_p inj_p tank_p 50", "rinj_n inj_n tank_n 50"]
        lines += self.ilfd_lines(trim, chain=False, outputs=False)
        lines += ["ikick_i 0 i_p pwl(0 0 20p 0.3m 200p 0.3m 220p 0)", "ikick_q 0 q_p pwl(0 0 120p 0.3m 300p 0.3m 320p 0)"]
        stop = switch + side
        analysis = [f"tran {ILFD_STEP:.1e} {stop:.4e} 0 {ILFD_STEP:.1e}", "set wr_singlescale",
                    "let iout = v(i_p) - v(i_n)", f"wrdata {name}.txt iout"]
        self.simulate(name, self.deck("CCMILFD locking range from the beat", lines, analysis))
        times, iout = self.waves(name, ["iout"])["iout"]
        edges = measure.crossings(times, iout, 0.0)
        own_free = fit.trapezoid_corrected(fit.mean_frequency([e for e in edges if free_stop - 4e-9 <= e < free_stop]), ILFD_STEP)
        print(f"ccmilfd free in {name}: {own_free / 1e9:.5f} GHz", file=sys.stderr)
        fits = {}
        for label, start, injection in (("below", free_stop + 3e-9, below), ("above", switch + 3e-9, above)):
            window = [e for e in edges if start <= e < start + side - 3e-9]
            try:
                fits[label] = fit.adler_fit(window, injection)
                print(f"ccmilfd under {injection / 1e9:.4f} GHz: detuning {fits[label][0] / 1e6:+.1f} MHz, "
                      f"half-width {fits[label][1] / 1e6:.1f} MHz", file=sys.stderr)
            except fit.FitError as error:
                fits[label] = None
                print(f"ccmilfd under {injection / 1e9:.4f} GHz: {error}", file=sys.stderr)
        return own_free, fits


def cycle_mean(times, values, start, stop):
    """Time average of a wave from start to stop, by the trapezoidal rule."""
    times, values = fit.finite(times, "times"), fit.finite(values, "values")
    if not times[0] <= start < stop <= times[-1]:
        raise fit.FitError(f"{start:.4g} to {stop:.4g} s lies outside the wave")
    grid = [start] + [t for t in times if start < t < stop] + [stop]
    return float(numpy.trapezoid(numpy.interp(grid, times, values), grid)) / (stop - start)


def coil_values(path):
    """Parameters of the VCO's and the CCMILFD's coils as the top netlist places them."""
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0] in ("xcoil_vco", "xcoil_i", "xcoil_q") and words[4] == "coil":
            values[words[0]] = " ".join(words[5:])
    missing = {"xcoil_vco", "xcoil_i", "xcoil_q"} - set(values)
    if missing:
        raise BenchError(f"{path} places no {', '.join(sorted(missing))}")
    return values


def subckt_ports(path):
    """Port names of every .subckt in a netlist and the files it includes, continuation lines joined."""
    ports, seen = {}, set()

    def read(file):
        if file in seen:
            return
        seen.add(file)
        if not file.is_file():
            raise BenchError(f"{file}: no such netlist")
        lines = []
        for line in file.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include":
                read(Path(words[1].strip('"\'')))
            elif words[0].lower() == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]

    read(path)
    return ports


def pulse_train(rises, vdd, width=2e-9, edge=50e-12):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {vdd}", f"{rise + width - edge / 2:.6e} {vdd}",
                   f"{rise + width + edge / 2:.6e} 0"]
    return " ".join(points)


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise BenchError(f"{path}:{number}: not a number") from None
        if len(values) != columns:
            raise BenchError(f"{path}:{number}: {len(values)} columns where {columns} were expected")
        rows.append(values)
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than three rows")
    return rows


def logic_runs(folder, parameters_path):
    """Cold start and loss of reference of the RTL against the fitted model, through cocotb and Icarus."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not (ROOT / "verif" / "harness.py").is_file():
        raise BenchError("the RTL or its cocotb harness is missing, so cold start and loss of reference cannot run")
    from cocotb_tools.runner import get_runner

    build = folder / "logic"
    build.mkdir(exist_ok=True)
    figures = build / "figures.jsonl"
    figures.unlink(missing_ok=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    sys.path[:0] = [str(ROOT / "verif")]
    runner = get_runner("icarus")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        runner.build(sources=sources, hdl_toplevel="davquad_logic", build_dir=build / "sim", timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True)
        runner.test(test_module="model_loop", hdl_toplevel="davquad_logic", build_dir=build / "sim", test_dir=build,
                    results_xml=str(results), seed=1, timescale=("1ps", "1ps"),
                    extra_env={"DAVQUAD_MODEL_PARAMETERS": str(parameters_path), "DAVQUAD_MODEL_FIGURES": str(figures)})
    except Exception as error:
        raise BenchError(f"cocotb: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not results.exists():
        raise BenchError("cocotb wrote no results")
    from xml.etree import ElementTree

    failed = [case.get("name") for case in ElementTree.parse(results).getroot().iter("testcase")
              if case.find("failure") is not None or case.find("error") is not None]
    values = {}
    if figures.exists():
        for line in figures.read_text().splitlines():
            figure = json.loads(line)
            values[figure["name"]] = figure["value"]
    return values, failed, cpu


def loop_figures(bench, trim):
    """VCO, filter and pump at the lock point, and the bandwidth and phase margin they give."""
    table, step, measured = bench.tuning(trim)
    band, vctrl, gain = fit.lock_point({str(code): table[str(code)] for code in measured}, VCO_HZ, WINDOW, CENTRE)
    print(f"vco_step_mhz = {step / 1e6:.2f}")
    print(f"vco_lock_band = {band}")
    print(f"vco_lock_vctrl_v = {vctrl:.4f}")
    print(f"vco_gain_mhz_per_v = {gain / 1e6:.1f}")
    response = bench.gain_step(band, trim, vctrl)
    lags = response["lags"]
    print(f"vco_gate_share = {response['share']:.4f}")
    print(f"vco_gate_ns = {response['tau'] * 1e9:.2f}")
    print(f"vco_bias_share = {response['slow']:.4f}")
    print(f"vco_bias_ns = {response['bias_tau'] * 1e9:.0f}")

    wells_at = (0.4, 0.625, 0.85, 1.075, 1.3)
    frequencies, vcp_admittance, vctrl_admittance, impedance, wells = bench.filter_ac(band, vctrl, wells_at)
    elements = fit.filter_elements(frequencies, vcp_admittance, vctrl_admittance)
    for key, scale, unit in (("r1_ohm", 1e-3, "kohm"), ("c1_f", 1e12, "pf"), ("c2_f", 1e12, "pf"),
                             ("r3_ohm", 1e-3, "kohm"), ("c3_f", 1e12, "pf")):
        print(f"filter_{key.split('_')[0]}_{unit} = {elements[key] * scale:.4f}")
    print(f"well_pf = {interpolate(wells, vctrl) * 1e12:.4f}")

    errors, charges = bench.pump_charges(vctrl, band)
    balance = fit.balance_error(errors, charges)
    slope = fit.charge_gain(errors, charges, span=150e-12, centre=balance)
    currents = fit.outer_currents(errors, charges)
    print(f"pump_offset_fc = {fit.charge_at(errors, charges, 0.0) * 1e15:.2f}")
    print(f"pump_balance_error_ps = {balance * 1e12:.1f}")
    print(f"pump_charge_gain_ua = {slope * 1e6:.1f}")
    print(f"pump_up_ua = {currents[0] * 1e6:.1f}")
    print(f"pump_down_ua = {currents[1] * 1e6:.1f}")

    crossover, margin = fit.loop_figures(slope, gain, frequencies, impedance, lags=lags)
    print(f"vco_loop_gain_mhz_per_v = {gain * abs(fit.lag_response(lags, crossover)) / 1e6:.1f}")
    print(f"bandwidth_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")

    vpreset, thevenin = bench.preset_source()
    preset = {"vpreset_v": vpreset, "thevenin_ohm": thevenin}
    if not WINDOW[0] <= vpreset <= WINDOW[1] or not 0 < thevenin <= 5e3:
        # the model then presets to the window centre through the largest allowed resistance
        print(f"model bench: the pump's vpreset pin reads {vpreset:.3f} V through {thevenin / 1e3:.1f} kohm, not "
              f"inside the window through at most 5 kohm; the model uses {CENTRE} V through 5 kohm", file=sys.stderr)
        preset = {"vpreset_v": CENTRE, "thevenin_ohm": 5e3}
    else:
        print(f"vpreset_v = {vpreset:.4f}")
        print(f"vpreset_kohm = {thevenin / 1e3:.3f}")
    return {"table": table, "band": band, "vctrl": vctrl, "gain": gain, "slope": slope, "errors": errors, "charges": charges,
            "currents": currents, "elements": elements, "wells": wells, "preset": preset, "lags": lags}


# jitter

class JitterRuns:
    """The jitter estimate's decks, run in threads beside the bench's own runs, never more than two at a time.

    Every deck of the first group is done long before the CCMILFD's free-running runs end, and the second group
    runs on one thread, whose divider and oscillator parts each run at most two decks at once.
    """

    def __init__(self, bench):
        self.bench = bench
        self.early = ThreadPoolExecutor(max_workers=2)
        self.late = ThreadPoolExecutor(max_workers=1)
        self.futures = {}

    def start_loop(self, loop):
        bench = self.bench
        self.futures["pump"] = self.early.submit(loop_noise.pump_noise, bench, loop["vctrl"])
        self.futures["filter"] = self.early.submit(loop_noise.filter_noise, bench, loop["band"], loop["vctrl"])
        self.futures["reference"] = self.early.submit(loop_noise.reference_noise, bench)

    def start_chain(self, loop, trim):
        self.early.shutdown(wait=True)
        self.futures["dividers"] = self.late.submit(self.dividers)
        self.futures["oscillators"] = self.late.submit(oscillators, self.bench, loop["band"], loop["vctrl"], trim)

    def dividers(self):
        waves = self.bench.chain_waves
        if waves is None:
            raise BenchError("no divider chain run to take the crossings from")
        # the chain toggles steadily from 3.5 ns on, as its delays are taken there too
        points = loop_noise.crossing_points(waves["c600"][0], waves, self.bench.vdd, 4e-9)
        amplitude = loop_noise.drive_amplitude(*waves["iout"])
        # the held pins' noise deck runs beside the chain's reference run
        with ThreadPoolExecutor(max_workers=1) as pool:
            held = pool.submit(loop_noise.divider_noise, self.bench, points)
            sensitivity = loop_noise.divider_sensitivity(self.bench, points, amplitude)
            stages = held.result()
        (self.bench.folder / "divider_sensitivity.json").write_text(json.dumps(sensitivity, indent=1) + "\n")
        for name, stage in stages.items():
            stage["sensitivity"] = sensitivity[name]
        return stages

    def results(self):
        missing = [name for name in ("pump", "filter", "reference", "dividers", "oscillators") if name not in self.futures]
        if missing:
            raise BenchError(f"the {', '.join(missing)} runs never started")
        return {name: future.result() for name, future in self.futures.items()}

    def close(self):
        for pool in (self.early, self.late):
            pool.shutdown(wait=True, cancel_futures=True)


def oscillators(bench, band, vctrl, trim):
    # imported here, so that a module that does not load fails the jitter figures alone
    import oscillator_noise

    return oscillator_noise.oscillator_noise(bench, band, vctrl, trim, workers=2)


def jitter_spectra(bench, loop, results, lock_low, lock_high):
    """Phase noise of every source at the 2.4 GHz output on the integration grid, and the figures behind them."""
    frequencies = jitter.grid()
    well = interpolate(loop["wells"], loop["vctrl"])
    impedances = [fit.transimpedance(loop["elements"], f, well) for f in frequencies]
    lags = numpy.array([fit.lag_response(loop["lags"], f) for f in frequencies])
    gain = jitter.open_loop(frequencies, loop["slope"], loop["gain"], impedances, reference_hz=REFERENCE_HZ) * lags
    half_width = jitter.lock_half_width(lock_low, lock_high)
    spectra, figures = {}, {}

    # pump, weighted by the reset overlap of the period at zero error
    waves = bench.pump_waves
    times = waves["vup"][0]
    last = [edge for edge in measure.crossings(*waves["vref"], bench.vdd / 2)][-1]
    fraction = loop_noise.overlap_fraction(times, waves["vup"][1], waves["vdn"][1], bench.vdd,
                                           (last - 1e-9, last + 4e-9), REFERENCE_HZ)
    pump = results["pump"]
    current = jitter.windowed(frequencies, pump["frequencies"], pump["current_psd"], fraction / REFERENCE_HZ)
    spectra["pump"] = jitter.pump_source(frequencies, gain, current, loop["slope"])
    figures["pump_overlap_ps"] = fraction / REFERENCE_HZ * 1e12

    filtered = results["filter"]
    voltage = jitter.interpolated(frequencies, filtered["frequencies"], filtered["voltage_psd"], "filter noise")
    spectra["filter"] = jitter.filter_source(frequencies, gain, voltage, loop["gain"])

    reference = results["reference"]
    slew = loop_noise.slew_at_crossings(*waves["vref_in"], reference["threshold_v"])
    edges, sigma = loop_noise.reference_edges(reference, frequencies, slew, REFERENCE_HZ)
    spectra["reference"] = jitter.edge_source(frequencies, gain, edges)
    figures["reference_edge_fs"] = sigma * 1e15

    # every block of the chain adds its own edge to each feedback edge
    total_edges, variance = numpy.zeros(len(frequencies)), 0.0
    for name, stage in results["dividers"].items():
        edges, sigma = loop_noise.edge_spectrum(stage, frequencies, REFERENCE_HZ)
        total_edges += edges
        variance += sigma ** 2
        kicks = stage["sensitivity"]
        print(f"{name} edge: {sigma * 1e15:.0f} fs rms white, {len(kicks['offsets'])} kicks over "
              f"{sum(kicks['window_s']) * 1e12:.0f} ps, largest {max(abs(h) for h in kicks['per_charge']):.3g} s/C",
              file=sys.stderr)
    spectra["dividers"] = jitter.edge_source(frequencies, gain, total_edges)
    figures["divider_edge_fs"] = variance ** 0.5 * 1e15

    import oscillator_noise

    noise = results["oscillators"]
    free = {}
    for name in ("vco", "ilfd"):
        missing = [key for key in ("white_dbc_1mhz", "flicker_corner_hz") if key not in noise.get(name, {})]
        if missing:
            raise BenchError(f"the oscillator noise gives no {', '.join(missing)} for the {name}")
        free[name] = numpy.array([10 ** (oscillator_noise.phase_noise_dbc(noise[name], f) / 10) for f in frequencies])
        figures[f"{name}_pn_1m_dbc"] = noise[name]["white_dbc_1mhz"]
        figures[f"{name}_flicker_corner_khz"] = noise[name]["flicker_corner_hz"] / 1e3
    spectra["vco"] = jitter.vco_source(frequencies, gain, free["vco"], half_width)
    spectra["ilfd"] = jitter.ilfd_source(frequencies, free["ilfd"], half_width)
    return frequencies, spectra, figures


def jitter_figures(bench, loop, runs, lock_low, lock_high):
    """Integrated jitter of every source and the total, printed with the phase noise at three offsets; the spectra
    go to phase_noise.csv."""
    frequencies, spectra, figures = jitter_spectra(bench, loop, runs.results(), lock_low, lock_high)
    total, figures_s = jitter.budget(frequencies, spectra)
    rows = [",".join(["frequency_hz", *jitter.SOURCES, "total"])]
    for index, frequency in enumerate(frequencies):
        levels = [jitter.dbc(spectra[name][index]) for name in jitter.SOURCES] + [jitter.dbc(total[index])]
        rows.append(",".join([f"{frequency:.6e}", *(f"{level:.3f}" for level in levels)]))
    (bench.folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    print(f"jitter_ps = {figures_s['total'] * 1e12:.4f}")
    for name in jitter.SOURCES:
        print(f"jitter_{name}_ps = {figures_s[name] * 1e12:.4f}")
    for label, offset in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        print(f"pn_{label}_dbc = {jitter.at(frequencies, total, offset):.2f}")
    for key, value in figures.items():
        print(f"{key} = {value:.2f}")
    print("model bench: jitter_ps is an estimate from .noise and the impulse sensitivity function, because ngspice "
          "has no periodic noise analysis and its devices are silent in transient; the reference source is taken as "
          "ideal, the divider chain's edge jitter comes from charge kicks into each block's output in a chain run "
          "driven by a sine at the CCMILFD's swing and the white noise of the output pins held at their crossing, "
          "and the PFD's own gates, the bias block and the supply are left out", file=sys.stderr)


def model_figures(bench, loop, runs):
    """The CCMILFD and divider chain, the fitted model, and the logic run against it."""
    free, ilfd_swing, delays = bench.ilfd_free()
    free_table = fit.trim_table(free)
    for code in sorted(free):
        print(f"ilfd_free{code}_ghz = {free[code] / 1e9:.5f}")
    print(f"ilfd_swing_v = {ilfd_swing:.3f}")
    print(f"c600_delay_ps = {delays['c600_delay_s'] * 1e12:.1f}")
    print(f"tspc_delay_ps = {delays['tspc_delay_s'] * 1e12:.1f}")
    lock_trim = min(range(8), key=lambda code: abs(free_table[code] - VCO_HZ / 2))
    runs.start_chain(loop, lock_trim)
    lock_low, lock_high = bench.ilfd_lock(free_table[lock_trim], lock_trim)
    print(f"ilfd_lock_trim = {lock_trim}")
    print(f"ilfd_lock_below_pct = {lock_low:.3f}")
    print(f"ilfd_lock_above_pct = {lock_high:.3f}")
    print(f"spice_cpu_s = {bench.cpu:.1f}")

    parameters = fit.model_parameters(bench.corner, bench.vdd, loop["table"], CENTRE, (0.3, 1.5), free_table, lock_low,
                                      lock_high, loop["errors"], loop["charges"], loop["currents"], loop["elements"],
                                      loop["wells"], loop["preset"], delays, lags=loop["lags"])
    parameters_path = bench.folder / "parameters.json"
    parameters_path.write_text(json.dumps(parameters, indent=1) + "\n")

    started = time.process_time()
    try:
        step_errors = fit.phase_step_errors(parameters, loop["band"], loop["vctrl"])
        print(f"ten_cycle_ratio = {step_errors[10] / step_errors[0]:.4f}")
    except fit.FitError as error:
        print(f"model bench: no ten-cycle ratio, {error}", file=sys.stderr)
    step_pct = 100 * numpy.mean([later / earlier - 1 for earlier, later in zip(free_table, free_table[1:])])
    residual = step_pct / 2 + 0.25
    failed_closings = fit.closing_sweep(parameters, loop["band"], residual)
    print(f"closing_residual_pct = {residual:.3f}")
    print(f"closing_failures = {len(failed_closings)}")
    for residual_pct, phase in failed_closings:
        print(f"closing at {phase:.3f} of a period with the trim {residual_pct:+.2f}% off does not lock", file=sys.stderr)
    print(f"model_cpu_s = {time.process_time() - started:.1f}")

    # a failure here loses the jitter figures only, and the runs end before the logic's CPU time is taken
    try:
        jitter_figures(bench, loop, runs, lock_low, lock_high)
    except Exception as error:
        print(f"model bench: no jitter estimate, so jitter_ps is not given: {type(error).__name__}: {error}", file=sys.stderr)
    runs.close()
    print(f"jitter_cpu_s = {bench.jitter_cpu:.1f}")

    # a case that fails leaves its figure unprinted, so its row fails as not measured while the
    # figures above still count
    values, failed, cpu = logic_runs(bench.folder, parameters_path)
    print(f"logic_cpu_s = {cpu:.1f}")
    for name in ("cold_start_us", "lor_periods"):
        if name in values:
            print(f"{name} = {values[name]}")
    if failed:
        print(f"model bench: cocotb cases failed ({', '.join(failed)}), whose figures are not "
              f"given; see logic/results.xml and logic/sim", file=sys.stderr)


def main():
    bench = Bench()
    loop = loop_figures(bench, trim=4)
    runs = JitterRuns(bench)
    runs.start_loop(loop)

    # a CCMILFD or divider that does not run leaves the model unfitted, which fails the model's own rows as not
    # measured but keeps the loop figures above; a simulation that fails still voids the bench
    try:
        model_figures(bench, loop, runs)
    except SimulationError:
        runs.close()
        raise
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model bench: the CCMILFD and divider chain could not be measured, so the model is not fitted and "
              f"nothing after the loop figures is given: {error}", file=sys.stderr)
    runs.close()

    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
