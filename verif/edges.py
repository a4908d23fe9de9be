"""Edge arithmetic that the harness's checks rest on."""

import bisect


def edges_between(rises, start, end):
    """Rising edges in (start, end] of a sorted list of edge times."""
    if end < start:
        raise ValueError(f"window ends at {end} before it starts at {start}")
    return bisect.bisect_right(rises, end) - bisect.bisect_right(rises, start)


def phase_in_period(time, rises, period):
    """Time since the last rising edge at or before time, as a fraction of period."""
    if period <= 0:
        raise ValueError(f"period {period} is not positive")
    index = bisect.bisect_right(rises, time) - 1
    if index < 0:
        raise ValueError(f"no edge at or before {time}")
    return ((time - rises[index]) % period) / period
