"""Edge times, cycle counts and phase errors from ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def spice_failures(log, singular=False):
    """Lines of an ngspice log that void its run: errors, aborts and a timestep too small.

    With singular set, a singular-matrix warning voids the run too. ngspice also prints one during gmin or
    source stepping and then recovers, so only benches whose decks must never need that stepping set it.
    """
    return [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
            or "simulation(s) aborted" in line or "Timestep too small" in line
            or (singular and "singular matrix" in line.lower())]


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file written with wr_singlescale, as {name: (times, values)}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {1 + len(names)} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    times = [row[0] for row in rows]
    waves = {}
    for index, name in enumerate(names, 1):
        values = [row[index] for row in rows]
        check_wave(times, values, name)
        waves[name] = (times, values)
    return waves


def check_wave(times, values, name="wave"):
    if len(times) != len(values):
        raise MeasureError(f"{name}: {len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if any(not math.isfinite(x) for x in [*times, *values]):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{name}: time runs backwards")


def crossings(times, values, level, rising=True):
    """Times at which the wave crosses level in one direction, by linear interpolation."""
    check_wave(times, values)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed and after != before:
            share = -before / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def count_in(edges, start, stop):
    """Edges in the half-open window [start, stop)."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    return sum(start <= edge < stop for edge in edges)


def cycles_between(edges, start, stop):
    """Cycles of an edge train from start to stop: its edge count read as a phase, interpolated between edges.

    Counting edges inside [start, stop) flips by one when an end sits within a picosecond of an edge, as a
    feedback edge does whose divider delay drifts across a VCO edge; the phase difference does not. Returns
    (cycles, whole), whole the nearest integer, which a miscount of the divider moves by whole cycles.
    """
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if len(edges) < 2 or not edges[0] <= start or not stop <= edges[-1]:
        raise MeasureError(f"the edges do not span {start:g} to {stop:g}")
    edges = np.asarray(edges, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges are not in time order")
    first, last = np.interp([start, stop], edges, np.arange(len(edges)))
    cycles = float(last - first)
    return cycles, round(cycles)


def mean_frequency(edges):
    """Least-squares frequency of a run of equally spaced edges."""
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges are too few for a frequency")
    count = len(edges)
    middle = (count - 1) / 2
    mean_time = sum(edges) / count
    slope = sum((index - middle) * (edge - mean_time) for index, edge in enumerate(edges))
    slope /= sum((index - middle) ** 2 for index in range(count))
    if slope <= 0:
        raise MeasureError("edges do not advance in time")
    return 1 / slope


def phase_errors(reference, feedback, start=0.0):
    """Feedback edge time less the time of each reference edge from start on, pairing each with the nearest feedback edge.

    Positive means the feedback is late. Pairing fails where a reference edge has no feedback edge within half a
    reference period, because the loop is then not locked.
    """
    reference = [edge for edge in reference if edge >= start]
    if len(reference) < 2 or not feedback:
        raise MeasureError("too few edges to pair reference and feedback")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    errors = []
    for edge in reference:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        if abs(nearest - edge) >= period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        errors.append(nearest - edge)
    return errors


def error_ratio(errors, periods):
    """Phase error after the given number of reference periods over the starting error."""
    if periods < 1 or periods >= len(errors):
        raise MeasureError(f"{len(errors)} errors hold no error {periods} periods after the first")
    if abs(errors[0]) < 1e-15:
        raise MeasureError("the starting phase error is zero, so no ratio can be taken")
    return errors[periods] / errors[0]


def largest_error(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise MeasureError("no errors")
    return max(errors, key=abs)


def parabola_root(points, target):
    """The x nearest the middle of three (x, y) points at which the parabola through them reaches target."""
    if len(points) != 3:
        raise MeasureError(f"a parabola takes three points, not {len(points)}")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    if x0 == x1 or x1 == x2:
        raise MeasureError("two points share one x")
    slope01, slope12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    curve = (slope12 - slope01) / (x2 - x0)
    slope = slope01 + curve * (x1 - x0)
    offset = y1 - target
    # curve d^2 + slope d + offset = 0, with d measured from the middle point
    if abs(curve * offset) < 1e-12 * slope * slope:
        if slope == 0:
            raise MeasureError("the parabola is flat")
        return x1 - offset / slope
    discriminant = slope * slope - 4 * curve * offset
    if discriminant < 0:
        raise MeasureError("the parabola never reaches the target")
    q = -(slope + math.copysign(discriminant ** 0.5, slope)) / 2
    if q == 0:
        return x1
    return x1 + min([q / curve, offset / q], key=abs)


def line_root(points, target):
    """The x at which the line through two (x, y) points reaches target."""
    if len(points) != 2:
        raise MeasureError(f"a line takes two points, not {len(points)}")
    (x0, y0), (x1, y1) = points
    if x0 == x1:
        raise MeasureError("two points share one x")
    if y0 == y1:
        raise MeasureError("the line is flat")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def line_at(xs, ys, x):
    """The line through two points, evaluated at x."""
    if len(xs) != 2 or len(ys) != 2 or xs[0] == xs[1]:
        raise MeasureError("a line takes two points with distinct x")
    return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])


def parabola_at(xs, ys, x):
    """The parabola through three points, evaluated at x."""
    if len(xs) != 3 or len(ys) != 3 or len(set(xs)) != 3:
        raise MeasureError("a parabola takes three points with distinct x")
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total
