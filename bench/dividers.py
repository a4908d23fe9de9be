#!/usr/bin/env python3
"""Feedback divider chain over input frequency and amplitude at one corner.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints its figures as 'name = number'.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import measure

# input sweep, differential peak at the source
# the chain starts from its operating point on the smallest swing, as in the loop, where nothing kicks the latches
START = (2.4e9, 0.25)
NOMINAL = (2.4e9, 0.5)
SWEEP_HZ = (2.4e9, 2.2e9, 2.6e9)
SWEEP_V = (0.25, 0.5, 1.2)
SOURCE_OHM = 300
START_SETTLE = 12e-9
NOMINAL_WINDOW = 14e-9
SETTLE = 2e-9
# a divider that has lost lock slips against its input at the beat, so 12 ns finds any beat above about 80 mhz,
# and the whole-run check of every feedback period catches slower ones across the points
WINDOW = 12e-9

# tspc check, clock frequencies in ascending order
TSPC_HZ = (0.9e9, 1.2e9, 1.5e9, 1.8e9, 2.1e9, 2.4e9, 2.7e9, 3.0e9)
TSPC_SETTLE = 1e-9
TSPC_CYCLES = 8
TSPC_NOMINAL_HZ = {"c300": 600e6, "fb": 300e6, "clk75": 150e6}

# start-up at the other ends of the band, and the first divider with its input at rest
START_HZ = (2.2e9, 2.6e9)
START_STOP = 12e-9
START_FROM = 6e-9
FREE_STOP = 12e-9
FREE_FROM = 4e-9

FEEDBACK_RATIO = 16

# 10 ps steps, about 40 a cycle at 2.6 ghz, moved the delay to fb by 1.4 ps against 4 ps steps at tt
STEP = 10e-12
TSPC_STEP = 10e-12

SUPPLIES = ("div1", "div2", "dummy", "c2c", "c300", "fb", "clk75")
VECTORS = ["vin", "vq", "vd1", "vd2", "c600", "c300", "fb", "clk75", *[f"i_{name}" for name in SUPPLIES]]
TSPC_VECTORS = ["t1_clk", "t1_out", "t2_clk", "t2_out", "t3_clk", "t3_out"]
START_VECTORS = [f"s{index}_{name}" for index in range(1, len(START_HZ) + 1) for name in ("in", "d1", "d2")]


class BenchError(RuntimeError):
    pass


def segments(points, lengths, start=0.0):
    """(start, stop, frequency, amplitude) for each point, every segment a whole number of its periods."""
    found = []
    for (frequency, amplitude), length in zip(points, lengths):
        cycles = round(length * frequency)
        stop = start + cycles / frequency
        found.append((start, stop, frequency, amplitude))
        start = stop
    return found


def piecewise_sine(parts, sign):
    """B-source expression of a sine that changes frequency and amplitude at zero crossings."""
    text = "0"
    for start, stop, frequency, amplitude in reversed(parts):
        term = f"{sign * amplitude:.6g}*sin({2 * 3.141592653589793 * frequency:.10e}*(time-{start:.10e}))"
        text = f"(time<{stop:.10e} ? {term} : {text})"
    return text


def sweep_plan():
    """Segments of the input sweep with the start of each checked window."""
    points = [START, NOMINAL] + [(frequency, amplitude) for frequency in SWEEP_HZ for amplitude in SWEEP_V
                                 if (frequency, amplitude) not in (START, NOMINAL)]
    lengths = [START_SETTLE + WINDOW, SETTLE + NOMINAL_WINDOW] + [SETTLE + WINDOW] * (len(points) - 2)
    parts = segments(points, lengths)
    return parts, [parts[0][0] + START_SETTLE] + [part[0] + SETTLE for part in parts[1:]]


def tspc_plan():
    parts = segments([(frequency, 0.45) for frequency in TSPC_HZ],
                     [TSPC_SETTLE + TSPC_CYCLES / frequency for frequency in TSPC_HZ])
    return parts, [part[0] + TSPC_SETTLE for part in parts]


BENCH_CELLS = [
    "* logic input, a minimum inverter",
    ".subckt logic_input a vdd vss",
    "xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
    "xmp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "cy y vss 1f",
    ".ends logic_input",
    "",
    "* clock driver for the tspc check, as the cml2cmos output",
    ".subckt clock_driver a y vdd vss",
    "xmn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58",
    "xmp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xmn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xmp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ".ends clock_driver",
    "",
]


def ports(netlist, cell):
    """Port names of a subcircuit in a netlist file."""
    words, found = [], False
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if found:
            if not parts or parts[0] != "+":
                break
            words += parts[1:]
        elif len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            words, found = parts[2:], True
    if not found:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    return [word for word in words if "=" not in word]


def instance(settings, name, cell, nodes):
    """An instance wired by port name; ports left out get nodes of their own."""
    wired = [nodes.get(port, f"{name[1:]}_{port}") for port in ports(settings["netlist"], cell)]
    return f"{name} {' '.join(wired)} {cell}"


def chain_deck(settings, waves):
    vdd = settings["vdd"]
    main, _ = sweep_plan()
    stop = main[-1][1]
    lines = [
        f"* divider chain sweep, {settings['corner']}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f".param vdd={vdd}",
        "",
        *BENCH_CELLS,
        "* supplies, one branch a block",
        "vsupply vdd 0 {vdd}",
        *[f"vsup_{name} vdd vdd_{name} 0" for name in SUPPLIES],
        "",
        "* bias lines",
        *[f"iib_{name} vdd ib_{name} 20u" for name in ("div1", "div2", "dummy", "c2c")],
        "",
        "* ccmilfd stand-in, i and q driven alike so that the loads can be compared",
        f"bsrc_p src_p 0 v={{vdd}}+{piecewise_sine(main, 0.5)}",
        f"bsrc_n src_n 0 v={{vdd}}+{piecewise_sine(main, -0.5)}",
        *[f"r{side} src_{side[-1]} {side} {SOURCE_OHM}" for side in ("i_p", "i_n", "q_p", "q_n")],
        *[f"cw_{side} {side} 0 20f" for side in ("i_p", "i_n", "q_p", "q_n")],
        "",
        "* chain",
        "xdiv1 i_p i_n d1_p d1_n ib_div1 vdd_div1 0 cml_div2",
        "xdummy q_p q_n ib_dummy vdd_dummy 0 dummy_load",
        "xdiv2 d1_p d1_n d2_p d2_n ib_div2 vdd_div2 0 cml_div2",
        "xc2c d2_p d2_n c600 ib_c2c vdd_c2c 0 cml2cmos",
        "xdiv4a c600 c300 c300b vdd_c300 0 tspc_div2",
        "xdiv4b c300 fb fbb vdd_fb 0 tspc_div2",
        "xdiv75 fb clk75 clk75b vdd_clk75 0 tspc_div2",
        "",
        "* wires and next stages",
        *[f"cw_{node} {node} 0 5f" for node in ("d1_p", "d1_n", "d2_p", "d2_n")],
        *[f"cw_{node} {node} 0 10f" for node in ("c600", "c300", "fb", "clk75")],
        *[f"xlogic_{node} {node} vdd 0 logic_input" for node in ("c600", "c300", "fb", "clk75")],
        instance(settings, "xpfd", "pfd", {"ref": "0", "fb": "fb", "loop_open": "vdd", "vdd": "vdd", "vss": "0"}),
        "",
        ".option method=trap",
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        "let vin = v(i_p) - v(i_n)",
        "let vq = v(q_p) - v(q_n)",
        "let vd1 = v(d1_p) - v(d1_n)",
        "let vd2 = v(d2_p) - v(d2_n)",
        *[f"let {node} = v({node})" for node in ("c600", "c300", "fb", "clk75")],
        *[f"let i_{name} = i(vsup_{name})" for name in SUPPLIES],
        f"wrdata {waves} {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tspc_deck(settings, waves):
    """Each tspc stage clocked from its own driver over rising frequencies, loaded as in the chain."""
    clocks, _ = tspc_plan()
    lines = [
        f"* tspc stages against clock frequency, {settings['corner']}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f".param vdd={settings['vdd']}",
        *BENCH_CELLS,
        "vsupply vdd 0 {vdd}",
        "",
        f"bclk clock_src 0 v={{vdd}}/2+{{vdd}}*{piecewise_sine(clocks, 1.0)}",
        "rclk clock_src clock_in 1k",
        "xdrive1 clock_in t1_clk vdd 0 clock_driver",
        "xdrive2 clock_in t2_clk vdd 0 clock_driver",
        "xdrive3 clock_in t3_clk vdd 0 clock_driver",
        "xtest1 t1_clk t1_out t1_outb vdd 0 tspc_div2",
        "xnext1 t1_out t1_next t1_nextb vdd 0 tspc_div2",
        "xtest2 t2_clk t2_out t2_outb vdd 0 tspc_div2",
        "xnext2 t2_out t2_next t2_nextb vdd 0 tspc_div2",
        instance(settings, "xpfd2", "pfd", {"ref": "0", "fb": "t2_out", "loop_open": "vdd", "vdd": "vdd", "vss": "0"}),
        "xtest3 t3_clk t3_out t3_outb vdd 0 tspc_div2",
        *[f"cw_{node} {node} 0 10f" for node in ("t1_out", "t2_out", "t3_out")],
        *[f"xlogic_{node} {node} vdd 0 logic_input" for node in ("t1_out", "t2_out", "t3_out")],
        "",
        ".option method=trap",
        f".tran {TSPC_STEP:.3e} {clocks[-1][1]:.6e} 0 {TSPC_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        *[f"let {node} = v({node})" for node in TSPC_VECTORS],
        f"wrdata {waves} {' '.join(TSPC_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_deck(settings, waves):
    """The two cml stages started from their operating point at the smallest swing, one chain a frequency."""
    lines = [
        f"* divider start-up on the smallest swing, {settings['corner']}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f".param vdd={settings['vdd']}",
        *BENCH_CELLS,
        "vsupply vdd 0 {vdd}",
    ]
    for index, frequency in enumerate(START_HZ, 1):
        amplitude = START[1] / 2
        lines += [
            "",
            f"vsrc{index}_p src{index}_p 0 sin({{vdd}} {amplitude} {frequency:.6e} 0 0 0)",
            f"vsrc{index}_n src{index}_n 0 sin({{vdd}} {amplitude} {frequency:.6e} 0 0 180)",
            f"r{index}_p src{index}_p i{index}_p {SOURCE_OHM}",
            f"r{index}_n src{index}_n i{index}_n {SOURCE_OHM}",
            *[f"cw{index}_{side} i{index}_{side} 0 20f" for side in ("p", "n")],
            *[f"iib{index}_{name} vdd ib{index}_{name} 20u" for name in ("div1", "div2", "c2c")],
            f"xdiv1_{index} i{index}_p i{index}_n d{index}1_p d{index}1_n ib{index}_div1 vdd 0 cml_div2",
            f"xdiv2_{index} d{index}1_p d{index}1_n d{index}2_p d{index}2_n ib{index}_div2 vdd 0 cml_div2",
            f"xc2c_{index} d{index}2_p d{index}2_n c600_{index} ib{index}_c2c vdd 0 cml2cmos",
            *[f"cw_d{index}{stage}_{side} d{index}{stage}_{side} 0 5f" for stage in (1, 2) for side in ("p", "n")],
            f"cw_c600_{index} c600_{index} 0 10f",
            f"xtspc_{index} c600_{index} c300_{index} c300b_{index} vdd 0 tspc_div2",
        ]
    lines += [
        ".option method=trap",
        f".tran {STEP:.3e} {START_STOP:.6e} 0 {STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
    ]
    for index in range(1, len(START_HZ) + 1):
        lines += [f"let s{index}_in = v(i{index}_p) - v(i{index}_n)",
                  f"let s{index}_d1 = v(d{index}1_p) - v(d{index}1_n)",
                  f"let s{index}_d2 = v(d{index}2_p) - v(d{index}2_n)"]
    lines += [f"wrdata {waves} {' '.join(START_VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_deck(settings, waves):
    """The first divider with its input at rest, loaded by the real chain."""
    lines = [
        f"* free-running first divider, {settings['corner']}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f".param vdd={settings['vdd']}",
        "vsupply vdd 0 {vdd}",
        *[f"iib_{name} vdd ib_{name} 20u" for name in ("div1", "div2", "c2c")],
        f"ri_p vdd i_p {SOURCE_OHM}",
        f"ri_n vdd i_n {SOURCE_OHM}",
        "cw_i_p i_p 0 20f",
        "cw_i_n i_n 0 20f",
        "xdiv1 i_p i_n d1_p d1_n ib_div1 vdd 0 cml_div2",
        "xdiv2 d1_p d1_n d2_p d2_n ib_div2 vdd 0 cml_div2",
        "xc2c d2_p d2_n c600 ib_c2c vdd 0 cml2cmos",
        *[f"cw_{node} {node} 0 5f" for node in ("d1_p", "d1_n", "d2_p", "d2_n")],
        "cw_c600 c600 0 10f",
        "* with its input at rest the divider would otherwise stay at its balanced point",
        f".ic v(xdiv1.m_p)={settings['vdd']} v(xdiv1.m_n)={settings['vdd'] - 0.3:.3f}",
        ".option method=trap",
        f".tran {STEP:.3e} {FREE_STOP:.6e} 0 {STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "run",
        "let vd1 = v(d1_p) - v(d1_n)",
        f"wrdata {waves} vd1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(settings, name, text, vectors):
    folder = settings["folder"]
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text.replace("WAVES", str(waves)))
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = (folder / f"{name}.log").read_text()
    failed = measure.spice_failures(log_text)
    if code != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(code)}; see {name}.log")
    return measure.read_wrdata(waves, vectors)


# measurement


def edges(waves, name, level=0.0, rising=True):
    times, values = waves[name]
    return measure.crossings(times, values, level, rising)


def bad_periods(trigger_edges, output_edges, ratio, start, stop):
    """Output periods inside [start, stop) that do not hold exactly ratio trigger edges, and the periods checked.

    Each period runs from one rising output edge to the next and counts the input edges of the polarity that moves
    the stage. A stage that runs at its own frequency slips against the input, so some period then holds one edge
    too many or too few. A window with fewer periods than it must hold, whatever the phase of the output against
    the window's ends, counts the missing ones as bad, which catches an output that has stopped.
    """
    if stop <= start:
        raise measure.MeasureError(f"empty window {start:g} to {stop:g}")
    if ratio < 1:
        raise measure.MeasureError(f"ratio {ratio} is not a whole division")
    inside = [edge for edge in output_edges if start <= edge < stop]
    periods = list(zip(inside, inside[1:]))
    bad = sum(measure.count_in(trigger_edges, first, second) != ratio for first, second in periods)
    inputs = measure.count_in(trigger_edges, start, stop)
    expected = inputs // ratio - 2
    return bad + max(0, expected - len(periods)), len(periods)


def trigger(input_edges, output_edge):
    """The last input edge before an output edge."""
    before = [edge for edge in input_edges if edge < output_edge]
    if not before:
        raise measure.MeasureError(f"no input edge before the output edge at {output_edge:.4g} s")
    return before[-1]


def traced_bad_periods(stages, output_edges, ratio, start, stop):
    """Output periods in [start, stop) whose starting input edges, traced back through stages, are not ratio apart.

    stages lists each stage's trigger edges from the last stage to the first. Tracing keeps the count right across
    a change of input frequency, where a count between the output edges themselves can be one off. Returns the bad
    periods, the periods and the input edges they span.
    """
    inside = [edge for edge in output_edges if start <= edge < stop]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two output edges in the window")
    sources = [output_edge - chain_delay(stages, output_edge) for output_edge in inside]
    counts = [measure.count_in(stages[-1], first, second) for first, second in zip(sources, sources[1:])]
    return sum(count != ratio for count in counts), len(counts), sum(counts)


def chain_delay(stages, output_edge):
    """Delay from the input edge that starts the chain to output_edge, tracing back through stages (last first)."""
    edge = output_edge
    for trigger_edges in stages:
        edge = trigger(trigger_edges, edge)
    return output_edge - edge


def average(times, values, start, stop):
    """Mean of a wave over [start, stop] by the trapezoidal rule."""
    if stop <= start:
        raise measure.MeasureError(f"empty window {start:g} to {stop:g}")
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two samples in the window")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def extremes(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise measure.MeasureError("no samples in the window")
    return min(inside), max(inside)


def rail_levels(times, values, rising_edges, start, stop):
    """Highest low level and lowest high level over the whole periods of a logic wave in [start, stop)."""
    inside = [edge for edge in rising_edges if start <= edge < stop]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two rising edges in the window")
    lows, highs = [], []
    for first, second in zip(inside, inside[1:]):
        low, high = extremes(times, values, first, second)
        lows.append(low)
        highs.append(high)
    return max(lows), min(highs)


def highest_working(frequencies, passes):
    """Highest frequency below which every tested frequency passes; 0 when the lowest fails."""
    if len(frequencies) != len(passes) or not frequencies:
        raise measure.MeasureError("one pass or fail is needed for each frequency")
    best = 0.0
    for frequency, passed in sorted(zip(frequencies, passes)):
        if not passed:
            break
        best = frequency
    return best


def duty(rising_edges, falling_edges, start, stop):
    """Mean high time over the period, for whole periods in [start, stop)."""
    inside = [edge for edge in rising_edges if start <= edge < stop]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two rising edges in the window")
    shares = []
    for first, second in zip(inside, inside[1:]):
        falls = [edge for edge in falling_edges if first < edge < second]
        if len(falls) != 1:
            raise measure.MeasureError(f"{len(falls)} falling edges in the period from {first:.4g} s")
        shares.append((falls[0] - first) / (second - first))
    return sum(shares) / len(shares)


def check_chain(waves, vdd, figures=None):
    """Figures of the sweep, filled in as they are found, so that a run that stops early still shows its points."""
    figures = {} if figures is None else figures
    main, begins = sweep_plan()
    half = vdd / 2
    times = waves["vin"][0]
    input_rising = edges(waves, "vin")
    input_falling = edges(waves, "vin", rising=False)
    d1_rising, d1_falling = edges(waves, "vd1"), edges(waves, "vd1", rising=False)
    d2_rising = edges(waves, "vd2")
    c600, c300, fb, clk75 = (edges(waves, name, half) for name in ("c600", "c300", "fb", "clk75"))
    c600_falling = edges(waves, "c600", half, rising=False)

    # each point of the sweep, stage by stage
    # the cml latches move on the falling input crossing, the cml2cmos and tspc stages on rising edges
    stages = [(input_falling, d1_rising, 2), (d1_falling, d2_rising, 2), (d2_rising, c600, 1), (c600, c300, 2)]
    failed_points, swings, inputs, front = 0, [], [], []
    for (start, stop, frequency, amplitude), begin in zip(main, begins):
        bad = 0
        for triggers, outputs, ratio in stages:
            wrong, periods = bad_periods(triggers, outputs, ratio, begin, stop)
            bad += wrong + (periods < 2)
        try:
            low, high = rail_levels(times, waves["c600"][1], c600, begin, stop)
            bad += low > 0.1 * vdd or high < 0.9 * vdd
        except measure.MeasureError:
            bad += 1
        if bad:
            failed_points += 1
            print(f"failed point: {frequency / 1e9:.2f} GHz, {amplitude:.2f} V", file=sys.stderr)
        low, high = extremes(*waves["vin"], begin, stop)
        inputs.append((high - low) / 2)
        low, high = extremes(*waves["vd1"], begin, stop)
        swings.append((high - low) / 2)
        if frequency == NOMINAL[0] and not bad:
            trace = [d2_rising, d1_falling, input_falling]
            outputs = [edge for edge in c600 if begin <= edge < stop]
            front.append(sum(chain_delay(trace, edge) for edge in outputs) / len(outputs))
    figures["div_fail_points"] = failed_points
    figures["div_points"] = len(main)
    figures["div_input_min_v"] = min(inputs)
    figures["div_input_max_v"] = max(inputs)
    figures["div1_swing_min_v"] = min(swings)

    print(f"{failed_points} of {len(main)} points failed", file=sys.stderr)

    # whole run after start-up, every feedback and clk75 period
    # a chain that gives no feedback fails every period, and the figures of its nominal point do not exist
    begin, stop = begins[0], main[-1][1]
    if len([edge for edge in fb if begin <= edge < stop]) < 2:
        figures["chain_bad_periods"] = measure.count_in(input_falling, begin, stop) // FEEDBACK_RATIO
        print("the chain gives no feedback", file=sys.stderr)
        return figures
    trace = [c300, c600, d2_rising, d1_falling, input_falling]
    wrong_fb, periods, spanned = traced_bad_periods(trace, fb, FEEDBACK_RATIO, begin, stop)
    wrong_clk75, _, _ = traced_bad_periods([fb], clk75, 2, begin, stop)
    figures["chain_bad_periods"] = wrong_fb + wrong_clk75
    figures["div_ratio"] = spanned / periods

    # nominal point: delay to fb, converter output, supply currents, the dummy against the divider
    nominal = [part[2:] for part in main].index(NOMINAL)
    start, stop = begins[nominal], main[nominal][1]
    outputs = [edge for edge in fb if start <= edge < stop]
    if not outputs:
        raise BenchError("no feedback edge at the nominal point")
    figures["delay_ns"] = chain_delay(trace, outputs[0]) * 1e9
    if len(front) < 2:
        raise BenchError("too few working points at the nominal frequency for the delay spread")
    figures["delay_spread_ps"] = (max(front) - min(front)) * 1e12
    low, high = rail_levels(times, waves["c600"][1], c600, start, stop)
    figures["c600_low_v"] = low
    figures["c600_high_v"] = high
    figures["c600_duty_pct"] = 100 * duty(c600, c600_falling, start, stop)
    low, high = extremes(*waves["vd2"], start, stop)
    figures["div2_swing_v"] = (high - low) / 2
    for name in SUPPLIES:
        figures[f"idd_{name}_ma"] = average(*waves[f"i_{name}"], start, stop) * 1e3
    figures["idd_tspc_ma"] = sum(figures.pop(f"idd_{name}_ma") for name in ("c300", "fb", "clk75"))
    q_rising = edges(waves, "vq")
    pairs = [(edge, min(q_rising, key=lambda other: abs(other - edge))) for edge in input_rising if start <= edge < stop]
    figures["iq_skew_ps"] = sum(q - i for i, q in pairs) / len(pairs) * 1e12
    low, high = extremes(*waves["vq"], start, stop)
    figures["iq_amplitude_ratio"] = (high - low) / 2 / inputs[nominal]
    return figures


def check_start(waves):
    """Start-up cases in which either cml stage does not divide its input."""
    failed = 0
    for index, frequency in enumerate(START_HZ, 1):
        inputs = edges(waves, f"s{index}_in", rising=False)
        d1_rising, d1_falling = edges(waves, f"s{index}_d1"), edges(waves, f"s{index}_d1", rising=False)
        d2_rising = edges(waves, f"s{index}_d2")
        bad = 0
        for triggers, outputs in ((inputs, d1_rising), (d1_falling, d2_rising)):
            wrong, periods = bad_periods(triggers, outputs, 2, START_FROM, START_STOP)
            bad += wrong + (periods < 2)
        if bad:
            failed += 1
            print(f"failed start-up at {frequency / 1e9:.2f} GHz", file=sys.stderr)
    return {"start_fail_points": failed}


def check_tspc(waves, vdd):
    clocks, begins = tspc_plan()
    half = vdd / 2
    figures = {}
    # tspc stages against their clock frequency
    for index, name in enumerate(("c300", "fb", "clk75"), 1):
        clock = edges(waves, f"t{index}_clk", half)
        output = edges(waves, f"t{index}_out", half)
        passes = []
        for (start, stop, frequency, _), begin in zip(clocks, begins):
            wrong, periods = bad_periods(clock, output, 2, begin, stop)
            ok = wrong == 0 and periods >= 2
            if ok:
                low, high = rail_levels(waves[f"t{index}_out"][0], waves[f"t{index}_out"][1], output, begin, stop)
                ok = low < 0.2 * vdd and high > 0.8 * vdd
            passes.append(ok)
        figures[f"tspc_{name}_fmax_mhz"] = highest_working([part[2] for part in clocks], passes) / 1e6
        figures[f"tspc_{name}_margin"] = figures[f"tspc_{name}_fmax_mhz"] * 1e6 / TSPC_NOMINAL_HZ[name]
    return figures


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {missing}")
    settings = {"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "folder": Path(os.environ["SIGNOFF_DIR"])}

    figures = {}
    try:
        waves = simulate(settings, "chain", chain_deck(settings, "WAVES"), VECTORS)
        print(f"chain run done after {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s of cpu", file=sys.stderr)
        check_chain(waves, settings["vdd"], figures)

        waves = simulate(settings, "tspc", tspc_deck(settings, "WAVES"), TSPC_VECTORS)
        figures.update(check_tspc(waves, settings["vdd"]))

        waves = simulate(settings, "start", start_deck(settings, "WAVES"), START_VECTORS)
        figures.update(check_start(waves))

        # a first stage that does not oscillate on its own has no free-running frequency to print
        waves = simulate(settings, "free", free_deck(settings, "WAVES"), ["vd1"])
        free = [edge for edge in edges(waves, "vd1") if edge >= FREE_FROM]
        if len(free) >= 3:
            figures["div1_free_ghz"] = measure.mean_frequency(free) / 1e9
        else:
            print("the first stage does not run free", file=sys.stderr)

        figures["cpu_seconds"] = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                                     for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF))
    finally:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"dividers: {error}", file=sys.stderr)
        sys.exit(1)
