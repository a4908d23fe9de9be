#!/usr/bin/env python3
"""Tuning curves of every VCO bank code over the vctrl window, loaded by the coil, tank wire and the CCMILFD.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints its figures as 'name = number'.
"""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import tuning
from ilfd import GATE_BULK, BenchError, device_voltage, judged_devices, netlist_subckts, parse_netlist

# the levels above the drawn cores, which signoff does not supply
NETLISTS = Path(__file__).resolve().parent.parent / "netlist"
PARENTS = [NETLISTS / name for name in ("vco.spice", "ccmilfd.spice")]
# the load's cells, from their schematics when the configuration does not list them
LOADS = ("ccmilfd_core", "ilfd_trim")

TARGET = 4.8e9
WINDOW = (0.4, 1.3)
VPRESET = 0.85
# nine points a code at tt, where the datasheet draws the curves, and at the other corners both ends and the
# middle, which hold the cover, the overlap and the largest swing
CURVE_CORNER = "tt"
CURVE_POINTS = np.linspace(WINDOW[0], WINDOW[1], 9)
CORNER_POINTS = np.array([WINDOW[0], VPRESET, WINDOW[1]])
CODES = range(16)
TRIM_CODE = 4
SOURCE_RESISTANCE = 2e3

# trap lowers the tank frequency by (w h)^2 / 12, 0.12 % (6 MHz) at 4 ps for every code alike, which moves the
# cover margin by up to 6 MHz and the lock point up by about 11 mV
STEP = 4e-12
WARM = 2.5e-9
STOP = 4e-9
GAIN_DELTA = 0.03

# the capacitance run steps vctrl down by two gain deltas and integrates the charge through the source resistor.
# the varactor gates first follow the step through the varactors' own capacitance and return to their bias over
# some 10 ns, drawing charge through vctrl meanwhile, so the run lasts 30 ns; the frequency 4 to 8 ns after the step
# gives the gain before the gates have returned
CAPACITANCE_STOP = 30e-9
GAIN_FAST = (4e-9, 8e-9)

# the restart run only times the envelope, so it takes a coarse step
RESTART_STEP = 20e-12
ENABLE_FALL = 3e-9
ENABLE_RISE = 13e-9
RESTART_STOP = 100e-9
EDGE = 100e-12

VECTORS = ["vco", "vctrl", "supply", "tune_current"]
PROCESSES = 3

NETS = {
    "vco": {"vctrl": "vctrl", "band0": "band0", "band1": "band1", "band2": "band2", "band3": "band3",
            "vco_en": "vco_en", "tank_p": "tank_p", "tank_n": "tank_n", "ib": "ib_vco", "vdd": "vdd_vco", "vss": "0"},
    "ccmilfd": {"tank_p": "tank_p", "tank_n": "tank_n", "inj_en": "inj_en", "i_p": "i_p", "i_n": "i_n",
                "q_p": "q_p", "q_n": "q_n", "ib": "ib_ilfd", "vdd": "vdd", "vss": "0"},
}


