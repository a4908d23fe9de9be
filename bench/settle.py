"""The behavioural oscillator chain of the settling run, fitted to block runs at the corner, and the figures of the
settling run and of the model's comparison with it."""

import bisect
import json
import math
import sys
import threading

from model import CENTRE, TUNING_POINTS, WINDOW, Bench, BenchError, cycle_mean  # puts model/ on the path

import fit  # noqa: E402
import measure  # noqa: E402
import numpy  # noqa: E402
from loop_model import default_parameters  # noqa: E402

REFERENCE_HZ = 150e6
VCO_HZ = 32 * REFERENCE_HZ
STEP = 4e-12

# static points, each from its own operating point in its own process, so that the varactor gate bias has settled
# and the CCMILFD's rotation is its own (the kick on i alone excites both alike). vctrl is driven through the
# transistor filter from vcp, as in the loop
FAR_POINTS = (TUNING_POINTS[0], TUNING_POINTS[-1])
FAR_STOP = 6e-9
FAR_WINDOW = (4e-9, 6e-9)
NEAR_DELTA = 0.03
NEAR_STOP = 8e-9
NEAR_WINDOW = (6e-9, 8e-9)

# the run at the guess lasts until the divider chain has given fb edges after CHAIN_START
CHAIN_START = 4e-9
CHAIN_STOP = 12e-9

# the band search holds vctrl at vpreset and keeps the code nearest 4.80 GHz there; the search starts from the
# logic's reset code, and the first step toward 4.80 GHz assumes a bank step of 55 MHz
RESET_BAND = 8
BANK_STEP = 55e6
# the vctrl guess for the lock point assumes 600 MHz/V; the open-loop runs and the tuning fit find the point itself
NOMINAL_GAIN = 600e6

# the settling run's figure and the comparison
SETTLED_PERIODS = 20
AGREEMENT_SHARE = 0.1
REPORT_PERIODS = (1, 2, 5, 10, 20)


class SettleBench(Bench):
    """The model bench's decks, with a shared cap on the number of ngspice processes at once."""

    def __init__(self, slots):
        super().__init__()
        self.slots = slots

    def simulate(self, name, text):
        with self.slots:
            return super().simulate(name, text)


# measurements

def tuning_curve(points, guess, target=VCO_HZ, window=WINDOW, degree=3):
    """Least-squares polynomial of frequency against vctrl, the vctrl where it meets target nearest guess, and the
    coefficients in powers of (vctrl less that point), with the frequency less target as the constant."""
    coefficients = fit.polynomial(points, guess, degree)
    slope = numpy.polynomial.polynomial.polyder(coefficients)
    x = 0.0
    for _ in range(50):
        gain = fit.evaluate(list(slope), x)
        if gain <= 0:
            raise fit.FitError(f"the tuning curve falls at {guess + x:.3f} V")
        step = (fit.evaluate(coefficients, x) - target) / gain
        x -= step
        if abs(step) < 1e-9:
            break
    else:
        raise fit.FitError(f"no vctrl gives {target / 1e9:.4f} GHz")
    lock = guess + x
    if not window[0] <= lock <= window[1]:
        raise fit.FitError(f"{target / 1e9:.4f} GHz needs vctrl {lock:.3f} V, outside the window")
    shifted = [0.0] * (degree + 1)
    for power, c in enumerate(coefficients):
        for order in range(power + 1):
            shifted[order] += c * math.comb(power, order) * x ** (power - order)
    shifted[0] -= target
    return lock, shifted


def delay_after(starts, ends, period):
    """Median delay from each end edge back to the last start edge before it, modulo period."""
    starts = sorted(fit.finite(starts, "start edges"))
    delays = []
    for end in fit.finite(ends, "end edges"):
        before = [start for start in starts if start <= end]
        if before:
            delays.append((end - before[-1]) % period)
    if not delays:
        raise fit.FitError("no end edge follows a start edge")
    return float(numpy.median(delays))


def near(value, reference, period):
    """value moved by whole periods to within half a period of reference."""
    return value - period * round((value - reference) / period)


