"""Track-and-hold equations"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from model import ModelError

SOURCE_OHM = 200.0
BUS_FARAD = 1e-12
TRACK_WINDOW = 30e-9
TRACK_STEP = 0.01e-9


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner and mode, in SI units."""

    # OTA in the hold loop
    vout_table: np.ndarray
    x_table: np.ndarray
    x_track: float
    slew_rise: float
    slew_fall: float
    tau: float
    tau_rise: float
    tau_fall: float
    tail_share: float
    tail_tau: float

    # sampling network and phases
    levels: np.ndarray
    pedestal: np.ndarray
    share: float
    capacitance: float
    release: float
    flip: float
    leakage: np.ndarray

    # boosted switch
    resistance: np.ndarray

    # mode
    period: float
    settle: float

    def check(self):
        """Refuse parameters that no working circuit gives."""
        for field in dataclasses.fields(self):
            value = np.asarray(getattr(self, field.name), dtype=float)
            if value.size == 0 or not np.all(np.isfinite(value)):
                raise ModelError(f"parameter {field.name} is missing or not finite")
        positive = ("slew_rise", "slew_fall", "tau", "tau_rise", "tau_fall", "tail_tau", "share", "capacitance", "release", "flip",
                    "period", "settle")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name):.4g}")
        if self.share > 1:
            raise ModelError(f"the share of a vb step that reaches X is {self.share:.4g}, above 1")
        if not self.flip < self.settle < self.period:
            raise ModelError("the hold must start before the settling instant, inside one period")
        tables = (self.pedestal, self.leakage, self.resistance)
        if any(len(table) != len(self.levels) for table in tables):
            raise ModelError("the level tables differ in length")
        if len(self.vout_table) != len(self.x_table) or np.any(np.diff(self.vout_table) <= 0):
            raise ModelError("the OTA transfer must rise in vout")
        if np.any(np.diff(self.levels) <= 0):
            raise ModelError("the levels must rise")
        return self


def save(parameters, path, about):
    """Write parameters and the conditions they were taken at to a JSON file."""
    fields = {field.name: np.asarray(getattr(parameters, field.name)).tolist()
              for field in dataclasses.fields(parameters)}
    Path(path).write_text(json.dumps({"about": about, "parameters": fields}, indent=1) + "\n")


def load(path):
    """Parameters and their conditions from a JSON file that `save` wrote."""
    try:
        content = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from error
    names = {field.name for field in dataclasses.fields(Parameters)}
    if not isinstance(content, dict) or set(content) != {"about", "parameters"}:
        raise ModelError(f"{path}: not a parameter file")
    fields = content["parameters"]
    if not isinstance(fields, dict) or set(fields) != names:
        raise ModelError(f"{path}: the parameters are not the model's")
    try:
        values = {name: (np.array(value, dtype=float) if isinstance(value, list) else float(value))
                  for name, value in fields.items()}
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    return Parameters(**values).check(), content["about"]


def level_table(parameters, table, value):
    return np.interp(value, parameters.levels, table)


def final_value(parameters, sampled):
    """Output that the hold loop settles to for a sampled value, in volts.

    The charge at X is kept from the release on, so the output is the sample with the
    pedestal, plus X's move from its track value to the value that holds vout, scaled by
    1 + Cp/Cs.
    """
    sampled = np.asarray(sampled, dtype=float)
    pedestal = level_table(parameters, parameters.pedestal, sampled)
    final = sampled + pedestal
    for _ in range(6):
        x_hold = np.interp(final, parameters.vout_table, parameters.x_table)
        final = sampled + pedestal + (x_hold - parameters.x_track) / parameters.share
    return final


