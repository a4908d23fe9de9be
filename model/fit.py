"""Block measurements reduced to the loop model's parameters, and the loop's bandwidth and phase margin."""

import cmath
import json
import math

import numpy

from loop_model import default_parameters


class FitError(ValueError):
    pass


def finite(values, name):
    values = [float(value) for value in values]
    if any(not math.isfinite(value) for value in values):
        raise FitError(f"{name}: holds a value that is not finite")
    return values


# frequency from edges

def mean_frequency(edges):
    """Least-squares frequency of a run of equally spaced edges."""
    edges = finite(edges, "edges")
    if len(edges) < 3:
        raise FitError(f"{len(edges)} edges are too few for a frequency")
    count = len(edges)
    middle = (count - 1) / 2
    mean_time = sum(edges) / count
    slope = sum((index - middle) * (edge - mean_time) for index, edge in enumerate(edges))
    slope /= sum((index - middle) ** 2 for index in range(count))
    if slope <= 0:
        raise FitError("edges do not advance in time")
    return 1 / slope


def window_frequencies(edges, windows):
    """Mean frequency of the edges inside each (start, stop) window."""
    return [mean_frequency([edge for edge in edges if start <= edge < stop]) for start, stop in windows]


def trapezoid_corrected(frequency, step):
    """Undo the trapezoidal rule's lowering of an LC oscillator's frequency by (w h)^2 / 12."""
    if step < 0 or frequency <= 0:
        raise FitError("frequency and step must be positive")
    shrink = (2 * math.pi * frequency * step) ** 2 / 12
    if shrink >= 0.1:
        raise FitError(f"a step of {step:.3g} s is too coarse for {frequency:.4g} Hz")
    return frequency / (1 - shrink)


# vco tuning

def polynomial(points, centre, degree):
    """Coefficients in powers of (x - centre), lowest first, by least squares."""
    if len(points) < degree + 1:
        raise FitError(f"{len(points)} points cannot fix a polynomial of degree {degree}")
    xs = numpy.array([x - centre for x, _ in points])
    ys = numpy.array([y for _, y in points])
    return [float(c) for c in numpy.polynomial.polynomial.polyfit(xs, ys, degree)]


def evaluate(coefficients, x):
    return sum(c * x ** power for power, c in enumerate(coefficients))


def tuning_table(measured, centre, bands=16):
    """Tuning polynomials of every band from the measured ones.

    Each measured band gets its own cubic (a quadratic from three points). A band that was not measured takes the
    nearest measured curve, moved by the mean step between measured neighbours and with its gain scaled as the
    cube of its frequency, which is how an LC tank's tuning range grows.
    """
    if not measured:
        raise FitError("no band was measured")
    curves = {}
    for band, points in measured.items():
        finite([value for point in points for value in point], f"band {band}")
        degree = min(3, len(points) - 1)
        if degree < 2:
            raise FitError(f"band {band} has {len(points)} points; at least three are needed")
        curves[int(band)] = polynomial(points, centre, degree) + [0.0] * (3 - degree)
    codes = sorted(curves)
    if len(codes) > 1:
        step = (curves[codes[0]][0] - curves[codes[-1]][0]) / (codes[-1] - codes[0])
    else:
        step = 60e6
    if step <= 0:
        raise FitError("a higher band code must run slower")
    table = {}
    for band in range(bands):
        if band in curves:
            table[str(band)] = curves[band]
            continue
        nearest = min(codes, key=lambda code: (abs(code - band), code))
        base = curves[nearest]
        centre_hz = base[0] - step * (band - nearest)
        if centre_hz <= 0:
            raise FitError("the band step runs the tuning table below zero")
        scale = (centre_hz / base[0]) ** 3
        table[str(band)] = [centre_hz] + [c * scale for c in base[1:]]
    return table, step


