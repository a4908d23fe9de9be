#!/usr/bin/env python3
"""Pump bench: reference buffer, PFD, charge pump and loop filter with the VCO as load.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints its figures as 'name = number'.
"""

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import measure
from settle import NOMINAL_GAIN, RESET_BAND, nearest_band  # puts model/ on the path

import fit  # noqa: E402

# the vco level above the drawn core, which signoff does not supply
PARENT = Path(__file__).resolve().parent.parent / "netlist" / "vco.spice"

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
PUMP_CURRENT = 300e-6
WINDOW = (0.4, 1.3)
ERRORS_PS = [20, 50, 100, 250, 1000]
CLOSING_LAGS_PS = [0, 50, 250, 1000]
CLOSING_LEADS_PS = [1000, 3000]

# the band search holds vctrl at vpreset and keeps the code nearest 4.80 GHz there, starting from the logic's reset
# code; this bench's VCO carries its coil alone, so its code can sit one away from the loop's
VCO_HZ = 32 * REFERENCE_HZ
VPRESET = 0.85
SEARCH_WARM = 4e-9
SEARCH_STOP = 6.5e-9
SEARCH_STEP = 4e-12
SEARCH_DELTA = 0.02
KVCO_STEP = 0.01
SOURCE_EDGE = 100e-12


class BenchError(RuntimeError):
    pass


# measurement

def window_integral(times, values, start, stop):
    """Trapezoidal integral of a sampled wave over [start, stop], interpolating at both ends."""
    measure.check_wave(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} lies outside the wave ({times[0]:g} to {times[-1]:g})")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        slope = (values[index] - values[index - 1]) / span
        at_left = values[index - 1] + slope * (left - times[index - 1])
        at_right = values[index - 1] + slope * (right - times[index - 1])
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def value_at(times, values, time):
    """The wave at one time, by linear interpolation."""
    if not times[0] <= time <= times[-1]:
        raise measure.MeasureError(f"time {time:g} lies outside the wave ({times[0]:g} to {times[-1]:g})")
    index = max(1, bisect.bisect_left(times, time))
    span = times[index] - times[index - 1]
    share = (time - times[index - 1]) / span if span > 0 else 0.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def period_charges(times, current, voltage, capacitance, edges, lead=1.5e-9):
    """Net charge of each reference period, from lead before each edge to lead before the next.

    The current is measured at the filter input, so the charge still held on the pump's own output
    capacitance at the end of the window is added from the change of the output voltage.
    """
    if capacitance < 0:
        raise measure.MeasureError(f"output capacitance {capacitance:g} F is negative")
    charges = []
    for edge in edges:
        start, stop = edge - lead, edge - lead + PERIOD
        held = capacitance * (value_at(times, voltage, stop) - value_at(times, voltage, start))
        charges.append(window_integral(times, current, start, stop) + held)
    return charges


def cycle_average(times, values, edges):
    """Mean of the wave over each cycle between consecutive edges, placed at the middle of the cycle.

    Averaging over whole VCO cycles removes the tank's own ripple on vctrl at the VCO frequency and its
    harmonics, which a window of whole reference periods would not, because the VCO is not locked here.
    """
    measure.check_wave(times, values)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} edges are too few for cycle averages")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise measure.MeasureError("the edges lie outside the wave")
    running = [0.0]
    for index in range(1, len(times)):
        running.append(running[-1] + 0.5 * (values[index] + values[index - 1]) * (times[index] - times[index - 1]))

    def integral_to(time):
        index = max(1, bisect.bisect_left(times, time))
        at_time = value_at(times, values, time)
        return running[index - 1] + 0.5 * (values[index - 1] + at_time) * (time - times[index - 1])

    middles, means = [], []
    for first, second in zip(edges, edges[1:]):
        if second <= first:
            raise measure.MeasureError("edges do not advance in time")
        middles.append((first + second) / 2)
        means.append((integral_to(second) - integral_to(first)) / (second - first))
    return middles, means


