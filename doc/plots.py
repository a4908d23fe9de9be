#!/usr/bin/env python3
"""Draws the datasheet plots from the runs that signoff leaves under build/.

    python3 doc/plots.py lock RUN_FOLDER    lock transient of the loop bench (closed.txt and the settling run's
                                            errors in command.log, in that folder)
    python3 doc/plots.py tuning RUN_LOG     VCO tuning points printed by the vco bench
"""

import re
import sys
from pathlib import Path

import numpy
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
from loop import CYCLES, VECTORS  # noqa: E402

HERE = Path(__file__).resolve().parent


def settling_errors(log):
    errors = {int(index): float(value) for index, value in re.findall(r"^settling error (\d+): (\S+) ps$", log.read_text(), re.M)}
    if not errors or sorted(errors) != list(range(len(errors))):
        raise SystemExit(f"{log}: no complete list of settling errors")
    return [errors[index] for index in range(len(errors))]


def lock(folder, label):
    waves = measure.read_wrdata(Path(folder) / "closed.txt", VECTORS["transistor"])
    settling = settling_errors(Path(folder) / "command.log")
    times, vctrl = waves["vctrl"]
    vdd = max(waves["ref"][1])
    close_at = float(re.search(r"pwl\(0 \{vdd\} (\S+)", (Path(folder) / "closed.sp").read_text())[1])
    reference = [edge for edge in measure.crossings(*waves["ref"], vdd / 2) if edge > close_at]
    feedback = measure.crossings(*waves["fb"], vdd / 2)
    errors = measure.phase_errors(reference[:CYCLES + 1], feedback)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))
    period = (reference[CYCLES] - reference[0]) / CYCLES
    top.plot([index * period * 1e9 for index in range(len(settling))], settling, ".-", markersize=3,
             label="settling run (behavioural VCO, CCMILFD, dividers)")
    top.plot([(edge - reference[0]) * 1e9 for edge in reference[:CYCLES + 1]], [error * 1e12 for error in errors], "o",
             markersize=4, label="ten-cycle run (transistors)")
    top.set_ylabel("phase error (ps)")
    top.axhline(0, color="grey", linewidth=0.5)
    top.legend(fontsize=7)
    top.set_title(f"davquad loop after a phase step\n{label}", fontsize=8)
    top.set_xlabel("time from the first reference edge after closing (ns)", fontsize=8)
    middle.plot([(edge - reference[0]) * 1e9 for edge in reference[:CYCLES + 1]], [error * 1e12 for error in errors], "o-")
    middle.set_ylabel("phase error (ps)")
    middle.axhline(0, color="grey", linewidth=0.5)
    bins = {}
    for t, v in zip(times, vctrl):
        if t >= reference[0] - 2e-9:
            bins.setdefault(int((t - reference[0]) / 0.25e-9), []).append(v)
    # the tank couples into vctrl through the varactor wells, so the ripple is averaged over 250 ps bins
    bottom.plot([(key + 0.5) * 0.25 for key in sorted(bins)], [sum(bins[key]) / len(bins[key]) for key in sorted(bins)], linewidth=0.8)
    bottom.set_ylabel("vctrl, 250 ps mean (V)")
    bottom.set_xlabel("time from the first reference edge after closing (ns), ten-cycle run")
    bottom.set_xlim(middle.get_xlim())
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png", dpi=90)


def tuning(log, label):
    points = {}
    for code, millivolts, value in re.findall(r"freq_code(\d+)_mv(\d+)_ghz\s*=\s*(\S+)", Path(log).read_text()):
        points.setdefault(int(code), []).append((int(millivolts) / 1000, float(value)))
    if not points:
        raise SystemExit(f"{log}: no tuning points")
    short = [code for code, pairs in points.items() if len(pairs) < 9]
    if short:
        raise SystemExit(f"{log}: codes {short} have fewer than nine tuning points")
    figure, (curves, gains) = plt.subplots(1, 2, figsize=(9, 4.2))
    colours = plt.cm.viridis(numpy.linspace(0, 0.9, len(points)))
    for colour, (code, pairs) in zip(colours, sorted(points.items())):
        vctrl, frequency = numpy.array(sorted(pairs)).T
        curves.plot(vctrl, frequency, ".-", color=colour, label=f"{code}", linewidth=1)
        gains.plot(vctrl, numpy.gradient(frequency, vctrl) * 1e3, ".-", color=colour, linewidth=1)
    curves.axhline(4.8, color="grey", linewidth=0.5)
    curves.set_xlabel("vctrl (V)")
    curves.set_ylabel("frequency (GHz)")
    curves.legend(title="code", fontsize=6, title_fontsize=7, ncol=2)
    gains.set_xlabel("vctrl (V)")
    gains.set_ylabel("gain (MHz/V)")
    figure.suptitle(f"VCO tuning and gain, every bank code\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "vco_tuning.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning"):
        raise SystemExit(__doc__)
    {"lock": lock, "tuning": tuning}[sys.argv[1]](sys.argv[2], sys.argv[3])
