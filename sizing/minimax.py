"""Minimax search"""

import numpy as np
from scipy.optimize import minimize

from sizing import errors


# A point that lets any error pass its allowance scores this plus the excess,
# above every real largest error and below FAILED.
GUARD = 10.0


class Search:
    """x* = argmin max e_i(x) by Nelder-Mead, with a bounded count of evaluations.

    With `guard`, every specification and corner gets an allowance: 0 (its
    target), or max(0, e_i(start)) for the specifications named in `may_miss`,
    and for the specification that binds at the start point, max(0, its worst
    error there) at each of its corners. A point where any error passes its
    allowance scores GUARD + the largest excess, so while a row that the sizes
    can't bring to target binds, the search first brings every other row to its
    target and then may not buy its gain by letting a met row miss or a missed
    one miss by more.
    """

    def __init__(self, evaluate, max_evaluations=300, report=print, guard=False, may_miss=None):
        if not 1 <= max_evaluations <= 300:
            raise ValueError("the search takes 1 to 300 evaluations")
        self.evaluate = evaluate
        self.max_evaluations = max_evaluations
        self.report = report
        self.guard = guard
        # without a list, every specification may keep the miss it has at the start point
        self.may_miss = None if may_miss is None else set(may_miss)
        self.allowance = None
        self.count = 0
        self.best = None
        self.seen = {}

    def score(self, items):
        """(score, spec, corner, largest error) of one evaluation."""
        spec, corner, error = errors.worst(items)
        if not self.guard or error >= errors.FAILED:
            return error, spec, corner, error
        if self.allowance is None:
            # The binding row may move between its corners, but no corner of it may pass its worst
            # at the start; without this bound a point past another row's allowance would score
            # by that excess alone, and the binding row could grow unseen.
            self.allowance = {(name, where): max(0.0, error) if name == spec else self.start_allowance(name, value)
                              for name, where, value in items}
        excess = [(errors.clean(value) - self.allowance[(name, where)], name, where)
                  for name, where, value in items if (name, where) in self.allowance]
        if not excess:
            return error, spec, corner, error
        over, name, where = max(excess)
        if over > 0:
            return GUARD + over, name, where, error
        return error, spec, corner, error

    def start_allowance(self, name, value):
        if self.may_miss is None or name in self.may_miss:
            return max(0.0, errors.clean(value))
        return 0.0

    def objective(self, x):
        """Score of x (its largest normalized error unless a guard acts); each call is one evaluation."""
        key = tuple(np.round(np.asarray(x, dtype=float), 12))
        if key in self.seen:
            return self.seen[key]
        if self.count >= self.max_evaluations:
            return errors.FAILED
        self.count += 1
        items = self.evaluate(np.asarray(x, dtype=float))
        score, spec, corner, error = self.score(items)
        line = f"eval {self.count:3d}  max error {error:+.4f}  binding {spec} at {corner}"
        if score != error:
            line = (f"eval {self.count:3d}  max error {error:+.4f}  guard: {spec} at {corner} "
                    f"{score - GUARD:+.4f} past its allowance")
        self.report(line)
        if self.best is None or score < self.best[0]:
            self.best = (score, np.array(x, dtype=float), spec, corner)
        self.seen[key] = score
        return score

    def solve(self, start, step=0.15):
        """Search from a start point in the unit box; returns the best point seen."""
        start = np.clip(np.asarray(start, dtype=float), 0.0, 1.0)
        self.objective(start)  # the first evaluation, which sets the guard's allowances
        simplex = [start]
        for index in range(start.size):
            point = start.copy()
            point[index] = point[index] + step if point[index] + step <= 1.0 else point[index] - step
            simplex.append(point)
        minimize(
            self.objective,
            start,
            method="Nelder-Mead",
            bounds=[(0.0, 1.0)] * start.size,
            options={
                "initial_simplex": np.array(simplex),
                "maxfev": self.max_evaluations,
                "xatol": 1e-3,
                "fatol": 1e-4,
            },
        )
        if self.best is None:
            raise RuntimeError("the search made no evaluation")
        return self.best
