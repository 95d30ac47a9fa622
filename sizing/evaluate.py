"""One evaluation of a candidate over corners and modes"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import corners as corner_table
from sizing import design, errors, measure, post, spice
from sizing.measure import MeasureError

ROOT = design.ROOT
BENCHES = ROOT / "sizing" / "benches"

MODES = {
    "fast": {"period": "200n", "settle": "80n", "speed": "{vdd}", "idd_max": 0.7},
    "slow": {"period": "1000n", "settle": "400n", "speed": "0", "idd_max": 0.16},
}
BETA = 0.83
NOISE_TEMP = 105

TARGETS = {
    "settle_mv": 0.35,
    "memory_mv": 0.1,
    "pm_track": (55.0, 70.0),
    "pm_hold": 55.0,
    "gain_db": 70.0,
    "noise_uv": 120.0,
    "ron_ohm": 150.0,
    "tail_v": 0.2,
}


def circuit(path):
    """A bench deck without its title, control block and project includes."""
    text = Path(path).read_text()
    body = text.split("\n", 1)[1]
    body = re.sub(r"(?ms)^\.control.*?^\.endc\s*$", "", body)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return re.sub(r"(?m)^\.include\s+spice/\S+\s*$", "", body)


def netlists(cells):
    top = (design.SPICE / "ibahold.spice").read_text()
    return "\n".join([top] + [cells[name] for name in design.LEAVES])


def deck(title, header, cells, body, params=""):
    return f"{title}\n{header}{params}\n{netlists(cells)}\n{body}"


def loop_deck(header, cells, mode):
    text = (ROOT / "benches" / f"loop_{mode}.sp").read_text()
    body = text.split("\n", 1)[1].replace(".include spice/ibahold.spice", "")
    body = body.replace("wrdata op_track.dat gate_sample_v vout_track_v",
                        "let tail_v = v(vdd) - v(xota.tail)\nwrdata op_track.dat gate_sample_v vout_track_v tail_v")
    body = body.replace(".endc", "echo sizing_run_complete\n.endc")
    return deck(f"Loop gains, {mode} mode", header, cells, body)


def run_loops(folder, header, cells, mode):
    output = spice.run(loop_deck(header, cells, mode), folder, "loops")
    spice.parse_figures(output, [])
    figures = {}
    freq, gain = post.loop_gain(folder, "track")
    figures["pm_track"] = measure.phase_margin(freq, gain)[0]
    hold = [post.loop_margin(folder, f"hold_{level}")[0] for level in ("0.4", "0.85", "1.2")]
    figures["pm_hold"] = min(hold)
    figures["gain_db"] = 20 * math.log10(abs(gain[0]))
    _, op = measure.read_wrdata(folder / "op_track.dat", min_rows=1)
    figures["tail_v"] = float(op["tail_v"][0])
    return figures


def run_noise(folder, header, cells, mode):
    body = circuit(ROOT / "benches" / f"loop_{mode}.sp") + (BENCHES / "noise.control").read_text()
    output = spice.run(deck(f"Noise, {mode} mode", header, cells, body), folder, "noise")
    figures = spice.parse_figures(output, ["track_uv", "hold_uv"])
    return {"noise_uv": math.hypot(figures["track_uv"] / BETA, figures["hold_uv"])}


def run_transient(folder, header, cells, mode):
    setting = MODES[mode]
    params = f".param period={setting['period']} settle={setting['settle']} speed={setting['speed']}\n"
    body = (BENCHES / "track_hold.sp").read_text().split("\n", 1)[1]
    output = spice.run(deck(f"Track and hold, {mode} mode", header, cells, body, params), folder, "track_hold")
    return spice.parse_figures(output, ["memory_mv", "settle_mv", "idd_ma"])


def run_switch(folder, header, cells, mode):
    body = (BENCHES / "switch.sp").read_text().split("\n", 1)[1]
    output = spice.run(deck("Boosted switch", header, cells, body), folder, "switch")
    return {"ron_ohm": spice.parse_figures(output, ["ron_max_ohm"])["ron_max_ohm"]}


def judge(corner, mode, figures):
    """Normalized errors of one corner and mode; a missing figure scores FAILED."""
    where = f"{corner}/{mode}"
    get = lambda name: figures.get(name, math.nan)
    low, high = TARGETS["pm_track"]
    items = [
        ("settle", where, errors.at_most(get("settle_mv"), TARGETS["settle_mv"])),
        ("memory", where, errors.at_most(get("memory_mv"), TARGETS["memory_mv"])),
        ("pm_track_low", where, errors.at_least(get("pm_track"), low)),
        ("pm_track_high", where, errors.at_most(get("pm_track"), high)),
        ("pm_hold", where, errors.at_least(get("pm_hold"), TARGETS["pm_hold"])),
        ("gain", where, errors.at_least(get("gain_db"), TARGETS["gain_db"])),
        ("noise", where, errors.at_most(get("noise_uv"), TARGETS["noise_uv"])),
        ("tail_headroom", where, errors.at_least(get("tail_v"), TARGETS["tail_v"])),
    ]
    if corner == "tt":
        items.append(("supply", where, errors.at_most(get("idd_ma"), MODES[mode]["idd_max"])))
    if mode == "fast":
        items.append(("ron", where, errors.at_most(get("ron_ohm"), TARGETS["ron_ohm"])))
    return items


class Evaluator:
    """Runs every bench of a candidate, one ngspice thread and one folder per job."""

    def __init__(self, corner_names, modes, workdir, jobs, report=print):
        self.table = corner_table.load_corners()
        for name in corner_names:
            if name not in self.table:
                raise KeyError(f"unknown corner {name!r}")
        for mode in modes:
            if mode not in MODES:
                raise KeyError(f"unknown mode {mode!r}")
        self.corner_names = list(corner_names)
        self.modes = list(modes)
        self.workdir = Path(workdir)
        self.jobs = jobs
        self.report = report
        self.count = 0

    def jobs_for(self):
        runs = []
        for corner in self.corner_names:
            for mode in self.modes:
                runs += [(corner, mode, "loops"), (corner, mode, "transient"), (corner, mode, "noise")]
            runs.append((corner, "fast", "switch"))
        return runs

    def run_one(self, cells, corner, mode, kind):
        folder = self.workdir / f"{corner}_{mode}_{kind}"
        temp = NOISE_TEMP if kind == "noise" else None
        header = corner_table.header(corner, self.table, temp=temp)
        runner = {"loops": run_loops, "transient": run_transient, "noise": run_noise, "switch": run_switch}[kind]
        try:
            return runner(folder, header, cells, mode)
        except (spice.SpiceError, MeasureError, KeyError, ValueError) as error:
            self.report(f"  {corner}/{mode} {kind} failed: {error}")
            return {}

    def __call__(self, cells):
        self.count += 1
        figures = {(corner, mode): {} for corner in self.corner_names for mode in self.modes}
        runs = self.jobs_for()
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(lambda run: self.run_one(cells, *run), runs))
        for (corner, mode, kind), result in zip(runs, results):
            if kind == "switch":
                for key in figures:
                    if key[0] == corner:
                        figures[key].update(result)
            else:
                figures[(corner, mode)].update(result)
        items = []
        for (corner, mode), values in figures.items():
            items += judge(corner, mode, values)
        return items, figures
