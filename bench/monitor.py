"""Flag and rotation decisions of the monitor bench, read from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

from measure import MeasureError, check_wave, read_wrdata

CLOCK_HZ = 2.4e9
PHASES = 24
TRIP_DEG = 6.0

# tag: (quadrature error in degrees, 1 when i leads q)
CASES = {
    "p0": (0.0, 1),
    "p5": (5.0, 1),
    "m5": (-5.0, 1),
    "p7": (7.0, 1),
    "m7": (-7.0, 1),
    "reverse": (0.0, 0),
}


def sample_period(times, values, period=1 / CLOCK_HZ, count=PHASES):
    """Levels at count equally spaced phases over the last whole period of the wave."""
    check_wave(times, values)
    start = times[-1] - period
    if start < times[0]:
        raise MeasureError(f"the wave lasts {times[-1] - times[0]:.3g} s, less than a period of {period:.3g} s")
    samples, index = [], 0
    for number in range(count):
        time = start + number * period / count
        while times[index + 1] < time:
            index += 1
        share = (time - times[index]) / (times[index + 1] - times[index]) if times[index + 1] > times[index] else 0.0
        samples.append(values[index] + share * (values[index + 1] - values[index]))
    return samples


def level(volts, supply):
    """1 within 10% of the supply, 0 within 10% of ground, None between."""
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    if volts >= 0.9 * supply:
        return 1
    if volts <= 0.1 * supply:
        return 0
    return None


def decision(samples, supply):
    """The level that every sample shows, or None when they differ or any lies between the rails."""
    if not samples:
        raise MeasureError("no samples")
    levels = {level(volts, supply) for volts in samples}
    return levels.pop() if len(levels) == 1 else None


def expected_flag(error_deg, trip_deg=TRIP_DEG):
    return int(abs(error_deg) > trip_deg)


def judge(waves, supply, cases=CASES):
    """Figures of the bench from {tag: (times, flag, rotation)}."""
    missing = [tag for tag in cases if tag not in waves]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    figures, wrong_flags, wrong_rotations = {}, 0, 0
    for tag, (error_deg, rotation) in cases.items():
        times, flag_wave, rotation_wave = waves[tag]
        rotation_samples = [level(volts, supply) for volts in sample_period(times, rotation_wave)]
        wrong_rotations += sum(sample != rotation for sample in rotation_samples)
        rotation_seen = decision(sample_period(times, rotation_wave), supply)
        figures[f"rotation_{tag}"] = -1 if rotation_seen is None else rotation_seen
        flag_seen = decision(sample_period(times, flag_wave), supply)
        figures[f"flag_{tag}"] = -1 if flag_seen is None else flag_seen
        if rotation:
            wrong_flags += flag_seen != expected_flag(error_deg)
    figures["wrong_flags"] = wrong_flags
    figures["wrong_rotations"] = wrong_rotations
    return figures


def main(folder, supply):
    waves = {}
    for tag in CASES:
        found = read_wrdata(Path(folder) / f"case_{tag}.txt", ["flag", "rotation"])
        waves[tag] = (found["flag"][0], found["flag"][1], found["rotation"][1])
    for name, value in judge(waves, supply).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"monitor: {error}")
