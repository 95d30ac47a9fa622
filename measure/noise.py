"""Output noise estimate"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
import spiceio

SPICE = Path(__file__).resolve().parent.parent / "spice"

SPECTRUM_PLOT = "Noise Spectral Density Curves"

# bench elements that only set the operating point
BENCH_ONLY = ("ssample", "sflip", "rservo")

# sources whose low-frequency noise the auto-zero stores in track and finds again in hold
STORED = ("xota.", "xbias.", "xsampler.xrf", "rvcm", "rspeed", "rsupply")


def read_raw(path):
    """Read an ASCII ngspice raw file of one noise spectrum plot."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Plotname") != SPECTRUM_PLOT:
        raise MeasureError(f"{path}: not a noise spectrum (plot {header.get('Plotname')!r})")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no readable variable or point count") from error

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise MeasureError(f"{path}: variable list does not end in 'Values:'")

    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2:
            fields = fields[1:]
        if len(fields) != 1:
            raise MeasureError(f"{path}: garbled value line {line!r}")
        try:
            numbers.append(float(fields[0]))
        except ValueError as error:
            raise MeasureError(f"{path}: garbled value {fields[0]!r}") from error
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    columns = dict(zip(names, data.T))
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in columns:
            raise MeasureError(f"{path}: no {needed} vector")
    if points < 2 or np.any(np.diff(columns["frequency"]) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    return columns


def device_name(vector):
    """Instance path of one per-device noise vector (onoise.m.xota.xm7.msky130_... gives xota.xm7)."""
    name = re.sub(r"^onoise[._]", "", vector)
    name = re.sub(r"^[a-z]\.", "", name)
    parts = name.split(".")
    if len(parts) > 1 and re.fullmatch(r"m?sky130.*", parts[-1]):
        parts.pop()
    if len(parts) > 2 and parts[-1] in ("rbody", "rhead") and re.fullmatch(r"x\d+", parts[-2]):
        parts = parts[:-2]
    return ".".join(parts)


def device_totals(columns):
    """Each device's total density, summed in power over its vectors; components of a total are left out."""
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)]
        if any(name[:cut] in known for cut in cuts):
            continue
        device = device_name(name)
        totals[device] = totals.get(device, 0) + columns[name] ** 2
    if not totals:
        raise MeasureError("the spectrum holds no per-device vectors")
    return totals


def cds_weight(freq, period):
    """Weight of a stored source in each of track and hold.

    Together the two parts give 4 sin^2(pi f T) of the source's power, here in a smooth
    form with the same low-frequency slope and the same high-frequency mean.
    """
    x = 2 * (math.pi * freq * period) ** 2
    return x / (1 + x)


def integrate(freq, power):
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))


def part(columns, period, scale=1.0):
    """Integrated power of each device in one part of the estimate, in V^2."""
    freq = columns["frequency"]
    totals = device_totals(columns)
    check = sum(totals.values())
    spectrum = columns["onoise_spectrum"] ** 2
    if not np.allclose(check, spectrum, rtol=0.02, atol=1e-40):
        raise MeasureError("the per-device vectors do not add up to the output spectrum")
    powers = {}
    for device, power in totals.items():
        if device.startswith(BENCH_ONLY):
            continue
        if device.startswith(STORED):
            power = power * cds_weight(freq, period)
        powers[device] = scale * integrate(freq, power)
    return powers


def estimate(hold, track, period):
    """Total, hold and track parts in V rms, and the power of each device over both parts."""
    hold_powers = part(hold, period)
    track_powers = part(track, period)
    devices = set(hold_powers) | set(track_powers)
    both = {device: hold_powers.get(device, 0) + track_powers.get(device, 0) for device in devices}
    return {
        "total": math.sqrt(sum(both.values())),
        "hold": math.sqrt(sum(hold_powers.values())),
        "track": math.sqrt(sum(track_powers.values())),
        "devices": dict(sorted(both.items(), key=lambda item: -item[1])),
    }


def instances(text, source="netlist"):
    """Nets and model of each instance, at the top level (key None) and in each subcircuit."""
    try:
        lines = spiceio.logical_lines(text, source)
    except spiceio.SpiceRunError as error:
        raise MeasureError(str(error)) from error
    found, current = {None: {}}, None
    for _, line in lines:
        words = line.lower().split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {}
        elif words[0] == ".ends":
            current = None
        elif words[0][0] in "xrm":
            found[current][words[0]] = [word for word in words[1:] if "=" not in word]
    return found


