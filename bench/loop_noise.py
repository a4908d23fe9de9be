"""Device noise of the pump, the filter, the reference buffer and the divider chain, from .noise at the bias points
where each one adds to the loop's phase noise."""

import math
import re

import measure
import numpy

SWEEP = "dec 20 1e3 1e10"
# white noise of a held node is read where every device in the kit is past its flicker corner
WHITE_HZ = 1e9
# the loop through a cml_div2's two latches makes its output admittance active near its own frequency, so the
# capacitance of a held pin is read far above it
CAPACITANCE_HZ = 30e9
# devices that carry no signal current at a block's output crossing: in a cml_div2 the master latch holds and the
# slave's latch pair is off while the slave tracks; in the cml2cmos every stage before the output inverter has
# switched, and its input pair is counted at its own crossing instead
IDLE_AT_CROSSING = {"cml_div2": re.compile(r"x(mm|rm|msl)"), "cml2cmos": re.compile(r"x(min|mld|mref|mtail|mb1|rvb|rg)")}
# the cml2cmos compares the second cml_div2's output
COMPARED_HZ = 600e6
# each divider block, its cell and the chain run's vectors at its output
DIVIDER_STAGES = (
    ("div1", "cml_div2", ("d1_p", "d1_n")),
    ("div2", "cml_div2", ("d2_p", "d2_n")),
    ("c2c", "cml2cmos", ("c600",)),
    ("div4a", "tspc_div2", ("c300",)),
    ("div4b", "tspc_div2", ("fb",)),
)


class NoiseError(ValueError):
    pass


def spectrum(path):
    """Frequencies and squared densities of a wrdata file of one noise spectrum; a density that is not finite or not
    positive voids it, because the kit's models can return negative thermal noise."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines() if path.is_file() else [], 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = (float(word) for word in words)
        except ValueError:
            raise NoiseError(f"{path}:{number}: not two numbers: {line.strip()[:60]}") from None
        rows.append((frequency, density))
    if len(rows) < 10:
        raise NoiseError(f"{path}: no noise spectrum")
    frequencies = numpy.array([row[0] for row in rows])
    densities = numpy.array([row[1] for row in rows])
    if not numpy.all(numpy.isfinite(densities)) or numpy.any(densities <= 0):
        raise NoiseError(f"{path}: a noise density that is not finite and positive")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise NoiseError(f"{path}: frequencies must rise")
    return frequencies, densities ** 2


def noise_analysis(output, source, name):
    return [f"noise {output} {source} {SWEEP}", "setplot previous", f"wrdata {name}.txt onoise_spectrum"]


def integrated(frequencies, psd):
    """Integral of a spectrum over its frequencies, trapezoidal in log frequency."""
    x, y = numpy.log(frequencies), psd * frequencies
    return float(numpy.sum((y[1:] + y[:-1]) / 2 * numpy.diff(x)))


def read_value(log, key, name):
    match = re.search(rf"^{re.escape(key)} = (\S+)", log, re.MULTILINE)
    if not match:
        raise NoiseError(f"no {key} in {name}.log")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise NoiseError(f"{key} in {name}.log is not finite")
    return value


# pump

def pump_noise(bench, vctrl):
    """Output current noise of the pump with both sources steered to vcp, as in the PFD's reset overlap, and vcp
    held at the lock point."""
    vdd = bench.vdd
    lines = [bench.bias("ib_cp")]
    for name, value in (("up", vdd), ("upb", 0), ("dn", vdd), ("dnb", 0), ("loop_open", 0), ("vpreset", vctrl)):
        lines += bench.level(name, value)
    lines += [bench.instance("cp", "cp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vcp": "vcp",
                                          "loop_open": "loop_open", "vpreset": "vpreset", "ib": "ib_cp", "vdd": "vdd",
                                          "vss": "0"}),
              f"vhold vcp 0 dc {vctrl:.4f} ac 1",
              "hsense sense 0 vhold 1"]
    analysis = ["op", "let both = i(vhold)", 'echo "pump both on = $&both"']
    analysis += noise_analysis("v(sense)", "vhold", "pump_noise")
    log = bench.simulate("pump_noise", bench.deck("pump output current noise with both sources on", lines, analysis))
    offset = read_value(log, "pump both on", "pump_noise")
    frequencies, psd = spectrum(bench.folder / "pump_noise.txt")
    return {"frequencies": frequencies, "current_psd": psd, "offset_a": offset}


def overlap_fraction(times, up, down, vdd, window, reference_hz):
    """Share of a reference period in which both pump sources are steered to vcp, from the PFD's outputs in one
    period at zero phase error, with the waves interpolated to 0.1 ps between their samples."""
    start, stop = window
    grid = numpy.arange(start, stop, 0.1e-12)
    both = (numpy.interp(grid, times, up) > vdd / 2) & (numpy.interp(grid, times, down) > vdd / 2)
    if not numpy.any(both):
        raise NoiseError("the pump's sources are never on together in the period at zero error")
    return float(numpy.count_nonzero(both)) * 0.1e-12 * reference_hz


# filter

def filter_noise(bench, band, vctrl):
    """Noise on vctrl from the filter's resistors, with the pump's output open and the VCO's control input as load."""
    lines = [bench.instance("lpf", "lpf", {"vcp": "vcp", "vctrl": "vctrl", "vss": "0"}),
             "cw_vcp vcp 0 10f", "cw_vctrl vctrl 0 15f", f"vfix fix 0 dc {vctrl:.4f} ac 1",
             # a dc path only, far above the filter's impedance like the pump's idle output
             "rfix fix vcp 1g"]
    lines += bench.vco_lines(band, running=False)
    analysis = noise_analysis("v(vctrl)", "vfix", "filter_noise")
    bench.simulate("filter_noise", bench.deck("filter noise on vctrl with the vco as load", lines, analysis))
    frequencies, psd = spectrum(bench.folder / "filter_noise.txt")
    return {"frequencies": frequencies, "voltage_psd": psd}