def lock_point(table, target, window, centre):
    """Band whose tuning reaches target nearest the window centre, with the vctrl there and the gain."""
    best = None
    for band, coefficients in table.items():
        low, high = window[0] - centre, window[1] - centre
        if not min(evaluate(coefficients, low), evaluate(coefficients, high)) <= target <= max(
                evaluate(coefficients, low), evaluate(coefficients, high)):
            continue
        for _ in range(60):
            middle = (low + high) / 2
            if (evaluate(coefficients, middle) - target) * (evaluate(coefficients, low) - target) <= 0:
                high = middle
            else:
                low = middle
        x = (low + high) / 2
        gain = sum(power * c * x ** (power - 1) for power, c in enumerate(coefficients) if power)
        candidate = (abs(x), int(band), x + centre, gain)
        if best is None or candidate < best:
            best = candidate
    if best is None:
        raise FitError(f"no band reaches {target / 1e9:.4f} GHz inside the window")
    _, band, vctrl, gain = best
    if gain <= 0:
        raise FitError(f"the tuning gain at band {band} is not positive")
    return band, vctrl, gain


def gain_lags(delays, ratios, slow=0.0, taus=numpy.geomspace(0.5e-9, 40e-9, 80)):
    """Share of the static tuning gain that reaches the tank only through the varactor gates' own time constant, and
    that time constant, from the gain of a vctrl step over the static gain at delays after the step.

    ratio = 1 - slow - share exp(-delay / tau), where slow is the bias divider's share, whose time constant is far
    longer than the run. For each tau of the grid the share comes from linear least squares.
    """
    delays, ratios = numpy.array(finite(delays, "delays")), numpy.array(finite(ratios, "gain ratios"))
    if len(delays) < 4 or len(ratios) != len(delays):
        raise FitError("four delays at least, each with its gain ratio")
    if numpy.any(numpy.diff(delays) <= 0) or delays[0] < 0:
        raise FitError("delays must rise from the step")
    if not 0 <= slow < 0.5:
        raise FitError(f"the divider's share of {slow:.3f} lies outside 0 to 0.5")
    missing = 1 - slow - ratios
    best = None
    for tau in taus:
        decay = numpy.exp(-delays / tau)
        share = float(decay @ missing / (decay @ decay))
        residual = float(numpy.sum((share * decay - missing) ** 2))
        if best is None or residual < best[0]:
            best = (residual, share, float(tau))
    _, share, tau = best
    if tau in (taus[0], taus[-1]):
        raise FitError(f"the gates' time constant is not resolved inside {taus[0]:.3g} to {taus[-1]:.3g} s")
    if not 0 <= share < 0.5 - slow:
        raise FitError(f"the step's gain does not approach the static gain from below (share {share:.3f})")
    return share, tau


def bias_pole(frequencies, responses):
    """Time constant and share of the varactor bias divider, from the response of a bias node to vctrl: the node
    follows vctrl by a plateau share above the divider's pole and not at all at DC, and tau is where the magnitude
    has risen to the plateau over root 2, interpolated in log frequency."""
    frequencies = finite(frequencies, "frequencies")
    magnitudes = [abs(complex(value)) for value in responses]
    if len(frequencies) < 3 or len(magnitudes) != len(frequencies):
        raise FitError("three frequencies at least, each with its response")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FitError("frequencies must rise")
    finite(magnitudes, "responses")
    plateau = max(magnitudes)
    corner = plateau / math.sqrt(2)
    if not 0 < plateau < 0.5 or magnitudes[0] >= corner:
        raise FitError("the bias node does not rise from DC to a plateau inside the frequencies")
    index = next(i for i, value in enumerate(magnitudes) if value >= corner)
    x0, x1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    y0, y1 = magnitudes[index - 1], magnitudes[index]
    pole = math.exp(x0 + (x1 - x0) * (corner - y0) / (y1 - y0))
    return 1 / (2 * math.pi * pole), plateau


def vco_lags(share, tau, slow, bias_tau, smallest=0.002):
    """The model's lags from the step's fit and the divider's pole; shares below smallest are left out."""
    lags = [[share, tau], [slow, bias_tau]]
    return [lag for lag in lags if lag[0] >= smallest]


# pump

def pulse_charges(times, currents, windows):
    """Charge of the current in each (start, stop) window, by the trapezoidal rule."""
    times, currents = finite(times, "times"), finite(currents, "currents")
    if len(times) != len(currents) or len(times) < 2:
        raise FitError("times and currents must pair up, two samples at least")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise FitError("time runs backwards")
    charges = []
    for start, stop in windows:
        if not times[0] <= start < stop <= times[-1]:
            raise FitError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
        grid = [start] + [t for t in times if start < t < stop] + [stop]
        values = numpy.interp(grid, times, currents)
        charges.append(float(numpy.trapezoid(values, grid)))
    return charges


