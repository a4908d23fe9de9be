#!/usr/bin/env python3
"""Every block's shortest bench once at the crossings of the specification's ranges, written to doc/crossings.rst."""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/crossings")
DOC = Path("doc/crossings.rst")
COMMAND = "make crossings"
CONFIG = "sweep/crossings.toml"
CORE = "sweep/crossings_core.toml"
PROCESSES = 2

CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high", "slow devices cold"),
    "ff_hot": ("ff", 1.71, 125, "low", "fast devices hot at the low supply"),
    "ss_lowrc": ("ss", 1.71, 125, "low", "slow devices with fast passives"),
    "ff_highrc": ("ff", 1.89, -40, "high", "fast devices with slow passives"),
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class SweepError(RuntimeError):
    pass


@dataclass
class Bench:
    name: str
    config: str
    processes: int
    figures: list
    arguments: list = field(default_factory=list)
    about: str = ""


# longest first; ilfd runs its two edge searches side by side
BENCHES = [
    Bench("ilfd", CONFIG, 2, ["trim_code", "lock_low_ghz", "lock_high_ghz", "centre_offset_pct", "swing_v",
                              "i_lead_deg", "current_ma", "device_voltage_max_v", "gate_bulk_max_v"],
          about="CCMILFD with its extracted core and every load of I and Q"),
    Bench("pump", CONFIG, 1, ["vpreset_v", "charge_gain_min", "charge_gain_max", "static_offset_ps",
                              "closing_pulse_error_ps", "kvco_mhz_per_v", "ref_spur_dbc", "cp_supply_ua"],
          about="pump, PFD, reference buffer and filter with the VCO as load"),
    Bench("vco", CONFIG, 1, ["code", "cover_margin_mhz", "overlap_pct", "lock_vctrl_v", "gain_mhz_per_v",
                             "swing_lock_v", "restart_ns", "ivdd_ma"],
          about="VCO tuning curves with the coil and the CCMILFD as load"),
    Bench("dividers", CONFIG, 1, ["div_fail_points", "start_fail_points", "chain_bad_periods", "div_ratio",
                                  "delay_ns", "c600_duty_pct", "idd_div1_ma", "idd_c2c_ma", "idd_tspc_ma"],
          about="feedback divider chain"),
    Bench("core", CORE, 1, ["trim_code", "swing_v"], about="drawn CCMILFD core, extracted, in its level above"),
    Bench("monitor", CONFIG, 1, ["wrong_flags", "wrong_rotations"], about="quadrature comparator and rot_det"),
    Bench("gate", CONFIG, 1, ["min_pulse_pct", "swing_mv", "lowest_level_mv", "supply_ungated_ma"],
          about="output driver and its tail gate"),
    Bench("quad", CONFIG, 1, ["trim_code", "error_deg", "lock_ns", "i_ghz"], ["--samples", "0"],
          about="CCMILFD quadrature at the nominal sample"),
    Bench("bias_quick", CONFIG, 1, ["ib_min_ua", "ib_max_ua", "ivdd_ma"], about="bias block"),
]


@dataclass
class Row:
    name: str
    limit: str
    value: float | None
    unit: str
    status: str


@dataclass
class Run:
    bench: str
    corner: str
    code: int = 0
    seconds: float = 0.0
    rows: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def folder(self):
        return ROOT / RUNS / f"{self.bench}_{self.corner}"

    @property
    def log(self):
        return self.folder.with_suffix(".log")


# reading a run

