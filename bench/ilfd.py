#!/usr/bin/env python3
"""CCMILFD trim codes, the code the trim search picks, the locking range and the device voltages there, with every load attached."""

import argparse
import itertools
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure

# the ccmilfd level above the drawn core, which signoff does not supply
NETLISTS = Path(__file__).resolve().parent.parent / "netlist"
PARENT = NETLISTS / "ccmilfd.spice"

# the loads of i and q, which the core's own configuration does not list, come from their schematics
LOADS = ("ilfd_trim", "cml_div2", "dummy_load", "out_driver", "xor_pd", "rot_det")

TARGET_HZ = 2.40e9
VCO_HZ = 4.80e9
COUNT_RESOLUTION = 0.0025
CODES = 8
SOURCE_OHMS = 150
SMALLEST_AMPLITUDE = 0.5
COIL = "l=20n f0=2.4g csub=40f"
# the top's wire estimate on each of i and q, out to the loads
TOP_WIRE = "20f"

# 7 ps steps lower the 2.4 GHz tank by (w h)^2/12, about 0.09%, which moves every figure alike
STEP = 7e-12

# the loads' coupled gates shift their bias as the swing grows, which pulls the tank for about 8 ns
# after the kick, so code 0 is held that long before it is measured
FREE_START = 10e-9
FREE_SEGMENT = 2.6e-9
FREE_WINDOW = 1.5e-9

# the run at 4.80 GHz starts from the operating point with no kick, so its oscillation grows from
# numerical noise for about 12 ns before it locks; the probes get the rotation-neutral kick
LOCKED_STOP = 29e-9
# a probe near the short edge can hold its phase for 12 ns before it slips, so the window runs to 20 ns
PROBE_STOP = 20e-9
PROBE_WINDOW = 10e-9
# 1 degree a ns is 2.8 MHz at the output, about half the 10 MHz resolution of the edges
RATE_LIMIT = 1.0
RATE_FLOOR = 0.2

EDGE_RESOLUTION = 10e6
# the first step is 40 MHz, so the walk reaches either edge in three or four probes
EDGE_STRIDE = 40e6
EDGE_PROBES = 12
# the bank reaches 10% either side of 4.80 GHz, so the divider is never driven beyond, and a range wider
# than that reads as the bound
EDGE_REACH = 0.10

# voltage pairs of a MOS device that are not junctions
# gate to bulk is printed on its own: every gate on I or Q sits at VDD plus the swing against the substrate,
# while the oxide of an inverted channel sees gate to source and gate to drain
MOS_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
GATE_BULK = (("g", "b"),)
MOS_TERMINALS = ("d", "g", "s", "b")
# subcircuits whose every device is the divider's own; every other block gets its first stage judged
DIVIDER_BLOCKS = ("ccmilfd", "ilfd_trim")
TANK_NETS = ("i_p", "i_n", "q_p", "q_n")

RUNNERS = 2


class BenchError(RuntimeError):
    pass