def pin_edges(reference, feedback, sent, tolerance):
    """Each sent reference edge paired with the reference edge at the PFD that follows it within tolerance and the
    feedback edge at the PFD nearest to that one, as (reference, feedback) pairs."""
    reference, feedback = finite(reference, "reference edges"), finite(feedback, "feedback edges")
    sent = finite(sent, "sent edges")
    if len(reference) != len(sent) or len(feedback) != len(sent):
        raise FitError(f"{len(reference)} reference and {len(feedback)} feedback edges reached the PFD where "
                       f"{len(sent)} pairs were sent")
    pairs = []
    for moment in sent:
        arrived = [edge for edge in reference if moment <= edge < moment + tolerance]
        if len(arrived) != 1:
            raise FitError(f"{len(arrived)} reference edges reached the PFD within {tolerance:.3g} s of {moment:.4g} s")
        nearest = min(feedback, key=lambda edge: abs(edge - arrived[0]))
        if abs(nearest - arrived[0]) >= tolerance:
            raise FitError(f"no feedback edge within {tolerance:.3g} s of the reference edge at {arrived[0]:.4g} s")
        pairs.append((arrived[0], nearest))
    return pairs


def charge_at(errors, charges, error):
    """Net charge at one phase error, by linear interpolation inside the measured errors."""
    if len(errors) != len(charges) or len(errors) < 2:
        raise FitError("errors and charges must pair up, two at least")
    table = sorted(zip(finite(errors, "errors"), finite(charges, "charges")))
    if not table[0][0] <= error <= table[-1][0]:
        raise FitError(f"{error:.3g} s lies outside the measured phase errors")
    return float(numpy.interp(error, [e for e, _ in table], [q for _, q in table]))


def outer_currents(errors, charges):
    """Up and down currents (amperes, both positive) from the slope between the two largest errors of each sign."""
    if len(errors) != len(charges):
        raise FitError("errors and charges must pair up")
    table = sorted(zip(finite(errors, "errors"), finite(charges, "charges")))
    late = [point for point in table if point[0] > 0]
    early = [point for point in table if point[0] < 0]
    if len(late) < 2 or len(early) < 2:
        raise FitError("two errors of each sign at least are needed for the pump currents")
    currents = []
    for (e0, q0), (e1, q1) in (late[-2:], early[:2]):
        currents.append((q1 - q0) / (e1 - e0))
    if any(current <= 0 for current in currents):
        raise FitError("the net charge does not grow with the phase error at the ends of the table")
    return tuple(currents)


def balance_error(errors, charges):
    """Phase error at which the net charge is zero, where the loop settles, by linear interpolation."""
    if len(errors) != len(charges):
        raise FitError("errors and charges must pair up")
    table = sorted(zip(finite(errors, "errors"), finite(charges, "charges")))
    for (e0, q0), (e1, q1) in zip(table, table[1:]):
        if q0 <= 0 <= q1 and q1 > q0:
            return e0 + (e1 - e0) * (0 - q0) / (q1 - q0)
    raise FitError("the net charge never changes sign across the measured phase errors")


def charge_gain(errors, charges, span=100e-12, centre=0.0):
    """Slope of net charge against phase error by least squares (amperes), over the errors within span of centre
    and at least the nearest one on each side of it."""
    if len(errors) != len(charges):
        raise FitError("errors and charges must pair up")
    table = list(zip(finite(errors, "errors"), finite(charges, "charges")))
    below = sorted((e, q) for e, q in table if e < centre)
    above = sorted((e, q) for e, q in table if e > centre)
    if not below or not above:
        raise FitError("the small-error fit needs errors on both sides")
    pairs = [(e, q) for e, q in table if abs(e - centre) <= span * (1 + 1e-9)]
    pairs += [point for point in (below[-1], above[0]) if point not in pairs]
    mean_e = sum(e for e, _ in pairs) / len(pairs)
    mean_q = sum(q for _, q in pairs) / len(pairs)
    slope = sum((e - mean_e) * (q - mean_q) for e, q in pairs) / sum((e - mean_e) ** 2 for e, _ in pairs)
    if slope <= 0:
        raise FitError("the net charge does not rise with the phase error")
    return slope