def fourier_amplitude(times, values, frequency, start, periods):
    """Amplitude of the component at frequency over whole periods from start.

    The wave is taken as piecewise linear between samples, and a constant, a straight line and the tone are
    fitted together by least squares, because a slow drift of the filter would otherwise read as a component at
    the fundamental, and a line fitted alone would take part of the tone with it.
    """
    measure.check_wave(times, values)
    if periods < 1 or periods != int(periods):
        raise measure.MeasureError(f"{periods} is not a whole number of periods")
    stop = start + periods / frequency
    if not times[0] <= start or stop > times[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} lies outside the wave ({times[0]:g} to {times[-1]:g})")
    omega = 2 * math.pi * frequency
    length, middle = stop - start, (start + stop) / 2
    ramp_moment = cosine_moment = sine_moment = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
        at_left = values[index - 1] + slope * (left - times[index - 1])
        at_right = values[index - 1] + slope * (right - times[index - 1])
        centre = (at_left + at_right) / 2
        ramp_moment += (right - left) / 6 * (at_left * (left - middle) + 4 * centre * ((left + right) / 2 - middle)
                                             + at_right * (right - middle))
        sin_left, sin_right = math.sin(omega * left), math.sin(omega * right)
        cos_left, cos_right = math.cos(omega * left), math.cos(omega * right)
        cosine_moment += (at_right * sin_right - at_left * sin_left) / omega + slope * (cos_right - cos_left) / omega ** 2
        sine_moment += -(at_right * cos_right - at_left * cos_left) / omega + slope * (sin_right - sin_left) / omega ** 2

    # normal equations for the line (in t - middle), cosine and sine; the constant is orthogonal to all three
    cross_cos, cross_sin = length * math.sin(omega * start) / omega, -length * math.cos(omega * start) / omega
    gram = [[length ** 3 / 12, cross_cos, cross_sin], [cross_cos, length / 2, 0.0], [cross_sin, 0.0, length / 2]]
    solution = solve3(gram, [ramp_moment, cosine_moment, sine_moment])
    return math.hypot(solution[1], solution[2])


