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


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
@pytest.mark.parametrize("margin, inside", [(50.0, False), (54.9, False), (62.0, True), (70.1, False), (77.0, False)])
def test_track_margin_window_error(corner, margin, inside):
    items = evaluate.judge(corner, "slow", dict(GOOD, pm_track=margin))
    window = [error for spec, _, error in items if spec in ("pm_track_low", "pm_track_high")]
    assert len(window) == 2
    if inside:
        assert max(window) <= 0
    else:
        assert max(window) > 0


def test_bench_deck_includes_the_body_unchanged(tmp_path):
    text = evaluate.bench_deck("Title", "* header\n", "slow", evaluate.SETTLE_BODY)
    assert text.startswith("Title\n* header\n.param fast=0 period=1000n step=1n\n")
    assert f".include {evaluate.SETTLE_BODY}\n" in text
    assert ".include cells.spice\n" in text
    assert "sizing_run_complete" in text


def test_benches_cover_every_corner_and_mode():
    assert evaluate.benches_for("tt", "fast") == ["loops", "settle", "memory", "noise", "supply", "switch"]
    assert evaluate.benches_for("ff_hot", "slow") == ["loops", "settle", "memory", "noise"]


def test_run_bench_clears_old_records_and_refuses_a_failed_analysis(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "settle.dat").write_text("time vout\n0 1\n1 1\n")
    cells = {name: f"* {name}\n" for name in evaluate.design.LEAVES}
    output = evaluate.run_bench(folder, "divider", "Divider", "", cells, "fast", body)
    assert "v(b) = 5.0000000000e-01" in output
    assert not (folder / "settle.dat").exists()
    body.write_text("* no analysis\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nwrdata x.dat v(nowhere)\n.endc\n")
    with pytest.raises(evaluate.spice.SpiceError):
        evaluate.run_bench(folder, "broken", "Broken", "", cells, "fast", body)


def test_final_table_shows_every_specification_at_every_corner_and_mode():
    from sizing.__main__ import table

    items = []
    for corner in ("tt", "ff_hot"):
        for mode in ("fast", "slow"):
            items += evaluate.judge(corner, mode, dict(GOOD, pm_track=50.0))
    lines = table(items, ["tt", "ff_hot"], ["fast", "slow"]).splitlines()
    assert lines[0].split() == ["tt/fast", "tt/slow", "ff_hot/fast", "ff_hot/slow"]
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert set(rows) == {spec for spec, _, _ in items}
    assert all(float(value) > 0 for value in rows["pm_track_low"])
    assert rows["supply"][2:] == ["-", "-"]


def test_warmup_length_is_read_from_its_deck(tmp_path, monkeypatch):
    assert evaluate.warmup_seconds() == pytest.approx(1e-6)
    garbled = tmp_path / "warmup.sp"
    garbled.write_text("* Clock warm-up\n.param t0=1\n")
    monkeypatch.setattr(evaluate, "WARMUP", garbled)
    with pytest.raises(ValueError, match="t0"):
        evaluate.warmup_seconds()


def test_every_judged_specification_is_listed():
    judged = {spec for corner, mode in (("tt", "fast"), ("ss_cold", "slow")) for spec, _, _ in
              evaluate.judge(corner, mode, GOOD)}
    assert judged == set(evaluate.SPECS)
