#!/usr/bin/env python3
"""CCMILFD trim codes, the code the trim search picks and the locking range there, with every load attached."""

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
# numerical noise for about 12 ns before it locks; the edge probes get the rotation-neutral kick
LOCKED_STOP = 27e-9
PROBE_STOP = 14e-9
PROBE_WINDOW = 8e-9
# 1 degree a ns is 2.8 MHz at the output, about half the 10 MHz resolution of the edges
RATE_LIMIT = 1.0
RATE_FLOOR = 0.2

EDGE_RESOLUTION = 10e6
EDGE_STRIDE = 10e6
EDGE_PROBES = 8
# expected edges against twice the free-running frequency at each corner, used only to place the
# first probe, so a stale guess costs probes but changes no result
EDGE_GUESS = {"tt": (-0.0541, 0.0497), "ss_hot": (-0.0435, 0.0418), "ff_cold": (-0.0623, 0.0587)}
EDGE_GUESS_DEFAULT = (-0.040, 0.040)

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


def find_edge(probe, inside, guess, stride=EDGE_STRIDE, resolution=EDGE_RESOLUTION, limit=EDGE_PROBES):
    """Outermost locked and innermost unlocked input frequency beyond inside, in the direction of guess.

    probe(frequency) says whether the divider locks there. The walk starts at guess and steps outward
    until a probe fails, or inward until one locks, doubling its step each time, and then halves the
    bracket down to resolution.
    """
    direction = 1 if guess > inside else -1
    locked, unlocked = inside, None
    frequency = guess
    step = stride
    for _ in range(limit):
        result = probe(frequency)
        if not isinstance(result, bool):
            raise BenchError(f"the probe at {frequency / 1e9:.4f} GHz gave no answer")
        if result:
            locked = frequency
        else:
            unlocked = frequency
        if unlocked is None:
            frequency = locked + direction * step
            step *= 2
        elif abs(unlocked - locked) <= resolution + 1:
            return locked, unlocked
        elif locked == inside and abs(unlocked - inside) > step:
            frequency = unlocked - direction * step
            step *= 2
        else:
            frequency = (locked + unlocked) / 2
    raise BenchError(f"no lock edge within {limit} probes of {guess / 1e9:.3f} GHz")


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


def peak(times, values, start, stop):
    window = [value for time_point, value in zip(times, values) if start <= time_point <= stop]
    if len(window) < 10:
        raise BenchError("too few samples for a swing")
    return (max(window) - min(window)) / 2


def average(times, values, start, stop):
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise BenchError("too few samples for an average")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(window, window[1:]))
    return area / (window[-1][0] - window[0][0])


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


def deck(settings, code, input_frequency, stop, waves, kick=True):
    """One run: the free-running sweep (code None, VCO stopped) or a probe at one code and input frequency."""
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
    lines += [
        "",
        ".option method=trap",
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        "let vi = v(i_p) - v(i_n)",
        "let vq = v(q_p) - v(q_n)",
        "let supply = -i(vblock)",
        f"wrdata {waves} vi vq supply",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(settings, name, code, input_frequency, stop, kick=True):
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(settings, code, input_frequency, stop, waves, kick))
    with open(folder / f"{name}.log", "w") as log:
        code_returned = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    failed = measure.spice_failures(text)
    if code_returned != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(code_returned)}")
    return measure.read_wrdata(waves, ["vi", "vq", "supply"])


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


def probe_run(settings, code, input_frequency, name, stop=PROBE_STOP, kick=True):
    waves = simulate(settings, name, code, input_frequency, stop, kick)
    start = stop - PROBE_WINDOW
    locked = lock_decision(rising(waves, "vi", start, stop), input_frequency, start, stop)
    print(f"probe {name}: {input_frequency / 1e9:.4f} GHz {'locked' if locked else 'not locked'}", file=sys.stderr)
    return locked, waves


def main(swing_only=False):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {', '.join(missing)}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text().lower()
    loads = [NETLISTS / f"{name}.spice" for name in LOADS if f".subckt {name} " not in text]
    settings = {"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": str(netlist), "folder": Path(os.environ["SIGNOFF_DIR"]), "loads": loads,
                "rot_det": ".subckt rot_det " in text or any(path.stem == "rot_det" for path in loads)}
    started = time.monotonic()

    # free-running sweep, then the picked code locked at 4.80 GHz
    frequencies, free_leads = free_running(settings)
    code = pick_trim(frequencies)
    locked, waves = probe_run(settings, code, VCO_HZ, "locked", LOCKED_STOP, False)
    if not locked:
        raise BenchError(f"code {code} does not lock at {VCO_HZ / 1e9:.2f} GHz")
    start = LOCKED_STOP - PROBE_WINDOW
    swing = min(peak(*waves["vi"], start, LOCKED_STOP), peak(*waves["vq"], start, LOCKED_STOP))
    edges_i = rising(waves, "vi", start, LOCKED_STOP)
    lead = phase_lead(edges_i, rising(waves, "vq", start - 0.5e-9, LOCKED_STOP), VCO_HZ / 2)
    current = average(*waves["supply"], start, LOCKED_STOP)
    if swing_only:
        print(f"trim_code = {code}")
        print(f"swing_v = {swing:.4f}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
        return

    # both edges side by side
    free = frequencies[code]
    names = itertools.count()

    def probe(frequency):
        return probe_run(settings, code, frequency, f"probe_{next(names)}")[0]

    with ThreadPoolExecutor(RUNNERS) as pool:
        guesses = EDGE_GUESS.get(corner, EDGE_GUESS_DEFAULT)
        jobs = {side: pool.submit(find_edge, probe, VCO_HZ, round(2 * free * (1 + offset) / EDGE_RESOLUTION) * EDGE_RESOLUTION)
                for side, offset in zip(("low", "high"), guesses)}
        low, _ = jobs["low"].result()
        high, _ = jobs["high"].result()

    residual = free / TARGET_HZ - 1
    step = largest_step(frequencies)
    low_moved, high_moved = shift_edges(low, high, step, COUNT_RESOLUTION, residual)
    centre = (low + high) / 4

    for index, frequency in enumerate(frequencies):
        print(f"free{index}_ghz = {frequency / 1e9:.5f}")
    print(f"free_lead_min_deg = {min(free_leads):.2f}")
    print(f"trim_code = {code}")
    print(f"residual_pct = {residual * 100:.3f}")
    print(f"max_step_pct = {step * 100:.3f}")
    print(f"lock_low_raw_ghz = {low / 1e9:.4f}")
    print(f"lock_high_raw_ghz = {high / 1e9:.4f}")
    print(f"lock_low_ghz = {low_moved / 1e9:.4f}")
    print(f"lock_high_ghz = {high_moved / 1e9:.4f}")
    print(f"centre_offset_pct = {(centre / free - 1) * 100:.3f}")
    print(f"swing_v = {swing:.4f}")
    print(f"i_lead_deg = {lead:.2f}")
    print(f"current_ma = {current * 1e3:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall seconds {time.monotonic() - started:.1f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        parser = argparse.ArgumentParser()
        parser.add_argument("--swing", action="store_true", help="the locked swing alone, for the drawn core's row")
        main(swing_only=parser.parse_args().swing)
    except (BenchError, measure.MeasureError) as error:
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