def solve3(matrix, right):
    """Solution of a 3 by 3 linear system by Cramer's rule."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(matrix)
    if whole == 0:
        raise measure.MeasureError("singular fit")
    answer = []
    for column in range(3):
        replaced = [[right[row] if col == column else matrix[row][col] for col in range(3)] for row in range(3)]
        answer.append(determinant(replaced) / whole)
    return answer


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz=REFERENCE_HZ):
    """Sideband of a VCO whose control carries a tone of amplitude_v at reference_hz.

    The tone swings the frequency by gain times amplitude, a modulation index of that over reference_hz, and at
    small index each sideband stands at half the index below the carrier.
    """
    if gain_hz_per_v <= 0 or reference_hz <= 0:
        raise measure.MeasureError(f"gain {gain_hz_per_v:g} Hz/V and reference {reference_hz:g} Hz must be positive")
    if amplitude_v <= 0:
        raise measure.MeasureError(f"ripple amplitude {amplitude_v:g} V must be positive")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz))


def charge_gain(charge_ahead, charge_behind, error, current=PUMP_CURRENT):
    """Net charge against the ideal pump from a pair of periods with the reference ahead and behind by error.

    Taking the difference of the pair removes the pump's static charge.
    """
    if error <= 0 or current <= 0:
        raise measure.MeasureError(f"error {error:g} s and current {current:g} A must be positive")
    return (charge_ahead - charge_behind) / (2 * current * error)


def zero_charge_error(points):
    """Phase error at which the net charge crosses zero, by linear interpolation of (error, charge) points."""
    points = sorted(points)
    if len(points) < 2:
        raise measure.MeasureError("two points are needed for the zero-charge error")
    for (e0, q0), (e1, q1) in zip(points, points[1:]):
        if q0 == 0:
            return e0
        if (q0 < 0) != (q1 < 0) or q1 == 0:
            return e0 + (e1 - e0) * (0 - q0) / (q1 - q0)
    raise measure.MeasureError("the net charge does not cross zero between the points")


def worst_mismatch_pct(up, down):
    """Largest up-down mismatch over a sweep, as a share of the mean of the two currents."""
    if len(up) != len(down) or not up:
        raise measure.MeasureError(f"{len(up)} up and {len(down)} down currents")
    if any(value <= 0 for value in [*up, *down]):
        raise measure.MeasureError("a pump current is not positive")
    return max(200 * abs(u - d) / (u + d) for u, d in zip(up, down))


def divider(open_voltage, short_current, vdd):
    """Thevenin resistance and own current of a two-resistor divider from its open voltage and short current."""
    if not 0 < open_voltage < vdd or short_current <= 0:
        raise measure.MeasureError(f"open voltage {open_voltage:g} V and short current {short_current:g} A do not fit a divider")
    thevenin = open_voltage / short_current
    top = thevenin * vdd / open_voltage
    return thevenin, (vdd - open_voltage) / top


def pulse_widths(times, values, level, start, stop):
    """Widths of the high pulses that start inside [start, stop)."""
    rises = [t for t in measure.crossings(times, values, level, rising=True) if start <= t < stop]
    falls = measure.crossings(times, values, level, rising=False)
    widths = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise measure.MeasureError(f"the pulse that rises at {rise:g} never falls")
        widths.append(later[0] - rise)
    return widths


def first_pulse(times, values, level, start, stop):
    """Rise time and width of the first high pulse that starts inside [start, stop), or None."""
    rises = [t for t in measure.crossings(times, values, level, rising=True) if start <= t < stop]
    if not rises:
        return None
    falls = [t for t in measure.crossings(times, values, level, rising=False) if t > rises[0]]
    if not falls:
        raise measure.MeasureError(f"the pulse that rises at {rises[0]:g} never falls")
    return rises[0], falls[0] - rises[0]


def first_is_up(up, down):
    """Whether the up pulse came first, from the (rise, width) of both first pulses, None for one that never came."""
    if up is None and down is None:
        raise measure.MeasureError("neither an up nor a down pulse after closing")
    if up is None or down is None:
        return down is None
    return up[0] <= down[0]


def closing_error(up, down, lag):
    """Up time left over after the first pulse pair less the feedback lag.

    The pair ends together at the reset, so the up pulse outlasts the down pulse by exactly the lag when the
    feedback edge is counted. A feedback edge that is ignored leaves the up pulse running for a whole period.
    """
    if up is None or down is None:
        raise measure.MeasureError("the first up pulse after closing has no down pulse to end it")
    return abs(up[1] - down[1] - lag)


# decks

def subckt_ports(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"no .subckt {name} in {netlist}")
    return [port for port in match.group(1).split() if "=" not in port]


def vco_instance(settings, name, vctrl, enabled):
    """The VCO on its coil, band code of the corner, fed with a 20 uA bias current."""
    nodes = {"vctrl": vctrl, "tank_p": f"{name}_p", "tank_n": f"{name}_n", "ib": f"{name}_ib", "vdd": "vdd", "vss": "0",
             "vco_en": "level_on" if enabled else "0"}
    for bit in range(4):
        nodes[f"band{bit}"] = "level_on" if (settings["band"] >> bit) & 1 else "0"
    ports = subckt_ports(PARENT, "vco")
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BenchError(f"vco ports {unknown} are unknown to the pump bench")
    # without an enable input the tail is stopped by taking away its bias
    bias = "20u" if enabled or "vco_en" in ports else "0"
    lines = [f"x{name} {' '.join(nodes[port] for port in ports)} vco",
             f"xcoil_{name} {name}_p {name}_n vdd coil l=2.6n f0=4.8g csub=30f",
             f"i{name}_ib vdd {name}_ib {bias}"]
    if enabled:
        lines.append(f".ic v({name}_p)={settings['vdd'] + 0.05} v({name}_n)={settings['vdd'] - 0.05}")
    return lines


def head(settings, title):
    vdd = settings["vdd"]
    return [f"* pump bench, {title}, {settings['corner']}", f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"',
            f'.include "{PARENT}"', f"vsupply vdd 0 {vdd}", f"vlevel level_on 0 {vdd}"]


def edge_pwl(vdd, rises):
    """Source levels with a rise at each time, high for half a period or until shortly before the next rise."""
    if any(later - earlier <= 3 * SOURCE_EDGE for earlier, later in zip(rises, rises[1:])):
        raise BenchError("source edges are too close together")
    points = ["0 0"]
    for index, rise in enumerate(rises):
        fall = rise + PERIOD / 2
        if index + 1 < len(rises):
            fall = min(fall, rises[index + 1] - 2 * SOURCE_EDGE)
        points += [f"{rise:.6e} 0", f"{rise + SOURCE_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + SOURCE_EDGE:.6e} 0"]
    return " ".join(points)


def loop_chain(settings, ref_rises, fb_rises, opens, vctrl, vco_running):
    """ref and fb sources through refbuf drivers, pfd, cp, lpf and the VCO, each block on its own supply."""
    vdd = settings["vdd"]
    lines = [
        "vref_supply vdd_ref 0 {0}".format(vdd), "vpfd_supply vdd_pfd 0 {0}".format(vdd), "vcp_supply vdd_cp 0 {0}".format(vdd),
        "", "* reference and feedback, equal drivers so the source times set the phase error",
        f"vref_source ref_source 0 pwl({edge_pwl(vdd, ref_rises)})", "rref_source ref_source ref_in 200",
        "xrefbuf ref_in ref vdd_ref 0 refbuf",
        f"vfb_source fb_source 0 pwl({edge_pwl(vdd, fb_rises)})", "rfb_source fb_source fb_in 200",
        "xfbbuf fb_in fb vdd 0 refbuf",
    ]
    if opens:
        points = []
        for rise, fall in opens:
            points += [f"0 {vdd}"] if rise <= 0 else [f"{rise - 100e-12:.6e} 0", f"{rise:.6e} {vdd}"]
            points += [f"{fall:.6e} {vdd}", f"{fall + 100e-12:.6e} 0"]
        lines.append(f"vloop_open loop_open_level 0 pwl({' '.join(points)})")
    else:
        lines.append("vloop_open loop_open_level 0 0")
    lines += [
        "rloop_open loop_open_level loop_open 1k",
        "", "* pump with its own bias and preset divider",
        "icp_ib vdd cp_ib 20u",
        "xpfd ref fb loop_open up upb dn dnb vdd_pfd 0 pfd",
        "xcp up upb dn dnb vcp loop_open vpreset cp_ib vdd_cp 0 cp",
        "vcharge vcp vcp_filter 0",
        "xlpf vcp_filter vctrl 0 lpf",
        *vco_instance(settings, "vco", "vctrl", vco_running),
        f".ic v(vcp)={vctrl:.4f} v(vcp_filter)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xlpf.nz)={vctrl:.4f}",
    ]
    return lines


def static_deck(settings, waves):
    """Pump currents across the window with the switches held, and the preset divider open and shorted."""
    vdd = settings["vdd"]
    lines = head(settings, "static") + [
        "iup_ib vdd up_ib 20u", "idn_ib vdd dn_ib 20u", "iopen_ib vdd open_ib 20u", "ishort_ib vdd short_ib 20u",
        "vhold hold 0 0.85", "vup_meter hold vcp_up 0", "vdn_meter hold vcp_dn 0",
        "xcp_up level_on 0 0 level_on vcp_up 0 preset_up up_ib vdd 0 cp",
        "xcp_dn 0 level_on level_on 0 vcp_dn 0 preset_dn dn_ib vdd 0 cp",
        "* preset pin left open, then shorted to ground, with the loop open",
        "xcp_open 0 level_on 0 level_on vcp_open level_on preset_open open_ib vdd 0 cp",
        "xcp_short 0 level_on 0 level_on vcp_short level_on preset_short short_ib vdd 0 cp",
        "vshort preset_short 0 0",
        "cload_open vcp_open 0 1p", "cload_short vcp_short 0 1p",
        "* both currents on dump, output driven by a small signal",
        "iidle_ib vdd idle_ib 20u",
        "xcp_idle 0 level_on 0 level_on vcp_idle 0 preset_idle idle_ib vdd 0 cp",
        "vidle vcp_idle 0 dc 0.85 ac 1",
        ".control",
        "set wr_singlescale",
        "op",
        "let preset_open_v = v(preset_open)",
        "let preset_short_a = i(vshort)",
        'echo "preset_open_v = $&preset_open_v"',
        'echo "preset_short_a = $&preset_short_a"',
        "ac lin 1 10meg 10meg",
        "let output_f = abs(imag(i(vidle)))/(2*pi*10e6)",
        'echo "output_f = $&output_f"',
        f"dc vhold {WINDOW[0]} {WINDOW[1] + 1e-6} 0.05",
        "let up_a = -i(vup_meter)",
        "let dn_a = i(vdn_meter)",
        f"wrdata {waves} up_a dn_a",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_plan():
    """Source phase errors period by period, and the loop_open intervals.

    Two periods open, a closing period whose 0.8 ns up pulse arms the fb input, two settling periods, the sweep,
    then the loop opens for one period and closes again with fb 1 ns ahead of ref, which a plain PFD would
    answer with a down pulse.
    """
    sweep = [0.0]
    for error in ERRORS_PS:
        sweep += [error * 1e-12, -error * 1e-12]
    sweep.append(0.0)
    errors = [-1e-9, -1e-9, 0.8e-9, 0.0, 0.0] + sweep + [0.0, -1e-9, 0.0]
    reopen = len(errors) - 3
    return errors, 5, [(0, 1.5), (reopen - 0.5, reopen + 0.5)], reopen + 1


def charge_deck(settings, waves, start):
    errors, sweep_from, open_spans, reclosed = charge_plan()
    ref_rises = [start + index * PERIOD for index in range(len(errors))]
    fb_rises = [rise + error for rise, error in zip(ref_rises, errors)]
    stop = start + len(errors) * PERIOD - 0.5e-9
    opens = [(0 if first == 0 else start + first * PERIOD, start + last * PERIOD) for first, last in open_spans]
    lines = head(settings, "net charge") + loop_chain(settings, ref_rises, fb_rises, opens, settings["vctrl"], False) + [
        f"vpreset_source preset_level 0 {settings['vctrl']:.4f}", "rpreset preset_level vpreset 1k",
        ".option method=trap",
        f".tran 5p {stop:.6e} 0 10p",
        ".control", "set wr_singlescale", "run",
        "let charge = i(vcharge)", "let up_v = v(up)", "let dn_v = v(dn)", "let ref_v = v(ref)", "let vcp_v = v(vcp)",
        f"wrdata {waves} charge up_v dn_v ref_v vcp_v",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", errors, sweep_from, opens, start + reclosed * PERIOD - 0.5 * PERIOD


def closing_plan():
    """Closing cases in time order, each with its feedback offset, its first reference edge after closing (an
    index), and the times in periods at which the loop closes and opens again.

    The loop closes 2 ns before that reference edge, or 1 ns before a feedback edge that leads it by more, and
    opens again 1.5 periods after the edge, when a pulse of a whole period would have ended. Every case after the
    first starts at the first reference edge that leaves the loop open for at least 1 ns.
    """
    cases = [(f"lag{lag}", lag * 1e-12) for lag in CLOSING_LAGS_PS]
    cases += [(f"lead{lead}", -lead * 1e-12) for lead in CLOSING_LEADS_PS]
    plan, opened = [], 0.0
    for name, offset in cases:
        ahead = max(2e-9, 1e-9 - offset) / PERIOD
        edge = math.ceil(opened + 1e-9 / PERIOD + ahead)
        plan.append({"name": name, "offset": offset, "edge": edge, "close": edge - ahead, "reopen": edge + 1.5})
        opened = edge + 1.5
    return plan


def closing_offsets(plan, count):
    """Feedback offset at each of count reference edges, each edge taking that of the last case begun by then."""
    offsets = []
    for index in range(count):
        begun = [case for case in plan if case["edge"] <= index]
        offsets.append((begun[-1] if begun else plan[0])["offset"])
    return offsets


def closing_deck(settings, waves, start):
    plan = closing_plan()
    stop = start + plan[-1]["reopen"] * PERIOD
    count = math.floor(plan[-1]["reopen"]) + 1
    ref_rises = [start + index * PERIOD for index in range(count)]
    fb_rises = [rise + offset for rise, offset in zip(ref_rises, closing_offsets(plan, count))]
    opens = [(0, start + plan[0]["close"] * PERIOD)]
    opens += [(start + case["reopen"] * PERIOD, start + following["close"] * PERIOD) for case, following in zip(plan, plan[1:])]
    lines = head(settings, "closing") + loop_chain(settings, ref_rises, fb_rises, opens, settings["vctrl"], False) + [
        f"vpreset_source preset_level 0 {settings['vctrl']:.4f}", "rpreset preset_level vpreset 1k",
        # steps of up to 25 ps move the pulse widths by about 5 ps, far inside what a missed edge would show
        ".option method=trap",
        f".tran 5p {stop:.6e} 0 25p",
        ".control", "set wr_singlescale", "run",
        "let up_v = v(up)", "let dn_v = v(dn)", "let ref_v = v(ref)", "let ref_d_v = v(xpfd.ref_d)", "let xd_v = v(xpfd.xd)",
        f"wrdata {waves} up_v dn_v ref_v ref_d_v xd_v",
        ".endc", ".end"]
    spans = [(start + case["close"] * PERIOD, start + case["reopen"] * PERIOD) for case in plan]
    return "\n".join(lines) + "\n", plan, spans, opens, count


def lock_deck(settings, waves, start, offset, periods):
    ref_rises = [start + index * PERIOD for index in range(periods + 1)]
    fb_rises = [rise + offset for rise in ref_rises]
    stop = start + periods * PERIOD + 0.5e-9
    lines = head(settings, "locked ripple") + loop_chain(settings, ref_rises, fb_rises, [], settings["vctrl"], True) + [
        # the arm flip-flop starts set, as a closed loop would have left it
        ".ic v(xpfd.arm)={0} v(xpfd.armn)=0".format(settings["vdd"]),
        # 4 ps steps, because the ripple does not depend on the tank's exact frequency
        ".option method=trap",
        f".tran 2p {stop:.6e} 0 4p",
        ".control", "set wr_singlescale", "run",
        "let vctrl_v = v(vctrl)", "let cp_a = -i(vcp_supply)", "let pfd_a = -i(vpfd_supply)", "let ref_a = -i(vref_supply)",
        "let tank_v = v(vco_p) - v(vco_n)",
        f"wrdata {waves} vctrl_v cp_a pfd_a ref_a tank_v",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vco_deck(settings, points, stop, waves):
    """VCOs at (band, vctrl) points, each through 1 kohm, all at one fixed step."""
    lines = head(settings, "vco frequencies")
    names = []
    for index, (band, vctrl) in enumerate(points):
        name = f"vco{index}"
        lines += [f"v{name}_level {name}_level 0 {vctrl:.4f}", f"r{name}_tune {name}_level {name}_ctrl 1k",
                  *vco_instance(dict(settings, band=band), name, f"{name}_ctrl", True)]
        names.append(name)
    lines += [".option method=trap", f".tran {SEARCH_STEP:.1e} {stop:.6e} 0 {SEARCH_STEP:.1e}",
              ".control", "set wr_singlescale", "run",
              *[f"let {name}_v = v({name}_p) - v({name}_n)" for name in names],
              f"wrdata {waves} {' '.join(name + '_v' for name in names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", [name + "_v" for name in names]


def frequencies_at(settings, name, points, warm=SEARCH_WARM, stop=SEARCH_STOP):
    """Frequency of each (band, vctrl) point after warm, corrected for the trapezoidal rule's lowering."""
    text, vectors = vco_deck(settings, points, stop, "WAVES")
    waves, _ = simulate(settings, name, text, vectors)
    frequencies = []
    for vector in vectors:
        edges = [edge for edge in measure.crossings(*waves[vector], 0.0) if edge > warm]
        frequencies.append(fit.trapezoid_corrected(measure.mean_frequency(edges), SEARCH_STEP))
    return frequencies


