"""Device noise of the pump, the filter, the reference buffer and the divider chain, from .noise at the bias points
where each one adds to the loop's phase noise."""

import math
import re

import measure
import numpy

SWEEP = "dec 20 1e3 1e10"
# white noise of a held node is read where every device in the kit is past its flicker corner
WHITE_HZ = 1e9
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
    """Short-circuit noise current into each divider block's output pins held at their crossing level, each block a
    separate copy with its inputs at rest and its next stage as load.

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
    analysis = ["set filetype=ascii"]
    for name, cell, _ in DIVIDER_STAGES:
        output, source = held[name]
        analysis += noise_analysis(output, source, f"divider_noise_{name}")
        if cell in IDLE_AT_CROSSING:
            analysis += [f"noise {output} {source} dec 1 1e3 1e10 1", "setplot previous", f"write divider_devices_{name}.raw"]
        if cell == "cml2cmos":
            analysis += [f"noise v(x{name}.amp) vin_{name} {SWEEP}", "setplot previous",
                         f"wrdata divider_amp_{name}.txt onoise_spectrum", f"wrdata divider_input_{name}.txt inoise_spectrum"]
    bench.simulate("divider_noise", bench.deck("divider chain noise at the output crossings", lines, analysis))
    stages = {}
    for name, cell, _ in DIVIDER_STAGES:
        frequencies, psd = spectrum(bench.folder / f"divider_noise_{name}.txt")
        if cell in IDLE_AT_CROSSING:
            table = raw_vectors(bench.folder / f"divider_devices_{name}.raw")
            measured, shares = working_share(table, f"x{name}", IDLE_AT_CROSSING[cell])
            psd = psd * numpy.interp(numpy.log(frequencies), numpy.log(measured), shares)
        stages[name] = {"frequencies": frequencies, "current_psd": psd, **points[name]}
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
    """Edge-time spectrum (s^2/Hz) of one block's contribution to the rising fb edge at the offsets, one edge a
    reference period, and its rms white part.

    The block's sensitivity from the charge kicks weights the white noise current into its output pins, taken at
    their crossing, where the sensitivity is large. White noise gives independent errors from edge to edge. Flicker
    noise, slow against the cycle, shifts every edge by the current times the sensitivity's integral.
    """
    measured, psd = stage["frequencies"], stage["current_psd"]
    sensitivity = stage["sensitivity"]
    white = float(numpy.exp(numpy.interp(math.log(WHITE_HZ), numpy.log(measured), numpy.log(psd))))
    widths = phase_widths(sensitivity["offsets"], sensitivity["window_s"])
    sigma, slow_gain = kicked_edge(sensitivity["per_charge"], widths, white)
    offsets = numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(measured), numpy.log(psd)))
    flicker = numpy.clip(offsets - white, 0, None)
    edges = 2 * sigma ** 2 / reference_hz + flicker * slow_gain ** 2
    if "input" in stage:
        more, input_sigma = reference_edges(stage["input"], frequencies, stage["input"]["slew"], reference_hz,
                                            stage["input"]["signal_hz"])
        edges, sigma = edges + more, math.hypot(sigma, input_sigma)
    return edges, sigma


# divider chain sensitivity from charge kicks

CHAIN_HZ = 2.4e9
FB_PERIOD = 16 / CHAIN_HZ
# 15 ps steps, 28 a cycle of the drive, give each cml stage's rms sensitivity within 4% below a 10 ps run's, which
# takes twice the CPU time
CHAIN_STEP = 15e-12
CHAIN_WARM = 4e-9
# the chain's source stands in for the CCMILFD's I tank, whose common mode is the supply through the coil's centre tap
DRIVE_OHM = 50
# charge a kick puts on each kicked node: it moves an edge by up to some 500 fs, well inside the linear range, and
# the CMOS stages' sharper edges need more to stand above the runs' numerical noise of about 10 fs
KICK_CHARGE = {"div1": 0.05e-15, "div2": 0.05e-15, "c2c": 0.2e-15, "div4a": 0.2e-15, "div4b": 0.2e-15}
# fb periods with kicks, one in each stage of the set of every edge's cone
KICKED_PERIODS = 20
# periods after them with a single kick before the first divider's edge, then periods without kicks, which fix each
# stage's gain from its input edge and its memory of the input's earlier edges
GAIN_PERIODS = 2
QUIET_PERIODS = 0.5
# cones back that a stage's ac-coupled input remembers; a CMOS clock keeps no memory
MEMORY = {"div2": 2, "c2c": 2, "div4a": 0, "div4b": 0}
GOLDEN = (math.sqrt(5) - 1) / 2
# each stage's output period in fb periods, and the nodes kicked, a pair taking equal and opposite charges
STAGE_PERIODS = {"div1": 1 / 8, "div2": 1 / 4, "c2c": 1 / 4, "div4a": 1 / 2, "div4b": 1}
KICKED_NODES = {"div1": ("d1_p", "d1_n"), "div2": ("d2_p", "d2_n"), "c2c": ("c600",), "div4a": ("c300",),
                "div4b": ("fb",)}
STAGE_ORDER = ("div1", "div2", "c2c", "div4a", "div4b")
# stages kicked in the cones of a rising and of a falling fb edge; a kick changes the shape of the next stage's input
# as well as its timing, so neighbours never share a cone, and the phase detector uses the rising edge alone
KICKED_ON = {True: ("div1", "c2c", "div4b"), False: ("div2", "div4a")}


def drive_amplitude(times, values, last=3e-9):
    """Differential peak of the CCMILFD's I output, half its peak-to-peak swing over the last part of a run."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if times.shape != values.shape or len(times) < 10:
        raise NoiseError("no I output to take the chain's drive from")
    keep = times >= times[-1] - last
    amplitude = float(numpy.max(values[keep]) - numpy.min(values[keep])) / 2
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise NoiseError("the I output does not swing")
    return amplitude


