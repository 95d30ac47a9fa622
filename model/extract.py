"""Settling parameters from step responses"""

import numpy as np

from model import ModelError

LARGE_STEP = 0.1
TAIL_TAUS = np.geomspace(5e-9, 20e-6, 400)
# A best fit at an end of TAIL_TAUS that moves the output by less than this within the tail windows
# is taken as no slow part: a fifth of the 0.25 mV by which the agreement row judges the model.
TAIL_FLOOR = 50e-6


def crossing_time(time, signal, level):
    """First time a signal crosses a level, linearly interpolated."""
    above = signal >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise ModelError(f"the response never crosses {level:.4g} V")
    index = changes[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def slew_rate(time, vout, low=0.3, high=0.7):
    """Mean slope between two shares of a step, in V/s."""
    start, end = vout[0], vout[-1]
    first = crossing_time(time, vout, start + low * (end - start))
    second = crossing_time(time, vout, start + high * (end - start))
    if not second > first:
        raise ModelError("the response crosses its share levels out of order")
    return (high - low) * abs(end - start) / (second - first)


def time_constant(time, vout, size, high=0.3, low=0.01):
    """Time constant of a linear step, from a line through the log of its error between two shares."""
    error = (vout[-1] - vout) / size
    inside = (error < high) & (error > low) & (time > 0)
    first = np.argmax(error < high) if np.any(error < high) else error.size
    inside &= np.arange(error.size) >= first
    if np.count_nonzero(inside) < 5:
        raise ModelError("the step response has too few points between its share levels")
    slope = np.polyfit(time[inside], np.log(error[inside]), 1)[0]
    if not slope < 0:
        raise ModelError("the step response does not settle")
    return -1.0 / slope


def doublet(responses, starts, ends, droops):
    """Share of each step left in a slow exponential, and its time constant.

    One time constant and one share per volt are fitted to every response, each with an offset
    of its own and with its droop (V/s) taken out, over the window given for it.
    """
    pieces = []
    for (size, time, vout), start, end, droop in zip(responses, starts, ends, droops):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise ModelError("a step response has too few points in its tail window")
        pieces.append((size, time[inside], vout[inside] - droop * time[inside]))
    best = None
    for tau in TAIL_TAUS:
        columns, targets = [], []
        for index, (size, time, vout) in enumerate(pieces):
            block = np.zeros((time.size, 1 + len(pieces)))
            block[:, 0] = size * np.exp(-time / tau)
            block[:, 1 + index] = 1.0
            columns.append(block)
            targets.append(vout)
        matrix, target = np.vstack(columns), np.concatenate(targets)
        solution, residual, _, _ = np.linalg.lstsq(matrix, target, rcond=None)
        error = float(np.sum((matrix @ solution - target) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[0], tau)
    _, share, tau = best
    if tau in (TAIL_TAUS[0], TAIL_TAUS[-1]):
        # A best fit at an end of the range is no time constant of the circuit: a drift within the windows
        # at the long end, the fast part's last residue at the short one. When that tail moves the output
        # by less than TAIL_FLOOR within the windows, the responses hold no slow part and the model takes none.
        moved = max(abs(share * size) * abs(np.exp(-time[0] / tau) - np.exp(-time[-1] / tau))
                    for size, time, _ in pieces)
        if moved < TAIL_FLOOR:
            return 0.0, float(tau)
        raise ModelError(f"the slow settling time constant {tau:.3g} s lies at the end of its search range")
    return float(share), float(tau)


def settling_parameters(responses, droop_rate):
    """Slew rates, time constant and doublet from step responses in the hold loop.

    `responses` holds (size, time from the step, vout) for each step, and `droop_rate` gives
    the droop in V/s at a final vout.
    """
    rises = [item for item in responses if item[0] >= LARGE_STEP]
    falls = [item for item in responses if item[0] <= -LARGE_STEP]
    smalls = [item for item in responses if abs(item[0]) < LARGE_STEP]
    if not rises or not falls or not smalls:
        raise ModelError("the steps must include a large rise, a large fall and a small step")
    biggest_rise = max(rises, key=lambda item: item[0])
    biggest_fall = min(falls, key=lambda item: item[0])
    slew_rise = slew_rate(biggest_rise[1], biggest_rise[2])
    slew_fall = slew_rate(biggest_fall[1], biggest_fall[2])
    tau = float(np.mean([time_constant(time, vout, size) for size, time, vout in smalls]))

    # Each direction's large step settles with a time constant of its own once it has slewed: the
    # rise to 1.2 V settled about 1.5 times faster than the small steps at tt and at fs_hot, and one
    # time constant for both put the model 0.63 mV off at 1.2 V at fs_hot. Each is fitted from just
    # after the hand-over from slewing down to 0.1 percent of the step.
    def after_slewing(size, time, vout, rate):
        return time_constant(time, vout, size, high=min(0.3, 2 * rate * tau / abs(size)), low=1e-3)

    tau_rise = after_slewing(*biggest_rise, slew_rise)
    tau_fall = after_slewing(*biggest_fall, slew_fall)

    # fit the tail once the fast part has died away
    large = rises + falls
    starts, ends, droops = [], [], []
    for size, time, vout in large:
        rate = slew_rise if size > 0 else slew_fall
        starts.append(abs(size) / rate + 15 * tau)
        ends.append(time[-1])
        droops.append(droop_rate(vout[-1]))
    share, tail_tau = doublet(large, starts, ends, droops)
    return {"slew_rise": slew_rise, "slew_fall": slew_fall, "tau": tau, "tau_rise": tau_rise, "tau_fall": tau_fall,
            "tail_share": share, "tail_tau": tail_tau}
