"""Waveform measures"""

import math

import numpy as np

from measure import MeasureError


def crossings(time, signal, level, falling=True):
    """Times at which a signal crosses a level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if falling:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    result = []
    for index in edges:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        result.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(result)


def value_at(time, signal, instant):
    """Signal at one instant, interpolated, inside the record only."""
    time = np.asarray(time, dtype=float)
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(instant, time, signal))


def settling_error(time, output, clock, threshold, early, late, holds, edges=None):
    """Worst settling error of the last holds of a record, in volts.

    Each hold starts at a falling edge of the clock. The output at `early`
    seconds into the hold is compared with the output at `late` seconds into
    the same hold. `holds` names how many of the last falling edges are
    judged; each must have the clock low until `late`. A caller that has
    found the falling edges already passes them as `edges`.
    """
    if late <= early or early <= 0:
        raise MeasureError("the late point must follow the early one, both inside the hold")
    if edges is None:
        edges = crossings(time, clock, threshold, falling=True)
    if len(edges) < holds:
        raise MeasureError(f"found {len(edges)} holds, expected at least {holds}")
    rises = crossings(time, clock, threshold, falling=False)
    worst = None
    for edge in edges[-holds:]:
        if np.any((rises > edge) & (rises < edge + late)):
            raise MeasureError(f"the hold at {edge:.4g} s ends before {late:.4g} s")
        error = value_at(time, output, edge + early) - value_at(time, output, edge + late)
        if worst is None or abs(error) > abs(worst):
            worst = error
    return worst


def average(time, signal, start, stop):
    """Time average of a signal between two instants."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError("the window must have positive length")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def period_averages(time, signal, clock, threshold):
    """Average of a signal over each clock period, from one rising edge to the next, at the period's end."""
    edges = crossings(time, clock, threshold, falling=False)
    if edges.size < 3:
        raise MeasureError(f"found {edges.size} rising clock edges, expected at least 3")
    ends = edges[1:]
    values = [average(time, signal, first, second) for first, second in zip(edges[:-1], edges[1:])]
    return ends, np.array(values)


def settle_time(time, signal, tolerance, start):
    """Time after `start` from which a signal stays within a share of its final value."""
    final = float(np.asarray(signal, dtype=float)[-1])
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no meaning")
    return settle_within(time, signal, tolerance * abs(final), start)


def settle_within(time, signal, band, start):
    """Time after `start` from which a signal stays within `band` of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] <= start:
        raise MeasureError("the record ends before the start instant")
    if not band > 0:
        raise MeasureError("the band must be positive")
    outside = np.nonzero(np.abs(signal - signal[-1]) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError("the signal is outside the band at the end of the record")
    if time[last + 1] > time[-1] - 0.1 * (time[-1] - start):
        raise MeasureError("the signal settles too close to the end of the record to be judged")
    return max(0.0, float(time[last + 1]) - start)


def undershoot(time, signal, step_time):
    """Largest swing past the final value, as a share of the peak disturbance after a step."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    after = time > step_time
    if np.count_nonzero(after) < 10:
        raise MeasureError("too few points after the step")
    deviation = signal[after] - signal[-1]
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = deviation[peak_index]
    if abs(peak) == 0:
        raise MeasureError("the step left no response")
    past = -deviation[peak_index:] * np.sign(peak)
    return max(0.0, float(np.max(past)) / abs(peak))


def margin_from_overshoot(overshoot):
    """Phase margin of the two-pole loop whose closed-loop step overshoots by this share."""
    if not 0 < overshoot < 1:
        raise MeasureError("overshoot must lie between 0 and 1")
    log = math.log(overshoot)
    zeta = -log / math.sqrt(math.pi**2 + log**2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