# reference buffer

def reference_noise(bench):
    """Output and input-referred noise of the reference buffer with its input at the switching threshold, loaded by
    the PFD.

    The threshold is held by a servo around the buffer that settles the output to half the supply at dc. Its
    inductor and capacitor open the loop above a few hertz, so the noise analysis sees the buffer alone, driven from
    an ideal source. The servo's swing is limited, because an unlimited one lets the operating point escape to a
    solution far outside the supply.
    """
    vdd = bench.vdd
    middle = vdd / 2
    limit = 0.3 * vdd
    lines = [f"vmiddle middle 0 {middle}", f"bservo drive 0 v = {middle} + {limit} * tanh(100 * (v(middle) - v(ref)) / {limit})",
             "lservo drive servo 1000", "cservo servo 0 1",
             "vin ref_in servo dc 0 ac 1", "cw_ref ref 0 10f",
             bench.instance("refbuf", "refbuf", {"ref_in": "ref_in", "ref": "ref", "vdd": "vdd", "vss": "0"}),
             bench.instance("pfd", "pfd", {"ref": "ref", "fb": "fb", "loop_open": "loop_open", "up": "up", "upb": "upb",
                                           "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"})]
    lines += bench.level("fb", 0) + bench.level("loop_open", 0)
    analysis = ["op", "let threshold = v(ref_in)", "let out = v(ref)", 'echo "threshold = $&threshold"',
                'echo "output = $&out"', f"noise v(ref) vin {SWEEP}", "setplot previous",
                "wrdata reference_noise.txt onoise_spectrum", "wrdata reference_input.txt inoise_spectrum"]
    log = bench.simulate("reference_noise", bench.deck("reference buffer noise at its threshold", lines, analysis))
    threshold = read_value(log, "threshold", "reference_noise")
    output = read_value(log, "output", "reference_noise")
    if abs(output - middle) > 0.05 * vdd:
        raise NoiseError(f"the reference buffer's output sits at {output:.3f} V, not near its threshold")
    frequencies, output_psd = spectrum(bench.folder / "reference_noise.txt")
    input_frequencies, input_psd = spectrum(bench.folder / "reference_input.txt")
    if len(input_frequencies) != len(frequencies):
        raise NoiseError("the reference buffer's input and output spectra differ in length")
    return {"frequencies": frequencies, "output_psd": output_psd, "input_psd": input_psd, "threshold_v": threshold,
            "output_v": output}


