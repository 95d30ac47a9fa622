"""Minimax sizing of the OTA and the switches"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from sizing import design, errors
from sizing.corners import load_corners
from sizing.evaluate import MODES, SPECS, Evaluator
from sizing.minimax import Search

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "fs_hot", "ff_rc_high"]


def parser():
    options = argparse.ArgumentParser(prog="python3 -m sizing")
    options.add_argument("--corners", nargs="+", default=CORNERS)
    options.add_argument("--modes", nargs="+", default=list(MODES))
    options.add_argument("--evaluations", type=int, default=300, help="at most 300")
    options.add_argument("--jobs", type=int, default=8, help="bench jobs at once, one ngspice thread each")
    options.add_argument("--workdir", default="build/sizing")
    for choice in design.CHOICES:
        options.add_argument(f"--{choice.name}", choices=sorted(choice.options), default=design.FIXED[choice.name],
                             help=f"fixed for the whole search (default {design.FIXED[choice.name]})")
    options.add_argument("--guard", action="store_true",
                         help="no error may pass max(0, its error at the start point), and no corner of the "
                              "binding one its worst at the start; with --may-miss only the named specifications may "
                              "keep a miss, and every other must reach its target")
    options.add_argument("--may-miss", nargs="+", metavar="SPEC",
                         help="with --guard, the specifications that may keep the miss that they have at the start "
                              "point; without it every specification may")
    options.add_argument("--write", action="store_true", help="write the best sizes into spice/")
    return options


def show(values):
    return "  ".join(f"{name}={value:.6g}" for name, value in values.items())


def check(args):
    known = load_corners()
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    unknown = [mode for mode in args.modes if mode not in MODES]
    if unknown:
        raise ValueError(f"unknown mode {', '.join(unknown)}; known: {', '.join(MODES)}")
    if not 1 <= args.evaluations <= 300:
        raise ValueError("the search takes 1 to 300 evaluations")
    if args.jobs < 1:
        raise ValueError("--jobs must be at least 1")
    if args.may_miss is not None:
        if not args.guard:
            raise ValueError("--may-miss needs --guard")
        unknown = sorted(set(args.may_miss) - set(SPECS))
        if unknown:
            raise ValueError(f"unknown specification {', '.join(unknown)}; known: {', '.join(SPECS)}")


def table(items, corners, modes):
    """Error of every specification at every corner and mode, one row a specification."""
    places = [f"{corner}/{mode}" for corner in corners for mode in modes]
    values = {(spec, where): errors.clean(error) for spec, where, error in items}
    specs = sorted({spec for spec, _, _ in items})
    width = max(len(spec) for spec in specs)
    lines = [" " * width + "".join(f"{place:>16}" for place in places)]
    for spec in specs:
        cells = [f"{values[(spec, place)]:+16.4f}" if (spec, place) in values else f"{'-':>16}" for place in places]
        lines.append(f"{spec:<{width}}" + "".join(cells))
    return "\n".join(lines)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        check(args)
    except ValueError as error:
        sys.stderr.write(f"error: {error}\n")
        return 2
    start = time.monotonic()
    fixed = {choice.name: getattr(args, choice.name) for choice in design.CHOICES}
    cells = design.choose(design.read_cells(), fixed)
    values = design.current(cells)
    print(f"corners {' '.join(args.corners)}, modes {' '.join(args.modes)}, at most {args.evaluations} evaluations, "
          f"{args.jobs} jobs")
    print(f"fixed  {'  '.join(f'{name}={option}' for name, option in fixed.items())}")
    print(f"start  {show(values)}")
    if args.guard and args.may_miss is None:
        print("guard  no error may pass max(0, its error at the start point), nor any corner of the binding one its "
              "worst there")
    elif args.guard:
        print(f"guard  no error of {', '.join(args.may_miss)} may pass max(0, its error at the start point), nor any "
              "corner of the binding one its worst there; every other must reach its target")
    evaluator = Evaluator(args.corners, args.modes, Path(args.workdir), args.jobs)
    records = {}

    # evaluate one point of the unit box
    def evaluate(point):
        sizes = {variable.name: variable.value(unit) for variable, unit in zip(design.VARIABLES, point)}
        items, figures = evaluator(design.apply(cells, sizes))
        records[tuple(np.round(point, 12))] = (items, figures)
        return items

    search = Search(evaluate, max_evaluations=args.evaluations, guard=args.guard, may_miss=args.may_miss)
    start_point = np.array([variable.unit(values[variable.name]) for variable in design.VARIABLES])
    error, point, spec, corner = search.solve(start_point)
    best = design.apply(cells, {variable.name: variable.value(unit) for variable, unit in zip(design.VARIABLES, point)})

    # report the best point as it would be written
    elapsed = time.monotonic() - start
    print(f"\n{search.count} evaluations in {elapsed:.0f} s, {elapsed / search.count:.0f} s each")
    print(f"best max error {error:+.4f}, binding {spec} at {corner}")
    print(f"best   {show(design.current(best))}")
    print(f"fixed  {'  '.join(f'{name}={option}' for name, option in design.chosen(best).items())}")
    items, figures = records[tuple(np.round(point, 12))]
    print("\nfigures of the best point")
    for (corner_name, mode), result in figures.items():
        print(f"  {corner_name}/{mode}: " + "  ".join(f"{key}={value:.4g}" for key, value in sorted(result.items())))
    print("\nerrors of the best point (positive misses its target)")
    print(table(items, args.corners, args.modes))
    if args.write:
        design.write_back(best)
        cells_written = sorted({item.cell for item in design.VARIABLES + design.CHOICES})
        print(f"\nwrote the sizes into {', '.join(f'spice/{name}.spice' for name in cells_written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
