#!/usr/bin/env python3
"""CCMILFD input sensitivity across input frequency, with the tank Q and injection ratio of its locking-range equation."""

import cmath
import csv
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import ilfd
import measure
from ilfd import BenchError

FREQUENCIES = tuple(round(gigahertz * 1e9) for gigahertz in (4.3, 4.5, 4.6, 4.65, 4.7, 4.75, 4.8, 4.85, 4.9, 4.95, 5.0,
                                                              5.1, 5.3))

# source amplitude on each side of the drive, so the differential open-circuit peak is twice this
LARGEST = 0.8
SMALLEST = 0.005
BISECTIONS = 6

# longer than the ilfd bench's probes, because a drive near the smallest that locks pulls in slowly
STOP = 20e-9
WINDOW = ilfd.PROBE_WINDOW

# injection against drive with the oscillation stopped, at the vco frequency, the last amplitude being the
# ilfd bench's own
CALIBRATION = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, ilfd.SMALLEST_AMPLITUDE, 0.8)
CALIBRATION_STOP = 10e-9
CALIBRATION_WINDOW = 4e-9
# about 1/40 of the tank's parallel resistance, far below what the core can make up
STOPPING_OHMS = 50

TANK_START = 1.8e9
TANK_STOP = 3.0e9
TANK_POINTS = 1201

SIDES = {"i": ("si", "dj_p", "gj_p", ("i_p", "i_n")), "q": ("sq", "dj_n", "gj_n", ("q_p", "q_n"))}
CORE = "xilfd.xcore"
RUNNERS = 2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    word = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise BenchError(f"not a spice number: {word}") from None


def subcircuit(text, name):
    """Logical lines of one subcircuit, continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise BenchError(f"no complete subcircuit {name} in the netlist")


def core_probes(text, cell="ccmilfd_core"):
    """Per side of the core, its tail fingers, its injection fingers, the coupling capacitor from the injection
    drain to the tail node and the extracted capacitance beside that capacitor."""
    devices = []
    for line in subcircuit(text, cell):
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        devices.append((words[0], positional))
    found = {}
    for side, (tail, drain, gate, _) in SIDES.items():
        fingers, injectors, couplings, beside = [], [], [], 0.0
        for name, positional in devices:
            model = positional[-1] if positional else ""
            if name.startswith("x") and len(positional) == 5 and model.startswith("sky130_fd_pr__nfet_01v8"):
                d, g, s, _ = positional[:4]
                if g == "ib" and tail in (d, s) and d != s:
                    fingers.append((name, model))
                elif g == gate and drain in (d, s) and d != s:
                    injectors.append((name, model))
            elif name.startswith("x") and len(positional) == 3 and model == "sky130_fd_pr__cap_mim_m3_1":
                if set(positional[:2]) == {drain, tail}:
                    couplings.append(name)
            elif name.startswith("c") and len(positional) >= 3 and set(positional[:2]) == {drain, tail}:
                beside += spice_number(positional[2])
        if not fingers or not injectors:
            raise BenchError(f"no tail device on {tail} or no injection device on {gate} in {cell}")
        if len(couplings) != 1:
            raise BenchError(f"{len(couplings)} coupling capacitors between {drain} and {tail} in {cell}")
        found[side] = {"fingers": fingers, "injectors": injectors, "coupling": couplings[0], "beside": beside}
    return found


def probe_lines(probes):
    """ngspice lines that save and name the injection and tail vectors of both sides."""
    saves, lets, names = [], [], []
    for side, (tail, drain, _, _) in SIDES.items():
        found = probes[side]
        coupling = f"@c.{CORE}.{found['coupling']}.c1[i]"
        fingers = [f"@m.{CORE}.{name}.m{model}[id]" for name, model in found["fingers"]]
        injectors = [f"@m.{CORE}.{name}.m{model}[id]" for name, model in found["injectors"]]
        saves += [coupling, *fingers, *injectors]
        # the kit's [id] follows the channel, whichever terminal the extraction calls the drain
        lets += [f"let inject_{side} = {' + '.join(f'abs({vector})' for vector in injectors)}",
                 f"let deliver_{side} = {coupling}",
                 f"let across_{side} = v(xilfd.{drain}) - v({CORE}.{tail})",
                 f"let tail_{side} = {' + '.join(f'abs({vector})' for vector in fingers)}"]
        names += [f"inject_{side}", f"deliver_{side}", f"across_{side}", f"tail_{side}"]
    return saves, lets, names


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the ilfd deck holds {text.count(old)} copies of '{old.strip()[:40]}' where one was expected")
    return text.replace(old, new)


def drive_deck(settings, code, frequency, amplitude, stop, waves, probes, stopped=False):
    """The ilfd bench's probe deck at another drive amplitude, writing the drive, injection and tail vectors too.

    With stopped set, a low resistance across each tank keeps the core from oscillating, so the injection current
    holds no second harmonic of the core's own.
    """
    vdd = settings["vdd"]
    text = ilfd.deck(settings, code, frequency, stop, waves, kick=not stopped)
    if stopped:
        text = replace_once(text, ".option method=trap klu\n",
                            f"rstop_i i_p i_n {STOPPING_OHMS}\nrstop_q q_p q_n {STOPPING_OHMS}\n\n.option method=trap klu\n")
    if frequency is not None:
        for phase in ("0", "180"):
            old = f"sin({vdd} {ilfd.SMALLEST_AMPLITUDE} {frequency:.6e} 0 0 {phase})"
            text = replace_once(text, old, f"sin({vdd} {amplitude:.6e} {frequency:.6e} 0 0 {phase})")
    saves, lets, names = probe_lines(probes)
    text = replace_once(text, "set wr_singlescale\nrun\n", f"set wr_singlescale\nsave all {' '.join(saves)}\nrun\n")
    text = replace_once(text, f"wrdata {waves} vi vq supply\n",
                        "\n".join([*lets, "let drive = v(tank_p) - v(tank_n)",
                                   f"wrdata {waves} vi vq supply drive {' '.join(names)}", ""]))
    return text, ["vi", "vq", "supply", "drive", *names]


def tank_deck(settings, code, side, waves):
    """Small-signal impedance of one tank with every load attached and the core's tails off."""
    text = ilfd.deck(settings, code, None, 1e-9, waves, kick=False)
    text = replace_once(text, "iib vblock ib 20u\n", "iib vblock ib 0\n")
    head = text[:text.index(".option method=trap")]
    positive, negative = SIDES[side][3]
    return head + "\n".join([
        f"iac {negative} {positive} dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        f"ac lin {TANK_POINTS} {TANK_START:.6e} {TANK_STOP:.6e}",
        f"let impedance = mag(v({positive}) - v({negative}))",
        f"wrdata {waves} impedance",
        ".endc",
        ".end",
        ""])


