"""Edge-by-edge model of the davquad loop, with the CCMILFD's locking and pulling and the divider chain's levels."""

import bisect
import heapq
import math
import random

import numpy

REFERENCE_HZ = 150e6
SIGNALS = ("ref", "c600", "c300", "fb", "clk75", "quad_flag", "rotation")

# safe defaults of the logic while it is in reset
RESET_CONTROLS = {"band": 8, "trim": 4, "vco_en": 1, "loop_open": 1}

SCENARIO_DEFAULTS = {
    "reference_start_s": 0.0,
    "reference_gaps": [],
    "reference_phase_s": 0.0,
    "ilfd_free_offset_pct": 0.0,
    "ilfd_injection_scale": 1.0,
    "vco_offset_pct": 0.0,
    "rotation_reversed": False,
    "quad_error_deg": 0.0,
    "seed": 1,
}


def default_tuning(band, centre_hz=4.80e9, step_hz=60e6, gain_hz_per_v=590e6, flat_v=0.6):
    """Cubic tuning curve of one band about the window centre, flat at flat_v either side."""
    centre = centre_hz - step_hz * (band - 8)
    gain = gain_hz_per_v * (centre / centre_hz) ** 3
    return [centre, gain, 0.0, -gain / (3 * flat_v ** 2)]


def default_pump_table(current_a=300e-6, softness_s=200e-12, deficit=0.4):
    """Net charge against phase error for a pump that delivers 60% of I dt at small errors."""
    errors = [0, 10e-12, 25e-12, 50e-12, 100e-12, 200e-12, 300e-12, 500e-12, 700e-12, 1e-9]
    errors = sorted({sign * error for error in errors for sign in (-1, 1)})
    charges = [current_a * (e - deficit * softness_s * math.tanh(e / softness_s)) for e in errors]
    return errors, charges


def default_parameters():
    errors, charges = default_pump_table()
    return {
        "corner": "default",
        "reference_hz": REFERENCE_HZ,
        "divide_ratio": 32,
        "vdd_v": 1.8,
        "vco": {
            "centre_v": 0.9,
            "range_v": [0.3, 1.5],
            "bands": {str(band): default_tuning(band) for band in range(16)},
            "start_s": 50e-9,
            "lags": [],
        },
        "ilfd": {
            "free_hz": [2.40e9 * (1 + 0.015 * (code - 4)) for code in range(8)],
            "lock_low_pct": 3.2,
            "lock_high_pct": 5.0,
        },
        "pump": {
            "error_s": errors,
            "charge_c": charges,
            "up_a": 300e-6,
            "down_a": 300e-6,
            "floor_v": 0.15,
            "ceiling_v": 1.55,
            "tick_s": 0.25e-9,
        },
        "filter": {
            "r1_ohm": 4e3,
            "c1_f": 100e-12,
            "c2_f": 2.5e-12,
            "r3_ohm": 2e3,
            "c3_f": 0.2e-12,
            "well_f": [[0.4, 0.83e-12], [1.3, 0.37e-12]],
            "vctrl_current_a": 0.0,
        },
        "preset": {"vpreset_v": 0.85, "thevenin_ohm": 5e3},
        "dividers": {"c600_delay_s": 150e-12, "tspc_delay_s": 100e-12},
    }


def interpolate(points, x):
    """Piecewise-linear through sorted (x, y) points, held flat outside them."""
    xs = [point[0] for point in points]
    if x <= xs[0]:
        return points[0][1]
    if x >= xs[-1]:
        return points[-1][1]
    index = bisect.bisect_right(xs, x)
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def expm1_over(rate, span):
    """(exp(rate span) - 1) / rate, which tends to span as rate goes to zero."""
    product = rate * span
    if abs(product) < 1e-8:
        return span * (1 + product / 2)
    return math.expm1(product) / rate


def second_integral(rate, span):
    """(exp(rate span) - 1 - rate span) / rate^2, which tends to span^2 / 2."""
    product = rate * span
    if abs(product) < 1e-2:
        return span * span * (0.5 + product / 6 + product * product / 24 + product ** 3 / 120)
    return (math.expm1(product) - product) / (rate * rate)


class Tuning:
    """VCO frequency against vctrl for every band, as polynomials in vctrl less the window centre."""

    def __init__(self, vco, offset_pct):
        self.centre = vco["centre_v"]
        self.low, self.high = vco["range_v"]
        self.scale = 1 + offset_pct / 100
        self.bands = {int(band): list(coefficients) for band, coefficients in vco["bands"].items()}
        if sorted(self.bands) != list(range(16)):
            raise ValueError("the tuning table must hold bands 0 to 15")

    def frequency(self, band, vctrl):
        x = min(max(vctrl, self.low), self.high) - self.centre
        return self.scale * sum(c * x ** power for power, c in enumerate(self.bands[band]))

    def gain(self, band, vctrl):
        if not self.low < vctrl < self.high:
            return 0.0
        x = vctrl - self.centre
        return self.scale * sum(power * c * x ** (power - 1) for power, c in enumerate(self.bands[band]) if power)