def lock_point(settings):
    """The band code that the band search would keep at vpreset, and the vctrl for 4.80 GHz there."""
    probes, band = {}, RESET_BAND
    while True:
        probes[band], = frequencies_at(settings, f"search{band}", [(band, VPRESET)])
        chosen, band = nearest_band(probes, VCO_HZ)
        if chosen is not None:
            break
    guess = VPRESET + (VCO_HZ - probes[chosen]) / NOMINAL_GAIN
    trials = [guess - SEARCH_DELTA, guess + SEARCH_DELTA]
    low, high = frequencies_at(settings, "lock_vctrl", [(chosen, vctrl) for vctrl in trials])
    if high <= low:
        raise BenchError(f"the VCO does not tune up with vctrl at band {chosen}")
    vctrl = trials[0] + (VCO_HZ - low) * (trials[1] - trials[0]) / (high - low)
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise BenchError(f"4.80 GHz needs vctrl {vctrl:.3f} V at band {chosen}, outside the window")
    show("lock_band", chosen)
    show("lock_vctrl_v", vctrl)
    return {"band": chosen, "vctrl": vctrl}


def gain_deck(settings, waves, stop):
    """Two VCOs held at the lock vctrl less and plus KVCO_STEP, through 1 kohm each.

    The gain comes from two static VCOs and not from the frequency swing of the locked one, because that swing
    is tens of kHz on 4.8 GHz, far below what zero crossings at these steps resolve. Both run in one deck at the
    same step, so the tank's integration error is common to both and drops out of the difference.
    """
    low, high = settings["vctrl"] - KVCO_STEP, settings["vctrl"] + KVCO_STEP
    text, vectors = vco_deck(settings, [(settings["band"], low), (settings["band"], high)], stop, waves)
    return text, vectors


