import pytest

from measure import MeasureError
from measure.held import mode_recovery

CHANGE = 4.0e-6


def hold(edge, fast, ready, level, error):
    instant = edge + (80e-9 if fast else 400e-9)
    return {"edge": edge, "instant": instant, "fast": fast, "ready": ready, "input": level, "held": level + error}


def record(fast_errors, ready_from=12, slow_after_ready=True):
    """Four slow holds with a 2 mV error, two slow ones after the change, then fast holds.

    The fast holds alternate between 0.4 and 1.2 V with the given extra errors on top of
    3 mV; ready rises at the fast hold with index ready_from.
    """
    holds = [hold(0.5e-6 + 1e-6 * index, False, True, (0.4, 1.2)[index % 2], 2e-3) for index in range(4)]
    holds += [hold(4.5e-6, False, slow_after_ready, 0.4, 2e-3), hold(5.5e-6, False, False, 1.2, 2e-3)]
    for index, extra in enumerate(fast_errors):
        holds.append(hold(6.6e-6 + 0.2e-6 * index, True, index >= ready_from, (0.4, 1.2)[index % 2], 3e-3 + extra))
    return holds


def test_settles_after_the_last_hold_off_its_steady_error():
    extras = [4e-3, 2e-3, 1e-3, 0.6e-3, 0.3e-3] + [0.0] * 20
    settle, misses = mode_recovery(record(extras), CHANGE, 0.5e-3)
    assert settle == pytest.approx(6.6e-6 + 0.2e-6 * 4 + 80e-9 - CHANGE)
    assert misses == 0


def test_a_late_hold_off_band_sets_the_time_in_either_order():
    early = [1e-3] + [0.0] * 24
    late = [0.0] * 8 + [1e-3] + [0.0] * 16
    assert mode_recovery(record(early), CHANGE, 0.5e-3)[0] < mode_recovery(record(late), CHANGE, 0.5e-3)[0]
    both = [1e-3] + [0.0] * 7 + [1e-3] + [0.0] * 16
    assert mode_recovery(record(both), CHANGE, 0.5e-3)[0] == mode_recovery(record(late), CHANGE, 0.5e-3)[0]


def test_counts_holds_released_with_ready_high_while_off():
    extras = [4e-3, 2e-3, 1e-3, 0.6e-3, 0.3e-3] + [0.0] * 20
    assert mode_recovery(record(extras, ready_from=2), CHANGE, 0.5e-3)[1] == 2
    assert mode_recovery(record(extras, ready_from=4), CHANGE, 0.5e-3)[1] == 0


def test_fails_when_the_record_ends_unsettled():
    with pytest.raises(MeasureError, match="does not stay settled"):
        mode_recovery(record([0.0] * 20 + [1e-3, 0.0]), CHANGE, 0.5e-3)


def test_fails_without_a_steady_slow_reference():
    holds = [item for item in record([0.0] * 20) if item["fast"] or item["edge"] > CHANGE]
    for item in holds:
        item["ready"] = True
    with pytest.raises(MeasureError, match="no steady slow hold"):
        mode_recovery(holds, CHANGE, 0.5e-3)
