#!/usr/bin/env python3
"""Datasheet writer"""

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import held, loop, wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "ibahold"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("error: not a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "layout", "signoff/ibahold.toml"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run 'signoff run signoff/ibahold.toml' first")
    rows = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    if not rows:
        raise SystemExit(f"error: {path} holds no values")
    return rows


def configuration():
    """Rows, corner names and drawn cells of the locked limits and the project's configuration."""
    import tomllib

    with open(ROOT / "signoff" / "ibahold.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    with open(ROOT / "signoff" / "ibahold.toml", "rb") as handle:
        project = tomllib.load(handle)
    specs = table["spec"] + project.get("spec", [])
    corners = [corner["name"] for corner in table["corner"] + project.get("corner", [])]
    drawn = [cell["name"] for cell in project.get("cell", []) if cell.get("layout")]
    return specs, corners, drawn


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def source(netlist, drawn):
    """Name the netlists of a row, as signoff calls a run with any schematic block a schematic run."""
    if netlist == "schematic" and drawn:
        return f"extracted {' and '.join(drawn)}, other blocks schematic"
    return netlist


def table(values, run_name):
    specs, corners, drawn = configuration()
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
    ]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - Source")
    for spec in specs:
        records = values.get(spec["name"])
        if not records:
            continue
        by_corner = {}
        for record in records:
            corner = record["where"].split(",")[0].strip()
            by_corner.setdefault(corner, []).append(float(record["value"]))
        lines.append(f"   * - {spec['name']}")
        lines.append(f"     - {limit_text(spec)}")
        lines.append(f"     - {spec.get('unit', '')}")
        for corner in corners:
            found = by_corner.get(corner)
            if not found:
                lines.append("     - ")
            elif len(found) == 1:
                lines.append(f"     - {found[0]:.4g}")
            else:
                lines.append(f"     - {min(found):.4g} to {max(found):.4g}")
        lines.append(f"     - {source(records[0]['netlist'], drawn)}")
    lines += ["", f"Run: ``{run_name}``."]
    return "\n".join(lines)


def simulate(bench):
    """Run one bench at tt and return its run folder."""
    print(f"simulating {bench} at tt")
    subprocess.run(["signoff", "sim", "signoff/ibahold.toml", bench, "--corner", "tt"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return ROOT / "build" / "signoff" / f"ibahold.sim.{bench}" / "spec" / bench / "tt"


def loop_plot(folder, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for tag, label in (("track", "track loop"), ("hold_0.85", "hold loop, vout 0.85 V")):
        freq, gain = loop.loop_gain(folder, tag)
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_xlim(1e3, 1e10)
    top.set_ylim(-60, 90)
    top.legend()
    top.set_title("Loop gain at tt, fast mode")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


def held_plot(folder, target):
    _, columns = wrdata.read_wrdata(folder / "function.dat")
    holds = held.held_values(columns, folder / "function.dat", 7.4e-6)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for fast, label in ((True, "5 MS/s"), (False, "1 MS/s")):
        inputs = [hold["input"] for hold in holds if hold["fast"] == fast]
        errors = [(hold["held"] - hold["input"]) * 1e3 for hold in holds if hold["fast"] == fast]
        axes.plot(inputs, errors, "o", label=label, markersize=4)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("held value less input (mV)")
    axes.set_title("Held-value error at tt")
    axes.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


def main():
    values = read_values(RUN / "spec" / "values.csv")
    run_name = f"signoff run signoff/ibahold.toml, commit {commit()}"
    text = (ROOT / "doc" / "datasheet.rst.in").read_text().replace("RESULTS_TABLE", table(values, run_name))
    text = ".. Written by tools/datasheet.py from doc/datasheet.rst.in. Edit those, not this file.\n\n" + text
    (ROOT / "doc" / "datasheet.rst").write_text(text)
    print("wrote doc/datasheet.rst")
    loop_plot(simulate("loop_fast"), ROOT / "doc" / "loop_gain_tt.png")
    held_plot(simulate("function"), ROOT / "doc" / "held_error_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