def count(frequency, target=TARGET_HZ, resolution=COUNT_RESOLUTION):
    """The calibration count of a frequency, in steps of resolution times the target."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"no count for a frequency of {frequency}")
    return math.floor(frequency / (target * resolution) + 1e-9)


def pick_trim(frequencies, target=TARGET_HZ, resolution=COUNT_RESOLUTION):
    """The code that the trim search picks: three binary decisions, then the nearer of the two bracketing codes."""
    if len(frequencies) != CODES:
        raise BenchError(f"{len(frequencies)} free-running frequencies where {CODES} were expected")
    counts = [count(frequency, target, resolution) for frequency in frequencies]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError("the free-running frequency does not rise with the trim code")
    goal = count(target, target, resolution)
    code = 0
    for bit in (4, 2, 1):
        if counts[code | bit] <= goal:
            code |= bit

    # bracket comparison, ties keep the slower code
    if code < CODES - 1 and abs(counts[code + 1] - goal) < abs(counts[code] - goal):
        code += 1
    return code


def largest_step(frequencies):
    """Largest rise between adjacent codes, as a fraction."""
    if len(frequencies) < 2:
        raise BenchError("fewer than two codes")
    return max(later / earlier - 1 for earlier, later in zip(frequencies, frequencies[1:]))


def shift_edges(low, high, step, count_error, residual):
    """Lock edges moved inward by the worst trim residual and the count error, less the residual present.

    A part trimmed to the far end of its residual sits step / 2 + count_error from the target, and the bench
    code already sits residual (signed, free-running over target less one) from it. The range moves with the
    free-running frequency, so both edges first move by -residual and then inward by step / 2 + count_error.
    """
    if not low < high:
        raise BenchError(f"lock edges {low} and {high} are not in order")
    if step < 0 or count_error < 0:
        raise BenchError("a step or count error below zero")
    worst = step / 2 + count_error
    return low * (1 + worst - residual), high * (1 - worst - residual)


def output_phases(edges, input_frequency):
    """Unwrapped phase in degrees of each output edge against half the input frequency."""
    phases = []
    for edge in edges:
        phase = (edge * input_frequency / 2) % 1.0 * 360
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def lock_decision(edges, input_frequency, start, stop):
    """True when the divider is locked over [start, stop].

    The output phase against half the input frequency is taken at every rising edge. Locked means that
    over the last third of the window it moves by at most RATE_LIMIT degrees a ns, and that it moves at
    most half as fast as over the first third (plus RATE_FLOOR). A probe near an edge that is still
    settling toward lock then passes, and one that has slowed near the point where it will slip does
    not, unless it is within about 3 MHz of the edge.
    """
    window = [edge for edge in edges if start <= edge <= stop]
    if len(window) < 12:
        raise BenchError(f"{len(window)} output edges in the lock window, the divider does not run")
    # the phase unwrap cannot see a whole-ratio error, so the mean period is checked first
    if abs(2 * measure.mean_frequency(window) / input_frequency - 1) > 0.01:
        return False
    phases = output_phases(window, input_frequency)
    third = len(window) // 3

    def rate(first, last):
        return abs(phases[last] - phases[first]) / ((window[last] - window[first]) * 1e9)

    early = rate(0, third)
    late = rate(len(window) - 1 - third, len(window) - 1)
    return late <= RATE_LIMIT and late <= early / 2 + RATE_FLOOR


def find_edge(probe, start, direction, stride=EDGE_STRIDE, resolution=EDGE_RESOLUTION, limit=EDGE_PROBES,
              reach=EDGE_REACH):
    """Last locked and first unlocked input frequency walking out from start, a locked frequency.

    probe(frequency) says whether the divider locks there. The walk steps away from start in the given
    direction (+1 up, -1 down) with a step that doubles from stride until a probe fails, and then halves
    the bracket down to resolution. Every frequency lies on a grid of resolution from start, so any start
    on that grid inside the same locked stretch gives the same edge. A locked island beyond the first
    unlocked probe is never reached, while a gap narrower than the bracket at that point can be missed.
    The walk goes no further than reach times start; where the divider still locks there, the bound is
    returned as the locked end with None as the unlocked one.
    """
    if direction not in (1, -1):
        raise BenchError(f"a direction of {direction}, where +1 or -1 was expected")
    units = round(stride / resolution)
    if units < 1 or abs(units * resolution - stride) > 1:
        raise BenchError(f"a stride of {stride / 1e6:g} MHz that is not a whole number of resolution steps")

    def ask(steps):
        frequency = start + direction * steps * resolution
        result = probe(frequency)
        if not isinstance(result, bool):
            raise BenchError(f"the probe at {frequency / 1e9:.4f} GHz gave no answer")
        return result

    bound = math.floor(reach * start / resolution + 1e-9)
    locked, unlocked, probes = 0, None, 0
    steps = units
    while unlocked is None or unlocked - locked > 1:
        if probes == limit:
            raise BenchError(f"no lock edge within {limit} probes of {start / 1e9:.3f} GHz")
        if unlocked is None and locked == bound:
            return start + direction * bound * resolution, None
        if unlocked is None:
            trial = min(locked + steps, bound)
            steps *= 2
        else:
            trial = (locked + unlocked) // 2
        probes += 1
        if ask(trial):
            locked = trial
        else:
            unlocked = trial
    return start + direction * locked * resolution, start + direction * unlocked * resolution


def phase_lead(first, second, frequency):
    """Mean phase in degrees by which the first wave's rising edges lead the second's, within +-180."""
    if len(first) < 3 or len(second) < 3:
        raise BenchError("too few edges to compare phases")
    period = 1 / frequency
    leads = []
    for edge in first:
        partners = [other for other in second if -period / 2 <= other - edge < period / 2]
        if len(partners) != 1:
            continue
        leads.append((partners[0] - edge) / period * 360)
    if len(leads) < len(first) // 2:
        raise BenchError("most edges have no partner within half a period")
    return sum(leads) / len(leads)


def window_of(times, values, start, stop, least):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < least:
        raise BenchError(f"{np.count_nonzero(inside)} samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return times[inside], values[inside]


def peak(times, values, start, stop):
    _, window = window_of(times, values, start, stop, 10)
    return (window.max() - window.min()) / 2


def average(times, values, start, stop):
    window_times, window = window_of(times, values, start, stop, 2)
    return np.trapezoid(window, window_times) / (window_times[-1] - window_times[0])


def spice_lines(text):
    """Lines of a SPICE netlist in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation with nothing to continue: {raw.strip()[:60]}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, nodes and model or subcircuit of an instance line, or None for a line that holds no device."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0]
    if kind == "x":
        if len(words) < 3:
            raise BenchError(f"an instance without nodes: {line[:60]}")
        return words[0], words[1:-1], words[-1]
    if kind == "m":
        if len(words) < 6:
            raise BenchError(f"a MOS device without four nodes and a model: {line[:60]}")
        return words[0], words[1:5], words[5]
    if kind in "crlvi":
        if len(words) < 3:
            raise BenchError(f"a two-terminal device without two nodes: {line[:60]}")
        return words[0], words[1:3], kind
    return None