def reference_edges(noise, frequencies, slew, reference_hz, signal_hz=None):
    """Edge-time spectrum (s^2/Hz) of a comparing stage at the offsets, from its output noise referred to its input
    and the input's slew at the threshold.

    The noise is referred by the stage's gain at the signal's own frequency, or at the lowest frequency for a stage
    coupled at dc. Noise inside the band moves the threshold crossing directly. Noise above half the reference rate
    aliases as independent edge errors.
    """
    measured, output_psd, input_psd = noise["frequencies"], noise["output_psd"], noise["input_psd"]
    ratio = output_psd / input_psd
    gain = ratio[0] if signal_hz is None else float(numpy.interp(math.log(signal_hz), numpy.log(measured), ratio))
    high = measured >= reference_hz / 2
    sigma = math.sqrt(integrated(measured[high], output_psd[high]) / gain) / slew
    referred = input_psd if signal_hz is None else output_psd / gain
    offsets = numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(measured), numpy.log(referred)))
    return offsets / slew ** 2 + 2 * sigma ** 2 / reference_hz, sigma


def slew_at_crossings(times, values, level, rising=True):
    """Median slope (V/s) of a wave where it crosses a level in one direction."""
    slopes = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed and times[index] > times[index - 1]:
            slopes.append(abs(values[index] - values[index - 1]) / (times[index] - times[index - 1]))
    if not slopes:
        raise NoiseError("no crossing to take a slew from")
    return float(numpy.median(slopes))


# divider chain

def crossing_points(times, waves, vdd, start):
    """Level, slew and swing at each divider block's output crossings in the chain run after start."""
    points = {}
    for name, _, vectors in DIVIDER_STAGES:
        if len(vectors) == 2:
            t, p = waves[vectors[0]]
            _, n = waves[vectors[1]]
            t = numpy.asarray(t)
            keep = t >= start
            t, p, n = t[keep], numpy.asarray(p)[keep], numpy.asarray(n)[keep]
            difference = p - n
            edges = measure.crossings(list(t), list(difference), 0.0) + measure.crossings(list(t), list(difference), 0.0, rising=False)
            if len(edges) < 4:
                raise NoiseError(f"{name} does not toggle in the chain run")
            level = float(numpy.mean(numpy.interp(edges, t, (p + n) / 2)))
            slew = min(slew_at_crossings(list(t), list(difference), 0.0), slew_at_crossings(list(t), list(difference), 0.0, False))
            swing = float(numpy.max(difference) - numpy.min(difference))
        else:
            t, v = waves[vectors[0]]
            t = numpy.asarray(t)
            keep = t >= start
            t, v = list(t[keep]), list(numpy.asarray(v)[keep])
            level = vdd / 2
            slew = slew_at_crossings(t, v, level)
            swing = float(max(v) - min(v))
        if not slew > 0 or not swing > 0:
            raise NoiseError(f"{name}: no slew or swing in the chain run")
        points[name] = {"level": level, "slew": slew, "swing": swing}
    return points


