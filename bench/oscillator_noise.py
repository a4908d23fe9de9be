"""Phase noise of the VCO and the free-running CCMILFD, an estimate from the impulse sensitivity function and .noise."""

import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import measure

VCO_HZ = 4.8e9
ILFD_HZ = 2.4e9
BIAS_POINTS = 8
# offsets of the noise sweep below the carrier, in decades; the carrier itself is the last point
DECADES = 6
GOLDEN = (math.sqrt(5) - 1) / 2
# time constants of the settling after a kick that the fit tries, in periods
SETTLE_TAUS = (1.0, 2.0, 3.5, 6.0)


class NoiseError(measure.MeasureError):
    pass


class Oscillator:
    """What differs between the two oscillators' runs."""

    def __init__(self, name, hz, step, warm, kicks, cycles, charge, skip, coil, kicked, held, signals, common=0):
        self.name, self.hz, self.step, self.warm = name, hz, step, warm
        self.kicks, self.cycles, self.charge, self.skip = kicks, cycles, charge, skip
        self.coil, self.kicked, self.held, self.signals = coil, kicked, held, signals
        # every third kick goes into both tank nodes at common times this charge
        self.common = common


# Kicks of 5 and 10 fC on the VCO and of 4 and 8 fC on the CCMILFD give the same ISF within 0.01. The VCO's ISF at
# 6 ps steps (35 a cycle) is 1% below the one at 5 ps and 2% below 2.5 ps, and the CCMILFD's at 15 ps (28 a cycle)
# within 1% of 10 ps; finer steps would not keep the four runs of both oscillators within one minute of CPU. The
# VCO's common kicks carry the same charge into each node: at ff_cold one, two and four times that charge gave the
# same mean ISF within 0.0002, and the larger ones fitted worse.
VCO = Oscillator("vco", VCO_HZ, 6e-12, 2.5e-9, 21, 3, 10e-15, 1.0, "xcoil_vco", ("tank_p", "tank_n"),
                 ("tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n"), 1, common=1)
ILFD = Oscillator("ilfd", ILFD_HZ, 15e-12, 4e-9, 20, 3, 8e-15, 1.5, "xcoil_i", ("i_p", "i_n"),
                  ("i_p", "i_n", "q_p", "q_n"), 2)


# kicks

def kick_plan(rising, start, count, cycles, charge, common=0):
    """Kicks as (time, charge, common) on the reference run's rising crossings from start on. Successive kicks are
    whole cycles and a golden fraction of a period apart, which spreads any number of them evenly over the cycle, and
    alternate in sign, so that the phase stays near the reference run's. Placing them on the measured crossings keeps
    the spread at any frequency; spaced by a nominal period, a VCO 0.5% slow put 20 kicks on five phases. With common
    set, every third kick goes into both nodes of the tank, common times larger."""
    rising = numpy.asarray(rising, float)
    first = int(numpy.searchsorted(rising, start))
    kicks = []
    for index in range(count):
        whole, fraction = divmod(index * (cycles + GOLDEN), 1.0)
        crossing = first + int(whole)
        if crossing + 1 >= len(rising):
            raise NoiseError("the reference run ends before the last kick")
        moment = rising[crossing] + fraction * (rising[crossing + 1] - rising[crossing])
        both = bool(common) and index % 3 == 2
        size = charge * common if both else charge
        kicks.append((float(moment), size if index % 2 == 0 else -size, both))
    return kicks


def kick_source(name, node, kicks, width):
    """One behavioural current source of Gaussian pulses into node. PWL corners would be breakpoints, which cut the
    step and shift the numerical phase by more than a kick does."""
    scale = 1 / (width * math.sqrt(2 * math.pi))
    terms = [f"{charge * scale:+.6e}*exp(-0.5*((time-{moment:.6e})/{width:.3e})^2)" for moment, charge, *_ in kicks]
    lines = [f"b{name} 0 {node} i = 0"]
    lines += [f"+ {term}" for term in terms]
    return lines


# crossings

