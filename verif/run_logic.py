#!/usr/bin/env python3
"""The logic bench: the Icarus reset test, then the cocotb cases of the RTL against the loop model."""

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VERIF = ROOT / "verif"


def fail(message):
    print(f"logic bench could not run: {message}", file=sys.stderr)
    sys.exit(1)


def read_reset_unknowns(text):
    """The count of unknown output bits that the reset test prints once."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} reset_unknowns lines in the reset test's output")
    return int(found[0])


def read_outcomes(xml_text, expected):
    """Pass or FAIL for every case in cocotb's results, which must hold exactly expected cases."""
    outcomes = {}
    for case in ElementTree.fromstring(xml_text).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = "FAIL" if failed else "pass"
    if len(outcomes) != expected:
        raise ValueError(f"{len(outcomes)} of {expected} cases ran")
    return outcomes


def reset_test(build, sources):
    image = build / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(VERIF / "reset_tb.sv"),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout, end="")
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}")
    try:
        return read_reset_unknowns(run.stdout)
    except ValueError as error:
        fail(str(error))


def cocotb_cases(build, sources):
    from cocotb_tools.runner import get_runner

    expected = len(re.findall(r"^@cocotb\.test\(", (VERIF / "test_logic.py").read_text(), re.MULTILINE))
    figures = build / "figures.jsonl"
    figures.unlink(missing_ok=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    sys.path[:0] = [str(VERIF), str(ROOT / "model")]

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="davquad_logic", build_dir=build / "sim",
                     defines={"DAVQUAD_METASTABILITY": 1}, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True)
        runner.test(test_module="test_logic", hdl_toplevel="davquad_logic", build_dir=build / "sim",
                    test_dir=build, results_xml=str(results), seed=1, timescale=("1ps", "1ps"),
                    extra_env={"DAVQUAD_LOGIC_FIGURES": str(figures)})
        outcomes = read_outcomes(results.read_text(), expected)
    except Exception as error:
        fail(f"cocotb: {error}")

    if figures.exists():
        for line in figures.read_text().splitlines():
            figure = json.loads(line)
            print(f"{figure['name']} = {figure['value']}")
    for name, outcome in outcomes.items():
        print(f"case {name}: {outcome}")
    return sum(outcome == "FAIL" for outcome in outcomes.values())


def main():
    build = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "logic_build"
    build.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL under rtl/")
    unknowns = reset_test(build, sources)
    failures = cocotb_cases(build, sources)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