def run(settings, name, text, vectors):
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        returned = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    failed = measure.spice_failures((folder / f"{name}.log").read_text())
    if returned != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(returned)}")
    return measure.read_wrdata(waves, vectors)


def phasor(times, values, frequency, start, stop):
    """Complex peak amplitude at frequency over the last even number of its periods in [start, stop].

    An even count of input periods holds whole periods of the output too, so the divided wave drops out.
    """
    measure.check_wave(times, values)
    if not (frequency > 0 and stop > start):
        raise BenchError("no window for a phasor")
    cycles = 2 * math.floor((stop - start) * frequency / 2 + 1e-9)
    if cycles < 2:
        raise BenchError(f"the window holds no two periods at {frequency / 1e9:.3f} GHz")
    first = stop - cycles / frequency
    if times[0] > first + 1e-15 or times[-1] < stop - 1e-15:
        raise BenchError("the wave does not cover the phasor window")
    points = [(t, v) for t, v in zip(times, values) if first < t < stop]

    # ends interpolated onto the window, so that it holds whole periods exactly
    for edge in (first, stop):
        after = next(index for index, t in enumerate(times) if t >= edge)
        before = max(after - 1, 0)
        span = times[after] - times[before]
        share = (edge - times[before]) / span if span > 0 else 0.0
        points.append((edge, values[before] + share * (values[after] - values[before])))
    points.sort()
    if len(points) < 8 * cycles:
        raise BenchError(f"{len(points)} samples are too few for {cycles} periods")
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += (t1 - t0) * (v0 * cmath.exp(-1j * omega * t0) + v1 * cmath.exp(-1j * omega * t1)) / 2
    return 2 * total / (points[-1][0] - points[0][0])


