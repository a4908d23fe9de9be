"""Cases of the logic bench: the RTL closed around the loop model, each with its own expected outcome."""

import json
import os

import cocotb

from harness import (BAND, CLOSE, COMMAND, CONTROL, COUNTS, FAIL, HOLD, LOCKED, REFERENCE_PERIOD_S, SEARCH,
                     STATUS, TRIM, TRIM_TARGET, WAIT, Harness, typical_parameters)
from loop_model import LoopModel

COLD_START_LIMIT_S = 30e-6
LOR_LIMIT_PERIODS = 16
WINDOW_S = 128 * REFERENCE_PERIOD_S
TIMEOUT_US = 400

# the typical cold start leaves its codes and step times here for the cases that follow it
typical = {}


def record(name, value):
    """Adds a figure to the results file that the bench's runner prints."""
    path = os.environ.get("DAVQUAD_LOGIC_FIGURES")
    if path:
        with open(path, "a") as figures:
            figures.write(json.dumps({"name": name, "value": value}) + "\n")


def check(failures, condition, message):
    if not condition:
        failures.append(message)


def finish(harness, failures):
    harness.stop()
    errors = harness.count_errors()
    if errors:
        failures.append(f"{len(errors)} window counts more than one from the edge count, first {errors[0]}")
    assert not failures, "; ".join(failures)


def manual_word(band, trim):
    return 0x80 | (trim << 4) | band


def vco_counts(parameters, scenario):
    """Open-loop 128-period count of every band at vpreset with the CCMILFD locked, from the model."""
    counts = []
    for band in range(16):
        settings = dict(parameters)
        settings.update(scenario)
        probe = LoopModel(settings)
        probe.control(0.0, band, 4, 1, 1)
        probe.run_until(0.2e-6)
        counts.append(probe.vco_hz() / 8 * WINDOW_S)
    return counts


async def lock_and_hold(harness, failures, label, hold_windows=6):
    """Waits for lock within the cold-start limit, then for hold_windows windows without a slip."""
    locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
    check(failures, locked, f"{label}: no lock within 30 us")
    if not locked:
        return None
    lock_time = harness.now_s()
    await harness.run(hold_windows * 1.02 * WINDOW_S)
    check(failures, harness.value("locked") == 1 and harness.value("slip_flag") == 0,
          f"{label}: lock not held for {hold_windows} windows (slip_flag {harness.value('slip_flag')})")
    return lock_time


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reset_defaults(dut):
    """Safe outputs while in reset, register reset values, an error on an unmapped address."""
    harness = Harness(dut)
    failures = []
    await harness.start(reset_s=0.2e-6)
    expected = {"band": 8, "trim": 4, "vco_en": 1, "loop_open": 1, "out_en": 0, "locked": 0,
                "cal_fail": 0, "slip_flag": 0, "quad_fail": 0}
    for time_s, name, value in harness.events:
        if time_s < harness.release_s and name in expected:
            check(failures, value == expected[name], f"{name} was {value} in reset")
    check(failures, await harness.read(TRIM_TARGET) == 400, "trim target does not reset to 400")
    check(failures, await harness.read(CONTROL) == 0x48, "control does not reset to band 8, trim 4")
    check(failures, await harness.write(0x40, 1) == 1, "no pslverr on an unmapped address")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cold_start_typical(dut):
    """Reset to lock at the typical parameters within 30 us, on the code nearest the target."""
    parameters = typical_parameters()
    harness = Harness(dut, parameters=parameters)
    failures = []
    await harness.start()
    lock_time = await lock_and_hold(harness, failures, "cold start")
    if lock_time is not None:
        cold_start = lock_time - harness.release_s
        record("cold_start_us", round(cold_start * 1e6, 3))
        typical.update(band=harness.value("band"), trim=harness.value("trim"),
                       steps=list(harness.steps), release_s=harness.release_s, lock_s=lock_time)
        counts = vco_counts(parameters, {})
        nearest = min(range(16), key=lambda band: (abs(counts[band] - 512), band))
        check(failures, abs(counts[harness.value("band")] - 512) <= abs(counts[nearest] - 512) + 1,
              f"band {harness.value('band')} kept, {nearest} is nearest the target")
    for name in ("cal_fail", "quad_fail", "ref_lost"):
        check(failures, harness.value(name) == 0, f"{name} raised")
    check(failures, harness.value("out_en") == 1, "drivers still gated in lock")
    status = await harness.read(STATUS)
    check(failures, status & 0xf == LOCKED and (status >> 19) & 1, f"status register reads {status:#x}")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def calibration_cannot_succeed(dut):
    """Every band 25% fast: the calibration must end in cal_fail without ever declaring lock."""
    harness = Harness(dut, scenario={"vco_offset_pct": 25.0})
    failures = []
    await harness.start()
    failed = await harness.wait_for(lambda: harness.value("cal_fail") == 1, 60e-6)
    check(failures, failed, "cal_fail not raised within 60 us")
    check(failures, harness.first("locked", 1) is None, "lock declared")
    check(failures, harness.first("out_en", 1) is None, "drivers ungated")
    check(failures, harness.step() == FAIL, f"sequencer in step {harness.step()}, not the failure state")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def late_reference(dut):
    """The reference starts 3 us after reset: flagged while absent, then a normal calibration."""
    start_s = 3e-6
    harness = Harness(dut, scenario={"reference_start_s": start_s})
    failures = []
    await harness.start()
    await harness.wait_for(lambda: harness.now_s() >= start_s, start_s)
    check(failures, harness.value("ref_lost") == 1, "absent reference not flagged")
    check(failures, not [t for t in harness.visited(TRIM)], "calibration ran without a reference")
    locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
    check(failures, locked, "no lock within 30 us of the reference start")
    check(failures, harness.value("ref_lost") == 0, "ref_lost still raised")
    check(failures, harness.value("cal_fail") == 0, "cal_fail raised")
    finish(harness, failures)


