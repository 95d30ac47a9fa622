"""Minimax search"""

import numpy as np
from scipy.optimize import minimize

from sizing import errors


class Search:
    """x* = argmin max e_i(x) by Nelder-Mead, with a bounded count of evaluations."""

    def __init__(self, evaluate, max_evaluations=300, report=print):
        if not 1 <= max_evaluations <= 300:
            raise ValueError("the search takes 1 to 300 evaluations")
        self.evaluate = evaluate
        self.max_evaluations = max_evaluations
        self.report = report
        self.count = 0
        self.best = None

    def objective(self, x):
        """Largest normalized error at x; each call is one evaluation."""
        if self.count >= self.max_evaluations:
            return errors.FAILED
        self.count += 1
        items = self.evaluate(np.asarray(x, dtype=float))
        spec, corner, error = errors.worst(items)
        self.report(f"eval {self.count:3d}  max error {error:+.4f}  binding {spec} at {corner}")
        if self.best is None or error < self.best[0]:
            self.best = (error, np.array(x, dtype=float), spec, corner)
        return error

    def solve(self, start, step=0.15):
        """Search from a start point in the unit box; returns the best point seen."""
        start = np.clip(np.asarray(start, dtype=float), 0.0, 1.0)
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
