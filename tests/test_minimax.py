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
    assert 2 <= search.count <= 5  # a point seen before is not evaluated again


def test_evaluations_are_bounded():
    with pytest.raises(ValueError):
        Search(cone, max_evaluations=301)
    search = Search(cone, max_evaluations=12, report=lambda line: None)
    search.solve([0.9, 0.1])
    assert search.count == 12


def trade(x):
    """Noise falls with a while memory, met at the start, rises past its target beyond a = 0.5."""
    a = x[0]
    return [("noise", "tt/fast", 0.6 - 0.4 * a), ("memory", "tt/fast", a - 0.5), ("gain", "tt/fast", 0.1 - 0.01 * a)]


def test_without_the_guard_minimax_lets_a_met_row_miss():
    search = Search(trade, max_evaluations=80, report=lambda line: None)
    error, point, spec, corner = search.solve([0.1])
    # the envelope's minimum sits where noise and memory meet, a = 0.786, memory +0.286
    assert point[0] == pytest.approx(1.1 / 1.4, abs=0.02)


def test_the_guard_keeps_met_rows_met_and_missed_rows_no_worse():
    lines = []
    search = Search(trade, max_evaluations=80, report=lines.append, guard=True)
    error, point, spec, corner = search.solve([0.1])
    assert point[0] == pytest.approx(0.5, abs=0.02)
    assert error == pytest.approx(0.4, abs=0.01)
    assert (spec, corner) == ("noise", "tt/fast")
    assert search.allowance[("memory", "tt/fast")] == 0.0
    assert search.allowance[("gain", "tt/fast")] == pytest.approx(0.099)
    assert search.allowance[("noise", "tt/fast")] == pytest.approx(0.56)
    assert any("guard: memory at tt/fast" in line for line in lines)


def window(x):
    """Noise falls with a; the margin's upper side misses a little at the start and meets its target beyond a = 0.2."""
    a = x[0]
    return [("noise", "tt/fast", 0.6 - 0.4 * a), ("pm_track_high", "tt/fast", 0.2 - a),
            ("memory", "tt/fast", a - 0.7), ("gain", "tt/fast", 0.1 - 0.01 * a)]


def test_with_may_miss_every_other_row_must_reach_its_target():
    lines = []
    search = Search(window, max_evaluations=80, report=lines.append, guard=True, may_miss=["gain"])
    start = search.score(window([0.1]))
    assert start[0] > 10 and start[1] == "pm_track_high"
    assert search.allowance[("pm_track_high", "tt/fast")] == 0.0
    assert search.allowance[("gain", "tt/fast")] == pytest.approx(0.099)
    search = Search(window, max_evaluations=80, report=lambda line: None, guard=True, may_miss=["gain"])
    error, point, spec, corner = search.solve([0.1])
    assert 0.2 <= point[0] <= 0.72
    assert point[0] == pytest.approx(0.7, abs=0.03)
    assert (spec, corner) == ("noise", "tt/fast")


def test_without_may_miss_a_row_missed_at_the_start_may_stay_missed():
    search = Search(window, max_evaluations=80, report=lambda line: None, guard=True)
    search.score(window([0.1]))
    assert search.allowance[("pm_track_high", "tt/fast")] == pytest.approx(0.1)


def test_the_guard_ranks_a_point_past_an_allowance_below_every_point_within():
    search = Search(trade, guard=True, report=lambda line: None)
    search.score(trade([0.1]))
    assert search.score(trade([0.6]))[0] > search.score(trade([0.0]))[0]
    assert search.score(trade([0.6]))[0] < errors.FAILED


def test_the_binding_row_may_rise_at_one_corner_while_its_worst_falls():
    def corners(x):
        a = x[0]
        return [("noise", "ff/fast", 0.6 - 0.4 * a), ("noise", "tt/fast", 0.3 + 0.2 * a)]

    search = Search(corners, guard=True, report=lambda line: None)
    start = search.score(corners([0.0]))
    later = search.score(corners([0.5]))
    assert later[0] < start[0]
    assert later[3] == pytest.approx(0.4)


def test_a_point_seen_before_is_not_evaluated_again():
    search = Search(cone, max_evaluations=3, report=lambda line: None)
    assert search.objective([0.5, 0.5]) == search.objective([0.5, 0.5])
    assert search.count == 1


def test_the_binding_row_may_not_grow_while_another_row_is_past_its_allowance():
    def unseen(x):
        """Settling binds at the start; noise, which must reach its target, falls as settling grows."""
        a = x[0]
        return [("settle", "fs_hot/fast", 0.17 + 40 * a), ("noise", "ff_hot/slow", 0.09 - 0.05 * a)]

    search = Search(unseen, guard=True, may_miss=["gain"], report=lambda line: None)
    start = search.score(unseen([0.0]))
    worse = search.score(unseen([0.5]))
    assert search.allowance[("settle", "fs_hot/fast")] == pytest.approx(0.17)
    assert (worse[1], worse[2]) == ("settle", "fs_hot/fast")
    assert worse[0] > start[0]