def injection(waves, probes, frequency, start, stop):
    """Peak injection current of each side's injection device and the part of it that enters the tail node,
    the dc current of each tail and the drive's differential peak, each averaged over the two sides."""
    missing = [name for name in ("drive", *[f"{kind}_{side}" for side in SIDES for kind in ("inject", "deliver", "across", "tail")])
               if name not in waves]
    if missing:
        raise BenchError(f"no vector {', '.join(missing)} in the run")
    injected, delivered, tails = [], [], []
    for side in SIDES:
        injected.append(abs(phasor(*waves[f"inject_{side}"], frequency, start, stop)))
        through = abs(phasor(*waves[f"deliver_{side}"], frequency, start, stop))
        across = abs(phasor(*waves[f"across_{side}"], frequency, start, stop))
        delivered.append(through + 2 * math.pi * frequency * probes[side]["beside"] * across)
        tails.append(ilfd.average(*waves[f"tail_{side}"], start, stop))
    if min(tails) <= 0:
        raise BenchError("a tail carries no current")
    drive = abs(phasor(*waves["drive"], frequency, start, stop))
    return {"injected_a": sum(injected) / 2, "delivered_a": sum(delivered) / 2, "tail_a": sum(tails) / 2, "drive_v": drive}


def injection_ratio(injected, tail):
    """eta of the locking-range equation: injected peak over the dc current of one of the two pairs on the tail."""
    if not (tail > 0 and injected >= 0):
        raise BenchError(f"no injection ratio from {injected} A on a {tail} A tail")
    return injected / (tail / 2)


def calibrated_eta(drive, table):
    """Injection ratio at a differential drive, log-log between the calibration's rows and along its end slopes."""
    rows = sorted((row["drive_v"], row["eta"]) for row in table)
    if len(rows) < 2 or any(not (d > 0 and e > 0) for d, e in rows) or len({d for d, _ in rows}) != len(rows):
        raise BenchError("the calibration needs two or more distinct positive rows")
    if not drive > 0:
        raise BenchError(f"no injection ratio at a drive of {drive}")
    if drive <= rows[0][0]:
        pair = rows[:2]
    elif drive >= rows[-1][0]:
        pair = rows[-2:]
    else:
        pair = next((a, b) for a, b in zip(rows, rows[1:]) if a[0] <= drive <= b[0])
    (d0, e0), (d1, e1) = pair
    return e0 * (e1 / e0) ** (math.log(drive / d0) / math.log(d1 / d0))


def available_dbm(amplitude, source_ohms=ilfd.SOURCE_OHMS):
    """Available power of the two-sided drive, amplitude on each side through source_ohms."""
    if amplitude <= 0:
        raise BenchError("no power for a drive of zero")
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 2 * source_ohms) / 1e-3)


def locking_ratio(eta, phi):
    """The bracket of the locking-range equation at injection ratio eta and phase phi, so that
    omega - omega_o = omega_o / (2 Q) times it."""
    if not 0 <= eta < 6:
        raise BenchError(f"the locking-range equation holds for 0 <= eta < 6, not {eta}")
    cosine, sine = math.cos(2 * phi), math.sin(2 * phi)
    denominator = 1 + eta / 6 * cosine + eta / 3 * sine
    if denominator <= 0:
        raise BenchError(f"the bracket has no bound at eta {eta} and phi {phi}")
    return (1 + eta / 6 * cosine - eta / 3 * sine) / denominator


def extreme_phase(eta, upper):
    """The phase at which the bracket is largest (upper) or smallest, where cos 2 phi = -eta / 6."""
    half = math.acos(-eta / 6) / 2
    return math.pi - half if upper else half


UNBOUNDED_ETA = 6 / math.sqrt(5)


def lock_edges(eta, resonance, q):
    """Lock edges in input frequency, twice the output edges of the equation at tank resonance and Q.

    From eta = 6 / sqrt(5) on, the upper edge has no bound and is returned as inf.
    """
    if not (resonance > 0 and q > 0):
        raise BenchError("the equation needs a positive resonance and Q")
    low = locking_ratio(eta, extreme_phase(eta, False))
    high = locking_ratio(eta, extreme_phase(eta, True)) if eta < UNBOUNDED_ETA else math.inf
    return tuple(2 * resonance * (1 + bracket / (2 * q)) for bracket in (low, high))


def eta_needed(input_frequency, resonance, q):
    """Smallest eta whose lock edges reach input_frequency, inf where no eta below 6 does."""
    if not (resonance > 0 and q > 0 and input_frequency > 0):
        raise BenchError("the equation needs a positive frequency, resonance and Q")
    bracket = 2 * q * (input_frequency / 2 - resonance) / resonance
    if bracket <= -1:
        return math.inf
    # the extreme bracket is (1 + x) / (1 - x) above the free-running point and (1 - x) / (1 + x) below,
    # with x = 2 a / sqrt(1 - a^2) and a = eta / 6
    x = abs(bracket - 1) / (bracket + 1)
    return 6 * x / math.sqrt(4 + x * x)