# filter

def filter_elements(frequencies, vcp_admittance, vctrl_admittance):
    """R1, C1, C2, R3 and C3 of the filter from its two driving-point admittances.

    vcp_admittance is measured at vcp with vctrl grounded, vctrl_admittance at vctrl with vcp grounded. The lowest
    frequency fixes C1, the highest C2, and one near the zero fixes R1.
    """
    frequencies = finite(frequencies, "frequencies")
    if len(frequencies) < 3 or len(vcp_admittance) != len(frequencies) or len(vctrl_admittance) != len(frequencies):
        raise FitError("three frequencies at least, each with both admittances")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FitError("frequencies must rise")
    low, high = 0, len(frequencies) - 1
    w = [2 * math.pi * f for f in frequencies]
    r3 = 1 / vctrl_admittance[low].real
    c3 = vctrl_admittance[high].imag / w[high]
    branch = [y - 1 / r3 for y in vcp_admittance]
    c2 = branch[high].imag / w[high]
    r1 = 1 / branch[high].real
    for _ in range(4):
        impedance = [1 / (y - 1j * wi * c2) for y, wi in zip(branch, w)]
        c1 = -1 / (w[low] * impedance[low].imag)
        middle = min(range(len(w)), key=lambda i: abs(w[i] * r1 * c1 - 3))
        r1 = impedance[middle].real
        c2 = (branch[high] - 1 / (r1 + 1 / (1j * w[high] * c1))).imag / w[high]
    values = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}
    if any(value <= 0 or not math.isfinite(value) for value in values.values()):
        raise FitError(f"the filter fit gave a value that is not positive: {values}")
    return values


def transimpedance(values, frequency, well):
    """vctrl over the pump current into vcp for filter elements and a capacitance on vctrl."""
    s = 2j * math.pi * frequency
    z3 = values["r3_ohm"] + 1 / (s * (values["c3_f"] + well))
    admittance = s * values["c2_f"] + 1 / (values["r1_ohm"] + 1 / (s * values["c1_f"])) + 1 / z3
    return (1 / admittance) / (1 + s * values["r3_ohm"] * (values["c3_f"] + well))


# loop figures

def lag_response(lags, frequency):
    """The VCO's tuning gain at one frequency over its static gain, for lags of (share, tau) behind vctrl."""
    s = 2j * math.pi * frequency
    return 1 - sum(share * s * tau / (1 + s * tau) for share, tau in lags)


def open_loop(charge_gain_a, vco_gain_hz_per_v, impedance, frequency, ratio=32, reference_hz=150e6, lags=()):
    """Open-loop gain at one frequency; the pump's average current is charge_gain times the phase error in s,
    times the reference frequency, and the PFD samples with half a period of delay."""
    s = 2j * math.pi * frequency
    detector = charge_gain_a / (2 * math.pi)
    vco = 2 * math.pi * vco_gain_hz_per_v * lag_response(lags, frequency)
    return detector * impedance * vco / (s * ratio) * cmath.exp(-s / (2 * reference_hz))


def loop_figures(charge_gain_a, vco_gain_hz_per_v, frequencies, impedances, ratio=32, reference_hz=150e6, lags=()):
    """Unity-gain frequency (Hz) and phase margin (degrees), interpolated in log frequency between measured points."""
    frequencies = finite(frequencies, "frequencies")
    if not charge_gain_a > 0 or not vco_gain_hz_per_v > 0:
        raise FitError("the charge gain and the VCO gain must be positive")
    if len(frequencies) != len(impedances) or len(frequencies) < 2:
        raise FitError("every frequency needs an impedance, two at least")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FitError("frequencies must rise")
    gains = [open_loop(charge_gain_a, vco_gain_hz_per_v, z, f, ratio, reference_hz, lags)
             for f, z in zip(frequencies, impedances)]
    magnitudes = [abs(g) for g in gains]
    phases = numpy.unwrap([cmath.phase(g) for g in gains])
    for index in range(1, len(frequencies)):
        if magnitudes[index - 1] >= 1 > magnitudes[index]:
            x0, x1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            y0, y1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = y0 / (y0 - y1)
            crossover = math.exp(x0 + share * (x1 - x0))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return crossover, 180 + math.degrees(phase)
    raise FitError("the open-loop gain does not cross unity inside the measured frequencies")