class Filter:
    """The third-order filter with the preset path and the VCO's own current into vctrl, solved exactly between
    events in modal form.

    The VCO tunes on its control, which is vctrl less the shares of a vctrl step that the varactor gate bias has
    not yet recovered. Each lag k is a state x_k with dx_k/dt = (vctrl - x_k) / tau_k, and the control is
    (1 - sum of shares) vctrl + sum of share_k x_k, which equals vctrl at rest.
    """

    def __init__(self, values, preset, lags=()):
        self.r1, self.c1, self.c2 = values["r1_ohm"], values["c1_f"], values["c2_f"]
        self.r3, self.c3 = values["r3_ohm"], values["c3_f"]
        self.well = sorted(tuple(point) for point in values["well_f"])
        self.vctrl_current = values.get("vctrl_current_a", 0.0)
        self.vpreset = preset["vpreset_v"]
        self.preset_siemens = 1 / preset["thevenin_ohm"]
        self.lags = [(float(share), float(tau)) for share, tau in lags]
        if any(tau <= 0 or not 0 <= share < 1 for share, tau in self.lags) or sum(s for s, _ in self.lags) >= 1:
            raise ValueError(f"lags need shares from 0 to below 1 in sum and positive time constants: {self.lags}")
        self.size = 3 + len(self.lags)
        self.cache = {}

    def vctrl_capacitance(self, vctrl):
        """C3 with the VCO's wells, rounded to 1 fF so that the modal forms can be kept."""
        return round((self.c3 + interpolate(self.well, vctrl)) * 1e15) / 1e15

    def control_weights(self):
        """Weights of the states in the VCO's control."""
        weights = [0.0, 0.0, 1 - sum(share for share, _ in self.lags)]
        return weights + [share for share, _ in self.lags]

    def control(self, state):
        return sum(w * v for w, v in zip(self.control_weights(), state))

    def modes(self, preset_on, c3_total):
        key = (preset_on, c3_total)
        if key not in self.cache:
            g1, g3 = 1 / self.r1, 1 / self.r3
            gp = self.preset_siemens if preset_on else 0.0
            matrix = numpy.zeros((self.size, self.size))
            matrix[:3, :3] = [
                [-g1 / self.c1, g1 / self.c1, 0.0],
                [g1 / self.c2, -(g1 + g3 + gp) / self.c2, g3 / self.c2],
                [0.0, g3 / c3_total, -g3 / c3_total],
            ]
            for index, (_, tau) in enumerate(self.lags, 3):
                matrix[index, 2], matrix[index, index] = 1 / tau, -1 / tau
            rates, vectors = numpy.linalg.eig(matrix)
            order = numpy.argsort(rates.real)
            rates, vectors = rates.real[order], vectors.real[:, order]
            inverse = numpy.linalg.inv(vectors)
            control = numpy.array(self.control_weights()) @ vectors
            self.cache[key] = ([float(r) for r in rates], vectors.tolist(), inverse.tolist(), gp, c3_total,
                               control.tolist())
        return self.cache[key]


class Interval:
    """Filter state and drive held from one event to the next, evaluated at an offset into it."""

    def __init__(self, modes, state, current, vpreset, c2, vctrl_current=0.0):
        self.rates, self.vectors, inverse, gp, c3_total, self.weights = modes
        size = len(self.rates)
        drive = [0.0, (current + gp * vpreset) / c2, vctrl_current / c3_total] + [0.0] * (size - 3)
        self.start = [sum(inverse[i][j] * state[j] for j in range(size)) for i in range(size)]
        self.forcing = [sum(inverse[i][j] * drive[j] for j in range(size)) for i in range(size)]

    def state(self, span):
        modal = [math.exp(r * span) * z + w * expm1_over(r, span)
                 for r, z, w in zip(self.rates, self.start, self.forcing)]
        return [sum(row[j] * modal[j] for j in range(len(modal))) for row in self.vectors]

    def combination(self, row, span):
        return sum(row[j] * (math.exp(r * span) * z + w * expm1_over(r, span))
                   for j, (r, z, w) in enumerate(zip(self.rates, self.start, self.forcing)))

    def combination_integral(self, row, span):
        return sum(row[j] * (z * expm1_over(r, span) + w * second_integral(r, span))
                   for j, (r, z, w) in enumerate(zip(self.rates, self.start, self.forcing)))

    def vctrl(self, span):
        return self.combination(self.vectors[2], span)

    def vctrl_integral(self, span):
        return self.combination_integral(self.vectors[2], span)

    def control(self, span):
        return self.combination(self.weights, span)

    def control_integral(self, span):
        return self.combination_integral(self.weights, span)


