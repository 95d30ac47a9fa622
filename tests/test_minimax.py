import numpy as np
import pytest

from sizing import errors
from sizing.minimax import Search


def cone(x):
    """Three planes whose upper envelope has its minimum at (0.3, 0.6), value 0."""
    a, b = x
    return [
        ("east", "tt", (a - 0.3) - (b - 0.6)),
        ("west", "tt", -(a - 0.3) - (b - 0.6)),
        ("north", "ss_cold", 3 * (b - 0.6)),
    ]


def test_finds_the_known_minimax_optimum():
    search = Search(cone, max_evaluations=300, report=lambda line: None)
    error, point, spec, corner = search.solve([0.8, 0.2])
    assert point == pytest.approx([0.3, 0.6], abs=0.01)
    assert error == pytest.approx(0.0, abs=0.02)
    assert search.count <= 300


def test_a_weighted_sum_would_land_elsewhere():
    # The sum of the errors falls with b, so an equal-weight sum prefers a
    # point where the north error is violated.
    optimum, elsewhere = cone([0.3, 0.6]), cone([0.3, 0.3])
    assert sum(e for _, _, e in elsewhere) < sum(e for _, _, e in optimum)
    assert max(e for _, _, e in elsewhere) > max(e for _, _, e in optimum)


def test_a_failed_evaluation_is_reported_as_binding():
    lines = []

    def evaluate(x):
        return [("gain", "tt", -0.5), ("settle", "ff_hot", float("nan"))]

    search = Search(evaluate, max_evaluations=5, report=lines.append)
    error, point, spec, corner = search.solve([0.5])
    assert error == errors.FAILED
    assert (spec, corner) == ("settle", "ff_hot")
    assert all("settle at ff_hot" in line for line in lines)
    assert search.count == 5


def test_evaluations_are_bounded():
    with pytest.raises(ValueError):
        Search(cone, max_evaluations=301)
    search = Search(cone, max_evaluations=12, report=lambda line: None)
    search.solve([0.9, 0.1])
    assert search.count == 12