# ccmilfd

def trim_table(measured):
    """Free-running frequency of all eight trim codes from a few measured ones, by a fit in 1/f^2, which the
    tank capacitance sets linearly."""
    if len(measured) < 2:
        raise FitError("two trim codes at least are needed")
    points = [(int(code), 1 / float(f) ** 2) for code, f in measured.items()]
    finite([y for _, y in points], "free-running frequencies")
    codes = numpy.array([code for code, _ in points], dtype=float)
    values = numpy.array([y for _, y in points])
    slope, intercept = numpy.polynomial.polynomial.polyfit(codes, values, 1)[::-1]
    if slope >= 0:
        raise FitError("a higher trim code must run faster")
    return [float((intercept + slope * code) ** -0.5) for code in range(8)]


def adler_fit(edges, injection_hz):
    """Detuning and locking half-width (Hz, at the output) of a divide-by-2 that beats against its injection.

    The phase of the output against half the injection, psi in output cycles, follows Adler's relation
    d psi / dt = detuning - lock sin(4 pi psi + offset), which is fitted by least squares over every output cycle.
    The locking term repeats every half output cycle, because it acts through the injection's phase, which moves
    by two cycles for each output cycle. The edges must span at least three quarters of a beat.
    """
    edges = finite(edges, "edges")
    if len(edges) < 8 or injection_hz <= 0:
        raise FitError("too few output edges for a beat")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise FitError("edges do not advance in time")
    half = injection_hz / 2
    phases = [half * edge - index for index, edge in enumerate(edges)]
    if abs(phases[-1] - phases[0]) < 0.375:
        raise FitError("the output holds its phase, so it is locked and shows no beat")
    rows, rates = [], []
    for (t0, p0), (t1, p1) in zip(zip(edges, phases), zip(edges[1:], phases[1:])):
        middle = 4 * math.pi * (p0 + p1) / 2
        rows.append([1.0, math.sin(middle), math.cos(middle)])
        rates.append((p1 - p0) / (t1 - t0))
    (detuning, sine, cosine), *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(rates), rcond=None)
    return float(detuning), float(math.hypot(sine, cosine))


# divider chain

def divider_delays(ilfd_edges, levels, start, stop):
    """Delay from a CCMILFD rising crossing to the next c600 rising edge, modulo one CCMILFD period, and the
    median delay of a TSPC stage from its clock's rising edge to its own next edge.

    levels maps c600, c300, fb and clk75 to their edges as (time, level) pairs. Only the delay modulo one
    CCMILFD period is defined, because which crossing starts a divided cycle is arbitrary.
    """
    crossings = [edge for edge in finite(ilfd_edges, "CCMILFD edges") if start <= edge < stop]
    period = 1 / mean_frequency(crossings)
    chain = {}
    for name in ("c600", "c300", "fb", "clk75"):
        if name not in levels:
            raise FitError(f"no edges of {name}")
        chain[name] = sorted((time, level) for time, level in levels[name] if start <= time < stop)
        if len(chain[name]) < 2:
            raise FitError(f"{name} does not toggle between {start:.3g} and {stop:.3g} s")
    offsets = []
    for edge, level in chain["c600"]:
        before = [crossing for crossing in crossings if crossing <= edge]
        if level and before:
            offsets.append((edge - before[-1]) % period)
    if not offsets:
        raise FitError("no c600 rising edge follows a CCMILFD crossing")
    stages = []
    for clock, output in (("c600", "c300"), ("c300", "fb"), ("fb", "clk75")):
        for edge, level in chain[clock]:
            later = [time for time, _ in chain[output] if time > edge]
            if level and later:
                stages.append(later[0] - edge)
    if not stages:
        raise FitError("no TSPC stage switched after its clock")
    return {"c600_delay_s": float(numpy.median(offsets)), "tspc_delay_s": float(numpy.median(stages))}


# parameters

