#!/usr/bin/env python3
"""Draws the CCMILFD sensitivity plot from the sensitivity bench's folder.

    python3 doc/ilfd_sensitivity_plot.py RUN_FOLDER OUTPUT.png "LABEL"
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from sensitivity import BenchError, LARGEST, calibrated_eta, eta_needed, read_results  # noqa: E402

GHZ = 1e9


def drive_for(eta, calibration):
    """Drive at which the calibrated injection ratio reaches eta, by bisection on a log scale."""
    low, high = 1e-4, 10.0
    if not math.isfinite(eta) or eta <= 0 or calibrated_eta(high, calibration) < eta:
        return None
    for _ in range(60):
        middle = math.sqrt(low * high)
        if calibrated_eta(middle, calibration) < eta:
            low = middle
        else:
            high = middle
    return high


def main(folder, output, label):
    summary, points, probes, calibration = read_results(folder)
    sweep = [probe for probe in probes if probe["frequency_hz"] in {point["frequency_hz"] for point in points}]
    q, resonance = summary["tank_q"], summary["resonance_hz"]
    low = min(point["frequency_hz"] for point in points) - 0.1 * GHZ
    high = max(point["frequency_hz"] for point in points) + 0.1 * GHZ
    grid = [low + (high - low) * index / 400 for index in range(401)]
    needed = [eta_needed(frequency, resonance, q) for frequency in grid]
    largest_drive = max(probe["drive_v"] for probe in sweep if probe["amplitude_v"] == LARGEST)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 7), sharex=True)

    # smallest locking drive
    found = [point for point in points if point["drive_v"] is not None]
    bounded = [point for point in found if point["bounded"]]
    floor = [point for point in found if not point["bounded"]]
    top.semilogy([point["frequency_hz"] / GHZ for point in bounded], [point["drive_v"] for point in bounded], "o",
                 color="C0", label="smallest drive that locks (bench)")
    if floor:
        top.semilogy([point["frequency_hz"] / GHZ for point in floor], [point["drive_v"] for point in floor], "v",
                     color="C0", label="locks at the smallest drive probed")
    unlocked = [point for point in points if point["drive_v"] is None]
    if unlocked:
        top.semilogy([point["frequency_hz"] / GHZ for point in unlocked], [largest_drive] * len(unlocked), "x",
                     color="C3", label="no lock up to the largest drive")
    top.axhline(largest_drive, color="grey", linewidth=0.5, linestyle=":", label="largest drive probed")
    largest_eta = calibrated_eta(largest_drive, calibration)
    mapped = [(frequency / GHZ, drive_for(eta, calibration)) for frequency, eta in zip(grid, needed) if eta <= largest_eta]
    top.semilogy([f for f, drive in mapped if drive], [drive for _, drive in mapped if drive], "-", color="C1",
                 label=f"equation (7) at Q = {q:.2f}, through the measured eta")
    top.set_ylim(5e-3, 4)
    top.set_ylabel("differential peak at the injection input (V)")
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"CCMILFD input sensitivity, trim code {summary['code']:.0f}\n{label}", fontsize=8)

    # injection ratio
    bottom.semilogy([point["frequency_hz"] / GHZ for point in bounded], [point["eta"] for point in bounded], "o",
                    color="C0", label="eta at the smallest drive that locks (bench)")
    bottom.axhline(largest_eta, color="grey", linewidth=0.5, linestyle=":", label="eta at the largest drive probed")
    if floor:
        bottom.semilogy([point["frequency_hz"] / GHZ for point in floor], [point["eta"] for point in floor], "v",
                        color="C0")
    finite = [(frequency / GHZ, eta) for frequency, eta in zip(grid, needed) if math.isfinite(eta) and eta > 1e-3]
    bottom.semilogy([f for f, _ in finite], [eta for _, eta in finite], "-", color="C1",
                    label=f"equation (7): eta that reaches the frequency, Q = {q:.2f}")
    bottom.axhline(2, color="grey", linewidth=0.5, linestyle="--")
    bottom.text(low / GHZ + 0.02, 1.75, "injection equal to the tail current", fontsize=7, color="grey",
                verticalalignment="top")
    for axis in (top, bottom):
        axis.axvline(2 * summary["free_hz"] / GHZ, color="grey", linewidth=0.5)
    bottom.set_ylim(0.02, 10)
    bottom.set_ylabel("eta = I_INJ / I_DC")
    bottom.set_xlabel("input frequency (GHz); grey line at twice the free-running frequency")
    bottom.legend(fontsize=7, loc="lower right")

    figure.tight_layout()
    figure.savefig(output, dpi=130)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except BenchError as error:
        raise SystemExit(f"ilfd_sensitivity_plot: {error}") from None