# runs

def simulate(settings, name, text, vectors):
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("WAVES", str(waves)))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    text_log = (folder / f"{name}.log").read_text()
    failed = measure.spice_failures(text_log)
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(result.returncode)}; see {folder / name}.log")
    return measure.read_wrdata(waves, vectors), text_log


def logged(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"{name} missing from the log")
    return float(match.group(1))


def show(name, value):
    print(f"{name} = {value:.6g}")


def static_figures(settings):
    waves, text = simulate(settings, "static", static_deck(settings, "WAVES"), ["up_a", "dn_a"])
    holds, up = waves["up_a"]
    _, down = waves["dn_a"]
    up_ua, down_ua = [value * 1e6 for value in up], [value * 1e6 for value in down]
    for index, hold in enumerate(holds):
        if any(abs(hold - point) < 1e-3 for point in (0.4, 0.85, 1.3)):
            tag = f"{hold:.2f}".replace(".", "v")
            show(f"iup_ua_{tag}", up_ua[index])
            show(f"idn_ua_{tag}", down_ua[index])
    show("mismatch_pct", worst_mismatch_pct(up_ua, down_ua))
    open_voltage = logged(text, "preset_open_v")
    thevenin, current = divider(open_voltage, logged(text, "preset_short_a"), settings["vdd"])
    show("vpreset_v", open_voltage)
    show("vpreset_kohm", thevenin / 1e3)
    show("vpreset_divider_ua", current * 1e6)
    capacitance = logged(text, "output_f")
    show("cp_output_ff", capacitance * 1e15)
    return capacitance


