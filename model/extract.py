"""Settling parameters from step responses"""

import numpy as np

from model import ModelError

LARGE_STEP = 0.1
TAIL_TAUS = np.geomspace(5e-9, 20e-6, 400)
# A slow part is at least this many small-step time constants long
SLOW = 10
# A best fit at an end of TAIL_TAUS that moves the output by less than this within the tail windows
# is taken as no slow part: a fifth of the 0.25 mV by which the agreement row judges the model.
TAIL_FLOOR = 50e-6
# The error left after slewing is fitted from below LATE_SHARE of the step down to LATE_FLOOR, above
# the slow part's few microvolts, and within LATE_SPAN small-step time constants of the hand-over.
LATE_SHARE = 5e-3
LATE_FLOOR = 20e-6
LATE_SPAN = 30
LATE_PEAK = 10 * LATE_FLOOR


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


def doublet(responses, starts, ends, droops, shortest=TAIL_TAUS[0]):
    """Share of each step left in a slow exponential, and its time constant.

    One time constant from `shortest` up and one share per volt are fitted to every response,
    each with an offset of its own and with its droop (V/s) taken out, over the window given for it.
    """
    taus = TAIL_TAUS[TAIL_TAUS >= shortest]
    if taus.size < 2:
        raise ModelError(f"no slow time constant above {shortest:.3g} s to search")
    pieces = []
    for (size, time, vout), start, end, droop in zip(responses, starts, ends, droops):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise ModelError("a step response has too few points in its tail window")
        pieces.append((size, time[inside], vout[inside] - droop * time[inside]))
    best = None
    for tau in taus:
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
    if tau in (taus[0], taus[-1]):
        # A best fit at an end of the range is no time constant of the circuit: a drift within the windows
        # at the long end, the fast part's last residue at the short one. When that tail moves the output
        # by less than TAIL_FLOOR within the windows, the responses hold no slow part and the model takes none.
        moved = max(abs(share * size) * abs(np.exp(-time[0] / tau) - np.exp(-time[-1] / tau))
                    for size, time, _ in pieces)
        if moved < TAIL_FLOOR:
            return 0.0, float(tau)
        raise ModelError(f"the slow settling time constant {tau:.3g} s lies at the end of its search range")
    return float(share), float(tau)


def after_slewing(size, time, vout, rate, tau):
    """Decay of a large step's error after slewing: its signed value at the decay's start, its time constant, and
    that start's delay after the hand-over.

    The hand-over comes when the error is the slew rate times `tau`, and the error is positive
    while the output is short of its final value. The decay is fitted over the stretch of one
    sign between LATE_SHARE of the step and LATE_FLOOR, within LATE_SPAN time constants of the
    hand-over, from its peak: the last stretch whose peak reaches LATE_PEAK, or the last of all
    where none does.
    """
    direction = 1.0 if size > 0 else -1.0
    handover = max(abs(size) - rate * tau, 0.0) / rate
    error = direction * (vout[-1] - vout)
    usable = (time > handover) & (time < handover + LATE_SPAN * tau) & (np.abs(error) > LATE_FLOOR) \
        & (np.abs(error) < LATE_SHARE * abs(size))
    candidates = np.nonzero(usable)[0]
    if candidates.size == 0:
        raise ModelError("the large step leaves no error to fit after slewing")

    # split the candidates into stretches of one sign and keep the last one that matters
    # A slow-mode overshoot that decays through zero can leave a stretch of tens of microvolts
    # after it. Fitted as the decay, that stretch put its start beyond 300 ns at fs_hot.
    breaks = np.nonzero((np.diff(candidates) > 1) | (np.diff(np.sign(error[candidates])) != 0))[0] + 1
    stretches = np.split(candidates, breaks)
    significant = [stretch for stretch in stretches if np.max(np.abs(error[stretch])) >= LATE_PEAK]
    chosen = (significant or stretches)[-1]
    start, end = int(chosen[0]), int(chosen[-1])

    # an overshoot grows first, so the decay starts at the stretch's peak
    start += int(np.argmax(np.abs(error[start:end + 1])))
    sign = np.sign(error[end])
    if end - start < 5:
        raise ModelError("the large step's error after slewing has too few points of one sign")
    inside = slice(start, end + 1)
    slope, intercept = np.polyfit(time[inside] - time[start], np.log(np.abs(error[inside])), 1)
    if not slope < 0:
        raise ModelError("the large step's error after slewing does not decay")
    return float(sign * np.exp(intercept)), float(-1.0 / slope), float(time[start] - handover)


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

    # fit the tail once the fast part has died away
    large = rises + falls
    starts, ends, droops = [], [], []
    for size, time, vout in large:
        rate = slew_rise if size > 0 else slew_fall
        starts.append(abs(size) / rate + 15 * tau)
        ends.append(time[-1])
        droops.append(droop_rate(vout[-1]))
    share, tail_tau = doublet(large, starts, ends, droops, shortest=SLOW * tau)

    # Each direction's large step leaves an error of its own once it has slewed: at ss_hot the rise
    # to 1.2 V overshoots by 2.3 mV 60 ns after its start, which a decay from below at the small
    # steps' time constant put 0.21 mV off at 80 ns. The tail is taken out first, because in slow
    # mode it is larger than the floor of that fit.
    def without_tail(size, time, vout):
        return size, time, vout - share * size * np.exp(-time / tail_tau) - droop_rate(vout[-1]) * time

    residue_rise, tau_rise, late_rise = after_slewing(*without_tail(*biggest_rise), slew_rise, tau)
    residue_fall, tau_fall, late_fall = after_slewing(*without_tail(*biggest_fall), slew_fall, tau)
    return {"slew_rise": slew_rise, "slew_fall": slew_fall, "tau": tau, "tau_rise": tau_rise, "tau_fall": tau_fall,
            "residue_rise": residue_rise, "residue_fall": residue_fall, "late_rise": late_rise, "late_fall": late_fall,
            "tail_share": share, "tail_tau": tail_tau}