def subcircuit_ports(text, name):
    """Port names of a .subckt in a netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BenchError(f"the netlist holds no subcircuit {name}")


def instance(label, cell, netlist_text):
    ports = subcircuit_ports(netlist_text, cell)
    unknown = [port for port in ports if port not in NETS[cell]]
    if unknown:
        raise BenchError(f"{cell} has ports this bench cannot connect: {', '.join(unknown)}")
    return f"{label} {' '.join(NETS[cell][port] for port in ports)} {cell}"


def levels(code, width, name, vdd):
    return {f"{name}{bit}": vdd * ((code >> bit) & 1) for bit in range(width)}


def deck(settings, runs, nodes=()):
    vdd = settings["vdd"]
    includes = [Path(settings["netlist"]), *settings["loads"], *PARENTS]
    text = "".join(path.read_text() for path in includes)
    lines = [
        f"* vco bench, {settings['corner']}",
        f'.include "{settings["header"]}"',
        *[f'.include "{path}"' for path in includes],
        "",
        "* supplies, the vco's own for its current",
        f"vsupply vdd 0 {vdd}",
        f"vvco vdd_vco 0 {vdd}",
        "iib_vco vdd ib_vco 20u",
        "iib_ilfd vdd ib_ilfd 20u",
        "",
        "* vctrl through the filter's last resistor",
        f"vtune tune_level 0 {VPRESET}",
        "vstep tune tune_level pulse(0 0 1 100p 100p 1 2)",
        f"rtune tune vctrl {SOURCE_RESISTANCE:g}",
        "",
        "* logic levels through 1 kohm",
    ]
    logic = levels(0, 4, "band", vdd) | levels(TRIM_CODE, 3, "trim", vdd)
    if "inj_en" in subcircuit_ports(text, "ccmilfd"):
        logic["inj_en"] = vdd
    for name, level in logic.items():
        lines += [f"v{name} {name}_level 0 {level}", f"r{name} {name}_level {name} 1k"]
    lines += [
        f"vvco_en vco_en_level 0 pwl(0 {vdd} 1 {vdd})",
        "rvco_en vco_en_level vco_en 1k",
        "",
        "* oscillator, coil and tank wire",
        instance("xvco", "vco", text),
        "xcoil_vco tank_p tank_n vdd_vco coil l=2.6n f0=4.8g csub=30f",
        "cw_tank_p tank_p 0 15f",
        "cw_tank_n tank_n 0 15f",
        "",
        "* quadrature divider as the tank load",
        instance("xilfd", "ccmilfd", text),
        "xcoil_i i_p i_n vdd coil l=15n f0=2.4g csub=30f",
        "xcoil_q q_p q_n vdd coil l=15n f0=2.4g csub=30f",
        "xtrim_i trim0 trim1 trim2 i_p i_n vdd 0 ilfd_trim",
        "xtrim_q trim0 trim1 trim2 q_p q_n vdd 0 ilfd_trim",
        "",
        # the coil shorts the tank to vdd at the operating point, so a larger kick drives mA through it and overshoots
        f".ic v(tank_p)={vdd + 0.15} v(tank_n)={vdd - 0.15} v(i_p)={vdd + 0.05} v(q_n)={vdd + 0.05}",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
    ]
    for run in runs:
        step_at = run.get("step_at", 1.0)
        fall, rise = run.get("enable", (1.0, 2.0))
        lines += [f"alter vtune dc = {run['vctrl']:.6f}"]
        lines += [f"alter v{name} dc = {level}" for name, level in levels(run["code"], 4, "band", vdd).items()]
        lines += [
            f"alter @vstep[pulse] = [ 0 {run.get('step_volts', 0.0):.6f} {step_at:.6e} {EDGE:.3e} {EDGE:.3e} 1 2 ]",
            f"alter @vvco_en[pwl] = [ 0 {vdd} {fall:.6e} {vdd} {fall + EDGE:.6e} 0 {rise:.6e} 0 {rise + EDGE:.6e} {vdd} ]",
            f"tran {run['step']:.3e} {run['stop']:.6e} {run['start']:.6e} {run['step']:.3e}",
            "let vco = v(tank_p) - v(tank_n)",
            "let supply = -i(vvco)",
            "let tune_current = (v(tune) - v(vctrl))/" + f"{SOURCE_RESISTANCE:g}",
            f"wrdata {run['waves']} vco v(vctrl) supply tune_current " + " ".join(f"v({node})" for node in nodes),
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(settings, name, runs, nodes=()):
    """One ngspice process for a list of runs; each run's waves, and the voltages of nodes, are read back."""
    folder = settings["folder"]
    for index, run in enumerate(runs):
        run["waves"] = folder / f"{name}_{index:02d}.txt"
        run["waves"].unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(settings, runs, nodes))
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    failed = measure.spice_failures(text)
    if code != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(code)}; see {name}.log")
    for run in runs:
        run["data"] = measure.read_wrdata(run["waves"], VECTORS + list(nodes))


def simulate_split(settings, name, runs, nodes=(), processes=PROCESSES):
    """The runs shared out over a few ngspice processes, each with its own deck and log."""
    shares = [runs[index::processes] for index in range(processes)]
    with ThreadPoolExecutor(processes) as pool:
        for future in [pool.submit(simulate, settings, f"{name}{index}", share, nodes) for index, share in enumerate(shares)]:
            future.result()


def window(wave, start, stop):
    times, values = wave
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise BenchError(f"no samples between {start:.3e} and {stop:.3e} s")
    return [time for time, _ in inside], [value for _, value in inside]


def oscillation(run, start, stop):
    """Frequency, differential peak swing, mean supply current and the VCO edges over a window."""
    times, values = window(run["data"]["vco"], start, stop)
    edges = measure.crossings(times, values, 0.0)
    if len(edges) < 5:
        raise BenchError(f"the VCO does not oscillate at code {run['code']}, vctrl {run['vctrl']:.3f} V")
    _, supply = window(run["data"]["supply"], start, stop)
    return {"frequency": measure.mean_frequency(edges), "swing": (max(values) - min(values)) / 2,
            "current": sum(supply) / len(supply), "edges": edges}


