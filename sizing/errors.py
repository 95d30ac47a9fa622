"""Normalized specification errors"""

import math

# A failed or non-finite figure scores this, and real errors are clipped below it,
# so that a corner that failed can never hide behind one that merely misses.
FAILED = 1.0e6
CLIP = 1.0e3


def at_least(value, limit):
    """Error of a figure that must reach `limit`: positive when it falls short."""
    if limit <= 0:
        raise ValueError("a lower limit must be positive to be normalized")
    return 1.0 - value / limit


def at_most(value, limit):
    """Error of a figure that must stay below `limit`: positive when it exceeds it."""
    if limit <= 0:
        raise ValueError("an upper limit must be positive to be normalized")
    return value / limit - 1.0


def window(value, low, high):
    """Two one-sided errors of a figure that must lie between two limits."""
    return at_least(value, low), at_most(value, high)


def clean(error):
    """A real error clipped to the range, or FAILED for a missing or non-finite one."""
    if error is None:
        return FAILED
    try:
        error = float(error)
    except (TypeError, ValueError):
        return FAILED
    if not math.isfinite(error):
        return FAILED
    return max(-CLIP, min(CLIP, error))


def worst(items):
    """The binding item of (specification, corner, error) triples.

    Non-finite errors count as FAILED, and ties go to the first name in
    sorted order, so the answer never depends on the order of the list.
    """
    items = list(items)
    if not items:
        raise ValueError("no errors to judge")
    scored = sorted((spec, corner, clean(error)) for spec, corner, error in items)
    return max(scored, key=lambda item: item[2])