def edges(times, values):
    """Zero crossings in time order as (time, rising)."""
    found = [(moment, True) for moment in measure.crossings(times, values, 0.0)]
    found += [(moment, False) for moment in measure.crossings(times, values, 0.0, rising=False)]
    found.sort()
    if len(found) < 8:
        raise NoiseError(f"{len(found)} zero crossings; the oscillator does not run")
    if any(first[1] == second[1] for first, second in zip(found, found[1:])):
        raise NoiseError("rising and falling zero crossings do not alternate")
    return found


def common_edges(first, second):
    """The mean of each crossing of the first wave and the next one of the same direction of the second. For the
    CCMILFD this is the phase the I and Q tanks share, which settles after a kick long before they stop ringing
    against each other."""
    merged, index = [], 0
    for moment, rising in first:
        while index < len(second) and (second[index][0] <= moment or second[index][1] != rising):
            index += 1
        if index == len(second):
            break
        merged.append(((moment + second[index][0]) / 2, rising))
    if len(merged) < 8:
        raise NoiseError("the second wave has too few crossings to pair")
    return merged


def mean_period(found, start, stop):
    rising = [moment for moment, up in found if up and start <= moment <= stop]
    if len(rising) < 3:
        raise NoiseError("too few rising crossings for a period")
    indices = numpy.arange(len(rising))
    return float(numpy.polyfit(indices, rising, 1)[0])


