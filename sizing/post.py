"""Bench figures from ngspice data"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sizing import measure
from sizing.measure import MeasureError

FAST_SETTLE = 80e-9
SLOW_SETTLE = 400e-9


def run_dir(args):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def emit(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def loop_gain(folder, tag):
    """Frequencies and complex loop gain of one Middlebrook probe pair of records."""
    path_v, path_i = folder / f"loop_v_{tag}.dat", folder / f"loop_i_{tag}.dat"
    _, run_v = measure.read_wrdata(path_v)
    _, run_i = measure.read_wrdata(path_i)
    freq = measure.column(run_v, "frequency", path_v)
    if not np.array_equal(freq, measure.column(run_i, "frequency", path_i)):
        raise MeasureError(f"{path_v} and {path_i} have different frequencies")
    get_v = lambda name: measure.column(run_v, name, path_v)
    get_i = lambda name: measure.column(run_i, name, path_i)
    tv, ti = measure.injection_ratios(
        get_v("vdr") + 1j * get_v("vdi"),
        get_v("vlr") + 1j * get_v("vli"),
        get_i("ipr") + 1j * get_i("ipi"),
    )
    return freq, measure.middlebrook(tv, ti)


def loop_margin(folder, tag):
    """Phase margin and crossover of one Middlebrook probe pair of records."""
    return measure.phase_margin(*loop_gain(folder, tag))


def check_switches_on(folder, tag, minimum):
    """Refuse an operating point whose boosted switch is off."""
    path = folder / f"op_{tag}.dat"
    names, columns = measure.read_wrdata(path, min_rows=1)
    gates = [name for name in names if name.startswith("gate_")]
    if not gates:
        raise MeasureError(f"{path}: no boosted-gate voltage")
    for name in gates:
        value = float(columns[name][0])
        print(f"{name}_{tag.replace('.', 'p')} = {value:.6g}")
        if value < minimum:
            raise MeasureError(f"{path}: {name} is {value:.3g} V, so the switch is off at the operating point")


def post_loop(args):
    folder = run_dir(args)
    check_switches_on(folder, "track", args.gate_min)
    margin, crossover = loop_margin(folder, "track")
    emit("pm_track_deg", margin)
    emit("ugf_track_mhz", crossover / 1e6)
    step_margin("track", folder / "step_track.dat")
    worst = None
    for level in args.levels:
        check_switches_on(folder, f"hold_{level}", args.gate_min)
        margin, crossover = loop_margin(folder, f"hold_{level}")
        print(f"pm_hold_{level.replace('.', 'p')}_deg = {margin:.6g}")
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    emit("pm_hold_deg", worst[0])
    emit("ugf_hold_mhz", worst[1] / 1e6)
    step_margin("hold", folder / "step_hold.dat")


def step_margin(tag, path):
    """Overshoot of the loop's response to a step injected at the probe."""
    _, columns = measure.read_wrdata(path)
    time = measure.column(columns, "time", path)
    output = measure.column(columns, "vout", path)
    overshoot = measure.undershoot(time, output, probe_step_time(time))
    print(f"overshoot_{tag}_pct = {overshoot * 100:.4g}")
    if overshoot > 1e-4:
        print(f"pm_step_{tag}_deg = {measure.margin_from_overshoot(overshoot):.4g}")


def probe_step_time(time):
    """The probe's step stands at a quarter of the record."""
    return time[0] + 0.25 * (time[-1] - time[0])


def transient(folder, name):
    path = folder / name
    names, columns = measure.read_wrdata(path)
    return path, columns


def post_settle(args):
    folder = run_dir(args)
    path, columns = transient(folder, args.data)
    time = measure.column(columns, "time", path)
    threshold = 0.5 * float(np.max(measure.column(columns, "vdd", path)))
    error = measure.settling_error(
        time,
        measure.column(columns, "vout", path),
        measure.column(columns, "clk", path),
        threshold,
        args.early_ns * 1e-9,
        args.late_ns * 1e-9,
        args.holds,
    )
    emit(args.name, abs(error) * 1e3)