def resonance_below(free, q):
    """Tank resonance that the equation puts below the free-running frequency, which sits at omega_o (1 + 1 / 2Q)."""
    if not (free > 0 and q > 0):
        raise BenchError("no resonance without a free-running frequency and Q")
    return free / (1 + 1 / (2 * q))


def tank_q(frequencies, impedances):
    """Resonance and Q from the -3 dB width of an impedance peak."""
    if len(frequencies) != len(impedances) or len(frequencies) < 5:
        raise BenchError("too few impedance points")
    if any(not (math.isfinite(z) and z >= 0) for z in impedances):
        raise BenchError("an impedance is not a finite magnitude")
    top = max(range(len(impedances)), key=impedances.__getitem__)
    if top in (0, len(impedances) - 1):
        raise BenchError("the impedance peak lies at the end of the sweep")

    # vertex of the parabola through the top three points
    xs, ys = frequencies[top - 1:top + 2], impedances[top - 1:top + 2]
    curve = ys[0] - 2 * ys[1] + ys[2]
    centre = xs[1] + (xs[2] - xs[0]) / 4 * (ys[0] - ys[2]) / curve if curve < 0 else xs[1]
    peak = measure.parabola_at(xs, ys, centre)
    level = peak / math.sqrt(2)

    def crossing(indices):
        for index in indices:
            inner, outer = impedances[index], impedances[index + (1 if indices.step > 0 else -1)]
            if inner >= level > outer:
                neighbour = index + (1 if indices.step > 0 else -1)
                share = (inner - level) / (inner - outer)
                return frequencies[index] + share * (frequencies[neighbour] - frequencies[index])
        raise BenchError("the impedance does not fall 3 dB within the sweep")

    low = crossing(range(top, 0, -1))
    high = crossing(range(top, len(impedances) - 1, 1))
    return centre, centre / (high - low)


