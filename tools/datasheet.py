#!/usr/bin/env python3
"""Datasheet writer"""

import argparse
import csv
import math
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, held, loop, noise, wrdata  # noqa: E402
from measure.post import judged_holds  # noqa: E402
from measure.waveform import value_at  # noqa: E402
from model import ModelError, equations, linearity  # noqa: E402

RUN = ROOT / "build" / "signoff" / "ibahold"
DOC = ROOT / "doc"
TEMPLATE = DOC / "datasheet.rst.in"
CORNER = "tt"
LAYOUT_PICTURES = ("layout_ota.png", "layout_bootswitch.png")
FIGURE_SIZE = (6, 3.5)
DPI = 80
NOISE_DEVICES = 10

# command benches that simulate no transistor
LOGIC = {
    "ctrl_bench": "RTL (Verilator)",
    "ctrl_reset": "RTL (Icarus)",
    "ctrl_flow": "routed netlist (OpenROAD)",
}


class DatasheetError(Exception):
    pass


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("not a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "layout", "rtl", "model",
                            "signoff/ibahold.toml"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def configuration(root=ROOT):
    """Rows, corners and benches of the locked limits and the project's configuration."""
    with open(root / "signoff" / "ibahold.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    with open(root / "signoff" / "ibahold.toml", "rb") as handle:
        project = tomllib.load(handle)
    return {
        "specs": table["spec"] + project.get("spec", []),
        "corners": [corner["name"] for corner in table["corner"] + project.get("corner", [])],
        "benches": {bench["name"]: bench for bench in table.get("bench", []) + project.get("bench", [])},
    }


# run folders

def require(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run 'signoff run signoff/ibahold.toml' first")
    return path


def fixed_settings(config, bench, corner=CORNER):
    """Settings that a row fixes for a bench at a corner, the fewest among its rows (temp = 105 for noise)."""
    found = []
    for spec in config["specs"]:
        if spec["figure"].split(".")[0] != bench or corner not in spec.get("corners", config["corners"]):
            continue
        settings = spec.get("at", {})
        if not any(isinstance(value, list) for value in settings.values()):
            found.append(settings)
    if not found:
        raise DatasheetError(f"no row runs {bench} at {corner} with fixed settings")
    return min(found, key=len)


def condition(config, bench, corner=CORNER):
    """Name of a bench's run folder at a corner, such as tt or tt_temp_105."""
    settings = fixed_settings(config, bench, corner)
    return corner + "".join(f"_{name}_{value:g}" if isinstance(value, (int, float)) else f"_{name}_{value}"
                            for name, value in settings.items())


def bench_folder(run, config, bench, corner=CORNER):
    return require(Path(run) / "spec" / bench / condition(config, bench, corner))


def extracted_cells(run):
    """Blocks that the run simulated from their extracted layouts, from the netlists it wrote."""
    folder = require(Path(run) / "netlists")
    names = sorted(path.name[:-len(".spice")] for path in folder.glob("*.spice")
                   if not path.name.endswith(".schematic.spice"))
    if not any(folder.glob("*.spice")):
        raise DatasheetError(f"{folder} holds no netlists")
    return names


def post_option(config, bench, option):
    """Value of one option of a bench's post command in the configuration."""
    words = shlex.split(config["benches"].get(bench, {}).get("post", ""))
    if option not in words or words.index(option) + 1 == len(words):
        raise DatasheetError(f"the post command of {bench} has no {option}")
    return float(words[words.index(option) + 1])


# results table

def read_values(path):
    path = require(path)
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (columns {reader.fieldnames})")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
            record["value"] = value
            rows.setdefault(record["row"], []).append(record)
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def corner_of(where):
    """Corner of a values entry such as 'tt', 'tt temp=105' or 'tt, 3sigma of 30 samples'."""
    words = where.replace(",", " ").split()
    if not words:
        raise DatasheetError(f"empty place {where!r} in the values table")
    return words[0]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def joined(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def source(spec, netlist, extracted, benches):
    """What a row's figure was computed from: the model, a logic tool, the schematic or extracted layouts."""
    bench = spec["figure"].split(".")[0]
    if bench in LOGIC:
        return LOGIC[bench]
    transistors = f"extracted {joined(extracted)}, other blocks schematic" if extracted else "schematic"
    if "model.bench" in benches.get(bench, {}).get("command", ""):
        blocks = transistors if extracted else "the schematic"
        return f"behavioural model, parameters from block simulations of {blocks}"
    if netlist == "schematic":
        return transistors
    if netlist == "layout":
        return "extracted layout"
    raise DatasheetError(f"row {spec['name']}: no source for bench {bench} with netlist {netlist!r}")


def table(values, config, extracted, run_name):
    corners = config["corners"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Testbench", "     - Source"]
    for spec in config["specs"]:
        records = values.get(spec["name"])
        if not records:
            continue
        by_corner = {}
        for record in records:
            corner = corner_of(record["where"])
            if corner not in corners:
                raise DatasheetError(f"row {spec['name']}: unknown corner {corner!r}")
            by_corner.setdefault(corner, []).append(record["value"])
        lines += [f"   * - {spec['name']}", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}"]
        for corner in corners:
            found = by_corner.get(corner)
            if not found:
                lines.append("     -")
            elif len(found) == 1:
                lines.append(f"     - {found[0]:.4g}")
            else:
                lines.append(f"     - {min(found):.4g} to {max(found):.4g}")
        lines.append(f"     - {spec['figure'].split('.')[0]}")
        lines.append(f"     - {source(spec, records[0]['netlist'], extracted, config['benches'])}")
    unknown = sorted(set(values) - {spec["name"] for spec in config["specs"]})
    if unknown:
        raise DatasheetError(f"rows not in the configuration: {', '.join(unknown)}")
    lines += ["", f"Run: {run_name}."]
    return "\n".join(line.rstrip() for line in lines)


# plots

def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"drew {target.name}")


def held_plot(run, config, target):
    folder = bench_folder(run, config, "function")
    path = require(folder / "function.dat")
    _, columns = wrdata.read_wrdata(path)
    holds = held.held_values(columns, path, post_option(config, "function", "--skip-ns") * 1e-9)

    # plot each mode's error
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for fast, label in ((True, "5 MS/s"), (False, "1 MS/s")):
        inputs = [hold["input"] for hold in holds if hold["fast"] == fast]
        errors = [(hold["held"] - hold["input"]) * 1e3 for hold in holds if hold["fast"] == fast]
        if not inputs:
            raise DatasheetError(f"{path}: no {label} holds with ready high")
        axes.plot(inputs, errors, "o", label=label, markersize=4)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("held value less input (mV)")
    axes.set_title(f"Held-value error at {CORNER}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, target)


def settle_curves(columns, path, early, late, holds):
    """Each judged hold's edge, and vout and its error against the late value from the edge on.

    The judged holds are those of the settling measurement (measure.post.judged_holds).
    """
    try:
        time, _, edges = judged_holds(columns, path, holds)
    except MeasureError as error:
        raise DatasheetError(str(error)) from error
    vout = wrdata.column(columns, "vout", path)
    curves = []
    for edge in edges:
        final = value_at(time, vout, edge + late)
        inside = (time >= edge) & (time <= edge + late)
        curves.append({
            "edge": edge,
            "elapsed": time[inside] - edge,
            "vout": vout[inside],
            "error": vout[inside] - final,
            "early_error": value_at(time, vout, edge + early) - final,
        })
    return curves


def settle_plot(run, config, target):
    folder = bench_folder(run, config, "settle_fast")
    path = require(folder / "settle.dat")
    _, columns = wrdata.read_wrdata(path)
    early = post_option(config, "settle_fast", "--early-ns") * 1e-9
    late = post_option(config, "settle_fast", "--late-ns") * 1e-9
    curves = settle_curves(columns, path, early, late, int(post_option(config, "settle_fast", "--holds")))
    time = wrdata.column(columns, "time", path)
    vout = wrdata.column(columns, "vout", path)

    # draw the output, then the error on a millivolt scale
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    shown = time >= curves[0]["edge"] - 0.2e-6
    left.plot(time[shown] * 1e6, vout[shown], linewidth=1)
    left.set_xlabel("time (us)")
    left.set_ylabel("vout (V)")
    left.grid(True, alpha=0.3)
    for curve in curves:
        label = f"hold to {curve['vout'][-1]:.1f} V, {curve['early_error'] * 1e3:+.3f} mV"
        right.plot(curve["elapsed"] * 1e9, curve["error"] * 1e3, linewidth=1, label=label)
    right.axvline(early * 1e9, color="grey", linewidth=0.5)
    for bound in (-0.5, 0.5):
        right.axhline(bound, color="grey", linewidth=0.5, linestyle="--")
    right.set_xlim(0, 5 * early * 1e9)
    right.set_ylim(-2, 2)
    right.set_xlabel("time into hold (ns)")
    right.set_ylabel(f"vout less its {late * 1e6:g} us value (mV)")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle(f"Settling at {CORNER}, 5 MS/s", fontsize=10)
    save(figure, target)


def loop_plot(run, config, target):
    folder = bench_folder(run, config, "loop_fast")
    loops = (("track", "track loop"), ("hold_0.85", "hold loop, vout 0.85 V"))
    for tag, _ in loops:
        for kind in ("v", "i"):
            require(folder / f"loop_{kind}_{tag}.dat")

    # draw gain and phase of both loops
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for tag, label in loops:
        freq, gain = loop.loop_gain(folder, tag)
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_xlim(1e3, 1e10)
    top.set_ylim(-60, 90)
    top.legend(fontsize=7)
    top.set_title(f"Loop gain at {CORNER}, 5 MS/s", fontsize=10)
    save(figure, target)


def noise_contributions(folder, period):
    """Total in V rms and the largest contributions by device, from the estimate's own breakdown."""
    hold = noise.read_raw(require(folder / "noise_hold.raw"))
    track = noise.read_raw(require(folder / "noise_track.raw"))
    result = noise.estimate(hold, track, period)
    # the same names as the testbench's printout: each extracted finger under its schematic device
    names = noise.schematic_names(require(folder / "run.sp").read_text(), require(folder / "cells.spice").read_text())
    groups = noise.grouped(result["devices"], names)
    return result["total"], [(label, math.sqrt(power)) for label, power in list(groups.items())[:NOISE_DEVICES]]


def noise_plot(run, config, target):
    folder = bench_folder(run, config, "noise_fast")
    total, devices = noise_contributions(folder, post_option(config, "noise_fast", "--cds-ns") * 1e-9)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    names = [device for device, _ in devices][::-1]
    axes.barh(names, [value * 1e6 for _, value in devices][::-1])
    axes.set_xlabel("contribution (uV rms)")
    axes.tick_params(axis="y", labelsize=7)
    axes.grid(True, axis="x", alpha=0.3)
    temperature = fixed_settings(config, "noise_fast").get("temp")
    where = CORNER if temperature is None else f"{CORNER}, {temperature:g} C"
    axes.set_title(f"Noise at {where}, 5 MS/s, {total * 1e6:.1f} uV in all", fontsize=10)
    save(figure, target)


def spectrum_plot(run, config, target):
    folder = bench_folder(run, config, "model_fast")
    parameters, about = equations.load(require(folder / "parameters_fast.json"))
    print(f"model record of {linearity.SAMPLES} samples at {linearity.label(about)}")
    result = linearity.spectrum(parameters)
    frequency = np.arange(result["relative"].size) / (linearity.SAMPLES * parameters.period)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequency * 1e-6, result["relative"], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-180, 5)
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Model, {result['frequency'] * 1e-6:.3f} MHz input at 5 MS/s, {linearity.label(about)}, "
                   f"SFDR {result['sfdr']:.1f} dBc", fontsize=10)
    save(figure, target)


PLOTS = (
    ("held_error_tt.png", held_plot),
    ("settle_tt.png", settle_plot),
    ("loop_gain_tt.png", loop_plot),
    ("noise_tt.png", noise_plot),
    ("spectrum_tt.png", spectrum_plot),
)


# document

def check_rst(text, name):
    """Refuse a document that docutils reports a warning or error in."""
    from docutils.core import publish_doctree
    from docutils.utils import SystemMessage

    try:
        publish_doctree(text, source_path=name, settings_overrides={"halt_level": 2, "report_level": 2,
                                                                    "warning_stream": False})
    except SystemMessage as error:
        raise DatasheetError(f"{name}: {error}") from error


def fill(template, replacements, config):
    """Put the results into the template, and each FOLDER(bench) as that bench's run folder at tt."""
    text = template
    for key, value in replacements.items():
        if key not in text:
            raise DatasheetError(f"the template has no {key}")
        text = text.replace(key, value)
    return re.sub(r"FOLDER\((\w+)\)", lambda match: f"spec/{match[1]}/{condition(config, match[1])}", text)


def write(run, out):
    run, out = Path(run).resolve(), Path(out).resolve()
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} does not exist; run 'signoff run signoff/ibahold.toml' first")
    out.mkdir(parents=True, exist_ok=True)
    config = configuration()

    # fill the template and check it
    run_name = f"``signoff run signoff/ibahold.toml`` on commit {commit()}"
    if run != RUN:
        run_name += f", output folder ``{run}``"
    values = read_values(run / "spec" / "values.csv")
    text = fill(require(TEMPLATE).read_text(), {
        "RESULTS_TABLE": table(values, config, extracted_cells(run), run_name),
        "RUN_NAME": run_name,
    }, config)
    text = ".. Written by tools/datasheet.py from doc/datasheet.rst.in. Edit those, not this file.\n\n" + text
    check_rst(text, "datasheet.rst")
    for name in LAYOUT_PICTURES:
        require(DOC / name)

    # Draw into a scratch folder and move the files only once all are made, so that a failed
    # plot leaves the previous datasheet and pictures as they were.
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet.") as scratch:
        scratch = Path(scratch)
        for name, plot in PLOTS:
            plot(run, config, scratch / name)
        (scratch / "datasheet.rst").write_text(text)
        if out != DOC:
            for name in LAYOUT_PICTURES:
                shutil.copy(DOC / name, scratch / name)
        for path in sorted(scratch.iterdir()):
            path.replace(out / path.name)
            print(f"wrote {out / path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    parser.add_argument("--run", type=Path, default=RUN, help="output folder of the sign-off run")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the datasheet and its pictures")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.out)
    except (DatasheetError, MeasureError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
