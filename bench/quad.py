"""Quadrature error of one mismatch sample, from the i and q waves that the quad deck writes."""

import cmath
import math
import os
import sys
from pathlib import Path

from measure import MeasureError, crossings, mean_frequency, read_wrdata

TANK_HZ = 4.8e9
WINDOW_S = 3e-9
LOCK_TOLERANCE = 1e-3
SPREAD_LIMIT_DEG = 5.0


def fold(degrees):
    """The same angle in the range (-180, 180]."""
    folded = math.fmod(degrees, 360.0)
    if folded <= -180.0:
        folded += 360.0
    elif folded > 180.0:
        folded -= 360.0
    return folded


def cycle_phases(reference_edges, other_edges, frequency):
    """Phase in degrees from each rising edge of the reference to the next rising edge of the other wave."""
    if frequency <= 0:
        raise MeasureError(f"frequency of {frequency} Hz")
    phases, index = [], 0
    for edge in reference_edges:
        while index < len(other_edges) and other_edges[index] < edge:
            index += 1
        if index == len(other_edges):
            break
        phases.append(((other_edges[index] - edge) * frequency * 360.0) % 360.0)
    if len(phases) < 2:
        raise MeasureError(f"{len(phases)} cycles hold an edge of both waves")
    return phases


def mean_angle(phases):
    """Circular mean in degrees, in [0, 360), so that cycles on both sides of 0 average properly."""
    total = sum(cmath.exp(1j * math.radians(phase)) for phase in phases)
    if abs(total) < 1e-9 * len(phases):
        raise MeasureError("the phases cancel and have no mean")
    return math.degrees(cmath.phase(total)) % 360.0


def quadrature(times, i_wave, q_wave, start, expected_hz=TANK_HZ / 2, tolerance=LOCK_TOLERANCE):
    """Quadrature error in degrees (i-to-q phase less 90, folded), i frequency and the spread of the cycles.

    A reversed rotation, q leading i, reads near 180. The i wave must run at the expected frequency within
    the tolerance, and the q wave must keep step with it, or the sample is not locked and has no error.
    """
    i_edges = [edge for edge in crossings(times, i_wave, 0.0) if edge >= start]
    q_edges = [edge for edge in crossings(times, q_wave, 0.0) if edge >= start]
    i_hz = mean_frequency(i_edges)
    q_hz = mean_frequency(q_edges)
    for name, hertz in (("i", i_hz), ("q", q_hz)):
        if abs(hertz / expected_hz - 1) > tolerance:
            raise MeasureError(f"{name} runs at {hertz / 1e9:.5f} GHz, not {expected_hz / 1e9:.5f} GHz: not locked")
    phases = cycle_phases(i_edges, q_edges, i_hz)
    middle = mean_angle(phases)
    spread = max(abs(fold(phase - middle)) for phase in phases)
    return fold(middle - 90.0), i_hz, spread


def main(folder):
    waves = read_wrdata(Path(folder) / "quad.txt", ["i", "q"])
    times, i_wave = waves["i"]
    q_wave = waves["q"][1]
    error, i_hz, spread = quadrature(times, i_wave, q_wave, times[-1] - WINDOW_S)
    if spread > SPREAD_LIMIT_DEG:
        raise MeasureError(f"the i-to-q phase moves by {spread:.2f} degrees within the window: not settled")
    print(f"error_deg = {error:.4f}")
    print(f"i_ghz = {i_hz / 1e9:.6f}")
    print(f"spread_deg = {spread:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        sys.exit(f"quad: {error}")
