#!/usr/bin/env python3
"""Prints the README's results table from the values that signoff runs leave in spec/values.csv.

    python3 doc/results.py [--rst] build/signoff/davquad/spec/values.csv build/signoff/ccmilfd_core/spec/values.csv

--rst prints the same table as a reStructuredText csv-table for the datasheet.

Each values file is matched to the configuration of its run folder's name (signoff/NAME.toml).
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
SOURCES = {"model": "model", "logic": "RTL", "flow": "RTL through the flow"}
ROW_SOURCES = {"settled_lock": "settling run", "model_agreement": "model against settling run",
               "jitter": "model, estimate from .noise and the ISF", "jitter_stretch": "model, estimate from .noise and the ISF"}


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def configuration(name):
    """Kind, rows, and for each bench the drawn cells that it simulates as extracted."""
    config = load(f"signoff/{name}.toml")
    limits = load(config["include"])
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout", config.get("library", {}).get("layout"))}
    if config.get("library", {}).get("layout"):
        drawn |= set(config["library"].get("cells", []))
    benches = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            # a deck holds the library cells that it names
            text = (ROOT / bench["deck"]).read_text()
            held = {name for name in drawn if name in text}
        else:
            held = drawn & set(bench.get("cell", []))
        benches[bench["name"]] = sorted(held)
    return config["kind"] if "kind" in config else limits["kind"], limits.get("spec", []) + config.get("spec", []), benches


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


def source(row, bench, drawn):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    if bench in SOURCES:
        return SOURCES[bench]
    if drawn:
        return f"schematic, extracted {', '.join(drawn)}"
    return "schematic"


HEADER = ["Row", "Limit", "Unit", "tt", "ss_hot", "ff_cold", "Bench", "Source"]


def table(paths):
    records = []
    for path in paths:
        values = read_values(path)
        name = Path(path).resolve().parent.parent.name
        if not (ROOT / "signoff" / f"{name}.toml").is_file():
            raise SystemExit(f"{path}: no configuration signoff/{name}.toml for its run folder")
        kind, rows, benches = configuration(name)
        for row in rows:
            bench = row["figure"].split(".")[0]
            measured = values.get(row["name"], {})
            corners = row.get("corners", CORNERS)
            cells = [cell(measured.get(corner, [])) if corner in corners else "n/a" for corner in CORNERS]
            if not any(cells[index] for index, corner in enumerate(CORNERS) if corner in corners):
                cells = [text or "not measured" for text in cells]
            if row.get("samples"):
                cells = [text or "samples at tt" for text in cells]
            title = row["name"] + (" (stretch)" if row.get("stretch") else "")
            drawn = benches.get(bench, [])
            # a configuration of kind analog simulates only its drawn cells, all extracted
            where = "extracted" if kind == "analog" else source(row, bench, drawn)
            records.append([title, limit(row), row.get("unit", ""), *cells, bench, where])
    return records


def markdown(records):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    return lines + ["| " + " | ".join(record) + " |" for record in records]


def restructured(records):
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in HEADER), ""]
    return lines + ["   " + ", ".join('"' + text.replace('"', '""') + '"' for text in record) for record in records]


def main():
    arguments = sys.argv[1:]
    rst = "--rst" in arguments
    paths = [argument for argument in arguments if argument != "--rst"]
    if not paths:
        raise SystemExit(__doc__)
    records = table(paths)
    print("\n".join(restructured(records) if rst else markdown(records)))


if __name__ == "__main__":
    main()