def charge_figures(settings, capacitance):
    start = 2e-9
    text, errors, sweep_from, opens, reclosed = charge_deck(settings, "WAVES", start)
    waves, _ = simulate(settings, "charge", text, ["charge", "up_v", "dn_v", "ref_v", "vcp_v"])
    times, current = waves["charge"]
    level = settings["vdd"] / 2
    ref_edges = measure.crossings(*waves["ref_v"], level)
    if len(ref_edges) != len(errors):
        raise BenchError(f"{len(ref_edges)} reference edges at the pfd where {len(errors)} were sent")

    # no pulse while open, and the first pulse after closing with fb ahead is up
    up_rises = measure.crossings(*waves["up_v"], level)
    dn_rises = measure.crossings(*waves["dn_v"], level)
    opened = sum(rise < t < fall for t in up_rises + dn_rises for rise, fall in opens)
    first_up = min(t for t in up_rises if t >= reclosed)
    first_dn = min(t for t in dn_rises if t >= reclosed)
    show("first_pulse_up", 1 if first_up < first_dn else 0)
    show("first_up_ns", pulse_widths(*waves["up_v"], level, reclosed, reclosed + PERIOD)[0] * 1e9)

    # reset pulse with aligned edges
    aligned = ref_edges[sweep_from]
    widths = pulse_widths(*waves["up_v"], level, aligned - 0.5e-9, aligned + 2e-9)
    widths += pulse_widths(*waves["dn_v"], level, aligned - 0.5e-9, aligned + 2e-9)
    if len(widths) != 2:
        raise BenchError(f"{len(widths)} pulses with aligned edges where 2 were expected")
    show("reset_pulse_ps", min(widths) * 1e12)

    sweep = errors[sweep_from:sweep_from + 2 * len(ERRORS_PS) + 2]
    charges = period_charges(times, current, waves["vcp_v"][1], capacitance, ref_edges[sweep_from:sweep_from + len(sweep)])
    zero = charges[0]
    show("q_zero_fc", zero * 1e15)
    for error, charge in zip(sweep[1:-1], charges[1:-1]):
        show(f"q_{'p' if error > 0 else 'm'}{abs(error) * 1e12:.0f}_fc", charge * 1e15)
    gains = []
    for index, error in enumerate(ERRORS_PS):
        gains.append(charge_gain(charges[1 + 2 * index], charges[2 + 2 * index], error * 1e-12))
        show(f"charge_gain_{error}ps", gains[-1])
    show("charge_gain_min", min(gains))
    show("charge_gain_max", max(gains))
    offset = zero_charge_error(list(zip(sweep[1:5], charges[1:5])))
    show("static_offset_ps", offset * 1e12)
    return offset, opened


