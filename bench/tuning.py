"""Tuning curves of a banked VCO: interpolation, cover of the target, bank overlap and the band search's pick.

A curve is a list of (vctrl, frequency) points of one bank code, and a bank is a dict of curves by code. A higher
code switches in more capacitance, so its frequency is lower.
"""

import math

from measure import MeasureError


def check_curve(points, name="curve"):
    """The points sorted by vctrl, after checking that they make a curve."""
    try:
        points = sorted((float(vctrl), float(frequency)) for vctrl, frequency in points)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: points must be (vctrl, frequency) pairs of numbers") from None
    if len(points) < 2:
        raise MeasureError(f"{name}: {len(points)} points are too few for a curve")
    if any(not math.isfinite(value) for point in points for value in point):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if any(frequency <= 0 for _, frequency in points):
        raise MeasureError(f"{name}: holds a frequency that is not positive")
    if any(later[0] - earlier[0] < 1e-6 for earlier, later in zip(points, points[1:])):
        raise MeasureError(f"{name}: two points share one vctrl")
    return points


def check_bank(bank, codes=16):
    """The bank with every curve checked, which must hold exactly the codes 0 to codes - 1."""
    if sorted(bank) != list(range(codes)):
        raise MeasureError(f"the bank holds codes {sorted(bank)}, not 0 to {codes - 1}")
    return {code: check_curve(points, f"code {code}") for code, points in bank.items()}


def frequency_at(points, vctrl, name="curve"):
    """The frequency at a vctrl that must be one of the curve's points (within 1 mV)."""
    for point_vctrl, frequency in check_curve(points, name):
        if abs(point_vctrl - vctrl) <= 1e-3:
            return frequency
    raise MeasureError(f"{name}: no point at vctrl {vctrl:.3f} V")


def window_span(points, window, name="curve"):
    """Lowest and highest frequency over the points inside the window, which must hold a point at each end."""
    low, high = window
    points = check_curve(points, name)
    for end in window:
        if not any(abs(vctrl - end) <= 1e-3 for vctrl, _ in points):
            raise MeasureError(f"{name}: no point at the window's end {end:.3f} V")
    inside = [frequency for vctrl, frequency in points if low - 1e-3 <= vctrl <= high + 1e-3]
    return min(inside), max(inside)


def cover_margin(points, target, window, name="curve"):
    """How far the curve reaches past the target on its weaker side, negative where it misses the target."""
    lowest, highest = window_span(points, window, name)
    return min(target - lowest, highest - target)


def crossing(points, target, name="curve"):
    """The vctrl at which the curve reaches the target, and the slope there in Hz/V.

    The parabola through the two points that bracket the target and the nearest third point is solved; with two
    points the curve is taken as a line.
    """
    points = check_curve(points, name)
    for index, ((v0, f0), (v1, f1)) in enumerate(zip(points, points[1:])):
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            break
    else:
        raise MeasureError(f"{name}: never reaches {target / 1e9:.4f} GHz between {points[0][0]:.3f} and "
                           f"{points[-1][0]:.3f} V")
    if len(points) == 2:
        slope = (f1 - f0) / (v1 - v0)
        return v0 + (target - f0) / slope, slope
    neighbours = [other for other in (index - 1, index + 2) if 0 <= other < len(points)]
    third = min(neighbours, key=lambda other: min(abs(points[other][0] - v0), abs(points[other][0] - v1)))
    (xa, ya), (xb, yb), (xc, yc) = sorted([points[index], points[index + 1], points[third]])
    curve = ((yc - yb) / (xc - xb) - (yb - ya) / (xb - xa)) / (xc - xa)
    base = (yb - ya) / (xb - xa) - curve * (xa + xb)
    # f(v) = curve v^2 + base v + constant, solved on the bracketing interval
    constant = ya - curve * xa * xa - base * xa - target
    if abs(curve) < 1e-9 * abs(base) / max(abs(xa), abs(xc)):
        roots = [-constant / base]
    else:
        discriminant = base * base - 4 * curve * constant
        if discriminant < 0:
            raise MeasureError(f"{name}: the interpolating parabola misses {target / 1e9:.4f} GHz")
        roots = [(-base + sign * math.sqrt(discriminant)) / (2 * curve) for sign in (1, -1)]
    inside = [root for root in roots if v0 - 1e-9 <= root <= v1 + 1e-9]
    if not inside:
        raise MeasureError(f"{name}: the interpolating parabola leaves the bracket of {target / 1e9:.4f} GHz")
    root = min(inside, key=lambda value: abs(value - (v0 + v1) / 2))
    return root, 2 * curve * root + base


def overlap_share(upper, lower, window, vmid, names=("upper", "lower")):
    """Overlap of two adjacent codes over the window, as a share of the step between them at vmid.

    upper is the code with the higher frequency. A negative share is a gap.
    """
    step = frequency_at(upper, vmid, names[0]) - frequency_at(lower, vmid, names[1])
    if step <= 0:
        raise MeasureError(f"{names[0]} is not above {names[1]} at vctrl {vmid:.3f} V, so the bank does not step")
    upper_lowest, _ = window_span(upper, window, names[0])
    _, lower_highest = window_span(lower, window, names[1])
    return (lower_highest - upper_lowest) / step


def least_overlap(bank, window, vmid):
    """The least overlap share over every pair of adjacent codes, and the lower code of that pair."""
    bank = check_bank(bank)
    shares = [(overlap_share(bank[code], bank[code + 1], window, vmid, (f"code {code}", f"code {code + 1}")), code)
              for code in range(len(bank) - 1)]
    return min(shares)


def pick_code(bank, target, vpreset):
    """The code the band search keeps: a 4-bit binary search on the frequency at vpreset, then the nearest of the
    code it ends on and both neighbours."""
    bank = check_bank(bank)
    return search(bank_middle(bank, vpreset), target)


def bank_middle(bank, vpreset):
    return {code: frequency_at(points, vpreset, f"code {code}") for code, points in bank.items()}


def search(middle, target, codes=16):
    """The band search on the frequency of every code at vpreset alone, as pick_code."""
    if sorted(middle) != list(range(codes)):
        raise MeasureError(f"the bank holds codes {sorted(middle)}, not 0 to {codes - 1}")
    code = 0
    for bit in (8, 4, 2, 1):
        if middle[code | bit] >= target:
            code |= bit
    candidates = [other for other in (code, code - 1, code + 1) if other in middle]
    return min(candidates, key=lambda other: abs(middle[other] - target))
