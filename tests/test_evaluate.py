import itertools
import math
import re

import pytest

from sizing import errors, evaluate

GOOD = {"settle_mv": 0.2, "memory_mv": 0.05, "pm_track": 62.0, "pm_hold": 80.0, "gain_db": 75.0,
        "noise_uv": 100.0, "tail_v": 0.4, "idd_ma": 0.5, "ron_ohm": 90.0, "slew_ratio": 0.5,
        "settle_i8_high_mv": 0.2, "settle_i8_low_mv": 0.2}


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
    fast = [name for name in evaluate.benches_for("tt", "fast") if name not in evaluate.I8_STEPS]
    assert fast == ["loops", "settle", "memory", "noise", "supply", "switch"]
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


def test_the_variants_of_m8_run_in_fast_mode_only():
    for corner in ("tt", "ff_rc_high", "ss_cold"):
        fast = evaluate.benches_for(corner, "fast")
        assert [name for name in fast if name.startswith("settle_")] == ["settle_i8_high", "settle_i8_low"]
        assert len(set(fast)) == len(fast)
        assert not [name for name in evaluate.benches_for(corner, "slow") if name.startswith("settle_")]
    assert set(evaluate.I8_STEPS) <= set(evaluate.RUNNERS)


@pytest.mark.parametrize("order", list(itertools.permutations([0.1, 0.3, 0.2])))
def test_settling_is_judged_on_the_worst_of_three_runs(order):
    names = ["settle_mv", "settle_i8_high_mv", "settle_i8_low_mv"]
    figures = dict(GOOD, **dict(zip(names, order)))
    error = {spec: value for spec, _, value in evaluate.judge("ff_rc_high", "fast", figures)}["settle"]
    assert error == pytest.approx(0.3 / 0.35 - 1)


def test_slow_mode_judges_settling_on_its_one_run():
    figures = dict(GOOD, settle_mv=0.1)
    del figures["settle_i8_high_mv"], figures["settle_i8_low_mv"]
    error = {spec: value for spec, _, value in evaluate.judge("tt", "slow", figures)}["settle"]
    assert error == pytest.approx(0.1 / 0.35 - 1)


@pytest.mark.parametrize("variant", ["settle_i8_high_mv", "settle_i8_low_mv"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_a_failed_variant_fails_settling(variant, bad):
    figures = dict(GOOD)
    if bad is None:
        del figures[variant]
    else:
        figures[variant] = bad
    spec, where, error = errors.worst(evaluate.judge("tt", "fast", figures))
    assert (spec, where, error) == ("settle", "tt/fast", errors.FAILED)


def test_the_slew_ratio_is_judged_in_fast_mode_only():
    items = evaluate.judge("ff_rc_high", "fast", dict(GOOD, slew_ratio=0.1))
    spec, where, error = errors.worst(items)
    assert (spec, where) == ("slew", "ff_rc_high/fast")
    assert error == pytest.approx(1 - 0.1 / evaluate.TARGETS["slew_ratio"])
    assert "slew" not in {spec for spec, _, _ in evaluate.judge("tt", "slow", GOOD)}


def line_of(text, device):
    return next(line for line in text.splitlines() if line.split()[:1] == [device])


def test_the_variants_change_only_the_width_of_xm9():
    cells = evaluate.design.read_cells()
    width = float(re.search(r"\bw=([0-9.]+)", line_of(cells["ota"], "xm9")).group(1))
    for factor, expected in ((1.05, width / 1.05), (0.95, width / 0.95)):
        variant = evaluate.i8_variant(cells, factor)
        assert {name for name in cells if variant[name] != cells[name]} == {"ota"}
        before, after = cells["ota"].splitlines(), variant["ota"].splitlines()
        assert len(before) == len(after)
        changed = [number for number, (old, new) in enumerate(zip(before, after)) if old != new]
        assert [after[number].split()[0] for number in changed] == ["xm9"]
        line = line_of(variant["ota"], "xm9")
        assert float(re.search(r"\bw=([0-9.]+)", line).group(1)) == pytest.approx(expected, abs=0.006)
        area, perimeter = evaluate.design.junctions(float(re.search(r"\bw=([0-9.]+)", line).group(1)), 1)
        assert f"ad={area:g} " in line and f"pd={perimeter:g} " in line


def test_a_failed_variant_run_is_reported_and_fails_settling(tmp_path, monkeypatch):
    def broken(folder, header, cells, mode):
        raise evaluate.spice.SpiceError("output is truncated: the end marker is missing")

    good = {"loops": {key: GOOD[key] for key in ("pm_track", "pm_hold", "gain_db", "tail_v")},
            "settle": {"settle_mv": 0.1, "slew_ratio": 0.5}, "settle_i8_high": {"settle_i8_high_mv": 0.1},
            "memory": {"memory_mv": 0.05}, "noise": {"noise_uv": 100.0}, "supply": {"idd_ma": 0.5},
            "switch": {"ron_ohm": 90.0}}
    runners = {kind: (lambda values: lambda *args: dict(values))(values) for kind, values in good.items()}
    runners["settle_i8_low"] = broken
    monkeypatch.setattr(evaluate, "RUNNERS", runners)
    monkeypatch.setattr(evaluate.wires, "load", lambda cells: cells)
    monkeypatch.setattr(evaluate.corner_table, "header", lambda *args, **keys: "* header\n")
    lines = []
    evaluator = evaluate.Evaluator(["tt"], ["fast"], tmp_path, 2, report=lines.append)
    items, figures = evaluator({name: f"* {name}\n" for name in evaluate.design.LEAVES})
    assert errors.worst(items) == ("settle", "tt/fast", errors.FAILED)
    assert any("settle_i8_low failed" in line for line in lines)
    assert figures[("tt", "fast")]["settle_i8_high_mv"] == 0.1


def test_the_fast_settling_deck_records_the_output_stage_after_the_body():
    text = evaluate.bench_deck("Title", "* header\n", "fast", evaluate.SETTLE_BODY, evaluate.CORE,
                               evaluate.slew_record())
    body = text.index(f".include {evaluate.SETTLE_BODY}\n")
    save = text.index(".save @m.xdut.xota.xm7.msky130_fd_pr__nfet_01v8[id] ")
    assert body < save < text.index("wrdata slew.dat i7 i8 i5 vout clk vdd ready\n") < text.index("sizing_run_complete")
    assert "@m.xdut.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "@m.xdut.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id]" in text


def test_the_final_table_has_the_slew_row():
    from sizing.__main__ import table

    items = []
    for mode in ("fast", "slow"):
        items += evaluate.judge("ff_rc_high", mode, dict(GOOD, slew_ratio=0.1))
    lines = table(items, ["ff_rc_high"], ["fast", "slow"]).splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert float(rows["slew"][0]) == pytest.approx(1 - 0.1 / evaluate.TARGETS["slew_ratio"], abs=1e-4)
    assert rows["slew"][1] == "-"


def test_the_default_corners_include_ff_rc_high():
    from sizing.__main__ import CORNERS

    assert len(CORNERS) == 7 and "ff_rc_high" in CORNERS
    assert set(CORNERS) <= set(evaluate.corner_table.load_corners())