def split_cells(line, number, path):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise SweepError(f"{path}:{number}: not a table line")
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path):
    """Rows of a spec/table.md as dicts keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0], 1, path) != TABLE_HEADER:
        raise SweepError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    if any(set(cell) - {"-", ":"} or not cell for cell in split_cells(lines[1], 2, path)):
        raise SweepError(f"{path}:2: no rule under the header")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line, number, path)
        if len(cells) != len(TABLE_HEADER):
            raise SweepError(f"{path}:{number}: {len(cells)} cells where {len(TABLE_HEADER)} were expected")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_values(path):
    """Lines of a spec/values.csv as (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no values")
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise SweepError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, cells in enumerate(lines[1:], 2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise SweepError(f"{path}:{number}: {len(cells)} fields where {len(VALUES_HEADER)} were expected")
        try:
            value = float(cells[2])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number: {cells[2]}") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: the value is not finite")
        values.append((cells[0], cells[1], value, cells[3]))
    return values


def spec_rows(config):
    """{about: name} of every [[spec]] row that the configuration and the files it includes hold.

    A row with its own temperature or supply (at) holds a crossing of its own, and --corner reruns it at the
    crossing with those settings, which is neither case, so it maps to None and is left out.
    """
    rows, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads((ROOT / path).read_text())
        for row in data.get("spec", []):
            rows[row["about"]] = None if "at" in row else row["name"]
        if "include" in data:
            pending.append(Path(data["include"]))
    return rows


def judged_rows(table, values, names, corner):
    """Rows of one run at one corner, each with its value from the csv and its limit and status from the table."""
    found = {}
    for name, where, value, unit in values:
        if where == corner:
            found.setdefault(name, []).append((value, unit))
    rows = []
    for line in table:
        if line["Row"] not in names:
            raise SweepError(f"no row of the configuration reads '{line['Row'][:60]}'")
        name = names[line["Row"]]
        if name is None:
            continue
        status = line["Status"]
        if status == "not measured":
            rows.append(Row(name, line["Limit"], None, line["Unit"], "not measured"))
            continue
        if not status.startswith(("met", "missed")):
            raise SweepError(f"row {name}: unknown status '{status}'")
        if line["Where"] != corner or name not in found:
            raise SweepError(f"row {name}: no value at {corner}")
        if len(found[name]) != 1:
            raise SweepError(f"row {name}: {len(found[name])} values at {corner}")
        value, unit = found[name][0]
        if unit != line["Unit"]:
            raise SweepError(f"row {name}: unit {unit} in the values, {line['Unit']} in the table")
        try:
            worst = float(line["Worst"])
        except ValueError:
            raise SweepError(f"row {name}: the worst value '{line['Worst']}' is not a number") from None
        if not math.isclose(worst, value, rel_tol=1e-3, abs_tol=1e-3):
            raise SweepError(f"row {name}: the table's {worst:g} and the values' {value:g} disagree")
        rows.append(Row(name, line["Limit"], value, unit, status.split()[0]))
    return rows


def read_figures(log, bench, corner):
    """{name: value} from the figure line that signoff sim prints for the run, or {} without one.

    signoff shortens a long line to its first figures and "and N more", so the rest come from the run's own logs.
    """
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in log.splitlines() if line.startswith(prefix)]
    if not lines or "=" not in lines[-1]:
        return {}
    figures = {}
    for pair in re.sub(r" and \d+ more$", "", lines[-1].rstrip()).split(", "):
        name, sign, value = (part.strip() for part in pair.partition("="))
        if not sign or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise SweepError(f"{bench} {corner}: garbled figure '{pair[:40]}'")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SweepError(f"{bench} {corner}: figure {name} is not a number: {value[:20]}") from None
    return figures