def kick_shifts(found, unkicked, kicks, period, skip, taus=SETTLE_TAUS):
    """Final time shift of the crossings after each kick, by least squares on their difference from the reference
    run's crossings, from five periods before the first kick on.

    An undisturbed run's crossings wander by some 20 fs over a few ns (the CCMILFD's lock transient and its I and Q
    ringing against each other), more than a smooth drift could follow, so the reference run is needed. Each kick
    adds a step and a tail that decays with a common time constant, the best of taus (in periods). The tail is the
    amplitude settling and, on the VCO, the CCMILFD pulling it back. Crossings from a quarter period before a kick to
    skip periods after it are left out.
    """
    first = kicks[0][0]
    moments = numpy.array([moment for moment, _ in found if moment >= first - 5 * period])
    reference = numpy.array([moment for moment, _ in unkicked if moment >= first - 5 * period])
    if len(moments) < 3 * len(kicks) + 8:
        raise NoiseError(f"{len(moments)} crossings are too few for {len(kicks)} kicks")
    if moments[-1] < kicks[-1][0] + (skip + 2) * period:
        raise NoiseError("the run ends before the last kick has settled")
    if len(reference) < len(moments) or numpy.any(numpy.abs(reference[:len(moments)] - moments) > period / 4):
        raise NoiseError("the kicked run's crossings do not pair with the reference run's")
    target = moments - reference[:len(moments)]
    times = numpy.array([kick[0] for kick in kicks])
    after = moments[:, None] - times[None, :]
    # a shared crossing of the CCMILFD pairs I and Q crossings up to a quarter period apart
    keep = ~numpy.any((after > -0.25 * period) & (after < skip * period), axis=1)
    best = None
    for tau in taus:
        steps = (after > 0).astype(float)
        tails = steps * numpy.exp(-numpy.clip(after, 0, None) / (tau * period))
        matrix = numpy.hstack([steps, tails])[keep]
        solution, _, rank, _ = numpy.linalg.lstsq(matrix, target[keep], rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = float(numpy.sqrt(numpy.mean((matrix @ solution - target[keep]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, tau, solution[:len(kicks)])
    if best is None:
        raise NoiseError("the kicks' shifts cannot be separated; kicks too close for the crossings")
    residual, tau, shifts = best
    return [float(shift) for shift in shifts], residual, tau


def kick_phases(found, kicks, period):
    """Phase of each kick in cycles after the last rising crossing before it."""
    rising = numpy.array([moment for moment, up in found if up])
    phases = []
    for moment, *_ in kicks:
        before = rising[rising <= moment]
        if not len(before):
            raise NoiseError("a kick comes before the first rising crossing")
        phases.append(((moment - before[-1]) / period) % 1.0)
    return phases


def sensitivity(found, unkicked, phase_edges, kicks, period, skip):
    """Phases of the kicks and the phase shift per coulomb each gave. A positive shift is a phase advance, that is,
    crossings that come earlier."""
    shifts, residual, tau = kick_shifts(found, unkicked, kicks, period, skip)
    phases = kick_phases(phase_edges, kicks, period)
    per_charge = [-2 * math.pi * shift / period / kick[1] for shift, kick in zip(shifts, kicks)]
    return phases, per_charge, residual, tau


# periodic functions

def fourier_fit(phases, values, harmonics):
    phases, values = numpy.asarray(phases, float), numpy.asarray(values, float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 2:
        raise NoiseError(f"{len(phases)} points cannot fix {harmonics} harmonics")
    if not numpy.all(numpy.isfinite(values)):
        raise NoiseError("a sensitivity that is not finite")
    columns = [numpy.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(2 * math.pi * order * phases), numpy.sin(2 * math.pi * order * phases)]
    return numpy.linalg.lstsq(numpy.column_stack(columns), values, rcond=None)[0]


def symmetric_fit(phases, values, common, odd=(1, 3), even=(0, 2)):
    """Fourier coefficients of a node's ISF, laid out as fourier_fit's, from kicks on that node and kicks into both
    nodes of a symmetric tank. The other node's ISF is this node's half a cycle later, so a kick into both sees twice
    the even harmonics and none of the odd ones."""
    phases, values = numpy.asarray(phases, float), numpy.asarray(values, float)
    weights = numpy.where(numpy.asarray(common, bool), 2.0, 1.0)
    oddness = numpy.where(numpy.asarray(common, bool), 0.0, 1.0)
    order = max(odd + even)
    if len(phases) != len(values) or len(phases) < 2 * (len(odd) + len(even)) + 2 or not numpy.sum(common):
        raise NoiseError(f"{len(phases)} kicks, {int(numpy.sum(common))} of them common, cannot fix the ISF")
    if not numpy.all(numpy.isfinite(values)):
        raise NoiseError("a sensitivity that is not finite")
    columns, places = [], []
    for harmonic in range(order + 1):
        if harmonic not in odd + even:
            continue
        scale = oddness if harmonic % 2 else weights
        if harmonic == 0:
            columns.append(scale * numpy.ones_like(phases))
            places.append(0)
            continue
        columns += [scale * numpy.cos(2 * math.pi * harmonic * phases), scale * numpy.sin(2 * math.pi * harmonic * phases)]
        places += [2 * harmonic - 1, 2 * harmonic]
    solution = numpy.linalg.lstsq(numpy.column_stack(columns), values, rcond=None)[0]
    coefficients = numpy.zeros(2 * order + 1)
    coefficients[places] = solution
    return coefficients


def fourier_at(coefficients, phases):
    phases = numpy.asarray(phases, float)
    total = numpy.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * order - 1] * numpy.cos(2 * math.pi * order * phases)
        total += coefficients[2 * order] * numpy.sin(2 * math.pi * order * phases)
    return total


# phase noise

def ssb_dbc(gamma_rms, psd, qmax, offset):
    """Single-sideband phase noise in dBc/Hz of a white noise current psd (A^2/Hz) on a node of maximum charge qmax."""
    if gamma_rms <= 0 or psd <= 0 or qmax <= 0 or offset <= 0:
        raise NoiseError("sensitivity, noise, charge and offset must be positive")
    return 10 * math.log10(gamma_rms ** 2 * psd / (8 * math.pi ** 2 * qmax ** 2 * offset ** 2))


def rate_dbc(power, offset):
    """The same from the spectral density of the phase's rate of change, in rad^2/s^2/Hz."""
    if power <= 0 or offset <= 0:
        raise NoiseError("phase noise power and offset must be positive")
    return 10 * math.log10(power / (8 * math.pi ** 2 * offset ** 2))


def noise_terms(modes, spectra, phases):
    """White and slow parts of the phase's rate of change from the ISFs of two noise modes and their spectra.

    modes: (a, b), the ISF of each mode at the bias phases (rad/C). spectra: arrays over bias points and frequencies
    of the PSD of mode a, of mode b and of their sum (A^2/Hz). The white part is the cycle's mean of the quadratic
    form at the carrier. The slow part, at each frequency, is the square of the cycle's mean of each mode's ISF times
    the root of its PSD (its noise modulating function), summed over the modes.
    """
    first, second = (numpy.asarray(mode, float)[:, None] for mode in modes)
    alone_a, alone_b, together = (numpy.asarray(spectrum, float) for spectrum in spectra)
    for spectrum in (alone_a, alone_b, together):
        if spectrum.shape != (len(phases), alone_a.shape[1]):
            raise NoiseError("noise spectra do not match the bias points")
        if not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0):
            raise NoiseError("a noise density that is negative or not a number")
    cross = (together - alone_a - alone_b) / 2
    quadratic = first ** 2 * alone_a + second ** 2 * alone_b + 2 * first * second * cross
    white = float(numpy.mean(quadratic[:, -1]))
    slow = numpy.mean(first * numpy.sqrt(alone_a), axis=0) ** 2 + numpy.mean(second * numpy.sqrt(alone_b), axis=0) ** 2
    if white <= 0:
        raise NoiseError("no white phase noise")
    return white, slow


def slow_at(entry, offset):
    """The slow part at an offset, log-log between the sweep's points and along the last slope below them."""
    frequencies, slow = numpy.asarray(entry["slow_hz"]), numpy.asarray(entry["slow_power"])
    excess = numpy.maximum(slow - slow[-1], 1e-300)
    if offset >= frequencies[-1]:
        return 0.0
    if offset <= frequencies[0]:
        slope = math.log(excess[1] / excess[0]) / math.log(frequencies[1] / frequencies[0])
        return float(excess[0] * (offset / frequencies[0]) ** slope)
    return float(numpy.exp(numpy.interp(math.log(offset), numpy.log(frequencies), numpy.log(excess))))


def phase_noise_dbc(entry, offset):
    """L at an offset (dBc/Hz at the oscillator's own carrier): the white part, plus the slow part's excess over its
    value at the carrier, which the white part already holds."""
    return rate_dbc(entry["white_power"] + slow_at(entry, offset), offset)


def flicker_corner(entry):
    """Offset at which the slow part's excess equals the white part, the 1/f^3 corner."""
    frequencies = numpy.asarray(entry["slow_hz"])
    excess = numpy.asarray(entry["slow_power"]) - entry["slow_power"][-1]
    white = entry["white_power"]
    if excess[0] <= white:
        if excess[1] <= 0 or excess[0] <= excess[1]:
            return float(frequencies[0])
        slope = math.log(excess[1] / excess[0]) / math.log(frequencies[1] / frequencies[0])
        return float(frequencies[0] * (white / excess[0]) ** (1 / slope))
    for index in range(len(frequencies) - 1):
        if excess[index] >= white > excess[index + 1]:
            if excess[index + 1] <= 0:
                return float(frequencies[index])
            share = math.log(white / excess[index]) / math.log(excess[index + 1] / excess[index])
            return float(frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share)
    return float(frequencies[-1])


def spice_value(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.strip().lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * suffixes[suffix]
    return float(text)


def coil_inductance(parameters):
    for word in parameters.split():
        if word.lower().startswith("l="):
            return spice_value(word[2:])
    raise NoiseError(f"no inductance in the coil's parameters '{parameters}'")


# decks

def transient_lines(bench, oscillator, band, vctrl, trim, kicks, width):
    if oscillator.name == "vco":
        lines = bench.vco_lines(band) + bench.ilfd_lines(trim, chain=False, outputs=False)
        lines += [f"vtune vctrl 0 {vctrl:.4f}", "ikick 0 tank_p pwl(0 0 20p 1m 200p 1m 220p 0)",
                  "ikick_i 0 i_p pwl(0 0 20p 1m 170p 1m 190p 0)"]
        lines += kick_source("isf_n", "tank_n", [kick for kick in kicks if kick[2]], width)
        node = "tank_p"
    else:
        lines = bench.vco_lines(band, running=False) + [f"vtune vctrl 0 {vctrl:.4f}"]
        lines += bench.ilfd_lines(trim, chain=False, outputs=False)
        lines += ["ikick_i 0 i_p pwl(0 0 20p 0.3m 200p 0.3m 220p 0)", "ikick_q 0 q_p pwl(0 0 120p 0.3m 300p 0.3m 320p 0)"]
        node = "i_p"
    lines += kick_source("isf", node, kicks, width)
    # a loose truncation limit keeps the step at its maximum everywhere, so the numerical phase error stays the same
    # before and after each kick
    lines.append(".option trtol=1000")
    return lines


def run_length(oscillator):
    """Stop time of both runs, with room for an oscillator 3% slower than nominal."""
    cycles = oscillator.kicks * (oscillator.cycles + GOLDEN) + oscillator.cycles + 4
    return oscillator.warm + 1.03 * cycles / oscillator.hz


def transient(bench, oscillator, band, vctrl, trim, kicks=()):
    """The reference run, or with kicks the kicked run. Both carry the same source, which has no pulses in the
    reference run."""
    period = 1 / oscillator.hz
    lines = transient_lines(bench, oscillator, band, vctrl, trim, kicks, oscillator.step)
    vectors = list(oscillator.held)
    name = f"isf_{oscillator.name}" + ("" if kicks else "_reference")
    # keeping only the held nodes takes about a tenth off the run
    analysis = [f"save {' '.join(vectors)}",
                f"tran {oscillator.step:.1e} {run_length(oscillator):.4e} {oscillator.warm - 6 * period:.4e} "
                f"{oscillator.step:.1e}", "set wr_singlescale"]
    analysis += [f"let {node} = v({node})" for node in vectors]
    analysis.append(f"wrdata {name}.txt {' '.join(vectors)}")
    title = f"{oscillator.name} kicked at {len(kicks)} phases" if kicks else f"{oscillator.name} unkicked reference"
    bench.simulate(name, bench.deck(title, lines, analysis))
    return bench.waves(name, vectors)


def planned_kicks(oscillator, unkicked):
    own = tank_edges(oscillator, unkicked)[0]
    rising = [moment for moment, up in own if up]
    return kick_plan(rising, oscillator.warm, oscillator.kicks, oscillator.cycles, oscillator.charge, oscillator.common)


def tank_edges(oscillator, waves):
    """Crossings of the kicked tank, and those the shifts are read from."""
    times = numpy.asarray(waves[oscillator.held[0]][0])
    positive, negative = oscillator.kicked
    kicked = edges(times, numpy.asarray(waves[positive][1]) - numpy.asarray(waves[negative][1]))
    if oscillator.signals == 2:
        other = edges(times, numpy.asarray(waves["q_p"][1]) - numpy.asarray(waves["q_n"][1]))
        return kicked, common_edges(kicked, other), other
    return kicked, kicked, None


def oscillator_sensitivity(oscillator, waves, unkicked, kicks, inductance):
    """ISF of the kicked node from the kicked and the reference run, and the bias points, carrier and charge swing."""
    times = numpy.asarray(waves[oscillator.held[0]][0])
    value = {node: numpy.asarray(waves[node][1]) for node in oscillator.held}
    own, found, other = tank_edges(oscillator, waves)
    baseline = tank_edges(oscillator, unkicked)[1]
    first = kicks[0][0]
    period = mean_period(own, first - 5 / oscillator.hz, times[-1])
    phases, per_charge, residual, tau = sensitivity(found, baseline, own, kicks, period, oscillator.skip)

    # one cycle before the first kick
    rising = [moment for moment, up in own if up and moment <= first - 1.2 * period]
    if not rising:
        raise NoiseError("no whole cycle before the first kick")
    start = rising[-1]
    bias_phases = numpy.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {node: numpy.interp(start + bias_phases * period, times, value[node]) for node in oscillator.held}
    cycle = (times >= start) & (times <= start + period)
    swing = value[oscillator.kicked[0]][cycle]
    peak = float(numpy.max(numpy.abs(swing - numpy.mean(swing))))
    delay = 0.0
    if other is not None:
        quadrature = [moment for moment, up in other if up and moment > start]
        if not quadrature:
            raise NoiseError("the Q tank does not run")
        delay = float(((quadrature[0] - start) / period) % 1.0)
    carrier = 1 / period
    shrink = (2 * math.pi * carrier * oscillator.step) ** 2 / 12
    # single-ended node capacitance of the differential tank, two halves of the coil's resonance capacitance in series
    node_capacitance = 2 / ((2 * math.pi * carrier) ** 2 * inductance)
    return {"phases": phases, "per_charge": per_charge, "residual_s": residual, "tau_periods": tau,
            "period": period, "carrier_hz": carrier / (1 - shrink), "bias_phases": list(bias_phases), "bias": bias,
            "qmax_c": node_capacitance * peak, "peak_v": peak, "quadrature_delay": delay,
            "common": [kick[2] for kick in kicks]}


def mode_sensitivities(oscillator, kicked, phases):
    """ISFs of the two noise modes at the bias phases, from the kicked node's fitted ISF by the circuit's symmetry.

    VCO: the differential and the common current of tank_p and tank_n; tank_n's ISF is tank_p's half a cycle later.
    Its common kicks fix the even part, which carries the tail's slow noise, far better than kicks on one node can.
    CCMILFD: the differential currents of the I and the Q tank; Q's ISF is I's delayed by Q's phase, and the tanks'
    common currents are left out.
    """
    phases = numpy.asarray(phases)
    if any(kicked["common"]):
        coefficients = symmetric_fit(kicked["phases"], kicked["per_charge"], kicked["common"])
    else:
        coefficients = fourier_fit(kicked["phases"], kicked["per_charge"], min(5, (len(kicked["phases"]) - 2) // 4))

    def node(shift):
        return fourier_at(coefficients, phases - shift)

    if oscillator.name == "vco":
        return (node(0) - node(0.5)) / 2, (node(0) + node(0.5)) / 2, coefficients
    delay = kicked["quadrature_delay"]
    return (node(0) - node(0.5)) / 2, (node(delay) - node(delay + 0.5)) / 2, coefficients


def noise_outputs(oscillator):
    """Current combinations whose PSDs the noise deck reads: mode a, mode b, their sum, and the kicked node alone."""
    if oscillator.name == "vco":
        return {"a": {"tank_p": 1, "tank_n": -1}, "b": {"tank_p": 1, "tank_n": 1}, "node": {"tank_p": 1}}
    return {"a": {"i_p": 1, "i_n": -1}, "b": {"q_p": 1, "q_n": -1}, "sum": {"i_p": 1, "i_n": -1, "q_p": 1, "q_n": -1},
            "node": {"i_p": 1}}


def noise_lines(bench, oscillator, band, vctrl, trim, bias):
    if oscillator.name == "vco":
        lines = bench.vco_lines(band) + bench.ilfd_lines(trim, chain=False, outputs=False)
    else:
        lines = bench.vco_lines(band, running=False) + bench.ilfd_lines(trim, chain=False, outputs=False)
    lines.append(f"vtune vctrl 0 {vctrl:.4f}")
    for node in oscillator.held:
        lines.append(f"vhold_{node} {node} 0 dc {bias[node][0]:.5f}")
    for name, weights in noise_outputs(oscillator).items():
        previous = "0"
        for index, (node, weight) in enumerate(weights.items()):
            lines.append(f"hout_{name}{index} out_{name}{index} {previous} vhold_{node} {weight}")
            previous = f"out_{name}{index}"
    # the noise command wants an input source; this one is connected to nothing else
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    # at ff_cold every operating point of the held tank needs gmin stepping, and going there at once saves the
    # plain Newton attempt, 40% of the deck's time, with the same result
    lines.append(".option noopiter")
    return lines


def noise_run(bench, oscillator, band, vctrl, trim, bias, carrier):
    """PSDs of the noise outputs at every bias point, the tank held there by DC sources, from DECADES below the
    carrier up to it, one point a decade."""
    name = f"isf_{oscillator.name}_noise"
    outputs = noise_outputs(oscillator)
    analysis = ["set sqrnoise"]
    for point in range(BIAS_POINTS):
        analysis += [f"alter vhold_{node} dc = {bias[node][point]:.5f}" for node in oscillator.held]
        for output, weights in outputs.items():
            sweep = f"dec 1 {carrier / 10 ** DECADES:.6e} {carrier:.6e}"
            analysis += [f"noise v(out_{output}{len(weights) - 1}) vnoise_in {sweep}", "setplot noise1",
                         f"wrdata {name}_{point}_{output}.txt onoise_spectrum", "destroy all"]
    lines = noise_lines(bench, oscillator, band, vctrl, trim, bias)
    bench.simulate(name, bench.deck(f"{oscillator.name} noise into the held tank at {BIAS_POINTS} phases", lines, analysis))
    spectra, frequencies = {}, None
    for output in outputs:
        rows = [read_spectrum(bench.folder / f"{name}_{point}_{output}.txt") for point in range(BIAS_POINTS)]
        if frequencies is None:
            frequencies = rows[0][0]
        if any(len(row[0]) != len(frequencies) or not numpy.allclose(row[0], frequencies, rtol=1e-6) for row in rows):
            raise NoiseError(f"{name}: noise sweeps of unequal frequencies")
        spectra[output] = numpy.array([row[1] for row in rows])
    if abs(frequencies[-1] / carrier - 1) > 1e-3 or len(frequencies) != DECADES + 1:
        raise NoiseError(f"{name}: the noise sweep does not end at the carrier")
    return frequencies, spectra


def read_spectrum(path):
    """Frequencies and PSDs of one wrdata file of onoise_spectrum; a negative or non-finite density fails."""
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise file")
    frequencies, densities = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = (float(word) for word in words)
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a pair of numbers: {line.strip()[:60]}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or density < 0:
            raise NoiseError(f"{path}:{number}: noise density {density} is negative or not a number")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    return numpy.array(frequencies), numpy.array(densities)


def summary(oscillator, kicked, coefficients, modes, frequencies, spectra):
    """The oscillator's figures and the arrays behind them.

    gamma_rms and gamma_dc are effective values: with qmax and the largest PSD of the kicked node's own current at
    the carrier (psd_ref) in Hajimiri and Lee's white and 1/f^3 formulas, they give the white part and the slow part
    at the carrier. The 1/f^3 corner comes from the slow part's spectrum itself, which falls more slowly than 1/f.
    """
    if oscillator.name == "vco":
        together = 4 * spectra["node"]
    else:
        together = spectra["sum"]
    white, slow = noise_terms(modes, (spectra["a"], spectra["b"], together), kicked["bias_phases"])
    reference = float(numpy.max(spectra["node"][:, -1]))
    qmax = kicked["qmax_c"]
    entry = {"carrier_hz": kicked["carrier_hz"], "qmax_c": qmax, "psd_ref": reference,
             "gamma_rms": qmax * math.sqrt(white / reference), "gamma_dc": qmax * math.sqrt(slow[-1] / reference),
             "white_power": white, "slow_hz": [float(value) for value in frequencies],
             "slow_power": [float(value) for value in slow]}
    entry["white_dbc_1mhz"] = ssb_dbc(entry["gamma_rms"], reference, qmax, 1e6)
    entry["flicker_corner_hz"] = flicker_corner(entry)
    common = numpy.asarray(kicked["common"], bool)
    order = [index for index in numpy.argsort(kicked["phases"]) if not common[index]]
    both = [index for index in numpy.argsort(kicked["phases"]) if common[index]]
    flicker = int(numpy.argmin(numpy.abs(numpy.log(frequencies / 1e5))))
    entry.update({
        "phases": [float(kicked["phases"][index]) for index in order],
        "gamma": [float(kicked["per_charge"][index] * qmax) for index in order],
        "common_phases": [float(kicked["phases"][index]) for index in both],
        "common_gamma": [float(kicked["per_charge"][index] * qmax / 2) for index in both],
        "gamma_fourier": [float(value * qmax) for value in coefficients],
        "bias_phases": kicked["bias_phases"],
        "bias_v": {node: [float(value) for value in values] for node, values in kicked["bias"].items()},
        "white_psd": [float(value) for value in spectra["node"][:, -1]],
        "flicker_psd": [float(value) for value in spectra["node"][:, flicker]],
        "flicker_hz": float(frequencies[flicker]),
        "fit_residual_fs": kicked["residual_s"] * 1e15,
        "settle_periods": kicked["tau_periods"],
        "quadrature_delay": kicked["quadrature_delay"],
    })
    return entry


def booked_cpu(bench):
    """CPU seconds of finished runs: the bench's tally of runs from worker threads where it keeps one, else this
    process's children."""
    if hasattr(bench, "jitter_cpu"):
        with bench.cpu_lock:
            return bench.jitter_cpu
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator_noise(bench, band, vctrl, trim, workers=2):
    """Phase-noise figures of the VCO (at its lock point, loaded by the CCMILFD) and of the free-running CCMILFD.

    Each oscillator gets a transient with small charge kicks spread over its cycle and a reference run without them,
    which give the ISF of the kicked node, and a .noise deck that holds the tanks at BIAS_POINTS phases of the cycle
    taken from the same run and reads the noise current into them. Every run goes through a pool of workers threads.
    The CPU time of the runs is returned as cpu_s, and everything returned is also written to oscillator_noise.json.
    """
    before = booked_cpu(bench)
    oscillators = (VCO, ILFD)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        unkicked = list(pool.map(lambda oscillator: transient(bench, oscillator, band, vctrl, trim), oscillators))
        kicks = [planned_kicks(oscillator, waves) for oscillator, waves in zip(oscillators, unkicked)]
        kicked = list(pool.map(lambda pair: transient(bench, pair[0], band, vctrl, trim, pair[1]),
                               zip(oscillators, kicks)))
    measured = [oscillator_sensitivity(oscillator, waves, reference, plan, coil_inductance(bench.coils[oscillator.coil]))
                for oscillator, waves, reference, plan in zip(oscillators, kicked, unkicked, kicks)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = list(pool.map(lambda pair: noise_run(bench, pair[0], band, vctrl, trim, pair[1]["bias"],
                                                      1 / pair[1]["period"]), zip(oscillators, measured)))
    results = {"cpu_s": booked_cpu(bench) - before}
    for oscillator, sensitivities, (frequencies, spectra) in zip(oscillators, measured, sweeps):
        first, second, coefficients = mode_sensitivities(oscillator, sensitivities, sensitivities["bias_phases"])
        results[oscillator.name] = summary(oscillator, sensitivities, coefficients, (first, second), frequencies,
                                           spectra)
        entry = results[oscillator.name]
        print(f"{oscillator.name} phase noise (estimate): {entry['carrier_hz'] / 1e9:.4f} GHz, qmax "
              f"{entry['qmax_c'] * 1e15:.0f} fC, gamma rms {entry['gamma_rms']:.3f}, gamma dc {entry['gamma_dc']:.2e}, "
              f"{entry['white_dbc_1mhz']:.1f} dBc/Hz at 1 MHz, 1/f^3 corner {entry['flicker_corner_hz'] / 1e3:.2f} kHz; "
              f"{len(sensitivities['phases'])} kicks, fit residual {entry['fit_residual_fs']:.1f} fs, settling "
              f"{entry['settle_periods']} periods", file=sys.stderr)
    (bench.folder / "oscillator_noise.json").write_text(json.dumps(results, indent=1) + "\n")
    print(f"oscillator noise runs: {results['cpu_s']:.1f} s cpu; figures and arrays in oscillator_noise.json",
          file=sys.stderr)
    return results
