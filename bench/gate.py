#!/usr/bin/env python3
"""Gated output pulses, far-end swing and supply current of out_driver, with the enable edge bisected onto the
synchroniser's decision.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
prints its figures as 'name = number'.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

CLOCK_HZ = 2.4e9
PERIOD = 1 / CLOCK_HZ
WAVES = "gate.txt"
NAMES = ["vd", "vi", "out_en", "supply"]
LEAST_PHASES = 8

# windows of the sweep deck, in whole clock periods
GATED = (3 * PERIOD, 9 * PERIOD)
UNGATED = (12 * PERIOD, 18 * PERIOD)
SWEEP_START = 7.8e-9

# edge runs
# six periods let the deck settle from its operating point before the control edge
EDGE_BASE = 6 * PERIOD
EDGE_RISE = 100e-12
EDGE_AFTER = 3.2e-9
EDGE_STEP = 2e-12
EDGE_NAMES = ["vd", "out_en"]
RESOLUTION = 0.01e-12
# the notch rows judge every sample farther than an eighth of a period from the nearest zero crossing
NOTCH_GUARD = PERIOD / 8
PARKED = 1e-9
DIRECTIONS = ("off", "on")


class BenchError(RuntimeError):
    pass


def zero_crossings(times, values):
    """Times of every zero crossing, by linear interpolation, and whether each one rises."""
    measure.check_wave(times, values)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    index = np.flatnonzero(rising | falling)
    share = -before[index] / (after[index] - before[index])
    return times[index] + share * (times[index + 1] - times[index]), rising[index]


def pulse_widths(times, values):
    """(start, width) of every interval between successive zero crossings, in either direction."""
    edges, _ = zero_crossings(times, values)
    return list(zip(edges[:-1].tolist(), np.diff(edges).tolist()))


def lowest_level(times, values, start, guard, stop=None):
    """Smallest magnitude of the wave from start on (to stop), among samples at least guard away from every zero
    crossing."""
    edges, _ = zero_crossings(times, values)
    if not edges.size:
        raise measure.MeasureError("the wave never crosses zero")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    position = np.searchsorted(edges, times)
    before = edges[np.clip(position - 1, 0, edges.size - 1)]
    after = edges[np.clip(position, 0, edges.size - 1)]
    nearest = np.minimum(np.abs(times - before), np.abs(times - after))
    kept = (times >= start) & (nearest >= guard)
    if stop is not None:
        kept &= times <= stop
    if not kept.any():
        raise measure.MeasureError("no sample lies far enough from the zero crossings")
    return float(np.abs(values[kept]).min())


def shortest_pulses(pulses, rising_edges, falling_edges):
    """Shortest pulse after enable edges of each direction, as {"on": width, "off": width}.

    A pulse belongs to the last enable edge before its end, so the pulse that a late switch cuts short
    counts against the edge that caused it.
    """
    edges = sorted([(time, "on") for time in rising_edges] + [(time, "off") for time in falling_edges])
    if not edges:
        raise measure.MeasureError("the enable never moves")
    shortest = {}
    for start, width in pulses:
        owners = [kind for time, kind in edges if time < start + width]
        if not owners:
            continue
        kind = owners[-1]
        shortest[kind] = min(width, shortest.get(kind, width))
    for kind in ("on", "off"):
        if kind not in shortest:
            raise measure.MeasureError(f"no output pulse follows an enable edge that turns the driver {kind}")
    return shortest


def window(times, values, start, stop):
    measure.check_wave(times, values)
    if stop <= start or start < times[0] or stop > times[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the wave")
    points = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(points) < 2:
        raise measure.MeasureError(f"too few samples from {start:g} to {stop:g} s")
    return points


def peak_to_peak(times, values, start, stop):
    levels = [value for _, value in window(times, values, start, stop)]
    return max(levels) - min(levels)


def mean(times, values, start, stop):
    """Time average over the window by the trapezoidal rule."""
    points = np.array(window(times, values, start, stop))
    return np.trapezoid(points[:, 1], points[:, 0]) / (points[-1, 0] - points[0, 0])


def phases(edges, clock_edges, period):
    """Phase of each edge after the last rising clock crossing before it, as a share of a period."""
    found = []
    for edge in edges:
        earlier = [clock for clock in clock_edges if clock <= edge]
        if not earlier:
            raise measure.MeasureError(f"no clock edge before the enable edge at {edge:.4g} s")
        found.append(((edge - earlier[-1]) % period) / period)
    return found


def distinct(shares, resolution=0.01):
    """Number of phases at least the resolution apart, around the circle."""
    kept = []
    for share in sorted(shares):
        if all(min(abs(share - other), 1 - abs(share - other)) >= resolution for other in kept):
            kept.append(share)
    return len(kept)


def figures(waves):
    times, vd = waves["vd"]
    _, vi = waves["vi"]
    _, enable = waves["out_en"]
    _, supply = waves["supply"]

    middle = (max(enable) + min(enable)) / 2
    rising = measure.crossings(times, enable, middle, rising=True)
    falling = measure.crossings(times, enable, middle, rising=False)
    if not rising or not falling:
        raise measure.MeasureError("the enable does not move both ways")
    if any(GATED[0] <= edge <= GATED[1] or UNGATED[0] <= edge <= UNGATED[1] for edge in rising + falling):
        raise measure.MeasureError("the enable moves inside the gated or the ungated window")
    if not GATED[1] < rising[0] < UNGATED[0] or max(falling) < SWEEP_START:
        raise measure.MeasureError("the enable does not follow the deck's schedule")

    clock = measure.crossings(times, vi, 0.0, rising=True)
    on_phases = distinct(phases(rising, clock, PERIOD))
    off_phases = distinct(phases(falling, clock, PERIOD))
    if min(on_phases, off_phases) < LEAST_PHASES:
        raise measure.MeasureError(f"the enable reaches only {on_phases} rising and {off_phases} falling clock phases")

    shortest = shortest_pulses(pulse_widths(times, vd), rising, falling)
    return {
        "min_pulse_pct": 100 * min(shortest.values()) / PERIOD,
        "min_pulse_on_pct": 100 * shortest["on"] / PERIOD,
        "min_pulse_off_pct": 100 * shortest["off"] / PERIOD,
        "on_phases": on_phases,
        "off_phases": off_phases,
        "swing_mv": 1000 * peak_to_peak(times, vd, *UNGATED),
        "lowest_level_mv": 1000 * lowest_level(times, vd, GATED[1], NOTCH_GUARD),
        "supply_gated_ma": 1000 * mean(times, supply, *GATED),
        "supply_ungated_ma": 1000 * mean(times, supply, *UNGATED),
    }


def sweep_figures(path):
    return figures(measure.read_wrdata(path, NAMES))


# decks

def sweep_deck(settings, waves):
    lines = [
        *supply_and_clock(settings, f"out_driver gate sweep, {settings['corner']}: pulses while out_en moves at "
                                    "swept clock phases"),
        "* enable from the logic, through a minimum inverter",
        "* gated until 3.9 ns, ungated until 7.9 ns, then toggled every 8 1/32 clock periods, longer than",
        "* the gate's latency, so that 16 rising and 16 falling edges step through the clock period in 1/16 steps",
        ".param clock_period=416.6667p",
        ".param hold=8.03125",
        "vhold ctl_hold 0 pulse({vdd} 0 3.9n 100p 100p 1 2)",
        "vsweep ctl ctl_hold pulse(0 {vdd} 7.9n 100p 100p {hold*clock_period-100p} {2*hold*clock_period})",
        *enable_and_load(),
        ".control",
        "set wr_singlescale",
        "tran 2p 117n 0 2p",
        "let vd = v(out_p)-v(out_n)",
        "let vi = v(in_p)-v(in_n)",
        "let supply = -i(vdd)",
        f"wrdata {waves} vd vi v(out_en) supply",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_and_clock(settings, title):
    return [
        f"* {title}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        ".option method=trap",
        "",
        "vdd vdd 0 {vdd}",
        "iib vdd ib 20u",
        "",
        "* i clock at the ccmilfd's smallest swing, 0.5 v differential peak",
        "vip sp 0 dc {vdd-0.05} sin({vdd-0.05} 0.25 2.4g 0 0 0)",
        "vin sn 0 dc {vdd-0.05} sin({vdd-0.05} 0.25 2.4g 0 0 180)",
        "rsp sp in_p 100",
        "rsn sn in_n 100",
        "",
    ]


def enable_and_load():
    return [
        "xinvn out_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xinvp out_en ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "cw_out_en out_en 0 20f",
        "",
        "xdut in_p in_n out_en out_p out_n ib vdd 0 out_driver",
        "",
        "* far-end termination and pads",
        "rterm out_p out_n 100",
        "cpadp out_p 0 200f",
        "cpadn out_n 0 200f",
        "",
    ]


def edge_deck(settings, direction, offset, waves):
    """One out_en edge whose control ramp starts at EDGE_BASE + offset."""
    vdd = settings["vdd"]
    start = EDGE_BASE + offset
    before, after = (0.0, vdd) if direction == "off" else (vdd, 0.0)
    # the offset is bisected below a femtosecond, so the ramp's corners keep 15 digits
    ramp = f"pwl(0 {before} {start:.15e} {before} {start + EDGE_RISE:.15e} {after})"
    lines = [
        *supply_and_clock(settings, f"out_driver enable edge, {direction}, {settings['corner']}, "
                                    f"{offset * 1e12:.4f} ps into the period"),
        f"vctl ctl 0 {ramp}",
        *enable_and_load(),
        ".control",
        "set wr_singlescale",
        f"tran {EDGE_STEP:.3e} {start + EDGE_AFTER:.15e} 0 {EDGE_STEP:.3e}",
        "let vd = v(out_p)-v(out_n)",
        f"wrdata {waves} vd v(out_en)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, vectors):
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    failed = measure.spice_failures(log.read_text())
    if code != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or 'exit ' + str(code)}; see {log}")
    return measure.read_wrdata(waves, vectors)


# edge runs

def edge_measures(waves, edge, direction):
    """Handover time, widths of the pulses that end after the edge, and the lowest level from the edge on.

    The handover is the last zero crossing after the edge when the gate closes, after which the driver stays
    parked, and the first one when it opens.
    """
    times, vd = waves["vd"]
    _, enable = waves["out_en"]
    middle = (max(enable) + min(enable)) / 2
    rising = [time for time in measure.crossings(times, enable, middle, rising=True) if time >= edge]
    falling = [time for time in measure.crossings(times, enable, middle, rising=False) if time >= edge]
    moves = (falling, rising) if direction == "off" else (rising, falling)
    if len(moves[0]) != 1 or moves[1]:
        raise measure.MeasureError(f"out_en does not move exactly once to turn the driver {direction}")

    crossings, _ = zero_crossings(times, vd)
    after = crossings[crossings > edge]
    if direction == "off":
        if not after.size:
            raise measure.MeasureError("the output does not cross zero after the enable edge")
        handover = after[-1]
        if times[-1] - handover < PARKED:
            raise measure.MeasureError(f"the output still crosses zero {1e12 * (times[-1] - handover):.0f} ps "
                                       "before the end of the run")
    else:
        if after.size < 4:
            raise measure.MeasureError(f"{max(after.size - 1, 0)} output pulses after the enable edge")
        handover = after[0]

    widths = np.diff(crossings)[crossings[1:] > edge]
    if not widths.size:
        raise measure.MeasureError("no output pulse ends after the enable edge")
    return {"handover": float(handover), "shortest": float(widths.min()),
            "level": lowest_level(times, vd, edge, NOTCH_GUARD, times[-1] - NOTCH_GUARD)}


def edge_search(run, direction):
    """Bisects the control edge onto the offset at which the gate moves its handover to the next clock cycle.

    run(direction, offset, index) simulates one edge run and returns its waves. Every run of the bracket and of
    the bisection counts towards the shortest pulse and the lowest level.
    """
    found = []

    def handover(offset):
        result = edge_measures(run(direction, offset, len(found)), EDGE_BASE + offset, direction)
        found.append(result)
        print(f"edge {direction} run {len(found) - 1}: offset {offset * 1e12:.4f} ps, handover "
              f"{result['handover'] * 1e12:.2f} ps, shortest {100 * result['shortest'] / PERIOD:.1f}%", file=sys.stderr)
        return result["handover"]

    low, high = 0.0, PERIOD
    first = handover(low)
    shift = handover(high) - first
    if abs(shift - PERIOD) >= PERIOD / 2:
        raise measure.MeasureError(f"moving the {direction} edge by a period moves the handover by "
                                   f"{shift * 1e12:.1f} ps, not about {PERIOD * 1e12:.1f} ps")
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if handover(middle) - first < PERIOD / 2:
            low = middle
        else:
            high = middle
    return {"decision": (low + high) / 2, "bracket": high - low, "runs": len(found),
            "shortest": min(result["shortest"] for result in found),
            "level": min(result["level"] for result in found)}


def edge_figures(run):
    found, levels, runs = {}, [], 0
    for direction in DIRECTIONS:
        search = edge_search(run, direction)
        found[f"edge_pulse_{direction}_pct"] = 100 * search["shortest"] / PERIOD
        found[f"edge_decision_{direction}_ps"] = 1e12 * search["decision"]
        found[f"edge_bracket_{direction}_ps"] = 1e12 * search["bracket"]
        levels.append(search["level"])
        runs += search["runs"]
    found["edge_runs"] = runs
    found["edge_lowest_level_mv"] = 1000 * min(levels)
    return found


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff; missing {missing}")
    settings = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": float(os.environ["SIGNOFF_VDD"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    folder = Path(os.environ["SIGNOFF_DIR"])

    def run(direction, offset, index):
        name = f"edge_{direction}_{index:02d}"
        return simulate(folder, name, edge_deck(settings, direction, offset, f"{name}.txt"), EDGE_NAMES)

    # the shortest pulses are printed only once the edge runs have joined the sweep's
    printed = {}
    try:
        sweep = figures(simulate(folder, "gate", sweep_deck(settings, WAVES), NAMES))
        shortest = {direction: sweep.pop(f"min_pulse_{direction}_pct") for direction in DIRECTIONS}
        print(f"sweep shortest pulse {shortest['on']:.1f}% after opening, {shortest['off']:.1f}% after closing",
              file=sys.stderr)
        del sweep["min_pulse_pct"]
        printed.update(sweep)
        edges = edge_figures(run)
        printed.update(edges)
        for direction in DIRECTIONS:
            printed[f"min_pulse_{direction}_pct"] = min(shortest[direction], edges[f"edge_pulse_{direction}_pct"])
        printed["min_pulse_pct"] = min(printed[f"min_pulse_{direction}_pct"] for direction in DIRECTIONS)
    finally:
        printed["cpu_seconds"] = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                                     for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF))
        for name, value in printed.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"gate: {error}", file=sys.stderr)
        sys.exit(1)