def printed_figures(folder):
    """{name: value} of every 'name = number' line in the logs of a run folder, the last one kept."""
    figures = {}
    for path in sorted(Path(folder).glob("*.log")):
        for line in path.read_text(errors="replace").splitlines():
            found = re.fullmatch(r"\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
            if found:
                try:
                    figures[found[1]] = float(found[2])
                except ValueError:
                    continue
    return figures


def read_run(run, names):
    log = run.log.read_text() if run.log.is_file() else ""
    try:
        run.figures = read_figures(log, run.bench, run.corner)
    except SweepError as error:
        run.problems.append(str(error))
    if run.figures:
        printed = printed_figures(run.folder / "spec" / run.bench / run.corner)
        run.figures |= {name: value for name, value in printed.items() if name not in run.figures}
    if not run.figures and not run.problems:
        problem = next((line for line in log.splitlines() if "exited with" in line), "no figures printed")
        run.problems.append(f"signoff sim exited with {run.code}: {problem.strip()}")
    try:
        table = read_table(run.folder / "spec/table.md")
        values = read_values(run.folder / "spec/values.csv")
        run.rows = judged_rows(table, values, names, run.corner)
    except SweepError as error:
        run.problems.append(str(error))
    for row in run.rows:
        if row.status == "not measured":
            run.problems.append(f"row {row.name} not measured")


# running

class Slots:
    """At most PROCESSES ngspice processes at once, a bench taking as many as it starts."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def simulate(bench, corner, slots):
    run = Run(bench.name, corner)
    command = ["signoff", "sim", bench.config, bench.name, "--corner", corner, "-j", "1", "--out",
               str(RUNS / run.folder.name), *bench.arguments]
    slots.take(bench.processes)
    try:
        shutil.rmtree(run.folder, ignore_errors=True)
        started = time.monotonic()
        with run.log.open("w") as log:
            run.code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        run.seconds = time.monotonic() - started
    finally:
        slots.give(bench.processes)
    print(f"{bench.name} {corner}: exit {run.code} after {run.seconds:.0f} s", file=sys.stderr, flush=True)
    return run


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SweepError("git rev-parse failed: " + head.stderr.strip())
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


# the record

def number(value):
    if value is None:
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        text.append("   * - " + cells[0])
        text += ["     - " + cell for cell in cells[1:]]
    return text + [""]


def failures(runs):
    """One line for each run that could not run and for each row missed."""
    found = []
    for run in runs:
        problems = [problem.rstrip(".") for problem in run.problems if not problem.endswith(" not measured")]
        unmeasured = [row.name for row in run.rows if row.status == "not measured"]
        if problems or unmeasured:
            line = f"{run.bench} at {run.corner} could not run"
            line += f": {'; '.join(problems)}" if problems else ""
            line += f". Rows not measured: {', '.join(unmeasured)}." if unmeasured else "."
            found.append(line)
        for row in run.rows:
            if row.status == "missed":
                found.append(f"{run.bench} at {run.corner}: row {row.name} missed, "
                             f"{number(row.value)} {row.unit} against {row.limit}.")
    return found


def record(runs, made_from, processes=PROCESSES):
    by_bench = {bench.name: [run for run in runs if run.bench == bench.name] for bench in BENCHES}
    text = [
        f".. generated by sweep/crossings.py ({COMMAND}) from commit {made_from}; rerun it rather than edit this file",
        "",
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "Besides tt, the sign-off pairs slow devices with the low supply, 125 C and slow passives (ss_hot), and",
        "fast devices with the high supply, -40 C and fast passives (ff_cold). The specification's ranges also",
        "allow the crossings below, at which every block's shortest bench runs once, outside the sign-off. The",
        "corners are in sweep/crossings.toml and sweep/crossings_core.toml, which add them to the project's two",
        "configurations, so every row is judged as in the sign-off. Rows that set their own temperature or supply",
        "already stand for a crossing and are left out here. Each run is",
        f"``signoff sim CONFIG BENCH --corner CORNER -j 1 --out {RUNS}/BENCH_CORNER``, with at most {processes} ngspice",
        "processes at once.",
        "",
    ]
    text += list_table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors", "Case"],
                       [[name, process, f"{vdd} V", f"{temp} C", passives, case]
                        for name, (process, vdd, temp, passives, case) in CROSSINGS.items()])
    text += [
        "The loop bench and the model bench are not run here. The model bench fits the loop model to the pump,",
        "VCO, CCMILFD and divider decks at a corner and closes the model loop, so it characterises the loop",
        "rather than a block, and the blocks it fits are run here on their own benches. The loop bench takes",
        "about 45 minutes a corner. The quad deck runs its nominal sample alone (``--samples 0``), which leaves out",
        "the quadrature rows, since those are judged over 30 mismatch samples, so its error is recorded as a figure.",
        "The quad bench runs the trim search on its own sample before the locked run, so each crossing is locked at",
        "the code picked there, and lock_ns is the time at which that run settled.",
        "",
        "Results",
        "-------",
        "",
        "Each bench lists the rows it judges, then its main figures. A row that could not be measured reads none.",
        "",
    ]
    for bench in BENCHES:
        found = by_bench[bench.name]
        title = f"{bench.name} ({bench.about})"
        text += [title, "~" * len(title), ""]
        lines = [[run.corner, row.name, "none" if row.value is None else f"{number(row.value)} {row.unit}",
                  f"{row.limit} {row.unit}", row.status] for run in found for row in run.rows]
        if lines:
            text += list_table(["Crossing", "Row", "Value", "Limit", "Status"], lines)
        else:
            text += ["The bench judges no row of the configuration.", ""]
        corners = [run.corner for run in found]
        figure_lines = [[name] + [number(run.figures.get(name)) for run in found] for name in bench.figures]
        figure_lines.append(["wall time (s)"] + [f"{run.seconds:.0f}" for run in found])
        text += list_table(["Figure"] + corners, figure_lines)
    text += ["Failures", "--------", ""]
    found = failures(runs)
    text += [f"- {line}" for line in found] if found else ["Every run finished and every row was met."]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-runs", action="store_true", help="write the record from the runs already in "
                        f"{RUNS} without simulating")
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice processes at once")
    options = parser.parse_args()
    if options.processes < 2:
        raise SweepError("the ilfd bench needs two processes")
    folder = ROOT / RUNS
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / "commit.txt"
    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]

    if options.from_runs:
        made_from = stamp.read_text().strip()
        runs = [Run(bench.name, corner) for bench, corner in jobs]
    else:
        made_from = commit()
        stamp.write_text(made_from + "\n")
        slots = Slots(options.processes)
        with ThreadPoolExecutor(options.processes) as pool:
            runs = list(pool.map(lambda job: simulate(*job, slots), jobs))
        (folder / "seconds.txt").write_text("".join(f"{run.bench} {run.corner} {run.code} {run.seconds:.1f}\n"
                                                    for run in runs))

    seconds = {}
    if (folder / "seconds.txt").is_file():
        for line in (folder / "seconds.txt").read_text().splitlines():
            bench, corner, code, spent = line.split()
            seconds[bench, corner] = (int(code), float(spent))
    names = {bench.name: spec_rows(bench.config) for bench in BENCHES}
    for run in runs:
        run.code, run.seconds = seconds.get((run.bench, run.corner), (run.code, run.seconds))
        read_run(run, names[run.bench])

    (ROOT / DOC).write_text(record(runs, made_from, options.processes))
    broken = [run for run in runs if run.problems]
    for line in failures(runs):
        print(line, file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