def rise_time(times, values, low, high):
    """Median time from low to high over the rising edges of a wave."""
    starts = measure.crossings(times, values, low)
    ends = measure.crossings(times, values, high)
    spans = []
    for start, following in zip(starts, starts[1:] + [math.inf]):
        later = [end for end in ends if start < end < following]
        if later:
            spans.append(later[0] - start)
    if not spans:
        raise measure.MeasureError("no rising edge passes both levels")
    return float(numpy.median(spans))


def input_network(frequencies, admittances):
    """Capacitance on vctrl with one pole behind a resistance: the share seen at high frequency, the share behind
    the resistance and the pole's time constant, from the admittance over frequency.

    C(w) = Y / (j w) = fast + slow / (1 + j w tau). The lowest frequency gives fast + slow, the highest gives fast,
    and tau is where the real part has fallen half way, interpolated in log frequency.
    """
    frequencies = fit.finite(frequencies, "frequencies")
    if len(frequencies) < 3 or len(admittances) != len(frequencies):
        raise fit.FitError("three frequencies at least, each with its admittance")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise fit.FitError("frequencies must rise")
    capacitance = [(y / (2j * math.pi * f)).real for f, y in zip(frequencies, admittances)]
    whole, fast = capacitance[0], capacitance[-1]
    if not 0 < fast < whole:
        raise fit.FitError(f"the input capacitance does not fall with frequency ({whole:.3g} to {fast:.3g} F)")
    middle = (whole + fast) / 2
    for index in range(1, len(frequencies)):
        c0, c1 = capacitance[index - 1], capacitance[index]
        if c0 >= middle > c1:
            x0, x1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            corner = math.exp(x0 + (x1 - x0) * (c0 - middle) / (c0 - c1))
            return fast, whole - fast, 1 / (2 * math.pi * corner)
    raise fit.FitError("the input capacitance never crosses half way")


