"""One evaluation of a candidate over corners and modes"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, noise
from measure.held import track_memory
from measure.loop import loop_gain, loop_margin, phase_margin
from measure.post import judged_holds, settle_error, supply_current
from measure.waveform import value_at
from measure.wrdata import column, read_wrdata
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
    "slew_ratio": 0.2,
}

# M7's drain current and the quiescent currents of M8 and the tail, from the fast-mode settling run
# During the rising slew M8 carries the tail's current through Cc and charges the output node, and
# M7 takes what is left, so M8 at 1.25 times I_tail (1 + C_out/Cc) leaves M7 a fifth of its current.
OTA = "xdut.xota"
DEVICES = {"i7": ("xm7", "nfet_01v8"), "i8": ("xm8", "pfet_01v8_lvt"), "i5": ("xm5", "pfet_01v8_lvt")}
QUIET_NS = 2

# M8's current at +5 and -5 percent, set through the width of its diode xm9
I8_STEPS = {"settle_i8_high": 1.05, "settle_i8_low": 0.95}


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


def bench_deck(title, header, mode, body, start=(), after=""):
    """A deck that includes a bench body unchanged, after the candidate's netlists in cells.spice.

    start holds the files that the body needs before it: the warm-up and the analog core with its
    control pins. after holds the tool's own lines, which follow the body.
    """
    first = "".join(f".include {path}\n" for path in start)
    return f"{title}\n{header}{parameters(mode)}.include cells.spice\n{first}.include {body}\n{after}{FINISH}.end\n"


def device_current(name):
    device, model = DEVICES[name]
    return f"@m.{OTA}.{device}.msky130_fd_pr__{model}[id]"


def slew_record():
    """Lines that save the output stage's currents and write them, with the clock, to slew.dat.

    A .save line adds to the body's own save command, and a second control block runs after the
    body's, while its transient is still the current plot.
    """
    saves = " ".join(device_current(name) for name in DEVICES)
    lets = "".join(f"let {name} = {device_current(name)}\n" for name in DEVICES)
    return (f".save {saves}\n.control\n{lets}set wr_singlescale\nset wr_vecnames\n"
            f"wrdata slew.dat {' '.join(DEVICES)} vout clk vdd ready\n.endc\n")


def slew_figures(path, late_ns, holds=2):
    """M7's smallest current in the rising judged hold over its current just before that hold.

    The rising hold is the judged hold with the higher settled output. Its quiescent point lies
    QUIET_NS before the clock's fall, and its smallest current is sought up to late_ns into it.
    """
    _, columns = read_wrdata(path)
    time, _, edges = judged_holds(columns, path, holds)
    output = column(columns, "vout", path)
    late = late_ns * 1e-9
    if time[-1] < edges[-1] + late:
        raise MeasureError(f"{path}: the record ends before the last hold is judged")
    settled = [value_at(time, output, edge + late) for edge in edges]
    edge = edges[int(np.argmax(settled))]
    if max(settled) - min(settled) < 0.1:
        raise MeasureError(f"{path}: no rising step among the judged holds")

    # read the quiescent currents, then M7's smallest in the hold
    before = edge - QUIET_NS * 1e-9
    quiescent = {name: value_at(time, column(columns, name, path), before) for name in DEVICES}
    if quiescent["i7"] <= 0:
        raise MeasureError(f"{path}: M7 carries no current before the rising hold")
    inside = (time >= edge) & (time <= edge + late)
    lowest = float(np.min(column(columns, "i7", path)[inside]))
    return {
        "slew_ratio": lowest / quiescent["i7"],
        "i7_ua": quiescent["i7"] * 1e6,
        "i8_ua": abs(quiescent["i8"]) * 1e6,
        "tail_ua": abs(quiescent["i5"]) * 1e6,
    }


def run_bench(folder, name, title, header, cells, mode, body, start=(), after=""):
    """Write the candidate's netlists into the run folder, then run one bench body on them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear the last candidate's records
    # ngspice goes on to the end marker after a failed analysis, so an old record could pass for a new one.
    for stale in [*folder.glob("*.dat"), *folder.glob("*.raw")]:
        stale.unlink()
    (folder / "cells.spice").write_text(netlists(cells))

    output = spice.run(bench_deck(title, header, mode, body, start, after), folder, name)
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


def settle_figure(folder, mode):
    error = settle_error(Path(folder) / "settle.dat", MODES[mode]["settle_ns"], LATE_NS, 2)
    return abs(error) * 1e3


def run_settle(folder, header, cells, mode):
    """Settling, and in fast mode the output stage's slew figures from the same run."""
    after = slew_record() if mode == "fast" else ""
    run_bench(folder, "settle", f"Settling, {mode} mode", header, cells, mode, SETTLE_BODY, start=CORE, after=after)
    figures = {"settle_mv": settle_figure(folder, mode)}
    if mode == "fast":
        figures.update(slew_figures(Path(folder) / "slew.dat", LATE_NS))
    return figures


def i8_variant(cells, factor):
    """The cells with M8's current scaled by factor: M8 mirrors xm9 at the same length, so xm9's width is divided."""
    return dict(cells, ota=design.scaled(cells["ota"], "xm9", "w", 1 / factor))


def settle_runner(kind):
    def run(folder, header, cells, mode):
        cells = i8_variant(cells, I8_STEPS[kind])
        run_bench(folder, "settle", f"Settling, {mode} mode, M8 at {I8_STEPS[kind]:g} times its current", header,
                  cells, mode, SETTLE_BODY, start=CORE)
        return {f"{kind}_mv": settle_figure(folder, mode)}
    return run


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
    **{kind: settle_runner(kind) for kind in I8_STEPS},
}


def benches_for(corner, mode):
    """Benches of one corner and mode: supply current at tt only, the switch and M8's variants in fast mode."""
    names = ["loops", "settle"]

    # Slow mode runs settling once, because its holds settle over five times as long and each
    # variant would cost as much as five fast runs.
    if mode == "fast":
        names += list(I8_STEPS)
    names += ["memory", "noise"]
    if corner == "tt":
        names.append("supply")
    if mode == "fast":
        names.append("switch")
    return names


SPECS = ["settle", "slew", "memory", "pm_track_low", "pm_track_high", "pm_hold", "gain", "noise", "tail_headroom",
         "supply", "ron"]


def settle_worst(figures, mode):
    """Worst settling figure of the nominal run and, in fast mode, of M8's variants; nan if any is missing."""
    names = ["settle_mv"] + ([f"{kind}_mv" for kind in I8_STEPS] if mode == "fast" else [])
    values = [figures.get(name, math.nan) for name in names]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        return math.nan
    return max(values)


def judge(corner, mode, figures):
    """Normalized errors of one corner and mode; a missing figure scores FAILED."""
    where = f"{corner}/{mode}"
    get = lambda name: figures.get(name, math.nan)
    low, high = TARGETS["pm_track"]
    items = [
        ("settle", where, errors.at_most(settle_worst(figures, mode), TARGETS["settle_mv"])),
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
        items.append(("slew", where, errors.at_least(get("slew_ratio"), TARGETS["slew_ratio"])))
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
