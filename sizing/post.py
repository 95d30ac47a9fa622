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


def loop_margin(path):
    """Phase margin and crossover of one Middlebrook probe record."""
    names, columns = measure.read_wrdata(path)
    get = lambda name: measure.column(columns, name, path)
    v_driver = get("vdr") + 1j * get("vdi")
    v_load = get("vlr") + 1j * get("vli")
    i_probe = get("ipr") + 1j * get("ipi")
    tv, ti = measure.injection_ratios(v_driver, v_load, i_probe)
    gain = measure.middlebrook(tv, ti)
    return measure.phase_margin(get("frequency"), gain)


def post_loop(args):
    folder = run_dir(args)
    margin, crossover = loop_margin(folder / "loop_track.dat")
    emit("pm_track_deg", margin)
    emit("ugf_track_mhz", crossover / 1e6)
    worst = None
    for level in args.levels:
        margin, crossover = loop_margin(folder / f"loop_hold_{level}.dat")
        print(f"pm_hold_{level}_deg = {margin:.6g}")
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    emit("pm_hold_deg", worst[0])
    emit("ugf_hold_mhz", worst[1] / 1e6)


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
    loop.add_argument("--levels", nargs="+", default=["0p40", "0p85", "1p20"])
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
