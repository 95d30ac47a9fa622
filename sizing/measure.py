"""Bench measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or data file that cannot give the figure asked for."""


def read_wrdata(path, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    return names, columns


def column(columns, name, path="data"):
    """One named column, or a clear error."""
    if name not in columns:
        raise MeasureError(f"{path}: no column {name!r} (have {', '.join(columns)})")
    return columns[name]


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def injection_ratios(v_driver, v_load, i_probe, i_injected=1.0):
    """Tv and Ti of a probe whose source is + at the load side.

    v_driver and v_load come from the voltage-injection run, i_probe (the
    current from the load side through the probe to the driver side) from
    the current-injection run, in which i_injected flows into the load node.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if np.any(v_load == 0):
        raise MeasureError("load-side voltage is zero in the voltage-injection run")
    tv = -v_driver / v_load
    i_driver = -i_probe
    i_load = i_driver + i_injected
    if np.any(i_load == 0):
        raise MeasureError("load current is zero in the current-injection run")
    ti = -i_driver / i_load
    return tv, ti


def phase_margin(freq, gain):
    """Phase margin in degrees at the first 0 dB crossing of a loop gain.

    The phase is unwrapped from the lowest frequency, where a loop with
    negative feedback starts near 0 degrees, so that a phase past -180
    degrees gives a negative margin. Returns (margin, crossover frequency).
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("frequency and gain must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("non-finite frequency or gain")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 0 dB")
    phase = np.unwrap(np.angle(gain))
    start = phase[0]
    phase -= 2 * math.pi * round(start / (2 * math.pi))
    index = below[0]
    log_mag = np.log10(magnitude[index - 1 : index + 1])
    log_freq = np.log10(freq[index - 1 : index + 1])
    share = (0.0 - log_mag[0]) / (log_mag[1] - log_mag[0])
    crossing = 10 ** (log_freq[0] + share * (log_freq[1] - log_freq[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(phase_at), crossing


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


def settling_error(time, output, clock, threshold, early, late, holds):
    """Worst settling error of the last holds of a record, in volts.

    Each hold starts at a falling edge of the clock. The output at `early`
    seconds into the hold is compared with the output at `late` seconds into
    the same hold. `holds` names how many of the last falling edges are
    judged; each must have the clock low until `late`.
    """
    if late <= early or early <= 0:
        raise MeasureError("the late point must follow the early one, both inside the hold")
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


def settle_time(time, signal, tolerance, start):
    """Time after `start` from which a signal stays within a share of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] <= start:
        raise MeasureError("the record ends before the start instant")
    final = signal[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no meaning")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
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
