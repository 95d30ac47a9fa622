"""Loop gain and phase margin"""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.wrdata import column, read_wrdata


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


def loop_gain(folder, tag):
    """Frequencies and complex loop gain of one Middlebrook probe pair of records."""
    folder = Path(folder)
    path_v, path_i = folder / f"loop_v_{tag}.dat", folder / f"loop_i_{tag}.dat"
    _, run_v = read_wrdata(path_v)
    _, run_i = read_wrdata(path_i)
    freq = column(run_v, "frequency", path_v)
    if not np.array_equal(freq, column(run_i, "frequency", path_i)):
        raise MeasureError(f"{path_v} and {path_i} have different frequencies")
    get_v = lambda name: column(run_v, name, path_v)
    get_i = lambda name: column(run_i, name, path_i)
    tv, ti = injection_ratios(
        get_v("vdr") + 1j * get_v("vdi"),
        get_v("vlr") + 1j * get_v("vli"),
        get_i("ipr") + 1j * get_i("ipi"),
    )
    return freq, middlebrook(tv, ti)


def loop_margin(folder, tag):
    """Phase margin and crossover of one Middlebrook probe pair of records."""
    return phase_margin(*loop_gain(folder, tag))
