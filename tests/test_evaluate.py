import math

import pytest

from sizing import errors, evaluate

GOOD = {"settle_mv": 0.2, "memory_mv": 0.05, "pm_track": 62.0, "pm_hold": 80.0, "gain_db": 75.0,
        "noise_uv": 100.0, "tail_v": 0.4, "idd_ma": 0.5, "ron_ohm": 90.0}


def test_a_good_point_has_no_positive_error():
    items = evaluate.judge("tt", "fast", GOOD)
    assert max(error for _, _, error in items) < 0
    assert {spec for spec, _, _ in items} >= {"supply", "ron", "pm_track_low", "pm_track_high"}


def test_track_margin_window_binds_on_both_sides():
    low = dict(GOOD, pm_track=50.0)
    high = dict(GOOD, pm_track=77.0)
    assert errors.worst(evaluate.judge("tt", "fast", low))[0] == "pm_track_low"
    assert errors.worst(evaluate.judge("tt", "fast", high))[0] == "pm_track_high"


def test_supply_is_judged_at_tt_only_and_ron_in_fast_mode_only():
    assert "supply" not in {spec for spec, _, _ in evaluate.judge("ss_cold", "fast", GOOD)}
    assert "ron" not in {spec for spec, _, _ in evaluate.judge("tt", "slow", GOOD)}


def test_slow_mode_uses_its_own_current_limit():
    figures = dict(GOOD, idd_ma=0.2)
    spec, where, error = errors.worst(evaluate.judge("tt", "slow", figures))
    assert (spec, where) == ("supply", "tt/slow")
    assert error == pytest.approx(0.2 / 0.16 - 1)


@pytest.mark.parametrize("missing", sorted(GOOD))
def test_a_missing_figure_is_binding(missing):
    figures = {key: value for key, value in GOOD.items() if key != missing}
    spec, where, error = errors.worst(evaluate.judge("tt", "fast", figures))
    assert error == errors.FAILED
    assert where == "tt/fast"


def test_circuit_strips_control_title_and_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title line\nr1 a 0 1k\n.include spice/ibahold.spice\n.control\nop\n.endc\n.end\n")
    body = evaluate.circuit(deck)
    assert "Title" not in body and ".control" not in body and "op" not in body.split()
    assert "r1 a 0 1k" in body and ".include" not in body