def chain_lines(bench, amplitude, kicks=(), width=CHAIN_STEP):
    """The divider chain as in the top, from div1 to the clk75 stage, driven by a sine at the CCMILFD's swing through
    a real source impedance, with a kick source on each stage's output whether it carries pulses or not."""
    vdd = bench.vdd
    lines = [bench.bias("ib_div1"), bench.bias("ib_div2"), bench.bias("ib_c2c")]
    for side, sign in (("p", "+"), ("n", "-")):
        lines += [f"bdrive_{side} drive_{side} 0 v = {vdd} {sign} {amplitude / 2:.5f} * sin(2 * pi * {CHAIN_HZ:.6e} * time)",
                  f"rdrive_{side} drive_{side} i_{side} {DRIVE_OHM}", f"cw_i_{side} i_{side} 0 20f"]
    lines.append(bench.instance("div1", "cml_div2", {"in_p": "i_p", "in_n": "i_n", "out_p": "d1_p", "out_n": "d1_n",
                                                     "ib": "ib_div1", "vdd": "vdd", "vss": "0"}))
    lines.append(bench.instance("div2", "cml_div2", {"in_p": "d1_p", "in_n": "d1_n", "out_p": "d2_p", "out_n": "d2_n",
                                                     "ib": "ib_div2", "vdd": "vdd", "vss": "0"}))
    lines.append(bench.instance("c2c", "cml2cmos", {"in_p": "d2_p", "in_n": "d2_n", "out": "c600", "ib": "ib_c2c",
                                                    "vdd": "vdd", "vss": "0"}))
    for name, clock, out in (("div4a", "c600", "c300"), ("div4b", "c300", "fb"), ("div75", "fb", "clk75")):
        lines.append(bench.instance(name, "tspc_div2", {"clk": clock, "out": out, "outb": f"{out}b", "vdd": "vdd",
                                                        "vss": "0"}))
    lines += ["cload_c600 c600 0 5f", "cload_c300 c300 0 5f", "cload_fb fb 0 15f", "cload_clk75 clk75 0 10f"]
    for stage in STAGE_ORDER:
        lines += kick_source(stage, KICKED_NODES[stage], [kick for kick in kicks if kick["stage"] == stage], width)
    # a loose truncation limit holds every run on the same uniform grid, so the kicked and the reference run differ
    # by the kicks alone
    lines.append(".option trtol=1000")
    return lines


def kick_source(stage, nodes, kicks, width):
    """One behavioural current source of Gaussian pulses, into the node or from the pair's second node into its
    first. PWL corners would be breakpoints, which cut the step and move the edges by more than a kick does."""
    scale = 1 / (width * math.sqrt(2 * math.pi))
    terms = [f"{kick['charge'] * scale:+.6e}*exp(-0.5*((time-{kick['time']:.6e})/{width:.3e})^2)" for kick in kicks]
    source = nodes[1] if len(nodes) == 2 else "0"
    return [f"bkick_{stage} {source} {nodes[0]} i = 0"] + [f"+ {term}" for term in terms]


def chain_stop():
    return CHAIN_WARM + (KICKED_PERIODS + GAIN_PERIODS + QUIET_PERIODS + 1.2) * FB_PERIOD