def smallest_lock(probe, smallest=SMALLEST, largest=LARGEST, steps=BISECTIONS):
    """Smallest locking amplitude by geometric bisection, with whether a probe failed below it.

    The largest amplitude is probed first and, where it does not lock, the answer is None. The smallest is
    never probed, so an answer with no failed probe below it is only a bound.
    """
    if not 0 < smallest < largest:
        raise BenchError("the amplitude range is empty")
    outcomes = []

    def ask(amplitude):
        result = probe(amplitude)
        if not isinstance(result, bool):
            raise BenchError(f"the probe at {amplitude:.4g} V gave no answer")
        outcomes.append((amplitude, result))
        return result

    if not ask(largest):
        return None, True, outcomes
    low, high = smallest, largest
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if ask(middle):
            high = middle
        else:
            low = middle
    return high, low > smallest, outcomes


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {', '.join(missing)}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    lowered = text.lower()
    loads = [ilfd.NETLISTS / f"{name}.spice" for name in ilfd.LOADS if f".subckt {name} " not in lowered]
    settings = {"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": str(netlist), "folder": Path(os.environ["SIGNOFF_DIR"]), "loads": loads,
                "rot_det": ".subckt rot_det " in lowered or any(path.stem == "rot_det" for path in loads)}
    probes = core_probes(text)
    folder = settings["folder"]
    start = STOP - WINDOW
    started = time.monotonic()

    # trim code as the ilfd bench picks it
    frequencies, _ = ilfd.free_running(settings)
    code = ilfd.pick_trim(frequencies)

    def drive_run(name, frequency, amplitude, stop=STOP, stopped=False):
        deck_text, vectors = drive_deck(settings, code, frequency, amplitude, stop, folder / f"{name}.txt", probes, stopped)
        return run(settings, name, deck_text, vectors)

    def free_run():
        waves = drive_run("free_code", None, None)
        tail = sum(ilfd.average(*waves[f"tail_{side}"], start, STOP) for side in SIDES) / 2
        return measure.mean_frequency(ilfd.rising(waves, "vi", start, STOP)), tail

    def tank(side):
        waves = run(settings, f"tank_{side}", tank_deck(settings, code, side, folder / f"tank_{side}.txt"), ["impedance"])
        return tank_q(*waves["impedance"])

    def calibrate(amplitude):
        begin = CALIBRATION_STOP - CALIBRATION_WINDOW
        waves = drive_run(f"calibration_{amplitude * 1e3:.0f}mv", ilfd.VCO_HZ, amplitude, CALIBRATION_STOP, True)
        swing = abs(phasor(*waves["vi"], ilfd.VCO_HZ / 2, begin, CALIBRATION_STOP))
        if swing > 0.01:
            raise BenchError(f"the stopped core still swings {swing:.3f} V at {amplitude} V a side")
        currents = injection(waves, probes, ilfd.VCO_HZ, begin, CALIBRATION_STOP)
        return {"amplitude_v": amplitude, **currents, "eta": injection_ratio(currents["injected_a"], currents["tail_a"])}

    def probe_at(name, frequency, amplitude):
        waves = drive_run(name, frequency, amplitude)
        locked = ilfd.lock_decision(ilfd.rising(waves, "vi", start, STOP), frequency, start, STOP)
        currents = injection(waves, probes, frequency, start, STOP)
        row = {"frequency_hz": frequency, "amplitude_v": amplitude, **currents,
               "eta": injection_ratio(currents["injected_a"], currents["tail_a"]), "locked": int(locked),
               "supply_a": ilfd.average(*waves["supply"], start, STOP)}
        print(f"probe {name}: {amplitude:.4f} V {'locked' if locked else 'not locked'}", file=sys.stderr)
        return row

    def sweep(frequency):
        rows = []

        def probe(amplitude):
            rows.append(probe_at(f"drive_{frequency / 1e6:.0f}_{len(rows)}", frequency, amplitude))
            return bool(rows[-1]["locked"])

        amplitude, bounded, _ = smallest_lock(probe)
        return amplitude, bounded, rows

    with ThreadPoolExecutor(RUNNERS) as pool:
        free_job = pool.submit(free_run)
        tank_jobs = {side: pool.submit(tank, side) for side in SIDES}
        calibration_jobs = [pool.submit(calibrate, amplitude) for amplitude in CALIBRATION]
        reference_job = pool.submit(probe_at, "reference", ilfd.VCO_HZ, ilfd.SMALLEST_AMPLITUDE)
        sweep_jobs = {frequency: pool.submit(sweep, frequency) for frequency in FREQUENCIES}
        free, free_tail = free_job.result()
        tanks = {side: job.result() for side, job in tank_jobs.items()}
        calibration = [job.result() for job in calibration_jobs]
        reference = reference_job.result()
        sweeps = {frequency: job.result() for frequency, job in sweep_jobs.items()}
    if not reference["locked"]:
        raise BenchError(f"code {code} does not lock at {ilfd.VCO_HZ / 1e9:.2f} GHz at the reference drive")

    q = sum(found[1] for found in tanks.values()) / len(tanks)
    resonance = resonance_below(free, q)
    at_reference = next(row for row in calibration if row["amplitude_v"] == ilfd.SMALLEST_AMPLITUDE)
    eta = at_reference["eta"]
    equation_low, equation_high = lock_edges(eta, resonance, q)

    # every probe, the calibration, then one row a frequency
    all_rows = [reference] + [row for frequency in FREQUENCIES for row in sweeps[frequency][2]]
    write_csv(folder / "sensitivity_probes.csv", all_rows)
    write_csv(folder / "sensitivity_calibration.csv", calibration)
    points = []
    for frequency in FREQUENCIES:
        amplitude, bounded, rows = sweeps[frequency]
        found = next(row for row in rows if row["amplitude_v"] == amplitude) if amplitude else {}
        points.append({"frequency_hz": frequency, "amplitude_v": amplitude or "", "bounded": int(bounded),
                       "drive_v": found.get("drive_v", ""),
                       "eta": calibrated_eta(found["drive_v"], calibration) if found else "",
                       "eta_run": found.get("eta", ""), "eta_needed": eta_needed(frequency, resonance, q)})
    write_csv(folder / "sensitivity_points.csv", points)
    summary = {"code": code, "free_hz": free, "tank_q": q, "resonance_hz": resonance, "tail_a": free_tail,
               "eta": eta, "reference_drive_v": at_reference["drive_v"],
               "equation_low_hz": equation_low, "equation_high_hz": equation_high,
               **{f"tank_q_{side}": found[1] for side, found in tanks.items()},
               **{f"tank_{side}_hz": found[0] for side, found in tanks.items()}}
    write_csv(folder / "sensitivity_summary.csv", [summary])

    print(f"trim_code = {code}")
    print(f"free_ghz = {free / 1e9:.5f}")
    print(f"tank_q = {q:.3f}")
    for side, (centre, side_q) in tanks.items():
        print(f"tank_q_{side} = {side_q:.3f}")
        print(f"tank_{side}_ghz = {centre / 1e9:.5f}")
    print(f"resonance_ghz = {resonance / 1e9:.5f}")
    print(f"tail_ua = {free_tail * 1e6:.1f}")
    for row in calibration:
        millivolts = f"{row['amplitude_v'] * 1e3:.0f}"
        print(f"calibration_{millivolts}_drive_v = {row['drive_v']:.5f}")
        print(f"calibration_{millivolts}_injected_ua = {row['injected_a'] * 1e6:.2f}")
        print(f"calibration_{millivolts}_eta = {row['eta']:.4f}")
    print(f"eta = {eta:.4f}")
    print(f"reference_drive_v = {at_reference['drive_v']:.4f}")
    print(f"delivered_share = {at_reference['delivered_a'] / at_reference['injected_a']:.4f}")
    print(f"locked_eta = {reference['eta']:.4f}")
    print(f"equation_low_ghz = {equation_low / 1e9:.4f}")
    if math.isfinite(equation_high):
        print(f"equation_high_ghz = {equation_high / 1e9:.4f}")
    else:
        print(f"equation: no upper lock edge at eta {eta:.3f}", file=sys.stderr)
    print(f"current_ma = {reference['supply_a'] * 1e3:.4f}")
    for point in points:
        megahertz = f"{point['frequency_hz'] / 1e6:.0f}"
        if math.isfinite(point["eta_needed"]):
            print(f"eta_needed_{megahertz} = {point['eta_needed']:.4f}")
        if point["amplitude_v"] == "":
            print(f"sens_{megahertz}: no lock at {LARGEST} V a side", file=sys.stderr)
            continue
        if not point["bounded"]:
            print(f"sens_{megahertz}: at or below the smallest drive probed", file=sys.stderr)
        print(f"sens_{megahertz}_v = {point['drive_v']:.4f}")
        print(f"sens_{megahertz}_dbm = {available_dbm(point['amplitude_v']):.2f}")
        print(f"eta_{megahertz} = {point['eta']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall seconds {time.monotonic() - started:.1f}", file=sys.stderr)


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