def _key(fields):
    """Model and nets of a device, with drain and source (or the two ends of a resistor) unordered."""
    model, nets = fields[-1], fields[:-1]
    if len(nets) == 4:
        return model, nets[1], frozenset((nets[0], nets[2])), nets[3]
    return model, frozenset(nets[:2]), tuple(nets[2:])


def schematic_names(deck, cells, folder=SPICE):
    """Each extracted device of a drawn block (xota.x93) mapped to its schematic device (xota.xm8).

    An extracted layout names its devices X0, X1 and so on, and a drawn device is split into
    fingers. Each finger is matched to the device of the block's schematic with the same model
    and nets. Several schematic devices with the same nets (parallel resistor segments) share one
    name ending in *, and a finger whose four terminals sit on one net is a dummy. A finger that
    matches no schematic device is an error, not a name of its own.
    """
    top = instances(deck, "deck")[None]
    blocks = instances(cells, "cells")
    keyed = {}  # schematic devices by model and nets, once for each block however often it is placed
    names = {}
    for instance, fields in top.items():
        block = fields[-1] if fields else None
        path = Path(folder) / f"{block}.spice"
        if block not in blocks or not path.is_file():
            continue
        if block not in keyed:
            schematic = instances(path.read_text(), str(path)).get(block)
            if schematic is None:
                raise MeasureError(f"{path} holds no subcircuit {block}")
            by_key = {}
            for name, device in schematic.items():
                by_key.setdefault(_key(device), []).append(name)
            # a block whose netlist is its schematic keeps its names
            keyed[block] = None if set(blocks[block]) <= set(schematic) else by_key
        by_key = keyed[block]
        if by_key is None:
            continue
        for name, device in blocks[block].items():
            if device[-1].startswith("sky130_fd_pr__cap"):
                continue
            nets = device[:-1]
            if len(nets) == 4 and len(set(nets)) == 1:
                label = "dummy"
            else:
                match = by_key.get(_key(device))
                if not match:
                    raise MeasureError(f"{instance}.{name} ({' '.join(device)}) matches no device of the "
                                       f"schematic {block}")
                label = match[0] if len(match) == 1 else os.path.commonprefix(match) + "*"
            names[f"{instance}.{name}"] = f"{instance}.{label}"
    return names


def grouped(powers, names):
    """Powers summed over the extracted fingers of each schematic device, largest first."""
    groups = {}
    for device, power in powers.items():
        label = names.get(device, device)
        groups[label] = groups.get(label, 0.0) + power
    return dict(sorted(groups.items(), key=lambda item: -item[1]))


def worst(figures):
    """The largest of named figures, as (name, value)."""
    if not figures:
        raise MeasureError("no figures to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
    name = max(sorted(figures), key=lambda key: figures[key])
    return name, figures[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR or .)")
    parser.add_argument("--cds-ns", type=float, required=True, help="time from the fall of p1e to the ADC's sample")
    parser.add_argument("--top", type=int, default=8, help="contributions to list")
    args = parser.parse_args(argv)
    try:
        if not args.cds_ns > 0:
            raise MeasureError("--cds-ns must be positive")
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
        hold = read_raw(folder / "noise_hold.raw")
        track = read_raw(folder / "noise_track.raw")
        result = estimate(hold, track, args.cds_ns * 1e-9)
        # name the extracted blocks' fingers by their schematic devices
        for needed in ("run.sp", "cells.spice"):
            if not (folder / needed).is_file():
                raise MeasureError(f"missing {folder / needed}, which names the devices")
        names = schematic_names((folder / "run.sp").read_text(), (folder / "cells.spice").read_text())
        devices = grouped(result["devices"], names)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # figures, then the largest devices
    print(f"noise_uv = {result['total'] * 1e6:.6g}")
    print(f"noise_hold_uv = {result['hold'] * 1e6:.6g}")
    print(f"noise_track_uv = {result['track'] * 1e6:.6g}")
    print(f"Estimated output noise {result['total'] * 1e6:.1f} uV rms, largest contributions:")
    for device, power in list(devices.items())[:args.top]:
        print(f"  {device:32s} {math.sqrt(power) * 1e6:7.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