def chain_run(bench, name, amplitude, kicks=()):
    vectors = ["d1_p", "d1_n", "d2_p", "d2_n", "c600", "c300", "fb"]
    analysis = [f"save {' '.join(vectors)}",
                f"tran {CHAIN_STEP:.6e} {chain_stop():.6e} {CHAIN_WARM - 2e-9:.6e} {CHAIN_STEP:.6e}",
                "set wr_singlescale", f"wrdata {name}.txt {' '.join(vectors)}"]
    title = f"divider chain kicked {len(kicks)} times" if kicks else "divider chain unkicked reference"
    bench.simulate(name, bench.deck(title, chain_lines(bench, amplitude, kicks), analysis))
    return bench.waves(name, vectors)


def stage_edges(waves, vdd):
    """Crossings of each stage's output that can lead to an fb edge: both directions of a differential output, the
    rising ones of a single-ended output, and fb's own in both directions."""
    found = {}
    for stage in STAGE_ORDER:
        nodes = KICKED_NODES[stage]
        if any(node not in waves for node in nodes):
            raise NoiseError(f"the chain run holds no {' or '.join(nodes)}")
        times = list(waves[nodes[0]][0])
        if len(nodes) == 2:
            values = list(numpy.asarray(waves[nodes[0]][1], float) - numpy.asarray(waves[nodes[1]][1], float))
            level = 0.0
        else:
            values, level = list(waves[nodes[0]][1]), vdd / 2
        rising = measure.crossings(times, values, level)
        falling = measure.crossings(times, values, level, rising=False)
        if len(rising) < 4 or len(falling) < 4:
            raise NoiseError(f"{stage} does not toggle in the chain run")
        found[stage] = numpy.array(sorted(rising + falling) if len(nodes) == 2 else rising)
        if stage == "div4b":
            found["fb_falling"] = numpy.array(falling)
    return found


def cones(waves, vdd, start):
    """Every fb edge after start, rising and falling in turn from a rising one, with the edge of each stage that
    caused it: the last crossing of each stage before the edge of the stage after it."""
    found = stage_edges(waves, vdd)
    events = [(moment, True) for moment in found["div4b"] if moment >= start]
    events += [(moment, False) for moment in found["fb_falling"] if moment >= start]
    events.sort()
    while events and not events[0][1]:
        events.pop(0)
    if any(first[1] == second[1] for first, second in zip(events, events[1:])):
        raise NoiseError("fb's rising and falling edges do not alternate")
    result = []
    for moment, rising in events:
        cone, later = {"rising": rising, "div4b": moment}, moment
        for stage in reversed(STAGE_ORDER[:-1]):
            before = found[stage][found[stage] < later]
            if not len(before):
                raise NoiseError(f"no {stage} edge before an fb edge")
            later = cone[stage] = float(before[-1])
        result.append(cone)
    return result


def kick_windows(points, fb_period=FB_PERIOD):
    """Offsets before and after each stage's edge that its kicks cover: the stage's whole period or eight transition
    times before the edge, whichever is shorter, and half a transition time after it. A CMOS stage holds its state
    through the rest of its long period, and a kick there has died away by the edge."""
    windows = {}
    for stage in STAGE_ORDER:
        transition = points[stage]["swing"] / points[stage]["slew"]
        windows[stage] = (min(STAGE_PERIODS[stage] * fb_period, 8 * transition), transition / 2)
    return windows


def chain_kick_plan(reference_cones, windows, charge=KICK_CHARGE, periods=KICKED_PERIODS, gain_periods=GAIN_PERIODS,
                    quiet_periods=QUIET_PERIODS):
    """Kicks as dicts of stage, time, charge, cone, offset from the stage's edge in that cone, and whether the cone
    serves the gains.

    Each stage's kicks step through its window by a golden fraction of it, which spreads any number of them evenly,
    and alternate in sign. The cones of the first periods carry one kick in each stage of their set. The cones after
    them carry a single larger kick of alternating sign just before the first divider's edge, and the last ones none.
    """
    needed = int(round(2 * (periods + gain_periods + quiet_periods)))
    if len(reference_cones) < needed:
        raise NoiseError(f"the reference run has {len(reference_cones)} fb edges where {needed} are needed")
    kicks, counts = [], {stage: 0 for stage in STAGE_ORDER}
    for index, cone in enumerate(reference_cones[:2 * (periods + gain_periods)]):
        if index >= 2 * periods:
            offset = -0.1 * windows["div1"][0]
            sign = 1 if index % 2 == 0 else -1
            kicks.append({"stage": "div1", "time": cone["div1"] + offset, "charge": 4 * sign * charge["div1"], "cone": index,
                          "offset": offset, "gain": True})
            continue
        for stage in KICKED_ON[cone["rising"]]:
            count = counts[stage]
            counts[stage] += 1
            before, after = windows[stage]
            offset = -before + (count * GOLDEN) % 1.0 * (before + after)
            size = charge[stage]
            kicks.append({"stage": stage, "time": cone[stage] + offset, "charge": size if count % 2 == 0 else -size,
                          "cone": index, "offset": offset, "gain": False})
    return kicks