def held_values(columns, path, skip):
    """Held value, input and mode of every hold after `skip` seconds."""
    time = measure.column(columns, "time", path)
    vout = measure.column(columns, "vout", path)
    vin = measure.column(columns, "vin", path)
    clock = measure.column(columns, "clk", path)
    speed = measure.column(columns, "speed", path)
    threshold = 0.5 * float(np.max(measure.column(columns, "vdd", path)))
    falls = measure.crossings(time, clock, threshold, falling=True)
    rises = measure.crossings(time, clock, threshold, falling=False)
    holds = []
    for edge in falls[falls > skip]:
        fast = measure.value_at(time, speed, edge) > threshold
        instant = edge + (FAST_SETTLE if fast else SLOW_SETTLE)
        if np.any((rises > edge) & (rises < instant)):
            raise MeasureError(f"the hold at {edge:.4g} s is shorter than its settling time")
        holds.append(
            {
                "edge": edge,
                "fast": fast,
                "input": measure.value_at(time, vin, edge),
                "held": measure.value_at(time, vout, instant),
            }
        )
    if not holds:
        raise MeasureError(f"{path}: no holds after {skip:.4g} s")
    return holds


def memory_spread(holds, step=0.05):
    """Largest spread of held values of one level reached from different levels."""
    groups = {}
    for previous, current in zip(holds, holds[1:]):
        if previous["fast"] != current["fast"]:
            continue
        key = (current["fast"], round(current["input"] / step))
        start = round(previous["input"] / step)
        groups.setdefault(key, {})[start] = current["held"] - current["input"]
    spreads = [max(values.values()) - min(values.values()) for values in groups.values() if len(values) > 1]
    if not spreads:
        raise MeasureError("no level was reached from two different levels")
    return max(spreads)


def post_function(args):
    folder = run_dir(args)
    path, columns = transient(folder, args.data)
    holds = held_values(columns, path, args.skip_ns * 1e-9)
    modes = {hold["fast"] for hold in holds}
    if modes != {True, False}:
        raise MeasureError("the record must hold samples in both modes")
    for fast, label in ((True, "fast"), (False, "slow")):
        errors = [hold["held"] - hold["input"] for hold in holds if hold["fast"] == fast]
        print(f"error_{label}_mv = {max(abs(e) for e in errors) * 1e3:.6g}")
        print(f"memory_{label}_mv = {memory_spread([h for h in holds if h['fast'] == fast]) * 1e3:.6g}")
    emit("error_mv", max(abs(hold["held"] - hold["input"]) for hold in holds) * 1e3)
    emit("memory_mv", memory_spread(holds) * 1e3)


def post_offset(args):
    folder = run_dir(args)
    path, columns = transient(folder, args.data)
    holds = held_values(columns, path, args.skip_ns * 1e-9)
    last = holds[-1]
    emit("offset_mv", (last["held"] - last["input"]) * 1e3)


def post_supply(args):
    folder = run_dir(args)
    path, columns = transient(folder, args.data)
    time = measure.column(columns, "time", path)
    current = measure.column(columns, "idd", path)
    stop = time[-1]
    start = stop - args.periods * args.period_ns * 1e-9
    emit("idd_ma", measure.average(time, current, start, stop) * 1e3)


def post_startup(args):
    folder = run_dir(args)
    path, columns = transient(folder, args.data)
    time = measure.column(columns, "time", path)
    current = measure.column(columns, "iota", path)
    settle = measure.settle_time(time, current, args.tolerance, args.ramp_end_us * 1e-6)
    emit("settle_us", settle * 1e6)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m sizing.post")
    top.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    kinds = top.add_subparsers(dest="kind", required=True)

    loop = kinds.add_parser("loop")
    loop.add_argument("--levels", nargs="+", default=["0.4", "0.85", "1.2"])
    loop.add_argument("--gate-min", type=float, default=1.0)
    loop.set_defaults(run=post_loop)

    settle = kinds.add_parser("settle")
    settle.add_argument("--data", default="settle.dat")
    settle.add_argument("--early-ns", type=float, required=True)
    settle.add_argument("--late-ns", type=float, required=True)
    settle.add_argument("--holds", type=int, default=2)
    settle.add_argument("--name", default="error_mv")
    settle.set_defaults(run=post_settle)

    function = kinds.add_parser("function")
    function.add_argument("--data", default="function.dat")
    function.add_argument("--skip-ns", type=float, default=0.0)
    function.set_defaults(run=post_function)

    offset = kinds.add_parser("offset")
    offset.add_argument("--data", default="offset.dat")
    offset.add_argument("--skip-ns", type=float, default=0.0)
    offset.set_defaults(run=post_offset)

    supply = kinds.add_parser("supply")
    supply.add_argument("--data", default="supply.dat")
    supply.add_argument("--periods", type=int, default=10)
    supply.add_argument("--period-ns", type=float, required=True)
    supply.set_defaults(run=post_supply)

    startup = kinds.add_parser("startup")
    startup.add_argument("--data", default="startup.dat")
    startup.add_argument("--ramp-end-us", type=float, required=True)
    startup.add_argument("--tolerance", type=float, default=0.02)
    startup.set_defaults(run=post_startup)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
