"""Held values of a track-and-hold record"""

import numpy as np

from measure import MeasureError
from measure.waveform import crossings, value_at
from measure.wrdata import column, read_wrdata

FAST_SETTLE = 80e-9
SLOW_SETTLE = 400e-9


def samples(columns, path, skip):
    """Held value, input, mode and ready of every hold after `skip` seconds.

    The mode is the control logic's own mode register (column fast), which
    follows the speed pin three clock edges late.
    """
    time = column(columns, "time", path)
    vout = column(columns, "vout", path)
    vin = column(columns, "vin", path)
    clock = column(columns, "clk", path)
    mode = column(columns, "fast", path)
    ready = column(columns, "ready", path)
    threshold = 0.5 * float(np.max(column(columns, "vdd", path)))
    falls = crossings(time, clock, threshold, falling=True)
    rises = crossings(time, clock, threshold, falling=False)
    holds = []
    for edge in falls[falls > skip]:
        fast = value_at(time, mode, edge) > threshold
        instant = edge + (FAST_SETTLE if fast else SLOW_SETTLE)
        if np.any((rises > edge) & (rises < instant)):
            raise MeasureError(f"the hold at {edge:.4g} s is shorter than its settling time")
        holds.append(
            {
                "edge": edge,
                "instant": instant,
                "fast": fast,
                "ready": value_at(time, ready, edge) > threshold,
                "input": value_at(time, vin, edge),
                "held": value_at(time, vout, instant),
            }
        )
    return holds


def held_values(columns, path, skip):
    """The holds after `skip` seconds in which ready is high."""
    holds = [hold for hold in samples(columns, path, skip) if hold["ready"]]
    if not holds:
        raise MeasureError(f"{path}: no holds with ready high after {skip:.4g} s")
    return holds


def mode_recovery(holds, change, band, step=0.05, confirm=4):
    """Recovery from a slow to fast mode change at `change` seconds.

    Each hold's error (held less input) is compared with the steady error of
    its own mode at its level: the last slow hold with ready high before the
    change, and the last fast hold of the record. Returns the time from the
    change to the first fast hold after which every fast hold stays within
    `band`, and the count of holds with ready high that are off by more.
    """
    steady = {}
    for hold in holds:
        if (hold["fast"] and hold["edge"] > change) or (not hold["fast"] and hold["ready"] and hold["edge"] < change):
            steady[(hold["fast"], round(hold["input"] / step))] = hold["held"] - hold["input"]

    def off(hold):
        key = (hold["fast"], round(hold["input"] / step))
        if key not in steady:
            mode = "fast" if hold["fast"] else "slow"
            raise MeasureError(f"no steady {mode} hold at {hold['input']:.3g} V to compare the hold at {hold['edge']:.4g} s")
        return abs(hold["held"] - hold["input"] - steady[key]) > band

    after = [hold["fast"] and hold["edge"] > change for hold in holds]
    if sum(after) <= confirm:
        raise MeasureError(f"found {sum(after)} fast holds after the change, expected more than {confirm}")
    judged = [(hold, later, off(hold)) for hold, later in zip(holds, after) if later or hold["ready"]]
    fast = [(hold, bad) for hold, later, bad in judged if later]
    late = [index for index, (_, bad) in enumerate(fast) if bad]
    first = late[-1] + 1 if late else 0
    if first > len(fast) - confirm:
        raise MeasureError("the fast-mode error does not stay settled before the record ends")
    misses = sum(1 for hold, _, bad in judged if hold["ready"] and bad)
    return fast[first][0]["instant"] - change, misses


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


def track_memory(path, first=2, second=4, skip=0.0):
    """Difference of X at two falls of p1e after `skip` seconds (counted from 1) of a record with x, p1e and vdd."""
    _, columns = read_wrdata(path)
    time = column(columns, "time", path)
    threshold = 0.5 * float(np.max(column(columns, "vdd", path)))
    falls = crossings(time, column(columns, "p1e", path), threshold, falling=True)
    falls = falls[falls > skip]
    if falls.size < max(first, second):
        raise MeasureError(f"{path}: p1e falls {falls.size} times, expected at least {max(first, second)}")
    x = column(columns, "x", path)
    return value_at(time, x, falls[first - 1]) - value_at(time, x, falls[second - 1])
