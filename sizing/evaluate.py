"""One evaluation of a candidate over corners and modes"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import MeasureError, noise
from measure.held import track_memory
from measure.loop import loop_gain, loop_margin, phase_margin
from measure.post import settle_error, supply_current
from sizing import corners as corner_table
from sizing import design, errors, spice, wires

ROOT = design.ROOT
BENCHES = ROOT / "sizing" / "benches"
LOOP_BODY = ROOT / "benches" / "loop.body.sp"
SETTLE_BODY = ROOT / "benches" / "settle.body.sp"
SUPPLY_BODY = ROOT / "benches" / "supply.body.sp"
NOISE_BODY = ROOT / "benches" / "noise.body.sp"
WARMUP = ROOT / "benches" / "warmup.sp"
CORE = (WARMUP, ROOT / "benches" / "core.sp")
FINISH = ".control\necho sizing_run_complete\n.endc\n"

MODES = {
    "fast": {"fast": "1", "period": "200n", "step": "0.5n", "period_ns": 200, "settle_ns": 80, "idd_max": 0.7},
    "slow": {"fast": "0", "period": "1000n", "step": "1n", "period_ns": 1000, "settle_ns": 400, "idd_max": 0.16},
}
LATE_NS = 2000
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


def netlists(cells):
    """The analog core and the candidate's blocks.

    The sizing runs use the analog core with its fast and ready pins driven by the bench, since
    the control logic sets no size and does not act in them.
    """
    top = (design.SPICE / "ibahold_core.spice").read_text()
    return "\n".join([top] + [cells[name] for name in design.LEAVES])


def warmup_seconds():
    """Length of the warm-up that the analog core's transient benches start with."""
    found = re.search(r"^\.param t0=([0-9.]+)u\s*$", WARMUP.read_text(), re.M)
    if not found:
        raise design.DesignError(f"{WARMUP}: no '.param t0=...u' line")
    return float(found.group(1)) * 1e-6


def parameters(mode):
    setting = MODES[mode]
    return f".param fast={setting['fast']} period={setting['period']} step={setting['step']}\n"


def bench_deck(title, header, mode, body, start=()):
    """A deck that includes a bench body unchanged, after the candidate's netlists in cells.spice.

    start holds the files that the body needs before it: the warm-up and the analog core with its
    control pins.
    """
    first = "".join(f".include {path}\n" for path in start)
    return f"{title}\n{header}{parameters(mode)}.include cells.spice\n{first}.include {body}\n{FINISH}.end\n"