def integral(wave, start, stop):
    times, values = window(wave, start, stop)
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def deck_devices(settings):
    """Every MOS device of the VCO, and of its loads every one on a tank node or coupled to one by a kit capacitor."""
    subckts = netlist_subckts([settings["netlist"], *settings["loads"], *PARENTS], settings["header"])
    _, top = parse_netlist(deck(settings, [steady(0, VPRESET, waves="unused.txt")]))
    return judged_devices(subckts, top, ("tank_p", "tank_n"), ("vco",))


def steady(code, vctrl, **extra):
    return {"code": code, "vctrl": vctrl, "step": STEP, "start": WARM, "stop": STOP} | extra


def main(core=False):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing or not corner:
        raise BenchError(f"run by signoff at a corner; missing {missing or 'SIGNOFF_CORNER'}")
    settings = {"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "folder": Path(os.environ["SIGNOFF_DIR"])}
    listed = Path(settings["netlist"]).read_text().lower()
    settings["loads"] = [NETLISTS / f"{name}.spice" for name in LOADS if f".subckt {name} " not in listed]

    # the drawn core alone: the band search on every code at vpreset, then its code at both ends of the window
    if core:
        middle = [steady(code, VPRESET) for code in CODES]
        simulate_split(settings, "middle", middle)
        code = tuning.search({run["code"]: oscillation(run, WARM, STOP)["frequency"] for run in middle}, TARGET)
        ends = [steady(code, WINDOW[0]), steady(code, WINDOW[1])]
        simulate(settings, "ends", ends)
        curve = [(run["vctrl"], oscillation(run, WARM, STOP)["frequency"]) for run in middle[code:code + 1] + ends]
        bank = {code: curve}
        print(f"code = {code}")
        print(f"cover_margin_mhz = {tuning.cover_margin(bank[code], TARGET, WINDOW) / 1e6:.2f}")
        for vctrl in (WINDOW[0], VPRESET, WINDOW[1]):
            print(f"freq_mv{round(vctrl * 1000)}_ghz = {tuning.frequency_at(bank[code], vctrl) / 1e9:.4f}")
        print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
        return

    # every code over the window, with the voltages of every device on or coupled to a tank
    devices = deck_devices(settings)
    nodes = sorted({node for terminals in devices.values() for node in terminals.values()} - {"0"})
    points = CURVE_POINTS if corner == CURVE_CORNER else CORNER_POINTS
    sweep = [steady(code, float(vctrl)) for code in CODES for vctrl in points]
    simulate_split(settings, "sweep", sweep, nodes)
    bank = {code: [] for code in CODES}
    swings = {code: [] for code in CODES}
    stress = (-1.0, None, None, None)
    gate_bulk = (-1.0, None, None, None)
    for run in sweep:
        result = oscillation(run, WARM, STOP)
        bank[run["code"]].append((run["vctrl"], result["frequency"]))
        swings[run["code"]].append(result["swing"])
        stress = max(stress, (*device_voltage(devices, run["data"], WARM, STOP), run["code"]), key=lambda item: item[0])
        gate_bulk = max(gate_bulk, (*device_voltage(devices, run["data"], WARM, STOP, GATE_BULK), run["code"]),
                        key=lambda item: item[0])

    code = tuning.pick_code(bank, TARGET, VPRESET)
    guess, _ = tuning.crossing(bank[code], TARGET, f"code {code}")
    guess = min(max(guess, WINDOW[0] - 0.05 + GAIN_DELTA), WINDOW[1] + 0.05 - GAIN_DELTA)

    # gain around the lock point, the charge into vctrl, and a stop and restart
    below, above = guess - GAIN_DELTA, guess + GAIN_DELTA
    lock_runs = [
        steady(code, below),
        steady(code, above, stop=CAPACITANCE_STOP, step_at=STOP, step_volts=-2 * GAIN_DELTA),
        {"code": code, "vctrl": guess, "step": RESTART_STEP, "start": 0.0, "stop": RESTART_STOP,
         "enable": (ENABLE_FALL, ENABLE_RISE)},
    ]
    simulate(settings, "lock", lock_runs)
    low_run, high_run, restart_run = lock_runs
    low, high = oscillation(low_run, WARM, STOP), oscillation(high_run, WARM, STOP)
    bank[code] += [(below, low["frequency"]), (above, high["frequency"])]

    # whole VCO periods after the step, so the tank ripple on vctrl cancels
    edges = [edge for edge in oscillation(high_run, STOP, CAPACITANCE_STOP)["edges"] if edge >= STOP]
    charge = integral(high_run["data"]["tune_current"], edges[0], edges[-1])
    tail = integral(high_run["data"]["tune_current"], edges[-6], edges[-1]) / (edges[-1] - edges[-6])
    settled = tail * SOURCE_RESISTANCE / (2 * GAIN_DELTA)
    if abs(settled) > 0.02:
        raise BenchError(f"vctrl has not settled after the step ({settled:.1%} of it remains)")
    capacitance = charge / (-2 * GAIN_DELTA)
    after = oscillation(high_run, STOP + GAIN_FAST[0], STOP + GAIN_FAST[1])["frequency"]
    fast_gain = (high["frequency"] - after) / (2 * GAIN_DELTA)

    # restart
    times, values = restart_run["data"]["vco"]
    off = [abs(value) for time, value in zip(times, values) if ENABLE_RISE - 2e-9 <= time <= ENABLE_RISE]
    final = oscillation(restart_run, RESTART_STOP - 3e-9, RESTART_STOP)
    restarted = [time for time, value in zip(times, values) if time > ENABLE_RISE and abs(value) >= 0.9 * final["swing"]]
    if not restarted:
        raise BenchError("the VCO does not restart after vco_en rises")

    overlap, worst = tuning.least_overlap(bank, WINDOW, VPRESET)
    middle = {other: tuning.frequency_at(bank[other], VPRESET) for other in CODES}
    ranges = {other: tuning.frequency_at(bank[other], WINDOW[1]) - tuning.frequency_at(bank[other], WINDOW[0])
              for other in CODES}
    steps = [middle[other] - middle[other + 1] for other in CODES if other + 1 in middle]
    print(f"code = {code}")
    print(f"cover_margin_mhz = {tuning.cover_margin(bank[code], TARGET, WINDOW) / 1e6:.2f}")
    print(f"overlap_pct = {overlap * 100:.1f}")
    print(f"overlap_worst_code = {worst}")
    if code - 1 in middle:
        print(f"overlap_up_pct = {tuning.overlap_share(bank[code - 1], bank[code], WINDOW, VPRESET) * 100:.1f}")
    if code + 1 in middle:
        print(f"overlap_down_pct = {tuning.overlap_share(bank[code], bank[code + 1], WINDOW, VPRESET) * 100:.1f}")
    try:
        lock, gain = tuning.crossing(bank[code], TARGET, f"code {code}")
    except measure.MeasureError as error:
        print(f"no lock point: {error}", file=sys.stderr)
    else:
        print(f"lock_vctrl_v = {lock:.4f}")
        print(f"gain_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vctrl_cap_pf = {capacitance * 1e12:.3f}")
    print(f"gain_fast_mhz_per_v = {fast_gain / 1e6:.1f}")
    every = [swing for values in swings.values() for swing in values]
    print(f"swing_min_v = {min(every):.3f}")
    print(f"swing_max_v = {max(every):.3f}")
    print(f"swing_code_min_v = {min(swings[code]):.3f}")
    print(f"swing_code_max_v = {max(swings[code]):.3f}")
    print(f"swing_lock_v = {(low['swing'] + high['swing']) / 2:.3f}")
    print(f"ivdd_ma = {(low['current'] + high['current']) / 2 * 1e3:.3f}")
    print(f"step_max_mhz = {max(steps) / 1e6:.1f}")
    print(f"range_min_mhz = {min(ranges.values()) / 1e6:.1f}")
    print(f"device_voltage_max_v = {stress[0]:.4f}")
    print(f"gate_bulk_max_v = {gate_bulk[0]:.4f}")
    print(f"largest across a device: {stress[0]:.4f} V, {stress[2]} of {stress[1]} at code {stress[3]}", file=sys.stderr)
    print(f"largest gate to bulk: {gate_bulk[0]:.4f} V on {gate_bulk[1]} at code {gate_bulk[3]}", file=sys.stderr)
    print(f"off_swing_mv = {max(off) * 1e3:.2f}")
    print(f"restart_ns = {(restarted[0] - ENABLE_RISE) * 1e9:.2f}")
    print(f"restart_swing_v = {final['swing']:.3f}")
    for other in CODES:
        for vctrl in points:
            print(f"freq_code{other}_mv{round(vctrl * 1000)}_ghz = {tuning.frequency_at(bank[other], vctrl) / 1e9:.4f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", action="store_true", help="the band search's code alone, for the drawn core")
    try:
        main(parser.parse_args().core)
    except (BenchError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