def parse_netlist(text, subckts=None):
    """Subcircuits of a netlist, added to subckts, and the instances outside any subcircuit."""
    subckts = {} if subckts is None else subckts
    top, current, control = [], None, False
    for line in spice_lines(text):
        if line.startswith((".control", ".endc")):
            control = line.startswith(".control")
        elif control:
            continue
        elif line.startswith(".subckt"):
            words = [word for word in line.split() if "=" not in word]
            if len(words) < 2 or current is not None:
                raise BenchError(f"a subcircuit that cannot be read: {line[:60]}")
            current = subckts[words[1]] = {"ports": words[2:], "instances": []}
        elif line.startswith(".ends"):
            if current is None:
                raise BenchError("an .ends without its .subckt")
            current = None
        elif not line.startswith("."):
            found = instance(line)
            if found:
                (top if current is None else current["instances"]).append(found)
    if current is not None:
        raise BenchError("a subcircuit without its .ends")
    return subckts, top


def is_mos(model):
    return "fet" in model


def is_capacitor(model):
    return model.startswith("sky130_fd_pr__cap")


def flatten(subckts, instances, prefix="", nets=None):
    """Every MOS device and kit capacitor below instances, as (path, model, nodes) with global node names."""
    nets = nets or {}

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return nets.get(name, prefix + name)

    devices = []
    for name, nodes, model in instances:
        if model in subckts:
            block = subckts[model]
            if len(block["ports"]) != len(nodes):
                raise BenchError(f"{prefix}{name} has {len(nodes)} nodes where {model} has {len(block['ports'])} ports")
            inner = dict(zip(block["ports"], (node(each) for each in nodes)))
            devices += flatten(subckts, block["instances"], f"{prefix}{name}.", inner)
        elif is_mos(model) or is_capacitor(model):
            if is_mos(model) and len(nodes) != 4:
                raise BenchError(f"{prefix}{name} is a MOS device with {len(nodes)} nodes")
            devices.append((prefix + name, model, [node(each) for each in nodes]))
        elif model.startswith("sky130_fd_pr__") or name[0] == "x":
            if not model.startswith("sky130_fd_pr__res"):
                raise BenchError(f"{prefix}{name} is an instance of {model}, which no netlist defines")
    return devices


