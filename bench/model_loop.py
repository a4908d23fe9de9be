"""cocotb cases of the model bench: the RTL against the loop model fitted at the bench's corner."""

import json
import math
import os

import cocotb

from harness import REFERENCE_PERIOD_S, Harness

COLD_START_TIMEOUT_S = 60e-6
HOLD_S = 2e-6
LOR_TIMEOUT_S = 2e-6
TIMEOUT_US = 200

# lock time of the cold start, which places the reference gap of the second case
cold = {}


def fitted():
    with open(os.environ["DAVQUAD_MODEL_PARAMETERS"]) as source:
        return json.load(source)


def record(name, value):
    with open(os.environ["DAVQUAD_MODEL_FIGURES"], "a") as figures:
        figures.write(json.dumps({"name": name, "value": value}) + "\n")


async def lock(harness):
    await harness.start()
    locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_TIMEOUT_S)
    assert locked, f"no lock within {COLD_START_TIMEOUT_S * 1e6:.0f} us of reset"
    return harness.first("locked", 1)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cold_start(dut):
    harness = Harness(dut, parameters=fitted())
    lock_time = await lock(harness)
    cold["lock_s"] = lock_time
    record("cold_start_us", round((lock_time - harness.release_s) * 1e6, 3))
    harness.stop()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_of_reference(dut):
    assert "lock_s" in cold, "the cold start did not lock, so no gap can be placed after lock"

    # the same parameters and seed lock at the same time, so the gap falls exactly HOLD_S after lock
    gap_start = cold["lock_s"] + HOLD_S
    harness = Harness(dut, parameters=fitted(), scenario={"reference_gaps": [(gap_start, gap_start + 3e-6)]})
    lock_time = await lock(harness)
    assert abs(lock_time - cold["lock_s"]) < 1e-9, "the second run locked at another time"
    await harness.wait_for(lambda: harness.now_s() >= gap_start, 2 * HOLD_S)
    assert harness.value("ref_lost") == 0, "ref_lost raised before the reference stopped"
    flagged = await harness.wait_for(lambda: harness.value("ref_lost") == 1, LOR_TIMEOUT_S)
    assert flagged, "ref_lost not raised"
    first_missing = math.ceil(gap_start / REFERENCE_PERIOD_S - 1e-9) * REFERENCE_PERIOD_S
    periods = (harness.first("ref_lost", 1, after_s=gap_start) - first_missing) / REFERENCE_PERIOD_S
    record("lor_periods", round(periods, 3))
    harness.stop()
