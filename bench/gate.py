#!/usr/bin/env python3
"""Gated output pulses, far-end swing and supply current of out_driver from the gate deck's waveforms."""

import bisect
import os
import sys
from pathlib import Path

import measure

CLOCK_HZ = 2.4e9
PERIOD = 1 / CLOCK_HZ
WAVES = "gate.txt"
NAMES = ["vd", "vi", "out_en", "supply"]
LEAST_PHASES = 8

# windows of bench/gate_tb.spice, in whole clock periods
GATED = (3 * PERIOD, 9 * PERIOD)
UNGATED = (12 * PERIOD, 18 * PERIOD)
SWEEP_START = 7.8e-9


def pulse_widths(times, values):
    """(start, width) of every interval between successive zero crossings, in either direction."""
    edges = sorted(measure.crossings(times, values, 0.0, rising=True)
                   + measure.crossings(times, values, 0.0, rising=False))
    return [(start, stop - start) for start, stop in zip(edges, edges[1:])]


def lowest_level(times, values, start, guard):
    """Smallest magnitude of the wave from start on, among samples at least guard away from every zero crossing."""
    edges = sorted(measure.crossings(times, values, 0.0, rising=True)
                   + measure.crossings(times, values, 0.0, rising=False))
    if not edges:
        raise measure.MeasureError("the wave never crosses zero")
    levels = []
    for time, value in zip(times, values):
        if time < start:
            continue
        position = bisect.bisect_left(edges, time)
        nearest = min(abs(time - edge) for edge in edges[max(position - 1, 0):position + 1])
        if nearest >= guard:
            levels.append(abs(value))
    if not levels:
        raise measure.MeasureError("no sample lies far enough from the zero crossings")
    return min(levels)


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
    points = window(times, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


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
        "lowest_level_mv": 1000 * lowest_level(times, vd, GATED[1], PERIOD / 4),
        "supply_gated_ma": 1000 * mean(times, supply, *GATED),
        "supply_ungated_ma": 1000 * mean(times, supply, *UNGATED),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(measure.read_wrdata(folder / WAVES, NAMES)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"gate: {error}", file=sys.stderr)
        sys.exit(1)
