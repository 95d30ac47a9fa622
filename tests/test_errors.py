import itertools
import math

import pytest

from sizing import errors


def test_at_least_sign_and_scale():
    assert errors.at_least(140.0, 70.0) == pytest.approx(-1.0)
    assert errors.at_least(35.0, 70.0) == pytest.approx(0.5)
    assert errors.at_least(70.0, 70.0) == pytest.approx(0.0)


def test_at_most_sign_and_scale():
    assert errors.at_most(1.4, 0.7) == pytest.approx(1.0)
    assert errors.at_most(0.35, 0.7) == pytest.approx(-0.5)


def test_window_gives_two_one_sided_errors():
    low, high = errors.window(50.0, 55.0, 70.0)
    assert low > 0 and high < 0
    low, high = errors.window(80.0, 55.0, 70.0)
    assert low < 0 and high > 0
    low, high = errors.window(60.0, 55.0, 70.0)
    assert low < 0 and high < 0


def test_limits_must_be_positive():
    with pytest.raises(ValueError):
        errors.at_least(1.0, 0.0)
    with pytest.raises(ValueError):
        errors.at_most(1.0, -1.0)


def test_worst_of_unequal_errors_in_both_orders():
    items = [("gain", "tt", 0.1), ("pm_track", "ss_cold", 0.3)]
    assert errors.worst(items) == ("pm_track", "ss_cold", 0.3)
    assert errors.worst(list(reversed(items))) == ("pm_track", "ss_cold", 0.3)


def test_worst_of_negative_errors_is_the_least_negative():
    items = [("gain", "tt", -0.8), ("noise", "ff_hot", -0.05), ("idd", "tt", -0.4)]
    for order in itertools.permutations(items):
        assert errors.worst(order) == ("noise", "ff_hot", -0.05)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "x"])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_failed_figure_binds_in_every_position(bad, position):
    items = [("gain", "tt", 0.2), ("pm_hold", "ff_hot", 5.0), ("idd", "tt", -0.3)]
    items.insert(position, ("settle", "ss_cold", bad))
    spec, corner, error = errors.worst(items)
    assert (spec, corner) == ("settle", "ss_cold")
    assert error == errors.FAILED


def test_real_errors_stay_below_the_failed_score():
    assert errors.clean(1e12) < errors.FAILED
    assert errors.clean(-1e12) == -errors.CLIP