def judged_devices(subckts, top, tank_nets=TANK_NETS, divider=DIVIDER_BLOCKS):
    """MOS devices whose voltages are judged, as {path: {terminal: node}}.

    Every device of the divider's own blocks counts. Of every other block, the devices with a drain, gate
    or source on I or Q, or on a node that a kit capacitor couples to I or Q, count.
    """
    judged = {}
    for entry in top:
        if entry[0][0] != "x":
            continue
        if entry[2] not in subckts:
            raise BenchError(f"{entry[0]} is an instance of {entry[2]}, which no netlist defines")
        devices = flatten(subckts, [entry])
        coupled = set(tank_nets)
        for _, model, nodes in devices:
            if is_capacitor(model) and len(nodes) >= 2 and ({nodes[0], nodes[1]} & set(tank_nets)):
                coupled |= {nodes[0], nodes[1]} - {"0"}
        for path, model, nodes in devices:
            if not is_mos(model):
                continue
            if entry[2] in divider or coupled & set(nodes[:3]):
                judged[path] = dict(zip(MOS_TERMINALS, nodes))
    if not judged:
        raise BenchError("no device of the divider or of its loads was found in the netlists")
    return judged


def device_voltage(devices, waves, start, stop, pairs=MOS_PAIRS):
    """Largest voltage across any of pairs of terminals, as (volts, device, pair)."""
    worst = (-1.0, None, None)
    for path, terminals in devices.items():
        for first, second in pairs:
            values = []
            for terminal in (first, second):
                node = terminals[terminal]
                if node == "0":
                    values.append(0.0)
                    continue
                if node not in waves:
                    raise BenchError(f"no voltage saved for {node}, the {terminal} of {path}")
                _, wave = window_of(*waves[node], start, stop, 10)
                values.append(wave)
            largest = float(np.max(np.abs(np.asarray(values[0]) - np.asarray(values[1]))))
            if largest > worst[0]:
                worst = (largest, path, first + second)
    if worst[1] is None:
        raise BenchError("no device to judge")
    return worst


def level(code, bit, vdd):
    return vdd * ((code >> bit) & 1)


def trim_sources(code, vdd):
    """Trim levels, or for the free-running run code 0 from the start and then each code a segment."""
    if code is not None:
        return [f"vtrim{bit} trim{bit}_level 0 {level(code, bit, vdd)}" for bit in range(3)]
    sources = []
    for bit in range(3):
        points = ["0", f"{level(0, bit, vdd)}"]
        for step_code in range(1, CODES):
            change = FREE_START + (step_code - 1) * FREE_SEGMENT
            points += [f"{change:.4e}", f"{level(step_code - 1, bit, vdd)}",
                       f"{change + 50e-12:.4e}", f"{level(step_code, bit, vdd)}"]
        sources.append(f"vtrim{bit} trim{bit}_level 0 pwl({' '.join(points)})")
    return sources


