#!/usr/bin/env python3
"""Prints the CPU seconds of every bench at every condition of a signoff run, from the figures the benches print.

    python3 doc/cpu.py build/signoff/davquad/spec [build/signoff/ccmilfd_core/spec ...]

Samples of one condition are added up. A deck bench prints no CPU time of its own, so it reads as not printed.
"""

import re
import sys
from pathlib import Path

FIGURES = ("cpu_seconds", "cpu_s")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_\d+$")


class CpuError(RuntimeError):
    pass


def run_cpu(log):
    """The whole CPU seconds that one bench run printed, or None for a run that printed none."""
    found = None
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found = float(match.group(2))
            except ValueError:
                raise CpuError(f"{log}: {line.strip()!r} is not a number") from None
            if not found >= 0:
                raise CpuError(f"{log}: a CPU time of {found}")
    return found


def bench_cpu(spec):
    """{bench: {condition: seconds or None}} for every run folder below spec/BENCH/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CpuError(f"{spec}: no run folder")
    table = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        match = SAMPLE.match(folder.name)
        condition = match.group(1) if match else folder.name
        log = folder / "command.log"
        spent = run_cpu(log) if log.is_file() else None
        if log.is_file() and spent is None:
            raise CpuError(f"{log}: the command bench printed no CPU time")
        runs = table.setdefault(folder.parent.name, {})
        if spent is None:
            runs.setdefault(condition, None)
        else:
            runs[condition] = (runs.get(condition) or 0.0) + spent
    if not table:
        raise CpuError(f"{spec}: no bench runs")
    return table


def main(paths):
    if not paths:
        raise CpuError("no run folder named")
    total = 0.0
    for path in paths:
        for bench, runs in bench_cpu(path).items():
            cells = []
            for condition, spent in runs.items():
                cells.append(f"{condition} {'not printed' if spent is None else f'{spent:.0f} s'}")
                total += spent or 0.0
            print(f"| {bench} | {', '.join(cells)} |")
    print(f"printed by the benches in all: {total:.0f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CpuError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
