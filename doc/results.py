#!/usr/bin/env python3
"""Prints the README's results table from the values that a signoff run leaves in spec/values.csv.

    python3 doc/results.py build/signoff/davquad/spec/values.csv
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/davquad.limits.toml", "signoff/davquad.toml"]
CORNERS = ["tt", "ss_hot", "ff_cold"]
SOURCES = {"model": "model", "logic": "RTL", "flow": "RTL through the flow"}


def rows():
    found = []
    for name in CONFIGS:
        with open(ROOT / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"{row['min']:g}"
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("samples"):
        text += f" ({row.get('statistic', 'every sample')} of {row['samples']} samples)"
    return text


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: not a number for {record['row']}: {record['value']}") from None
            corner = next((name for name in CORNERS if record["where"].startswith(name)), record["where"])
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def cell(numbers):
    if not numbers:
        return ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    values = read_values(sys.argv[1])
    print("| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        bench = row["figure"].split(".")[0]
        measured = values.get(row["name"], {})
        corners = row.get("corners", CORNERS)
        cells = [cell(measured.get(name, [])) if name in corners else "n/a" for name in CORNERS]
        if row.get("samples"):
            cells = [text or "samples at tt" for text in cells]
        if not any(cells[index] for index, name in enumerate(CORNERS) if name in corners):
            cells = [text or "not measured" for text in cells]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        source = SOURCES.get(bench, "schematic")
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {bench} | {source} |")


if __name__ == "__main__":
    main()
