#!/usr/bin/env python3
"""Draws doc/phase_noise.png from the phase_noise.csv that the model bench leaves in its run folder.

    python3 doc/phase_noise.py RUN_FOLDER/phase_noise.csv RUN CORNER
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
LABELS = {"pump": "pump", "filter": "filter resistors", "reference": "reference buffer", "dividers": "divider chain",
          "vco": "VCO", "ilfd": "CCMILFD", "total": "total"}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    with path.open() as source:
        rows = list(csv.DictReader(source))
    if len(rows) < 10 or not rows[0] or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"{path}: not a phase noise table")
    columns = {name: [] for name in rows[0]}
    for number, row in enumerate(rows, 2):
        for name in columns:
            try:
                columns[name].append(float(row[name]))
            except (TypeError, ValueError):
                raise SystemExit(f"{path}:{number}: {name} is not a number") from None
    return columns


def draw(path, run, corner):
    columns = read(path)
    frequencies = columns.pop("frequency_hz")
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, levels in columns.items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(frequencies, levels, label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset from 2.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(min(columns["total"]) - 40, -180), max(columns["total"]) + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise at the 2.4 GHz output by source, estimate from .noise and ISF\n{run}\n{corner}", fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "phase_noise.png", dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    draw(*sys.argv[1:])