class LoopModel:
    def __init__(self, parameters):
        settings = dict(SCENARIO_DEFAULTS)
        settings.update(parameters)
        self.settings = settings
        self.reference_period = 1 / settings["reference_hz"]
        self.ratio = settings["divide_ratio"]
        self.tuning = Tuning(settings["vco"], settings["vco_offset_pct"])
        self.vco_start = settings["vco"]["start_s"]

        ilfd = settings["ilfd"]
        if len(ilfd["free_hz"]) != 8:
            raise ValueError("the CCMILFD table must hold eight trim codes")
        offset = 1 + settings["ilfd_free_offset_pct"] / 100
        self.ilfd_free = [f * offset for f in ilfd["free_hz"]]
        self.lock_low = ilfd["lock_low_pct"] / 100 * settings["ilfd_injection_scale"]
        self.lock_high = ilfd["lock_high_pct"] / 100 * settings["ilfd_injection_scale"]

        pump = settings["pump"]
        table = sorted(zip(pump["error_s"], pump["charge_c"]))
        if len(table) < 3 or table[0][0] >= 0 or table[-1][0] <= 0:
            raise ValueError("the pump table must span both signs of phase error")
        self.pump_table = table
        self.up_current, self.down_current = pump["up_a"], pump["down_a"]
        self.floor, self.ceiling = pump["floor_v"], pump["ceiling_v"]
        self.tick = pump["tick_s"]

        self.filter = Filter(settings["filter"], settings["preset"], settings["vco"].get("lags", []))
        self.c600_delay = settings["dividers"]["c600_delay_s"]
        self.tspc_delay = settings["dividers"]["tspc_delay_s"]

        generator = random.Random(settings["seed"])
        self.gaps = sorted(tuple(gap) for gap in settings["reference_gaps"])
        self.reference_origin = settings["reference_start_s"] + settings["reference_phase_s"]
        self.reference_index = max(0, math.ceil((settings["reference_start_s"] - self.reference_origin) / self.reference_period))
        self.reference_falls = []

        # loop state at the last event
        self.time = 0.0
        self.voltages = [self.filter.vpreset] * self.filter.size
        self.ilfd_phase = generator.uniform(0, 2)
        self.vco_phase = generator.uniform(0, 1)
        self.crossings = 0
        self.controls = dict(RESET_CONTROLS)
        self.vco_running = bool(self.controls["vco_en"])
        self.vco_generation = 0
        self.pfd = "idle"
        self.pulse_start = 0.0
        self.pulse_id = 0
        self.armed = False
        self.last_error = float("nan")
        self.locked = False
        self.now = 0.0
        self.interval = None

        self.events = []
        self.sequence = 0
        self.outputs = []
        if not settings["rotation_reversed"]:
            self.emit(0.0, "rotation", 1)
        if abs(settings["quad_error_deg"]) > 6:
            self.emit(0.0, "quad_flag", 1)
        self.begin_interval()

    # event queues

    def schedule(self, time, priority, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, priority, self.sequence, kind, data))

    def emit(self, time, name, level):
        self.sequence += 1
        heapq.heappush(self.outputs, (time, self.sequence, name, level))

    def in_gap(self, time):
        return any(start <= time < stop for start, stop in self.gaps)

    def next_reference(self):
        """Time and kind of the next reference edge; a pulse whose rising edge falls in a gap is missing."""
        while True:
            rise = self.reference_origin + self.reference_index * self.reference_period
            if not self.in_gap(rise):
                break
            self.reference_index += 1
        if self.reference_falls and self.reference_falls[0] <= rise:
            return self.reference_falls[0], "ref_fall"
        return rise, "ref_rise"

    # public interface

    def control(self, time_s, band, trim, vco_en, loop_open):
        if time_s < self.now:
            raise ValueError(f"control at {time_s:.6e} s comes before {self.now:.6e} s")
        if not 0 <= int(band) <= 15 or not 0 <= int(trim) <= 7:
            raise ValueError(f"band {band} or trim {trim} out of range")
        levels = {"band": int(band), "trim": int(trim), "vco_en": int(bool(vco_en)), "loop_open": int(bool(loop_open))}
        self.schedule(time_s, 0, "control", levels)

    def run_until(self, time_s):
        if time_s < self.now:
            raise ValueError(f"run_until({time_s:.6e}) goes back from {self.now:.6e} s")
        while True:
            reference_time, reference_kind = self.next_reference()
            event_time = self.events[0][0] if self.events else math.inf
            upcoming = min(event_time, reference_time)
            self.cross_until(min(upcoming, time_s))
            event_time = self.events[0][0] if self.events else math.inf
            upcoming = min(event_time, reference_time)
            if upcoming > time_s:
                break
            if event_time <= reference_time:
                time, _, _, kind, data = heapq.heappop(self.events)
            else:
                time, kind, data = reference_time, reference_kind, None
            self.advance(time)
            self.handle(time, kind, data)
            self.begin_interval()
        self.now = time_s
        edges = []
        while self.outputs and self.outputs[0][0] <= time_s:
            time, _, name, level = heapq.heappop(self.outputs)
            edges.append((time, name, level))
        return edges

    def vco_hz(self):
        if not self.vco_running:
            return 0.0
        return self.tuning.frequency(self.controls["band"], self.interval.control(self.now - self.time))

    def ilfd_locked(self):
        return self.lock_state(self.vco_hz())

    def phase_error_s(self):
        """Feedback edge less reference edge of the last completed PFD pulse; positive when fb is late."""
        return self.last_error

    def vctrl_v(self):
        return self.interval.vctrl(self.now - self.time)

    def vco_cycles(self):
        """VCO cycles since time zero, from the phase tracked between events."""
        return self.vco_phase + self.vco_phase_advance(self.now - self.time)

    # oscillators

    def ilfd_free_hz(self):
        return self.ilfd_free[self.controls["trim"]]

    def lock_state(self, vco_hz):
        if vco_hz <= 0:
            return False
        half, free = vco_hz / 2, self.ilfd_free_hz()
        return free * (1 - self.lock_low) <= half <= free * (1 + self.lock_high) and self.lock_low + self.lock_high > 0

    def ilfd_hz(self, vco_hz):
        """Mean CCMILFD output frequency by Adler's relation, with its lopsided locking range."""
        free = self.ilfd_free_hz()
        if vco_hz <= 0:
            return free
        half = vco_hz / 2
        if self.lock_state(vco_hz):
            return half
        detuning = half - free
        lock = free * (self.lock_high if detuning > 0 else self.lock_low)
        return half - math.copysign(math.sqrt(detuning * detuning - lock * lock), detuning)

    def begin_interval(self):
        """Drive and oscillator rates held until the next event."""
        vctrl = self.voltages[2]
        preset_on = bool(self.controls["loop_open"])
        modes = self.filter.modes(preset_on, self.filter.vctrl_capacitance(vctrl))
        self.interval = Interval(modes, self.voltages, self.pump_current(), self.filter.vpreset, self.filter.c2,
                                 self.filter.vctrl_current)
        band = self.controls["band"]
        control = self.filter.control(self.voltages)
        if self.vco_running:
            self.vco_start_hz = self.tuning.frequency(band, control)
            self.vco_gain = self.tuning.gain(band, control)
        else:
            self.vco_start_hz = self.vco_gain = 0.0
        self.locked = self.lock_state(self.vco_start_hz)
        self.ilfd_rate = None if self.locked else self.ilfd_hz(self.vco_start_hz)
        self.control_start = control

    def pump_current(self):
        """Pump current while a pulse is open, cut back near the rails of its compliance."""
        vcp = self.voltages[1]
        if self.controls["loop_open"] or self.pfd == "idle":
            return 0.0
        if self.pfd == "up":
            return self.up_current * min(max((self.ceiling - vcp) / 0.2, 0.0), 1.0)
        return -self.down_current * min(max((vcp - self.floor) / 0.2, 0.0), 1.0)

    def vco_phase_advance(self, span):
        if not self.vco_running:
            return 0.0
        deviation = self.interval.control_integral(span) - self.control_start * span
        return self.vco_start_hz * span + self.vco_gain * deviation

    def ilfd_phase_advance(self, span):
        if self.locked:
            return self.vco_phase_advance(span) / 2
        return self.ilfd_rate * span

    def ilfd_rate_at(self, span):
        if self.locked:
            return (self.vco_start_hz + self.vco_gain * (self.interval.control(span) - self.control_start)) / 2
        return self.ilfd_rate

    def advance(self, time):
        span = time - self.time
        if span < 0:
            raise RuntimeError("event order broken")
        if span > 0:
            self.ilfd_phase += self.ilfd_phase_advance(span)
            self.vco_phase += self.vco_phase_advance(span)
            self.voltages = self.interval.state(span)
        self.time = time

    # divider chain

    def cross_until(self, limit):
        """Divider edges from every CCMILFD half-cycle pair completed by limit, on the state of the last event."""
        while True:
            target = 2 * (self.crossings + 1)
            span = limit - self.time
            if span < 0 or self.ilfd_phase + self.ilfd_phase_advance(span) < target:
                return
            crossing = self.time + self.solve_crossing(target, span)
            self.crossings += 1
            self.divider_edges(crossing, self.crossings)
            if self.events:
                limit = min(limit, self.events[0][0])

    def solve_crossing(self, target, limit_span):
        low, high = 0.0, limit_span
        rate = self.ilfd_rate_at(0.0)
        span = min(max((target - self.ilfd_phase) / rate, low), high) if rate > 0 else high / 2
        for _ in range(40):
            error = self.ilfd_phase + self.ilfd_phase_advance(span) - target
            if error < 0:
                low = span
            else:
                high = span
            rate = self.ilfd_rate_at(span)
            step = error / rate if rate > 0 else 0.0
            candidate = span - step
            if not low <= candidate <= high:
                candidate = (low + high) / 2
            if abs(candidate - span) < 1e-17:
                return candidate
            span = candidate
        return span

    def divider_edges(self, crossing, count):
        time = crossing + self.c600_delay
        self.emit(time, "c600", count % 2)
        if count % 2 == 0:
            return
        time += self.tspc_delay
        self.emit(time, "c300", int(count % 4 == 1))
        if count % 4 != 1:
            return
        time += self.tspc_delay
        rising = count % 8 == 1
        self.emit(time, "fb", int(rising))
        if rising:
            self.schedule(time, 3, "fb_rise")
        else:
            self.schedule(time, 3, "fb_fall")
        if not rising:
            return
        self.emit(time + self.tspc_delay, "clk75", int(count % 16 == 1))

    # event handling

    def handle(self, time, kind, data):
        if kind == "control":
            self.apply_controls(time, data)
        elif kind == "vco_start":
            if self.controls["vco_en"] and data == self.vco_generation:
                self.vco_running = True
        elif kind == "ref_rise":
            self.emit(time, "ref", 1)
            self.reference_falls.append(time + self.reference_period / 2)
            self.reference_index += 1
            self.pfd_reference(time)
        elif kind == "ref_fall":
            self.emit(time, "ref", 0)
            self.reference_falls.pop(0)
        elif kind == "fb_rise":
            self.pfd_feedback(time)
        elif kind == "tick":
            if data != self.pulse_id or self.pfd == "idle":
                return
            self.schedule(time + self.tick, 4, "tick", self.pulse_id)

    def apply_controls(self, time, levels):
        previous = self.controls
        self.controls = levels
        if levels["vco_en"] and not previous["vco_en"]:
            self.vco_generation += 1
            self.schedule(time + self.vco_start, 1, "vco_start", self.vco_generation)
        if not levels["vco_en"]:
            self.vco_running = False
        if levels["loop_open"] != previous["loop_open"]:
            self.pfd = "idle"
            self.armed = False

    def open_pulse(self, time, direction):
        self.pfd = direction
        self.pulse_start = time
        self.pulse_id += 1
        self.schedule(time + self.tick, 4, "tick", self.pulse_id)

    def pfd_reference(self, time):
        if self.controls["loop_open"]:
            return
        if not self.armed:
            self.armed = True
            self.open_pulse(time, "up")
        elif self.pfd == "idle":
            self.open_pulse(time, "up")
        elif self.pfd == "dn":
            self.close_pulse(self.pulse_start - time)

    def pfd_feedback(self, time):
        if self.controls["loop_open"] or not self.armed:
            return
        if self.pfd == "idle":
            self.open_pulse(time, "dn")
        elif self.pfd == "up":
            self.close_pulse(time - self.pulse_start)

    def table_charge(self, error):
        """Net pump charge for a phase error, carried on at the pump current beyond the table."""
        first, last = self.pump_table[0], self.pump_table[-1]
        if error > last[0]:
            return last[1] + self.up_current * (error - last[0])
        if error < first[0]:
            return first[1] - self.down_current * (first[0] - error)
        return interpolate(self.pump_table, error)

    def close_pulse(self, error):
        """End a pulse and add the table's charge less what the open pulse already delivered."""
        delivered = self.up_current * error if error > 0 else self.down_current * error
        correction = self.table_charge(error) - delivered
        self.voltages = list(self.voltages)
        self.voltages[1] += correction / self.filter.c2
        self.last_error = error
        self.pfd = "idle"