def run_bench(folder, name, title, header, cells, mode, body, start=()):
    """Write the candidate's netlists into the run folder, then run one bench body on them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear the last candidate's records
    # ngspice goes on to the end marker after a failed analysis, so an old record could pass for a new one.
    for stale in [*folder.glob("*.dat"), *folder.glob("*.raw")]:
        stale.unlink()
    (folder / "cells.spice").write_text(netlists(cells))

    output = spice.run(bench_deck(title, header, mode, body, start), folder, name)
    failed = [line for line in output.splitlines() if line.lower().startswith("error") or "doanalyses" in line.lower()]
    if failed:
        raise spice.SpiceError(f"{folder / name}.sp: {failed[0].strip()}")
    spice.parse_figures(output, [])
    return output


def run_loops(folder, header, cells, mode):
    output = run_bench(folder, "loops", f"Loop gains, {mode} mode", header, cells, mode, LOOP_BODY)
    figures = {"tail_v": spice.parse_figures(output, ["tail_v"])["tail_v"]}
    freq, gain = loop_gain(folder, "track")
    figures["pm_track"] = phase_margin(freq, gain)[0]
    hold = [loop_margin(folder, f"hold_{level}")[0] for level in ("0.4", "0.85", "1.2")]
    figures["pm_hold"] = min(hold)
    figures["gain_db"] = 20 * math.log10(abs(gain[0]))
    return figures


def run_noise(folder, header, cells, mode):
    run_bench(folder, "noise", f"Noise, {mode} mode", header, cells, mode, NOISE_BODY)
    hold = noise.read_raw(Path(folder) / "noise_hold.raw")
    track = noise.read_raw(Path(folder) / "noise_track.raw")
    result = noise.estimate(hold, track, MODES[mode]["settle_ns"] * 1e-9)
    return {"noise_uv": result["total"] * 1e6}


def run_settle(folder, header, cells, mode):
    run_bench(folder, "settle", f"Settling, {mode} mode", header, cells, mode, SETTLE_BODY, start=CORE)
    error = settle_error(Path(folder) / "settle.dat", MODES[mode]["settle_ns"], LATE_NS, 2)
    return {"settle_mv": abs(error) * 1e3}


def run_memory(folder, header, cells, mode):
    run_bench(folder, "memory", f"Track memory, {mode} mode", header, cells, mode, BENCHES / "memory.body.sp",
              start=CORE)
    return {"memory_mv": abs(track_memory(Path(folder) / "memory.dat", skip=warmup_seconds())) * 1e3}


def run_supply(folder, header, cells, mode):
    run_bench(folder, "supply", f"Supply current, {mode} mode", header, cells, mode, SUPPLY_BODY, start=CORE)
    return {"idd_ma": supply_current(Path(folder) / "supply.dat", MODES[mode]["period_ns"], 10) * 1e3}


def run_switch(folder, header, cells, mode):
    output = run_bench(folder, "switch", "Boosted switch", header, cells, mode, BENCHES / "switch.body.sp")
    return {"ron_ohm": spice.parse_figures(output, ["ron_max_ohm"])["ron_max_ohm"]}


RUNNERS = {
    "loops": run_loops,
    "settle": run_settle,
    "memory": run_memory,
    "supply": run_supply,
    "switch": run_switch,
    "noise": run_noise,
}


def benches_for(corner, mode):
    """Benches of one corner and mode: supply current at tt only, the switch once a corner."""
    names = ["loops", "settle", "memory", "noise"]
    if corner == "tt":
        names.append("supply")
    if mode == "fast":
        names.append("switch")
    return names


SPECS = ["settle", "memory", "pm_track_low", "pm_track_high", "pm_hold", "gain", "noise", "tail_headroom", "supply",
         "ron"]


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
    """Runs the benches of a candidate, one job for each bench of each corner and mode, one ngspice thread each."""

    def __init__(self, corner_names, modes, workdir, jobs, report=print):
        self.table = corner_table.load_corners()
        for name in corner_names:
            if name not in self.table:
                raise KeyError(f"unknown corner {name!r}")
        for mode in modes:
            if mode not in MODES:
                raise KeyError(f"unknown mode {mode!r}")
        if jobs < 1:
            raise ValueError("at least one job")
        self.corner_names = list(corner_names)
        self.modes = list(modes)
        self.workdir = Path(workdir)
        self.jobs = jobs
        self.report = report
        self.count = 0

    def run_one(self, cells, corner, mode, kind):
        """One bench of one corner and mode; a failed bench leaves its figures out."""
        folder = self.workdir / f"{corner}_{mode}" / kind
        temp = NOISE_TEMP if kind == "noise" else None
        try:
            header = corner_table.header(corner, self.table, temp=temp)
            return RUNNERS[kind](folder, header, cells, mode)
        except (spice.SpiceError, MeasureError, KeyError, ValueError, OSError) as error:
            self.report(f"  {corner}/{mode} {kind} failed: {error}")
            return {}

    def __call__(self, cells):
        """Every bench of every corner and mode, each bench a job, so that the jobs share the cores evenly."""
        self.count += 1
        cells = wires.load(cells)  # the drawn blocks' extracted capacitors (sizing.wires)
        cases = [(corner, mode) for corner in self.corner_names for mode in self.modes]
        runs = [(corner, mode, kind) for corner, mode in cases for kind in benches_for(corner, mode)]
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(lambda run: self.run_one(cells, *run), runs))
        figures = {case: {} for case in cases}
        for (corner, mode, _), values in zip(runs, results):
            figures[(corner, mode)].update(values)
        items = []
        for (corner, mode), values in figures.items():
            items += judge(corner, mode, values)
        return items, figures