def deck(settings, code, input_frequency, stop, waves, kick=True, voltages=None):
    """One run: the free-running sweep (code None, VCO stopped) or a probe at one code and input frequency.

    voltages, a file and a list of nodes, saves those nodes alone beside the waves and writes them there.
    """
    vdd = settings["vdd"]
    if input_frequency is None:
        tank = [f"vtank_p tank_p_source 0 {vdd}", f"vtank_n tank_n_source 0 {vdd}"]
    else:
        tank = [f"vtank_p tank_p_source 0 sin({vdd} {SMALLEST_AMPLITUDE} {input_frequency:.6e} 0 0 0)",
                f"vtank_n tank_n_source 0 sin({vdd} {SMALLEST_AMPLITUDE} {input_frequency:.6e} 0 0 180)"]
    lines = [
        "* ccmilfd with its loads",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f'.include "{PARENT}"',
        *[f'.include "{path}"' for path in settings["loads"]],
        f"vblock vblock 0 {vdd}",
        f"vloads vloads 0 {vdd}",
        "",
        "* bias currents, the block's own from its own supply",
        "iib vblock ib 20u",
        *[f"iib_{name} vloads ib_{name} 20u" for name in ("div", "dummy", "drive_i", "drive_q", "xor_i", "xor_q")],
        "",
        "* vco stand-in",
        *tank,
        f"rtank_p tank_p_source tank_p {SOURCE_OHMS}",
        f"rtank_n tank_n_source tank_n {SOURCE_OHMS}",
        "",
        "* trim code",
        *trim_sources(code, vdd),
        *[f"rtrim{bit} trim{bit}_level trim{bit} 1k" for bit in range(3)],
        "",
        "xilfd tank_p tank_n i_p i_n q_p q_n ib vblock 0 ccmilfd",
        "xtrim_i trim0 trim1 trim2 i_p i_n vblock 0 ilfd_trim",
        "xtrim_q trim0 trim1 trim2 q_p q_n vblock 0 ilfd_trim",
        f"xcoil_i i_p i_n vblock coil {COIL}",
        f"xcoil_q q_p q_n vblock coil {COIL}",
        *[f"cw_{node} {node} 0 {TOP_WIRE}" for node in ("i_p", "i_n", "q_p", "q_n")],
        "",
        "* loads",
        "xdiv i_p i_n div_p div_n ib_div vloads 0 cml_div2",
        "cdiv_p div_p 0 20f",
        "cdiv_n div_n 0 20f",
        "xdummy q_p q_n ib_dummy vloads 0 dummy_load",
        "xdrive_i i_p i_n vloads outi_p outi_n ib_drive_i vloads 0 out_driver",
        "xdrive_q q_p q_n vloads outq_p outq_n ib_drive_q vloads 0 out_driver",
        "rterm_i outi_p outi_n 100",
        "rterm_q outq_p outq_n 100",
        "xxor_i i_p i_n q_p q_n xori_p xori_n ib_xor_i vloads 0 xor_pd",
        "xxor_q q_n q_p i_p i_n xorq_p xorq_n ib_xor_q vloads 0 xor_pd",
        *[f"c{node} {node} 0 10f" for node in ("xori_p", "xori_n", "xorq_p", "xorq_n")],
    ]
    if settings["rot_det"]:
        lines += ["iib_rot vloads ib_rot 20u", "xrot i_p i_n q_p q_n rotation ib_rot vloads 0 rot_det", "crotation rotation 0 5f"]
    else:
        lines += ["* rot_det input estimate", *[f"crot_{node} {node} 0 10f" for node in ("i_p", "i_n", "q_p", "q_n")]]
    if kick:
        # a kick on i alone excites both rotations equally, so the rotation that grows is the circuit's own
        lines += ["", "ikick 0 i_p pulse(0 1m 0 20p 20p 150p 1)"]
    # klu reads the same waves about a sixth faster on this deck
    lines += [
        "",
        ".option method=trap klu",
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        ".control",
        "set wr_singlescale",
    ]
    if voltages:
        saved = sorted({"i_p", "i_n", "q_p", "q_n", *voltages[1]})
        lines.append("save " + " ".join(f"v({node})" for node in saved) + " i(vblock)")
    lines += [
        "run",
        "let vi = v(i_p) - v(i_n)",
        "let vq = v(q_p) - v(q_n)",
        "let supply = -i(vblock)",
        f"wrdata {waves} vi vq supply",
    ]
    if voltages:
        lines.append(f"wrdata {voltages[0]} " + " ".join(f"v({node})" for node in voltages[1]))
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(settings, name, code, input_frequency, stop, kick=True, nodes=None):
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    voltages = (folder / f"{name}_nodes.txt", nodes) if nodes else None
    for old in (waves, voltages and voltages[0]):
        if old:
            old.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(settings, code, input_frequency, stop, waves, kick, voltages))
    with open(folder / f"{name}.log", "w") as log:
        code_returned = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    failed = measure.spice_failures(text)
    if code_returned != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(code_returned)}")
    result = measure.read_wrdata(waves, ["vi", "vq", "supply"])
    if voltages:
        result.update(measure.read_wrdata(voltages[0], nodes))
    return result