def settling(start, final, elapsed, slew_rise, slew_fall, tau, tau_fall=None):
    """Output after `elapsed` seconds of slewing, then linear settling, from `start` towards `final`.

    `tau` is the linear time constant of a rise, and of a fall too unless `tau_fall` is given.
    """
    start, final, elapsed = np.broadcast_arrays(*(np.asarray(item, dtype=float) for item in (start, final, elapsed)))
    error = final - start
    rate = np.where(error >= 0, slew_rise, slew_fall)
    tau = np.where(error >= 0, tau, tau if tau_fall is None else tau_fall)
    direction = np.sign(error)
    linear_error = rate * tau
    slewing = np.maximum(np.abs(error) - linear_error, 0.0) / rate
    in_slew = elapsed < slewing
    slewed = start + direction * rate * elapsed
    residue = np.where(np.abs(error) > linear_error, direction * linear_error, error)
    linear = final - residue * np.exp(-np.maximum(elapsed - slewing, 0.0) / tau)
    return np.where(elapsed <= 0, start, np.where(in_slew, slewed, linear))


def held(parameters, sampled, instant=None):
    """Output at `instant` seconds after the clock fall (the settling instant unless given)."""
    instant = parameters.settle if instant is None else instant
    final = final_value(parameters, sampled)
    elapsed = instant - parameters.flip
    output = settling(parameters.x_track, final, elapsed, parameters.slew_rise, parameters.slew_fall,
                      parameters.tau_rise, parameters.tau_fall)

    # add the doublet and the droop
    output = output + parameters.tail_share * (final - parameters.x_track) * math.exp(-elapsed / parameters.tail_tau)
    leakage = level_table(parameters, parameters.leakage, final)
    return output - leakage / parameters.capacitance * (instant - parameters.release)


def tracked(parameters, source, instants):
    """vb at each release instant for an input source given as a function of time.

    The source drives the 1 pF bus through 200 ohm, and the bus drives vb and Cs through the
    switch's on-resistance at the bus voltage. Each sample starts 30 ns ahead of its release
    from the source's own value, which the track phase reaches long before then.
    """
    instants = np.asarray(instants, dtype=float)
    time = instants - TRACK_WINDOW
    bus = source(time)
    vb = bus.copy()
    steps = int(round(TRACK_WINDOW / TRACK_STEP))

    def slope(time, bus, vb):
        resistance = level_table(parameters, parameters.resistance, bus)
        current = (bus - vb) / resistance
        return (source(time) - bus) / SOURCE_OHM / BUS_FARAD - current / BUS_FARAD, current / parameters.capacitance

    for _ in range(steps):
        bus_slope, vb_slope = slope(time, bus, vb)
        middle_bus, middle_vb = bus + 0.5 * TRACK_STEP * bus_slope, vb + 0.5 * TRACK_STEP * vb_slope
        bus_slope, vb_slope = slope(time + 0.5 * TRACK_STEP, middle_bus, middle_vb)
        bus, vb = bus + TRACK_STEP * bus_slope, vb + TRACK_STEP * vb_slope
        time = time + TRACK_STEP
    return vb


def sine_record(parameters, samples, cycles, low=0.4, high=1.2, instant=None):
    """Held values of a coherently sampled sine from `low` to `high` volts."""
    if samples < 8 or not 0 < cycles < samples / 2:
        raise ModelError("a record needs at least 8 samples and fewer cycles than half of them")
    if math.gcd(samples, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {samples} samples is not coherent")
    frequency = cycles / (samples * parameters.period)
    middle, amplitude = 0.5 * (low + high), 0.5 * (high - low)

    def source(time):
        return middle + amplitude * np.sin(2 * math.pi * frequency * time)

    releases = np.arange(samples) * parameters.period + parameters.release
    return held(parameters, tracked(parameters, source, releases), instant)


def sfdr(values, cycles):
    """Spurious-free dynamic range in dBc of a coherent record whose tone falls in bin `cycles`."""
    values = np.asarray(values, dtype=float)
    if values.size < 8 or not np.all(np.isfinite(values)):
        raise ModelError("the record is too short or not finite")
    if not 0 < cycles < values.size / 2:
        raise ModelError(f"bin {cycles} is outside the record's spectrum")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    tone = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    if not tone > 0:
        raise ModelError("the record holds no tone")
    largest = max(float(np.max(spurs)), tone * 1e-30)
    return 10 * math.log10(tone / largest)


def worst(differences):
    """Largest magnitude of a list of differences."""
    differences = np.asarray(differences, dtype=float)
    if differences.size == 0 or not np.all(np.isfinite(differences)):
        raise ModelError("no finite differences to compare")
    return float(np.max(np.abs(differences)))