NOMINAL_STEPS = {WAIT: (0.30e-6, 0.76e-6), TRIM: (0.76e-6, 4.0e-6), BAND: (4.0e-6, 12.5e-6),
                 CLOSE: (12.5e-6, 14.4e-6), LOCKED: (14.4e-6, 30e-6)}


def step_span(step):
    """Start and end of a step in the typical cold start, or the nominal ones."""
    steps = typical.get("steps")
    if not steps:
        return NOMINAL_STEPS[step]
    starts = [time_s for time_s, _, level in steps if level == step]
    if not starts:
        return NOMINAL_STEPS[step]
    later = [time_s for time_s, _, _ in steps if time_s > starts[0]]
    return starts[0], later[0] if later else starts[0] + 10e-6


async def loss_in_step(dut, step):
    """A 1 us gap in the middle of step: flagged within 16 periods, then the recovery of the plan."""
    start, end = step_span(step)
    if step == LOCKED:
        end = start + 4e-6
    if step == WAIT:
        start = typical.get("release_s", 0.3e-6)
    gap_start = (start + end) / 2
    gap_stop = gap_start + 1e-6
    harness = Harness(dut, scenario={"reference_gaps": [(gap_start, gap_stop)]})
    failures = []
    await harness.start()
    await harness.wait_for(lambda: harness.now_s() >= gap_start, gap_start)
    check(failures, harness.step() == step, f"gap began in step {harness.step()}, not {step}")

    first_missing = -(-gap_start // REFERENCE_PERIOD_S) * REFERENCE_PERIOD_S
    await harness.wait_for(lambda: harness.value("ref_lost") == 1, 1e-6)
    flagged = harness.first("ref_lost", 1, after_s=gap_start)
    if flagged is None:
        failures.append("loss of reference not flagged")
    else:
        periods = (flagged - first_missing) / REFERENCE_PERIOD_S
        record(f"lor_periods_step{step}", round(periods, 2))
        check(failures, periods <= LOR_LIMIT_PERIODS, f"flagged after {periods:.1f} periods")
        await harness.run(0.1e-6)
        if step in (CLOSE, LOCKED):
            held = {name: harness.value(name) for name in ("out_en", "loop_open", "vco_en")}
            check(failures, held == {"out_en": 0, "loop_open": 1, "vco_en": 1} and harness.step() == HOLD,
                  f"held as {held} in step {harness.step()}")
        else:
            check(failures, harness.step() == WAIT, f"in step {harness.step()} while the reference is absent")

    await harness.wait_for(lambda: harness.now_s() >= gap_stop, 2e-6)
    locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
    check(failures, locked, "no lock within 30 us of the reference's return")
    after = [level for time_s, _, level in harness.steps if time_s > gap_start]
    if step in (CLOSE, LOCKED):
        check(failures, after[:2] == [HOLD, CLOSE], f"steps after the gap {after}, not hold then close")
        check(failures, TRIM not in after and BAND not in after, f"calibration repeated: {after}")
    elif step != WAIT:
        check(failures, after[:2] == [WAIT, TRIM], f"steps after the gap {after}, not a restart")
    check(failures, harness.value("cal_fail") == 0, "cal_fail raised")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_in_step1_wait(dut):
    await loss_in_step(dut, WAIT)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_in_step2_trim(dut):
    await loss_in_step(dut, TRIM)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_in_step3_band(dut):
    await loss_in_step(dut, BAND)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_in_step4_close(dut):
    await loss_in_step(dut, CLOSE)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_in_step5_locked(dut):
    await loss_in_step(dut, LOCKED)


async def manual_start(harness, band=None, trim=None):
    """Starts the case with the codes of the typical cold start written as overrides."""
    await harness.start()
    band = typical.get("band", 7) if band is None else band
    trim = typical.get("trim", 4) if trim is None else trim
    await harness.write(CONTROL, manual_word(band, trim))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reference_aligned_to_clk75(dut):
    """Lock and slip at reference delays that put its edges on clk75 and on c600, zero included."""
    # in lock fb rises with the reference, clk75 one TSPC delay later and c600 two delays earlier
    stage = round(typical_parameters()["dividers"]["tspc_delay_s"] * 1e12)
    delays_ps = {"zero": stage, "falling_on_c600": 1667 - 2 * stage, "falling_on_clk75": stage + 3333,
                 "early": 0, "quarter": stage + 1667, "late": stage + 5000}
    failures = []
    for label, delay in delays_ps.items():
        harness = Harness(dut, reference_delay_s=delay * 1e-12)
        await manual_start(harness)
        await lock_and_hold(harness, failures, label, hold_windows=8)
        errors = harness.count_errors()
        check(failures, not errors, f"{label}: {len(errors)} counts off by more than one")
        harness.stop()
    assert not failures, "; ".join(failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def off_ratio_counts(dut):
    """Free-running and open-loop counts with boundaries at all eight 600 MHz phases, each within one count."""
    failures = []
    phases = set()
    windows = 0
    for k in range(8):
        # every other run with the TSPC ripple slowed to 240 ps a stage
        parameters = typical_parameters()
        if k % 2:
            parameters["dividers"] = dict(parameters["dividers"], tspc_delay_s=0.24e-9)
        harness = Harness(dut, parameters=parameters, scenario={"ilfd_free_offset_pct": 0.37},
                          reference_delay_s=(k / 8 * REFERENCE_PERIOD_S) + 0.11e-9)
        await harness.start()
        await harness.wait_for(lambda: harness.step() == BAND, 8e-6)
        await harness.run(2e-6)
        errors = harness.count_errors()
        check(failures, not errors, f"delay {k}: counts off by more than one: {errors[:3]}")
        phases.update(window[3] for window in harness.windows)
        phases.update(window[4] for window in harness.windows)
        windows += len(harness.windows)
        harness.stop()
    record("off_ratio_windows", windows)
    check(failures, phases == set(range(8)), f"boundary phases covered {sorted(phases)}")
    assert not failures, "; ".join(failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def unlocked_ilfd_rejected(dut):
    """A CCMILFD without injection free-running on the target: the band-step proof rejects it."""
    harness = Harness(dut, scenario={"ilfd_injection_scale": 0.0})
    failures = []
    await harness.start()
    failed = await harness.wait_for(lambda: harness.value("cal_fail") == 1, 40e-6)
    check(failures, failed, "cal_fail not raised")
    check(failures, harness.first("locked", 1) is None, "lock declared")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def unlocked_ilfd_slip(dut):
    """The same CCMILFD 0.15% off the target with the codes forced: the slip counter must flag it."""
    free_hz = typical_parameters()["ilfd"]["free_hz"][typical.get("trim", 4)]
    offset = (1.0015 * 2.4e9 / free_hz - 1) * 100
    harness = Harness(dut, scenario={"ilfd_injection_scale": 0.0, "ilfd_free_offset_pct": offset})
    failures = []
    await manual_start(harness)
    flagged = await harness.wait_for(lambda: harness.value("slip_flag") == 1, 30e-6)
    check(failures, flagged, "slip_flag not raised")
    locked_at = harness.first("locked", 1)
    if flagged and locked_at is not None:
        dropped = harness.first("locked", 0, after_s=locked_at)
        windows = (dropped - locked_at) / WINDOW_S if dropped else None
        check(failures, windows is not None and windows <= 6, f"lock held for {windows} windows")
    cleared_at = harness.now_s()
    await harness.write(COMMAND, 2)
    await harness.run(0.2e-6)
    check(failures, harness.first("slip_flag", 0, after_s=cleared_at) is not None, "slip_flag not cleared")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def register_commands(dut):
    """The count registers in lock, then a restart command that runs the sequence again to lock."""
    harness = Harness(dut)
    failures = []
    await manual_start(harness)
    locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
    check(failures, locked, "no lock")
    await harness.run(1.2 * WINDOW_S)
    last_count = (await harness.read(COUNTS) >> 16) & 0x7ff
    check(failures, abs(last_count - 512) <= 1, f"last count {last_count} in lock")
    restarted_at = harness.now_s()
    await harness.write(COMMAND, 1)
    await harness.run(0.2e-6)
    check(failures, harness.visited(WAIT, after_s=restarted_at), "no restart")
    relocked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
    check(failures, relocked, "no lock after the restart")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def search_ends_a_step_away(dut):
    """The CCMILFD trimmed about 1.5% low makes the search end a code low; the recount keeps the nearest."""
    parameters = typical_parameters()
    failures = []

    # trim target on the code nearest 1.5% low, then band 8 placed between the stored count and
    # half a step below the target, where the stored comparison still reads it fast
    free_counts = [f / 4 * 100 * REFERENCE_PERIOD_S for f in parameters["ilfd"]["free_hz"]]
    trim_code = min(range(8), key=lambda code: abs(free_counts[code] - 394))
    target = round(free_counts[trim_code])
    counts = vco_counts(parameters, {})
    low, high = 1.28 * target, 512 - (counts[7] - counts[8]) / 2
    check(failures, high - low >= 2, f"no room for the case: stored {low:.1f}, half a step below {high:.1f}")
    scenario = {"vco_offset_pct": ((low + high) / 2 / counts[8] - 1) * 100}
    counts = vco_counts(parameters, scenario)
    nearest = min(range(16), key=lambda band: (abs(counts[band] - 512), band))

    harness = Harness(dut, parameters=parameters, scenario=scenario)
    await harness.start()
    await harness.write(TRIM_TARGET, target)
    locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
    check(failures, locked, "no lock")
    search = await harness.read(SEARCH)
    searched, chosen = search & 0xf, (search >> 4) & 0xf
    record("step_away_search_band", searched)
    record("step_away_chosen_band", chosen)
    check(failures, harness.value("trim") == trim_code, f"trimmed to {harness.value('trim')}, not {trim_code}")
    check(failures, searched != chosen, f"the search ended on {searched}, not a step away")
    check(failures, chosen == nearest, f"kept band {chosen}, nearest is {nearest}")
    check(failures, harness.value("band") == nearest, f"locked on band {harness.value('band')}")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def closing_phase_sweep(dut):
    """Closing at phases over a whole reference period, the CCMILFD at either end of its residual."""
    failures = []
    phases = []
    free_hz = typical_parameters()["ilfd"]["free_hz"][typical.get("trim", 4)]
    for residual in (-0.85, 0.85):
        offset = ((1 + residual / 100) * 2.4e9 / free_hz - 1) * 100
        for k in range(8):
            label = f"residual {residual:+}%, phase {k}/8"
            harness = Harness(dut, scenario={"ilfd_free_offset_pct": offset,
                                             "reference_phase_s": k * REFERENCE_PERIOD_S / 8})
            await manual_start(harness)
            locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
            check(failures, locked, f"{label}: no lock")
            check(failures, harness.value("cal_fail") == 0 and len(harness.closings) == 1,
                  f"{label}: {len(harness.closings)} closings, cal_fail {harness.value('cal_fail')}")
            phases.extend(harness.closing_phases())
            harness.stop()
    octants = {int(phase * 8) for phase in phases}
    record("closing_octants", len(octants))
    check(failures, len(octants) == 8, f"closing phases cover octants {sorted(octants)}")
    assert not failures, "; ".join(failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def quadrature_failures(dut):
    """A reversed rotation and a 10 degree quadrature error each raise quad_fail once locked."""
    failures = []
    for label, scenario in (("reversed", {"rotation_reversed": True}), ("error", {"quad_error_deg": 10.0})):
        harness = Harness(dut, scenario=scenario)
        await manual_start(harness)
        locked = await harness.wait_for(lambda: harness.value("locked") == 1, COLD_START_LIMIT_S)
        check(failures, locked, f"{label}: no lock")
        check(failures, harness.first("quad_fail", 1, after_s=0.0) is None or
              harness.first("quad_fail", 1) >= harness.first("locked", 1), f"{label}: quad_fail before lock")
        await harness.run(0.2e-6)
        check(failures, harness.value("quad_fail") == 1, f"{label}: quad_fail not raised")
        harness.stop()
    assert not failures, "; ".join(failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def locked_status_single_poll(dut):
    """A host that waits out the cold-start limit and reads the status once finds the loop locked."""
    harness = Harness(dut)
    failures = []
    await harness.start()
    await harness.run(COLD_START_LIMIT_S)
    status = await harness.read(STATUS)
    check(failures, harness.value("locked") == 1, "the logic is not locked at the cold-start limit")
    check(failures, status & 0xf == LOCKED, f"status register reads step {status & 0xf}, not locked")
    check(failures, (status >> 19) & 1 == 1, f"status register reads {status:#x} without the locked bit")
    finish(harness, failures)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def bus_reset_in_lock(dut):
    """A bus reset in lock leaves the loop locked, and the first read after it finds the locked status."""
    harness = Harness(dut)
    failures = []
    await harness.start()
    await lock_and_hold(harness, failures, "cold start", hold_windows=1)
    dut.presetn.value = 0
    await harness.run(0.1e-6)
    dut.presetn.value = 1
    await harness.run(0.3e-6)
    status = await harness.read(STATUS)
    check(failures, harness.value("locked") == 1, "the bus reset unlocked the logic")
    check(failures, status & 0xf == LOCKED, f"status register reads step {status & 0xf} after the bus reset")
    check(failures, (status >> 19) & 1 == 1, f"status register reads {status:#x} without the locked bit")
    finish(harness, failures)
