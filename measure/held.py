"""Held values of a track-and-hold record"""

import numpy as np

from measure import MeasureError
from measure.waveform import crossings, value_at
from measure.wrdata import column, read_wrdata

FAST_SETTLE = 80e-9
SLOW_SETTLE = 400e-9


def held_values(columns, path, skip):
    """Held value, input and mode of every hold after `skip` seconds."""
    time = column(columns, "time", path)
    vout = column(columns, "vout", path)
    vin = column(columns, "vin", path)
    clock = column(columns, "clk", path)
    speed = column(columns, "speed", path)
    threshold = 0.5 * float(np.max(column(columns, "vdd", path)))
    falls = crossings(time, clock, threshold, falling=True)
    rises = crossings(time, clock, threshold, falling=False)
    holds = []
    for edge in falls[falls > skip]:
        fast = value_at(time, speed, edge) > threshold
        instant = edge + (FAST_SETTLE if fast else SLOW_SETTLE)
        if np.any((rises > edge) & (rises < instant)):
            raise MeasureError(f"the hold at {edge:.4g} s is shorter than its settling time")
        holds.append(
            {
                "edge": edge,
                "fast": fast,
                "input": value_at(time, vin, edge),
                "held": value_at(time, vout, instant),
            }
        )
    if not holds:
        raise MeasureError(f"{path}: no holds after {skip:.4g} s")
    return holds


def memory_spread(holds, step=0.05):
    """Largest spread of held values of one level reached from different levels."""
    groups = {}
    for previous, current in zip(holds, holds[1:]):
        if previous["fast"] != current["fast"]:
            continue
        key = (current["fast"], round(current["input"] / step))
        start = round(previous["input"] / step)
        groups.setdefault(key, {})[start] = current["held"] - current["input"]
    spreads = [max(values.values()) - min(values.values()) for values in groups.values() if len(values) > 1]
    if not spreads:
        raise MeasureError("no level was reached from two different levels")
    return max(spreads)


def track_offset(columns, path, edge, before):
    """X less vcmf in the track that ends at `edge`, `before` seconds ahead of the fall of p1e.

    The OTA is closed in unity gain through the auto-zero switch until p1e
    falls, so this is its own input offset, before Cs cancels it.
    """
    time = column(columns, "time", path)
    clock = column(columns, "clk", path)
    p1e = column(columns, "p1e", path)
    threshold = 0.5 * float(np.max(column(columns, "vdd", path)))
    rises = crossings(time, clock, threshold, falling=False)
    start = rises[rises < edge][-1] if np.any(rises < edge) else time[0]
    falls = crossings(time, p1e, threshold, falling=True)
    falls = falls[falls > start]
    if falls.size == 0:
        raise MeasureError(f"{path}: p1e does not fall after the track that starts at {start:.4g} s")
    instant = falls[0] - before
    if instant <= start:
        raise MeasureError(f"{path}: the track from {start:.4g} s is shorter than {before:.4g} s")
    difference = column(columns, "x", path) - column(columns, "vcmf", path)
    return value_at(time, difference, instant)


def track_memory(path, first=2, second=4):
    """Difference of X at two falls of p1e (counted from 1) of a record with x, p1e and vdd."""
    _, columns = read_wrdata(path)
    time = column(columns, "time", path)
    threshold = 0.5 * float(np.max(column(columns, "vdd", path)))
    falls = crossings(time, column(columns, "p1e", path), threshold, falling=True)
    if falls.size < max(first, second):
        raise MeasureError(f"{path}: p1e falls {falls.size} times, expected at least {max(first, second)}")
    x = column(columns, "x", path)
    return value_at(time, x, falls[first - 1]) - value_at(time, x, falls[second - 1])