def nearest_band(probes, target=VCO_HZ):
    """The code whose frequency at vpreset is nearest target, once codes on both sides of target are measured;
    otherwise None and the next code to probe. A higher code must run slower."""
    codes = sorted(probes)
    frequencies = fit.finite([probes[code] for code in codes], "probe frequencies")
    if any(later >= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise fit.FitError("a higher band code does not run slower")
    above = [code for code in codes if probes[code] >= target]
    below = [code for code in codes if probes[code] < target]
    if above and below and below[0] == above[-1] + 1:
        return min((above[-1], below[0]), key=lambda code: (abs(probes[code] - target), code)), None
    if len(codes) > 1:
        step = (frequencies[0] - frequencies[-1]) / (codes[-1] - codes[0])
    else:
        step = BANK_STEP
    if below and not above:
        following = below[0] - max(1, round((target - probes[below[0]]) / step))
    elif above and not below:
        following = above[-1] + max(1, round((probes[above[-1]] - target) / step))
    else:
        following = above[-1] + round((probes[above[-1]] - target) / step)
        following = min(max(following, above[-1] + 1), below[0] - 1)
    following = min(max(following, 0), 15)
    if following in probes:
        raise fit.FitError(f"no band code brings the VCO to {target / 1e9:.4f} GHz at vpreset "
                           f"({', '.join(f'{code}: {probes[code] / 1e9:.4f} GHz' for code in codes)})")
    return None, following


def nearest_errors(reference, feedback):
    """Feedback edge less reference edge for each reference edge, pairing each with the nearest feedback edge
    however far, so that a loop that slips gives errors up to half a period instead of no figure."""
    feedback = sorted(fit.finite(feedback, "feedback edges"))
    if not feedback or not reference:
        raise measure.MeasureError("the settling run gives no reference or no feedback edges")
    errors = []
    for edge in fit.finite(reference, "reference edges"):
        index = bisect.bisect_left(feedback, edge)
        nearest = min(feedback[max(index - 1, 0):index + 1], key=lambda other: abs(other - edge))
        errors.append(nearest - edge)
    return errors


def settle_error(errors, periods=SETTLED_PERIODS):
    """Largest |phase error| over the last periods reference periods."""
    errors = fit.finite(errors, "phase errors")
    if len(errors) < periods + 1:
        raise measure.MeasureError(f"{len(errors)} phase errors hold no {periods} settled periods")
    return max(abs(error) for error in errors[-periods:])


def compared_periods(settling, share=AGREEMENT_SHARE):
    """Index of the first reference period at which the settling run is within share of its start, or of its last
    period if it never is."""
    settling = fit.finite(settling, "settling errors")
    if not settling or abs(settling[0]) < 1e-15:
        raise measure.MeasureError("the settling run starts without a phase error")
    within = [index for index, error in enumerate(settling) if abs(error) <= share * abs(settling[0])]
    return within[0] if within else len(settling) - 1


def agreement(model, settling, share=AGREEMENT_SHARE):
    """Largest |model - settling| over the settling run's starting error, in percent, over the reference periods
    from the start to compared_periods, and that last period."""
    model = fit.finite(model, "model errors")
    last = compared_periods(settling, share)
    if len(model) <= last:
        raise measure.MeasureError(f"the model gives {len(model)} periods where {last + 1} are compared")
    worst = max(abs(model[index] - settling[index]) for index in range(last + 1))
    return 100 * worst / abs(settling[0]), last


# block runs

def vco_run(bench, name, band, trim, vctrl, stop, step_at=None):
    """The VCO loaded by the CCMILFD, its coils and the divider chain, vctrl through the filter from vcp, with an
    optional step down of NEAR_DELTA."""
    step = f"pulse(0 {-NEAR_DELTA:.4f} {step_at:.4e} 100p 100p 1 2)" if step_at else "0"
    lines = bench.vco_lines(band) + bench.ilfd_lines(trim, chain=True, outputs=False)
    lines += [f"vtune tune_level 0 {vctrl:.6f}", f"vstep tune tune_level {step}", "rtune tune vcp 100",
              bench.instance("lpf", "lpf", {"vcp": "vcp", "vctrl": "vctrl", "vss": "0"}),
              "cw_vcp vcp 0 10f", "cw_vctrl vctrl 0 15f",
              "ikick 0 tank_p pwl(0 0 20p 1m 200p 1m 220p 0)", "ikick_i 0 i_p pulse(0 1m 0 20p 20p 150p 1)"]
    vectors = ["tank", "iout", "c600", "c300", "fb", "clk75", "vctrl"]
    analysis = [f"tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}", "set wr_singlescale", "let tank = v(tank_p) - v(tank_n)",
                "let iout = v(i_p) - v(i_n)", *[f"let {vector} = v({vector})" for vector in vectors[2:]],
                f"wrdata {name}.txt {' '.join(vectors)}"]
    bench.simulate(name, bench.deck("vco loaded by the CCMILFD and the divider chain", lines, analysis))
    return bench.waves(name, vectors)


def vco_runs(bench, band, trim, guess):
    """Static frequency against the mean vctrl, the CCMILFD's delay near the guess, and the tank to fb delay and
    fb's edge at the guess."""
    runs = [(vctrl, FAR_STOP, FAR_WINDOW) for vctrl in FAR_POINTS]
    runs += [(guess - NEAR_DELTA, NEAR_STOP, NEAR_WINDOW), (guess, CHAIN_STOP, NEAR_WINDOW)]
    points, delays = [], []
    for index, (drive, stop, window) in enumerate(runs):
        waves = vco_run(bench, f"settle_vco{index}", band, trim, drive, stop)
        tank = measure.crossings(*waves["tank"], 0.0)
        frequency = fit.trapezoid_corrected(fit.window_frequencies(tank, [window])[0], STEP)
        inside = [edge for edge in tank if window[0] <= edge < window[1]]
        vctrl = cycle_mean(*waves["vctrl"], inside[0], inside[-1])
        points.append((vctrl, frequency))
        print(f"settling fit: vco at {drive:.4f} V on vcp, {vctrl:.4f} V on vctrl: {frequency / 1e9:.5f} GHz",
              file=sys.stderr)
        if index < len(FAR_POINTS):
            continue
        outputs = [edge for edge in measure.crossings(*waves["iout"], 0.0) if window[0] <= edge < window[1]]
        delays.append((frequency, delay_after(inside, outputs, 1 / frequency)))
    return points, delays, chain_delay(bench, waves, frequency)


def pick_band(bench, trim, report=None):
    """The band code that the band search would keep and a vctrl guess for 4.80 GHz there, from probes of the VCO
    loaded by the CCMILFD at vpreset."""
    probes, band = {}, RESET_BAND
    while True:
        probes[band], _ = bench.probe(band, trim, CENTRE, f"settle_band{band}")
        print(f"band search: band {band} at {CENTRE} V: {probes[band] / 1e9:.5f} GHz", file=sys.stderr)
        chosen, band = nearest_band(probes)
        if chosen is not None:
            break
    guess = CENTRE + (VCO_HZ - probes[chosen]) / NOMINAL_GAIN
    guess = min(max(guess, WINDOW[0] + NEAR_DELTA), WINDOW[1])
    if report:
        report(f"band search done, band {chosen} ({probes[chosen] / 1e9:.4f} GHz at {CENTRE} V), vctrl guess {guess:.3f} V")
    return chosen, guess


def chain_delay(bench, waves, frequency):
    """Delay from a tank crossing to fb, modulo one VCO period, and fb's rising edge from 10 to 90%."""
    tank = [edge for edge in measure.crossings(*waves["tank"], 0.0) if edge >= CHAIN_START]
    fb = [edge for edge in measure.crossings(*waves["fb"], bench.vdd / 2) if edge >= CHAIN_START]
    if not fb:
        raise BenchError("the divider chain gives no feedback edge in the run at the guess")
    return delay_after(tank, fb, 1 / frequency), rise_time(*waves["fb"], 0.1 * bench.vdd, 0.9 * bench.vdd)


def input_run(bench, band, vctrl):
    """Admittance of the VCO's vctrl input over frequency, the VCO stopped as in the model bench's filter run."""
    lines = bench.vco_lines(band, running=False)
    lines += [f"vwell well_bias 0 dc {vctrl:.4f}", "vwell_ac well_bias vctrl dc 0 ac 1"]
    analysis = ["ac dec 20 1e5 1e9", "set wr_singlescale", "let yw = -i(vwell_ac)", "wrdata settle_input.txt real(yw) imag(yw)"]
    bench.simulate("settle_input", bench.deck("vco control input, small signal", lines, analysis))
    return input_network(*read_admittance(bench.folder / "settle_input.txt"))


def read_admittance(path):
    """Frequencies and complex admittances from a wrdata file of one complex vector."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        table = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if len(table) < 3 or any(len(row) != 3 for row in table):
        raise BenchError(f"{path} does not hold rows of frequency and admittance")
    return [row[0] for row in table], [complex(row[1], row[2]) for row in table]


def chain_fit(bench, band, trim, guess):
    """Parameters of the behavioural oscillator chain, the tuning points and the gain's lags."""
    points, delays, (delay, edge) = vco_runs(bench, band, trim, guess)
    lock, coefficients = tuning_curve(points, guess)
    residual = max(abs(fit.evaluate(coefficients, vctrl - lock) + VCO_HZ - frequency) for vctrl, frequency in points)
    fast, slow, tau = input_run(bench, band, lock)
    response = bench.gain_step(band, trim, lock, "settle_gain_step")
    gate_share, gate_tau, bias_share, bias_tau = (response[key] for key in ("share", "tau", "slow", "bias_tau"))
    (low_hz, low_delay), (chain_hz, chain_delay) = delays
    slope = (chain_delay - near(low_delay, chain_delay, 1 / low_hz)) / (chain_hz - low_hz)
    chain = {"vlock": lock, "k0": coefficients[0], "k1": coefficients[1], "k2": coefficients[2], "k3": coefficients[3],
             "vlow": WINDOW[0], "vhigh": WINDOW[1], "gate_share": gate_share, "gate_tau": gate_tau,
             "bias_share": bias_share, "bias_tau": bias_tau, "cfast": fast, "cslow": slow, "tau": tau,
             "delay": delay - slope * (chain_hz - VCO_HZ), "slope": slope, "edge": edge}
    print(f"settling fit: lock at {lock:.4f} V, static gain {coefficients[1] / 1e6:.1f} MHz/V, largest residual "
          f"{residual / 1e6:.2f} MHz; gain lags {gate_share:.3f} over {gate_tau * 1e9:.1f} ns and {bias_share:.3f} over "
          f"{bias_tau * 1e9:.0f} ns; input {fast * 1e12:.3f} pF and {slow * 1e12:.3f} pF behind {tau * 1e9:.1f} ns; tank to "
          f"fb {delay * 1e12:.1f} ps at {chain_hz / 1e9:.5f} GHz, CCMILFD {slope * 1e18:+.3f} ps/MHz; fb edge "
          f"{edge * 1e12:.1f} ps", file=sys.stderr)
    return chain, points, response["lags"]


def model_measurements(bench, band, points, lags):
    """The model bench's filter, pump and preset runs at the lock point of the loop's band. The tuning points are
    the chain's own, taken with the CCMILFD running."""
    table, _ = fit.tuning_table({band: points}, CENTRE)
    band, vctrl, _ = fit.lock_point({str(band): table[str(band)]}, VCO_HZ, WINDOW, CENTRE)
    wells_at = (0.4, 0.625, 0.85, 1.075, 1.3)
    frequencies, vcp_admittance, vctrl_admittance, _, wells = bench.filter_ac(band, vctrl, wells_at)
    elements = fit.filter_elements(frequencies, vcp_admittance, vctrl_admittance)
    errors, charges = bench.pump_charges(vctrl, band)
    vpreset, thevenin = bench.preset_source()
    preset = {"vpreset_v": vpreset, "thevenin_ohm": thevenin}
    if not WINDOW[0] <= vpreset <= WINDOW[1] or not 0 < thevenin <= 5e3:
        preset = {"vpreset_v": CENTRE, "thevenin_ohm": 5e3}
    return {"table": table, "band": band, "vctrl": vctrl, "errors": errors, "charges": charges, "lags": lags,
            "currents": fit.outer_currents(errors, charges), "elements": elements, "wells": wells, "preset": preset}


def model_parameters(bench, measured):
    """The model's parameters from the block runs. The phase step trims the CCMILFD to half the VCO frequency and
    aligns its start on the model's own feedback edge, so the CCMILFD's free-running table and locking range and the
    divider delays stay at the model's defaults and do not enter."""
    defaults = default_parameters()
    ilfd = defaults["ilfd"]
    return fit.model_parameters(bench.corner, bench.vdd, measured["table"], CENTRE, (0.3, 1.5), [VCO_HZ / 2] * 8,
                                ilfd["lock_low_pct"], ilfd["lock_high_pct"], measured["errors"], measured["charges"],
                                measured["currents"], measured["elements"], measured["wells"], measured["preset"],
                                defaults["dividers"], lags=measured["lags"])


class Fitting(threading.Thread):
    """Every block run of the settling run and the model in one thread, beside the open-loop runs."""

    def __init__(self, band, trim, guess, slots, report=None):
        super().__init__()
        self.band, self.trim, self.guess, self.slots = band, trim, guess, slots
        self.report = report or (lambda text: None)
        self.result, self.error = None, None

    def run(self):
        bench = None
        try:
            bench = SettleBench(self.slots)
            chain, points, lags = chain_fit(bench, self.band, self.trim, self.guess)
            measured = model_measurements(bench, self.band, points, lags)
            parameters = model_parameters(bench, measured)
            (bench.folder / "settle_parameters.json").write_text(json.dumps({"chain": chain, "model": parameters}, indent=1) + "\n")
            self.result = {"chain": chain, "parameters": parameters, "model_band": measured["band"],
                           "model_vctrl": measured["vctrl"], "cpu": bench.cpu}
        except Exception as error:
            self.error = error
        spent = bench.cpu + bench.jitter_cpu if bench else 0.0
        self.report(f"settling fit {'failed' if self.error else 'done'}, {spent:.0f} s cpu")
