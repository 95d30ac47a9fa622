"""Minimax sizing of the OTA and the boosted switch"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from sizing import design, errors
from sizing.evaluate import Evaluator
from sizing.minimax import Search


def parser():
    options = argparse.ArgumentParser(prog="python3 -m sizing")
    options.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
    options.add_argument("--modes", nargs="+", default=["fast", "slow"])
    options.add_argument("--evaluations", type=int, default=300, help="at most 300")
    options.add_argument("--jobs", type=int, default=8)
    options.add_argument("--workdir", default="build/sizing")
    options.add_argument("--write", action="store_true", help="write the best sizes into spice/")
    return options


def show(values):
    return "  ".join(f"{name}={value:.4g}" for name, value in values.items())


def main(argv=None):
    args = parser().parse_args(argv)
    start = time.monotonic()
    cells = design.read_cells()
    values = design.current(cells)
    print(f"corners {' '.join(args.corners)}, modes {' '.join(args.modes)}, at most {args.evaluations} evaluations")
    print(f"start  {show(values)}")
    evaluator = Evaluator(args.corners, args.modes, Path(args.workdir), args.jobs)
    best_seen = {}

    def evaluate(point):
        sizes = {variable.name: variable.value(unit) for variable, unit in zip(design.VARIABLES, point)}
        items, figures = evaluator(design.apply(cells, sizes))
        worst = errors.worst(items)[2]
        if not best_seen or worst < best_seen["error"]:
            best_seen.update(error=worst, items=items, figures=figures)
        return items

    search = Search(evaluate, max_evaluations=args.evaluations)
    start_point = np.array([variable.unit(values[variable.name]) for variable in design.VARIABLES])
    error, point, spec, corner = search.solve(start_point)
    best = {variable.name: variable.value(unit) for variable, unit in zip(design.VARIABLES, point)}

    print(f"\n{search.count} evaluations in {time.monotonic() - start:.0f} s")
    print(f"best max error {error:+.4f}, binding {spec} at {corner}")
    print(f"best   {show(best)}")
    items, figures = best_seen["items"], best_seen["figures"]
    print("\nfigures of the best point")
    for (corner_name, mode), result in figures.items():
        print(f"  {corner_name}/{mode}: " + "  ".join(f"{key}={value:.4g}" for key, value in sorted(result.items())))
    print("\nerrors of the best point, worst first")
    for spec_name, where, value in sorted(items, key=lambda item: -errors.clean(item[2])):
        print(f"  {errors.clean(value):+.4f}  {spec_name} at {where}")
    if args.write:
        design.write_back(design.apply(cells, best))
        print("\nwrote the sizes into spice/ota.spice and spice/bootswitch.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