def divider_noise(bench, points):
    """Short-circuit noise current into each divider block's output pins held at their crossing level, and the pins'
    capacitance, each block a separate copy with its inputs at rest and its next stage as load.

    Only the output pins can be held, so the stages inside a block are not counted on their own. The clock of a
    cml_div2 is ac-coupled and sits balanced at dc, which leaves both its latches half on and lets the master's
    noise reach the held output through a gain it does not have at the real crossing. A second analysis gives each
    device's share, and the idle devices' share is taken out of the spectrum.
    """
    vdd = bench.vdd
    lines = []
    for node in ("ib_div1", "ib_div2", "ib_c2c", "ib_load1", "ib_load2"):
        lines.append(bench.bias(node))
    lines += ["vclock_p clock_p 0 " + f"{vdd}", "vclock_n clock_n 0 " + f"{vdd}", f"vclock clock 0 {vdd}"]
    held = {}
    for name, cell, _ in DIVIDER_STAGES:
        level = points[name]["level"]
        if cell == "cml_div2":
            lines.append(bench.instance(name, cell, {"in_p": "clock_p", "in_n": "clock_n", "out_p": f"{name}_p",
                                                     "out_n": f"{name}_n", "ib": f"ib_{name}", "vdd": "vdd", "vss": "0"}))
            if name == "div1":
                load = bench.instance("load_div1", "cml_div2", {"in_p": f"{name}_p", "in_n": f"{name}_n", "out_p": "l1_p",
                                                               "out_n": "l1_n", "ib": "ib_load1", "vdd": "vdd", "vss": "0"})
            else:
                load = bench.instance("load_div2", "cml2cmos", {"in_p": f"{name}_p", "in_n": f"{name}_n", "out": "l2",
                                                               "ib": "ib_load2", "vdd": "vdd", "vss": "0"})
            lines += [load, f"vhold_{name}_p {name}_p 0 dc {level:.4f} ac 1", f"vhold_{name}_n {name}_n 0 dc {level:.4f}",
                      f"hsense_{name}_p sense_{name}_p 0 vhold_{name}_p 1", f"hsense_{name}_n sense_{name}_n 0 vhold_{name}_n 1"]
            held[name] = (f"v(sense_{name}_p,sense_{name}_n)", f"vhold_{name}_p")
        else:
            if cell == "cml2cmos":
                lines += [f"vin_{name} {name}_in clock_p dc 0 ac 1",
                          bench.instance(name, cell, {"in_p": f"{name}_in", "in_n": "clock_n", "out": name, "ib": "ib_c2c",
                                                      "vdd": "vdd", "vss": "0"})]
            else:
                lines.append(bench.instance(name, cell, {"clk": "clock", "out": name, "outb": f"{name}b", "vdd": "vdd",
                                                         "vss": "0"}))
            lines += [bench.instance(f"load_{name}", "tspc_div2", {"clk": name, "out": f"l_{name}", "outb": f"l_{name}b",
                                                                   "vdd": "vdd", "vss": "0"}),
                      f"vhold_{name} {name} 0 dc {level:.4f} ac 1", f"hsense_{name} sense_{name} 0 vhold_{name} 1"]
            held[name] = (f"v(sense_{name})", f"vhold_{name}")
    analysis = [f"ac lin 1 {CAPACITANCE_HZ:.0e} {CAPACITANCE_HZ:.0e}"]
    for name, (_, source) in held.items():
        analysis += [f"let c_{name} = imag(-i({source})) / (2 * pi * {CAPACITANCE_HZ:.0e})", f'echo "{name} capacitance = $&c_{name}"',
                     f"let g_{name} = real(-i({source}))", f'echo "{name} conductance = $&g_{name}"']
    analysis.append("set filetype=ascii")
    for name, cell, _ in DIVIDER_STAGES:
        output, source = held[name]
        analysis += noise_analysis(output, source, f"divider_noise_{name}")
        if cell in IDLE_AT_CROSSING:
            analysis += [f"noise {output} {source} dec 1 1e3 1e10 1", "setplot previous", f"write divider_devices_{name}.raw"]
        if cell == "cml2cmos":
            analysis += [f"noise v(x{name}.amp) vin_{name} {SWEEP}", "setplot previous",
                         f"wrdata divider_amp_{name}.txt onoise_spectrum", f"wrdata divider_input_{name}.txt inoise_spectrum"]
    log = bench.simulate("divider_noise", bench.deck("divider chain noise at the output crossings", lines, analysis))
    stages = {}
    for name, cell, _ in DIVIDER_STAGES:
        capacitance = read_value(log, f"{name} capacitance", "divider_noise")
        if not capacitance > 0:
            raise NoiseError(f"{name}: the held output shows no capacitance")
        conductance = read_value(log, f"{name} conductance", "divider_noise")
        frequencies, psd = spectrum(bench.folder / f"divider_noise_{name}.txt")
        if cell in IDLE_AT_CROSSING:
            table = raw_vectors(bench.folder / f"divider_devices_{name}.raw")
            measured, shares = working_share(table, f"x{name}", IDLE_AT_CROSSING[cell])
            psd = psd * numpy.interp(numpy.log(frequencies), numpy.log(measured), shares)
        stages[name] = {"frequencies": frequencies, "current_psd": psd, "capacitance_f": capacitance,
                        "conductance_s": conductance, **points[name]}
        if cell == "cml2cmos":
            # the input pair decides where the edge starts, at the crossing of the stage before
            amp_frequencies, amp_psd = spectrum(bench.folder / f"divider_amp_{name}.txt")
            _, input_psd = spectrum(bench.folder / f"divider_input_{name}.txt")
            if len(input_psd) != len(amp_psd):
                raise NoiseError(f"{name}: the input and amp spectra differ in length")
            previous = [stage for stage, _, _ in DIVIDER_STAGES][[stage for stage, _, _ in DIVIDER_STAGES].index(name) - 1]
            stages[name]["input"] = {"frequencies": amp_frequencies, "output_psd": amp_psd, "input_psd": input_psd,
                                     "slew": points[previous]["slew"], "signal_hz": COMPARED_HZ}
    return stages