def stage_values(waves, stage):
    nodes = KICKED_NODES[stage]
    if any(node not in waves for node in nodes):
        raise NoiseError(f"the chain run holds no {' or '.join(nodes)}")
    values = numpy.asarray(waves[nodes[0]][1], float)
    if len(nodes) == 2:
        values = values - numpy.asarray(waves[nodes[1]][1], float)
    return numpy.asarray(waves[nodes[0]][0], float), values


def edge_shift(times, reference, kicked, moment):
    """Time shift of the reference wave's crossing at moment in the kicked wave, on the same time grid: the change of
    the wave at the crossing over its slope there, each interpolated between the samples around it. The crossings of
    the two waves' linear interpolants would differ by the shift times an error of up to some 30% on a sharp edge,
    which depends on where the edge falls between the samples."""
    index = int(numpy.searchsorted(times, moment))
    if index < 2 or index + 1 >= len(times):
        raise NoiseError("an edge too near the end of the chain run")
    slopes = numpy.array([(reference[i + 1] - reference[i - 1]) / (times[i + 1] - times[i - 1]) for i in (index - 1, index)])
    change = kicked[index - 1:index + 1] - reference[index - 1:index + 1]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    slope = slopes[0] + share * (slopes[1] - slopes[0])
    if slope == 0:
        raise NoiseError("an edge without slope")
    return -float(change[0] + share * (change[1] - change[0])) / slope


def cone_shifts(kicked, reference, reference_cones, count):
    """Shift of every stage's edge in the first count cones of the kicked run from the reference run's."""
    if len(reference_cones) < count:
        raise NoiseError(f"the reference run has fewer than {count} fb edges")
    waves = {}
    for stage in STAGE_ORDER:
        times, values = stage_values(reference, stage)
        kicked_times, kicked_values = stage_values(kicked, stage)
        if len(times) != len(kicked_times) or numpy.any(times != kicked_times):
            raise NoiseError("the kicked and the reference run do not share one time grid")
        waves[stage] = (times, values, kicked_values)
    shifts = []
    for cone in reference_cones[:count]:
        row = {stage: edge_shift(*waves[stage], cone[stage]) for stage in STAGE_ORDER}
        if any(not math.isfinite(shift) or abs(shift) > 5e-12 for shift in row.values()):
            raise NoiseError("an edge of the kicked run moved by more than 5 ps, beyond a small kick's reach")
        shifts.append(row)
    return shifts


def input_terms(shifts, stage, cone):
    """The shifts of a stage's input edge in a cone and the cones before it that the stage remembers, zero before
    the first."""
    previous = STAGE_ORDER[STAGE_ORDER.index(stage) - 1]
    return [shifts[cone - back][previous] if cone - back >= 0 else 0.0 for back in range(MEMORY[stage] + 1)]


def stage_gains(shifts, first):
    """Each stage's gain from its input edge to its own edge in the same cone and in the cones after it that it
    remembers, by least squares over the cones from first on, where no kick falls on the stage itself.

    The ac-coupled inputs of the second divider and the converter keep a memory of their input's earlier edges, which
    reaches the next cone with some 5 to 10 percent of the shift.
    """
    rows = range(first, len(shifts))
    gains = {STAGE_ORDER[0]: numpy.ones(1)}
    for stage in STAGE_ORDER[1:]:
        matrix = numpy.array([input_terms(shifts, stage, cone) for cone in rows])
        target = numpy.array([shifts[cone][stage] for cone in rows])
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
        if len(rows) <= MEMORY[stage] + 1 or rank < MEMORY[stage] + 1:
            raise NoiseError(f"the cones without kicks on {stage} cannot fix its gains")
        if not 0.5 < solution[0] < 2:
            raise NoiseError(f"the gain from {stage}'s input edge to its own is {solution[0]:.3f}, not near one")
        gains[stage] = solution
    return gains