def rising(waves, name, start, stop):
    times, values = waves[name]
    return [edge for edge in measure.crossings(times, values, 0.0) if start <= edge <= stop]


def free_running(settings):
    waves = simulate(settings, "free", None, None, FREE_START + (CODES - 1) * FREE_SEGMENT)
    frequencies, leads = [], []
    for code in range(CODES):
        stop = FREE_START + code * FREE_SEGMENT
        edges_i = rising(waves, "vi", stop - FREE_WINDOW, stop)
        frequency = measure.mean_frequency(edges_i)
        frequencies.append(frequency)
        leads.append(phase_lead(edges_i, rising(waves, "vq", stop - FREE_WINDOW - 0.5e-9, stop + 0.5e-9), frequency))
    return frequencies, leads


def locked_at(waves, input_frequency, stop):
    start = stop - PROBE_WINDOW
    return lock_decision(rising(waves, "vi", start, stop), input_frequency, start, stop)


def probe_run(settings, code, input_frequency, name, stop=PROBE_STOP, kick=True, nodes=None):
    waves = simulate(settings, name, code, input_frequency, stop, kick, nodes)
    locked = locked_at(waves, input_frequency, stop)
    print(f"probe {name}: {input_frequency / 1e9:.4f} GHz {'locked' if locked else 'not locked'}", file=sys.stderr)
    return locked, waves


def netlist_subckts(paths, header):
    """Subcircuits of the netlists, and of the project's own files that the signoff header includes."""
    root = NETLISTS.parent.resolve()
    paths = list(paths)
    for line in spice_lines(Path(header).read_text()):
        words = line.split()
        if words[0] == ".include" and len(words) == 2:
            included = Path(words[1].strip("'\""))
            if included.resolve().is_relative_to(root):
                paths.append(included)
    subckts = {}
    for path in paths:
        parse_netlist(Path(path).read_text(), subckts)
    return subckts