def model_parameters(corner, vdd, tuning, centre, window, free_hz, lock_low_pct, lock_high_pct, errors, charges,
                     currents, filter_values, wells, preset, dividers, vctrl_current=0.0, lags=()):
    parameters = default_parameters()
    parameters.update(corner=corner, vdd_v=vdd)
    parameters["vco"].update(centre_v=centre, range_v=list(window), bands=tuning, lags=[list(lag) for lag in lags])
    parameters["ilfd"] = {"free_hz": list(free_hz), "lock_low_pct": lock_low_pct, "lock_high_pct": lock_high_pct}
    parameters["pump"].update(error_s=list(errors), charge_c=list(charges), up_a=currents[0], down_a=currents[1],
                              ceiling_v=vdd - 0.25)
    parameters["filter"] = dict(filter_values, well_f=[list(point) for point in wells], vctrl_current_a=vctrl_current)
    parameters["preset"] = dict(preset)
    parameters["dividers"] = dict(dividers)
    return parameters


# phase step

def phase_step_errors(parameters, band, vctrl, start_error=250e-12, periods=10):
    """Phase error at each reference edge after the loop closes with the feedback start_error late.

    The CCMILFD is taken as trimmed to half the VCO frequency and vctrl is preset to the lock point, so that the
    run shows the pump, filter and VCO alone, as the ten-cycle transistor run does.
    """
    from loop_model import LoopModel

    settings = json.loads(json.dumps(parameters))
    reference_period = 1 / settings["reference_hz"]
    # the VCO's own current into vctrl lifts it above the preset by that current times the preset's and R3's resistance
    current = settings["filter"].get("vctrl_current_a", 0.0)
    lift = current * (settings["preset"]["thevenin_ohm"] + settings["filter"]["r3_ohm"])
    settings["preset"]["vpreset_v"] = vctrl - lift
    probe = LoopModel(settings)
    probe.control(0.0, band, 4, 1, 1)
    half = probe.tuning.frequency(band, vctrl) / 2
    settings["ilfd"]["free_hz"] = [half] * 8

    settle = 2e-6
    probe = LoopModel(settings)
    probe.control(0.0, band, 4, 1, 1)
    edges = probe.run_until(settle + 2 * reference_period)
    feedback = [time for time, name, level in edges if name == "fb" and level and time > settle + reference_period / 2]
    if not feedback:
        raise FitError("the feedback does not run in the phase step")
    rise = feedback[0] - start_error
    settings["reference_phase_s"] = rise % reference_period
    settings["reference_start_s"] = 0.0

    model = LoopModel(settings)
    model.control(0.0, band, 4, 1, 1)
    model.control(rise - reference_period / 2, band, 4, 1, 0)
    errors = []
    for index in range(periods + 1):
        model.run_until(rise + index * reference_period + reference_period / 2)
        errors.append(model.phase_error_s())
    if any(math.isnan(error) for error in errors):
        raise FitError("a reference period passed without a completed PFD pulse")
    return errors


def closing_sweep(parameters, band, residual_pct, phases=8, close_s=2e-6, settle_s=6e-6):
    """Loop closings at evenly spread phases of the reference, with the CCMILFD trimmed to each end of its residual.

    vctrl starts at the preset, as the band search leaves it. A closing fails unless the CCMILFD is locked, the VCO
    runs within 0.05% of 32 times the reference and the last phase error is within 0.5 ns, settle_s after closing.
    Returns the failing closings as (residual in %, phase as a share of the period).
    """
    from loop_model import LoopModel

    failures = []
    for residual in (-residual_pct, residual_pct):
        for index in range(phases):
            settings = json.loads(json.dumps(parameters))
            target = settings["divide_ratio"] * settings["reference_hz"]
            settings["ilfd"]["free_hz"] = [target / 2 * (1 + residual / 100)] * 8
            settings["reference_phase_s"] = index / phases / settings["reference_hz"]
            model = LoopModel(settings)
            model.control(0.0, band, 4, 1, 1)
            model.control(close_s, band, 4, 1, 0)
            model.run_until(close_s + settle_s)
            settled = (model.ilfd_locked() and abs(model.vco_hz() / target - 1) < 5e-4
                       and abs(model.phase_error_s()) < 0.5e-9)
            if not settled:
                failures.append((residual, index / phases))
    return failures