def expected_shift(shifts, gains, stage, cone):
    """The shift a stage's edge would have in a cone without a kick of its own."""
    if stage == STAGE_ORDER[0]:
        return 0.0
    return float(numpy.dot(gains[stage], input_terms(shifts, stage, cone)))


def chain_sensitivities(shifts, kicks, gains):
    """Each stage's shift of the fb edge per coulomb against the kick's offset from the stage's own edge.

    A kick is read at the next stage's edge, which no kick of its own disturbs in that cone, as that edge's shift less
    what its input would have given without the kick. From there it reaches fb through the gains of the stages after
    it. A differential kick puts +q on the first node and -q on the second, and its shift is taken per unit of the
    charge of the difference current, 2q, so that the sensitivity pairs with the PSD of the difference of the two
    pins' currents.
    """
    result = {stage: {"offsets": [], "per_charge": []} for stage in STAGE_ORDER}
    for kick in kicks:
        if kick["gain"]:
            continue
        stage, cone = kick["stage"], kick["cone"]
        index = STAGE_ORDER.index(stage)
        if index + 1 < len(STAGE_ORDER):
            following = STAGE_ORDER[index + 1]
            terms = input_terms(shifts, following, cone)
            terms[0] = expected_shift(shifts, gains, stage, cone)
            own = shifts[cone][following] - float(numpy.dot(gains[following], terms))
            onward = float(numpy.prod([gains[later][0] for later in STAGE_ORDER[index + 2:]]))
        else:
            own, onward = shifts[cone][stage] - expected_shift(shifts, gains, stage, cone), 1.0
        charge = kick["charge"] * (2 if len(KICKED_NODES[stage]) == 2 else 1)
        result[stage]["offsets"].append(kick["offset"])
        result[stage]["per_charge"].append(onward * own / charge)
    return result


def divider_sensitivity(bench, points, amplitude):
    """Each stage's shift of the rising fb edge per coulomb of a kick into its output against the kick's offset from
    the stage's own edge, from a kicked and an unkicked run of the chain on one time grid. Kicks are placed on the
    reference run's edges, so it runs first."""
    reference = chain_run(bench, "divider_reference", amplitude)
    reference_cones = cones(reference, bench.vdd, CHAIN_WARM)
    windows = kick_windows(points)
    kicks = chain_kick_plan(reference_cones, windows)
    kicked = chain_run(bench, "divider_kicked", amplitude, kicks)
    count = int(round(2 * (KICKED_PERIODS + GAIN_PERIODS + QUIET_PERIODS)))
    shifts = cone_shifts(kicked, reference, reference_cones, count)
    gains = stage_gains(shifts, 2 * KICKED_PERIODS)
    result = chain_sensitivities(shifts, kicks, gains)
    for stage in STAGE_ORDER:
        result[stage].update({"window_s": list(windows[stage]), "gains": [float(value) for value in gains[stage]]})
    return result


def phase_widths(offsets, window):
    """Time each kick stands for: half the distance to its neighbours, the window's ends bounding the first and last."""
    offsets = numpy.asarray(offsets, float)
    if len(offsets) < 2 or numpy.min(offsets) < -window[0] * (1 + 1e-9) or numpy.max(offsets) > window[1] * (1 + 1e-9):
        raise NoiseError("kicks outside their window, or fewer than two")
    order = numpy.argsort(offsets)
    ordered = offsets[order]
    bounds = numpy.concatenate([[-window[0]], (ordered[1:] + ordered[:-1]) / 2, [window[1]]])
    widths = numpy.empty(len(ordered))
    widths[order] = numpy.diff(bounds)
    return widths


def kicked_edge(per_charge, widths, white_psd):
    """rms white edge jitter of a stage and its edge shift per ampere of a slow noise current.

    A white current of one-sided PSD S puts a charge of variance S * dt / 2 into a slice dt of the cycle, and the
    slices are independent, so sigma^2 = sum over the kicks' phases of h^2 * S * dt / 2. A current slow against the
    cycle moves the edge by the sum of h * dt per ampere.
    """
    per_charge, widths = numpy.asarray(per_charge, float), numpy.asarray(widths, float)
    if len(per_charge) != len(widths) or len(per_charge) < 2 or not numpy.all(numpy.isfinite(per_charge)):
        raise NoiseError("sensitivities and widths do not match")
    if not (math.isfinite(white_psd) and white_psd > 0):
        raise NoiseError(f"a white noise PSD of {white_psd} A^2/Hz")
    variance = float(numpy.sum(per_charge ** 2 * white_psd * widths / 2))
    return math.sqrt(variance), float(numpy.sum(per_charge * widths))