def raw_vectors(path):
    """Every vector of an ascii rawfile of one real plot, as {name: array}."""
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        count = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ascii rawfile") from None
    if len(values) != count * (variables + 1) or count < 2:
        raise NoiseError(f"{path}: {len(values)} values where {count} points of {variables} vectors were expected")
    table = numpy.array(values).reshape(count, variables + 1)
    if numpy.any(table[:, 0] != numpy.arange(count)):
        raise NoiseError(f"{path}: points out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def working_share(table, instance, idle):
    """Frequencies and the share of the output noise power not from the idle devices of one instance, from a noise
    analysis that gives every device's own contribution."""
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError("the device noise table holds no frequency or total")
    total = table["onoise_spectrum"] ** 2
    idle_power, summed = numpy.zeros(len(total)), numpy.zeros(len(total))
    for name, values in table.items():
        device = re.fullmatch(r"onoise\.m\.(.+)\.m[^.]+", name) or re.fullmatch(r"onoise_r\.(.+)\.(rbody|rhead)", name)
        if not device:
            continue
        summed += values ** 2
        path = device.group(1).split(".")
        if path[0] == instance and len(path) == 2 and idle.match(path[1]):
            idle_power += values ** 2
    if not numpy.all(total > 0) or numpy.any(numpy.abs(summed / total - 1) > 0.05):
        raise NoiseError(f"the devices' noise does not add up to the total at {instance}'s output")
    if not numpy.any(idle_power > 0):
        raise NoiseError(f"no idle device of {instance} is found in the device noise table")
    return table["frequency"], 1 - idle_power / total


def edge_spectrum(stage, frequencies, reference_hz):
    """Edge-time spectrum (s^2/Hz) of one block's output at the offsets, one edge a reference period, and its rms
    white part.

    The noise current is integrated on the pin's capacitance while the edge crosses its whole swing at the crossing
    slew, a generous window, but never longer than half the pin's own time constant, beyond which a resistive pin
    forgets older noise. White noise gives independent errors from edge to edge. Flicker noise, slow against that
    window, shifts every edge by the current times the window over the charging current.
    """
    measured, psd = stage["frequencies"], stage["current_psd"]
    window = stage["swing"] / stage["slew"]
    if stage.get("conductance_s", 0) > 0:
        window = min(window, stage["capacitance_f"] / (2 * stage["conductance_s"]))
    charging = stage["capacitance_f"] * stage["slew"]
    white = float(numpy.exp(numpy.interp(math.log(WHITE_HZ), numpy.log(measured), numpy.log(psd))))
    sigma = math.sqrt(white * window / 2) / charging
    offsets = numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(measured), numpy.log(psd)))
    flicker = numpy.clip(offsets - white, 0, None)
    edges = 2 * sigma ** 2 / reference_hz + flicker * (window / charging) ** 2
    if "input" in stage:
        more, input_sigma = reference_edges(stage["input"], frequencies, stage["input"]["slew"], reference_hz,
                                            stage["input"]["signal_hz"])
        edges, sigma = edges + more, math.hypot(sigma, input_sigma)
    return edges, sigma