def closing_figures(settings):
    text, plan, spans, opens, count = closing_deck(settings, "WAVES", 2e-9)
    waves, _ = simulate(settings, "closing", text, ["up_v", "dn_v", "ref_v", "ref_d_v", "xd_v"])
    vdd = settings["vdd"]
    level = vdd / 2
    ref_edges = measure.crossings(*waves["ref_v"], level)
    if len(ref_edges) != count:
        raise BenchError(f"{len(ref_edges)} reference edges at the pfd where {count} were sent")

    rises = measure.crossings(*waves["up_v"], level) + measure.crossings(*waves["dn_v"], level)
    opened = sum(rise < t < fall for t in rises for rise, fall in opens)

    errors = []
    for case, (close, reopen) in zip(plan, spans):
        up = first_pulse(*waves["up_v"], level, close, reopen)
        down = first_pulse(*waves["dn_v"], level, close, reopen)
        if case["offset"] >= 0:
            if up is None:
                raise BenchError(f"no up pulse after closing in case {case['name']}")
            show(f"first_up_width_ps_{case['name']}", up[1] * 1e12)
            errors.append(closing_error(up, down, case["offset"]))
        else:
            show(f"first_pulse_up_{case['name']}", 1 if first_is_up(up, down) else 0)
    show("closing_pulse_error_ps", max(errors) * 1e12)

    # input delay against the time the arm flip-flop takes to release the down flip-flop
    case = max(range(len(plan)), key=lambda index: plan[index]["offset"])
    reference = ref_edges[plan[case]["edge"]]
    delayed = [t for t in measure.crossings(*waves["ref_d_v"], level) if t > reference]
    ready = [t for t in measure.crossings(*waves["xd_v"], 0.9 * vdd) if t > reference]
    if not delayed or not ready:
        raise BenchError("the delayed reference or the released down flip-flop was not seen")
    show("input_delay_ps", (delayed[0] - reference) * 1e12)
    show("arm_latency_ps", (ready[0] - reference) * 1e12)
    show("arm_delay_ratio", (delayed[0] - reference) / (ready[0] - reference))
    return opened