def deck_devices(settings, code):
    """The judged devices of the deck at code, read from the netlists that it includes."""
    subckts = netlist_subckts([settings["netlist"], PARENT, *settings["loads"]], settings["header"])
    _, top = parse_netlist(deck(settings, code, VCO_HZ, LOCKED_STOP, settings["folder"] / "unused.txt", False))
    return judged_devices(subckts, top)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(swing_only=False):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {', '.join(missing)}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text().lower()
    loads = [NETLISTS / f"{name}.spice" for name in LOADS if f".subckt {name} " not in text]
    settings = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": float(os.environ["SIGNOFF_VDD"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": str(netlist), "folder": Path(os.environ["SIGNOFF_DIR"]),
                "loads": loads, "rot_det": ".subckt rot_det " in text or any(path.stem == "rot_det" for path in loads)}
    started = time.monotonic()

    # free-running sweep and the picked code
    frequencies, free_leads = free_running(settings)
    code = pick_trim(frequencies)
    devices = deck_devices(settings, code)
    nodes = sorted({node for terminals in devices.values() for node in terminals.values()} - {"0"})
    names = itertools.count()

    def probe(frequency, side):
        return probe_run(settings, code, frequency, f"probe_{side}_{next(names)}")[0]

    # 4.80 GHz, once from the operating point with no kick and once as a kicked probe; the run from the
    # operating point can hold the input while I and Q sit far from quadrature, where the probe slips
    with ThreadPoolExecutor(RUNNERS) as pool:
        quiet = pool.submit(simulate, settings, "locked", code, VCO_HZ, LOCKED_STOP, False, nodes)
        kicked = None if swing_only else pool.submit(probe, VCO_HZ, "centre")
        waves = quiet.result()
        quiet_locked = locked_at(waves, VCO_HZ, LOCKED_STOP)
        centre_locked = swing_only or kicked.result()
    print(f"run locked: {VCO_HZ / 1e9:.4f} GHz {'locked' if quiet_locked else 'not locked'}", file=sys.stderr)
    start = LOCKED_STOP - PROBE_WINDOW
    swing = min(peak(*waves["vi"], start, LOCKED_STOP), peak(*waves["vq"], start, LOCKED_STOP))
    if swing_only:
        if not quiet_locked:
            raise BenchError(f"code {code} does not lock at {VCO_HZ / 1e9:.2f} GHz")
        print(f"trim_code = {code}")
        print(f"swing_v = {swing:.4f}")
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        return
    edges_i = rising(waves, "vi", start, LOCKED_STOP)
    lead = phase_lead(edges_i, rising(waves, "vq", start - 0.5e-9, LOCKED_STOP), VCO_HZ / 2)
    current = average(*waves["supply"], start, LOCKED_STOP)
    stress, device, pair = device_voltage(devices, waves, start, LOCKED_STOP)
    gate_bulk, gate_device, _ = device_voltage(devices, waves, start, LOCKED_STOP, GATE_BULK)

    # both edges side by side, walked out from 4.80 GHz
    edges = None
    if quiet_locked and centre_locked:
        with ThreadPoolExecutor(RUNNERS) as pool:
            jobs = [pool.submit(find_edge, lambda frequency, side=side: probe(frequency, side), VCO_HZ, direction)
                    for side, direction in (("low", -1), ("high", 1))]
            results = [job.result() for job in jobs]
        edges = [locked for locked, _ in results]
        for (locked, unlocked), side in zip(results, ("low", "high")):
            if unlocked is None:
                print(f"ilfd bench: still locked at {locked / 1e9:.2f} GHz, the walk's bound, so the {side} edge "
                      "reads as the bound", file=sys.stderr)
    else:
        print(f"ilfd bench: code {code} does not lock at {VCO_HZ / 1e9:.2f} GHz (kicked probe "
              f"{'locked' if centre_locked else 'not locked'}, run from the operating point "
              f"{'locked' if quiet_locked else 'not locked'}), so no lock edges are given", file=sys.stderr)

    free = frequencies[code]
    residual = free / TARGET_HZ - 1
    step = largest_step(frequencies)
    for index, frequency in enumerate(frequencies):
        print(f"free{index}_ghz = {frequency / 1e9:.5f}")
    print(f"free_lead_min_deg = {min(free_leads):.2f}")
    print(f"trim_code = {code}")
    print(f"residual_pct = {residual * 100:.3f}")
    print(f"max_step_pct = {step * 100:.3f}")
    if edges:
        low, high = edges
        low_moved, high_moved = shift_edges(low, high, step, COUNT_RESOLUTION, residual)
        print(f"lock_low_raw_ghz = {low / 1e9:.4f}")
        print(f"lock_high_raw_ghz = {high / 1e9:.4f}")
        print(f"lock_low_ghz = {low_moved / 1e9:.4f}")
        print(f"lock_high_ghz = {high_moved / 1e9:.4f}")
        if all(unlocked is not None for _, unlocked in results):
            print(f"centre_offset_pct = {((low + high) / 4 / free - 1) * 100:.3f}")
    print(f"swing_v = {swing:.4f}")
    print(f"i_lead_deg = {lead:.2f}")
    print(f"current_ma = {current * 1e3:.4f}")
    print(f"device_voltage_max_v = {stress:.4f}")
    print(f"gate_bulk_max_v = {gate_bulk:.4f}")
    print(f"largest device voltage: {stress:.4f} V across {pair[0]}-{pair[1]} of {device}", file=sys.stderr)
    print(f"largest gate to bulk: {gate_bulk:.4f} V on {gate_device}", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall seconds {time.monotonic() - started:.1f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        parser = argparse.ArgumentParser()
        parser.add_argument("--swing", action="store_true", help="the locked swing alone, for the drawn core's row")
        main(swing_only=parser.parse_args().swing)
    except (BenchError, measure.MeasureError) as error:
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