RESULT_COLUMNS = {
    "sensitivity_summary.csv": ("code", "free_hz", "tank_q", "resonance_hz", "tail_a", "eta", "reference_drive_v",
                                "equation_low_hz", "equation_high_hz"),
    "sensitivity_points.csv": ("frequency_hz", "amplitude_v", "bounded", "drive_v", "eta", "eta_run", "eta_needed"),
    "sensitivity_calibration.csv": ("amplitude_v", "drive_v", "injected_a", "delivered_a", "tail_a", "eta"),
    "sensitivity_probes.csv": ("frequency_hz", "amplitude_v", "drive_v", "injected_a", "delivered_a", "tail_a", "eta",
                               "locked"),
}
# a frequency that no drive up to the largest locks leaves these empty
MAY_BE_EMPTY = {"amplitude_v", "drive_v", "eta", "eta_run"}


def read_results(folder):
    """The tables the bench leaves in its folder, as lists of dicts of floats (None where empty)."""
    tables = {}
    for name, columns in RESULT_COLUMNS.items():
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise BenchError(f"{path}: no rows")
        missing = [column for column in columns if column not in rows[0]]
        if missing:
            raise BenchError(f"{path}: no column {', '.join(missing)}")
        table = []
        for number, row in enumerate(rows, 2):
            values = {}
            for column in columns:
                word = (row[column] or "").strip()
                if word == "" and name == "sensitivity_points.csv" and column in MAY_BE_EMPTY:
                    values[column] = None
                    continue
                try:
                    values[column] = float(word)
                except ValueError:
                    raise BenchError(f"{path}:{number}: {column} is not a number: '{word[:30]}'") from None
                if math.isnan(values[column]):
                    raise BenchError(f"{path}:{number}: {column} is not a number")
            table.append(values)
        tables[name.removeprefix("sensitivity_").removesuffix(".csv")] = table
    if len(tables["summary"]) != 1:
        raise BenchError("the summary holds more than one row")
    return tables["summary"][0], tables["points"], tables["probes"], tables["calibration"]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"sensitivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