def gain_figure(settings):
    warm, measured = 8e-9, 6e-9
    text, vectors = gain_deck(settings, "WAVES", warm + measured)
    waves, _ = simulate(settings, "gain", text, vectors)
    frequencies = []
    for name in vectors:
        edges = [edge for edge in measure.crossings(*waves[name], 0.0) if edge > warm]
        frequencies.append(fit.trapezoid_corrected(measure.mean_frequency(edges), SEARCH_STEP))
    gain = (frequencies[1] - frequencies[0]) / (2 * KVCO_STEP)
    show("vco_ghz", sum(frequencies) / 2e9)
    show("kvco_mhz_per_v", gain / 1e6)
    if gain <= 0:
        raise BenchError(f"VCO gain {gain / 1e6:.1f} MHz/V is not positive")
    return gain


def lock_figures(settings, offset, gain):
    start, periods, measured = 1e-9, 6, 3
    waves, _ = simulate(settings, "lock", lock_deck(settings, "WAVES", start, offset, periods),
                           ["vctrl_v", "cp_a", "pfd_a", "ref_a", "tank_v"])
    times, vctrl = waves["vctrl_v"]
    # the spur is set by the 150 MHz part of vctrl, taken over the last whole periods after the pump's own
    # nodes have settled; the tank's ripple on vctrl at 4.8 GHz and above is averaged out cycle by cycle first
    begin = start + (periods - measured) * PERIOD - 1e-9
    cycles = [edge for edge in measure.crossings(*waves["tank_v"], 0.0) if edge > begin - 1e-9]
    middles, means = cycle_average(times, vctrl, cycles)
    amplitude = fourier_amplitude(middles, means, REFERENCE_HZ, begin, measured)
    inside = [v for t, v in zip(times, vctrl) if begin <= t <= begin + measured * PERIOD]
    show("ripple_uv", amplitude * 1e6)
    show("ripple_pp_mv", (max(inside) - min(inside)) * 1e3)
    for name, label in (("cp_a", "cp_supply_ua"), ("pfd_a", "pfd_supply_ua"), ("ref_a", "refbuf_supply_ua")):
        show(label, window_integral(*waves[name], begin, begin + measured * PERIOD) / (measured * PERIOD) * 1e6)
    show("ref_spur_dbc", spur_dbc(gain, amplitude))


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {missing}")
    settings = dict(corner=corner, vdd=float(os.environ["SIGNOFF_VDD"]), header=os.environ["SIGNOFF_HEADER"],
                    netlist=os.environ["SIGNOFF_NETLIST"], folder=Path(os.environ["SIGNOFF_DIR"]))
    settings.update(lock_point(settings))
    capacitance = static_figures(settings)
    offset, opened = charge_figures(settings, capacitance)
    opened += closing_figures(settings)
    show("pulses_while_open", opened)
    gain = gain_figure(settings)
    lock_figures(settings, offset, gain)
    spent = os.times()
    show("cpu_s", spent.children_user + spent.children_system)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, fit.FitError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
