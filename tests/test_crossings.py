import importlib.util
import itertools
import json
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

SETTLE = crossings.Row("settle_fast", "settle_fast.error_mv", "mV", max=0.5)
LOOP = [crossings.Row("pm_hold_slow", "loop_slow.pm_hold_deg", "deg", min=55),
        crossings.Row("pm_track_slow", "loop_slow.pm_track_deg", "deg", min=45)]


def case(bench="settle_fast", process="fs", passives="typ", vdd=1.62, temp=105.0):
    return crossings.Case(bench, process, passives, vdd, temp)


def ran(tmp_path, one, values=None):
    """A run folder as signoff sim leaves it, with these judged values."""
    folder = tmp_path / one.label
    (folder / "spec" / one.bench / "run").mkdir(parents=True)
    if values is not None:
        lines = ["row,where,value,unit,netlist"] + [f"{name},{one.corner},{value},mV,schematic" for name, value in values.items()]
        (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


# case list

def test_every_transistor_crossing_of_every_bench():
    found = crossings.cases()
    for bench in crossings.BENCHES:
        typical = {(one.process, one.vdd, one.temp) for one in found if one.bench == bench and one.passives == "typ"}
        assert typical == set(itertools.product(("tt", "ss", "ff", "sf", "fs"), (1.62, 1.98), (-40.0, 105.0)))
    assert sum(one.passives == "typ" for one in found) == 6 * 20


def test_passive_ends_against_slow_and_fast_transistors():
    found = set(crossings.cases())
    for bench, process, passives, vdd, temp in itertools.product(crossings.BENCHES, ("ss", "ff"), ("high", "low"),
                                                                  (1.62, 1.98), (-40.0, 105.0)):
        assert crossings.Case(bench, process, passives, vdd, temp) in found


def test_case_list_has_no_duplicates_and_known_count():
    found = crossings.cases()
    assert len(found) == len(set(found)) == 6 * 20 + 6 * 5 * 2 * 4
    assert len(crossings.cases(["droop"], ["ss", "ff"])) == 20 + 2 * 2 * 4


def test_run_folders_are_distinct():
    found = crossings.cases()
    assert len({(one.bench, one.label) for one in found}) == len(found)


def test_long_bench_runs_first():
    assert crossings.cases()[0].bench == "function"


# configuration

def test_corner_configuration_adds_one_corner():
    text = crossings.corner_config(case(process="sf"))
    table = tomllib.loads(text)
    assert table["include"] == "signoff/ibahold.toml"
    assert table["corner"] == [{"name": "cross_sf_typ", "process": "sf", "vdd": 1.8, "temp": 27}]
    high = tomllib.loads(crossings.corner_config(case(process="ss", passives="high")))["corner"][0]
    assert high["res"] == high["cap"] == "high"


def test_corner_names_avoid_the_locked_ones():
    config = crossings.read_config(crossings.CONFIG)
    locked = {corner["name"] for corner in config["corner"]}
    assert locked and not locked & {one.corner for one in crossings.cases()}


def test_rows_come_from_the_configuration():
    config = crossings.read_config(crossings.CONFIG)
    assert [row.name for row in crossings.rows_of(config, "settle_fast")] == [
        "settle_fast", "settle_fast_fs_hot", "settle_fast_margin"]
    assert crossings.rows_of(config, "settle_fast")[0].limit == "at most 0.5 mV"
    assert {row.name for row in crossings.rows_of(config, "loop_slow")} == {"pm_hold_slow", "pm_track_slow"}
    assert {"function", "memory"} <= {row.name for row in crossings.rows_of(config, "function")}
    assert crossings.rows_of(config, "nobench") == []


def test_unreadable_configuration_is_an_error(tmp_path):
    (tmp_path / "bad.toml").write_text("include = [\n")
    with pytest.raises(SystemExit, match="cannot read"):
        crossings.read_config("bad.toml", root=tmp_path)


def test_command_sets_one_corner_supply_and_temperature():
    argv = crossings.command(case(vdd=1.62, temp=-40.0), "build/crossings/corners/cross_fs_typ.toml", "out")
    assert argv[:4] == ["signoff", "sim", "build/crossings/corners/cross_fs_typ.toml", "settle_fast"]
    assert argv[argv.index("--corner") + 1] == "cross_fs_typ"
    assert "vdd=1.62" in argv and "temp=-40" in argv
    assert argv[argv.index("--samples") + 1] == "0"
    assert argv[argv.index("-j") + 1] == "1"


# judging a run

def test_figure_inside_the_limit_is_met(tmp_path):
    one = case()
    folder = ran(tmp_path, one, {"settle_fast": 0.2})
    output = "settle_fast cross_fs_typ temp=105.0 vdd=1.62: error_mv=0.2\nrow settle_fast, met on the schematic: 0.2 mV\n"
    [outcome] = crossings.judge(one, [SETTLE], 0, output, folder)
    assert (outcome.status, outcome.value, outcome.reason) == ("met", 0.2, "")


def test_figure_outside_the_limit_is_missed(tmp_path):
    one = case()
    folder = ran(tmp_path, one, {"settle_fast": 1.94})
    output = "row settle_fast, missed on the schematic: 1.94 mV (at most 0.5)\n"
    [outcome] = crossings.judge(one, [SETTLE], 1, output, folder)
    assert outcome.status == "missed" and outcome.value == 1.94


def test_missing_figure_is_missed(tmp_path):
    one = case()
    folder = ran(tmp_path, one)
    [outcome] = crossings.judge(one, [SETTLE], 1, "settle_fast cross_fs_typ temp=105.0 vdd=1.62: no line printed\n", folder)
    assert outcome.status == "missed" and outcome.value is None
    assert "no figure" in outcome.reason


def test_failed_post_misses_every_row(tmp_path):
    one = case(bench="loop_slow")
    folder = ran(tmp_path, one)
    fault = "the post of bench loop_slow exited with 1: error: switch is off; see build/x/post.log"
    output = f"loop_slow cross_fs_typ temp=105.0 vdd=1.62: {fault}\n" + "".join(
        f"row {row.name}, not measured: 1 of 1 runs gave no value: {fault}\n" for row in LOOP)
    found = crossings.judge(one, LOOP, 1, output, folder)
    assert [outcome.status for outcome in found] == ["missed", "missed"]
    assert all("switch is off" in outcome.reason and "see build" not in outcome.reason for outcome in found)


def test_crash_is_missed_even_with_a_figure(tmp_path):
    one = case()
    folder = ran(tmp_path, one, {"settle_fast": 0.2})
    [outcome] = crossings.judge(one, [SETTLE], -9, "row settle_fast, met on the schematic: 0.2 mV\n", folder)
    assert outcome.status == "missed" and "status -9" in outcome.reason


def test_figure_that_signoff_did_not_judge_is_missed(tmp_path):
    one = case(process="ss")
    folder = ran(tmp_path, one, {})
    output = ("settle_fast cross_ss_typ temp=105.0 vdd=1.62: error_mv=0.015661\n"
              "row settle_fast, not measured: error_mv is 0.015661 against at most 0.5 mV, so it seems not to be printed in mV\n")
    [outcome] = crossings.judge(one, [SETTLE], 1, output, folder)
    assert outcome.status == "missed" and outcome.value == pytest.approx(0.015661)
    assert outcome.reason.startswith("signoff judged no figure")


def test_disagreeing_verdict_is_missed(tmp_path):
    one = case()
    folder = ran(tmp_path, one, {"settle_fast": 0.2})
    [outcome] = crossings.judge(one, [SETTLE], 0, "", folder)
    assert outcome.status == "missed" and "signoff says nothing" in outcome.reason


def test_not_a_number_is_missed(tmp_path):
    one = case()
    folder = ran(tmp_path, one, {"settle_fast": "nan"})
    [outcome] = crossings.judge(one, [SETTLE], 0, "row settle_fast, met on the schematic: nan\n", folder)
    assert outcome.status == "missed" and math.isnan(outcome.value)


def test_refused_case_is_not_run_with_its_reason(tmp_path):
    one = case(process="sf")
    output = "SIGNOFF ERROR: corner cross_sf_typ: process is one of tt, ss, ff\n"
    found = crossings.judge(one, [SETTLE], 2, output, tmp_path / "none")
    assert [(outcome.status, outcome.reason) for outcome in found] == [("not run", "corner cross_sf_typ: process is one of tt, ss, ff")]


def test_signoff_that_cannot_start_is_not_run(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise FileNotFoundError("signoff")

    monkeypatch.setattr(crossings.subprocess, "run", refuse)
    found = crossings.run(case(), LOOP, tmp_path)
    assert {outcome.status for outcome in found} == {"not run"} and "could not start" in found[0].reason


def test_bench_without_rows_is_missed(tmp_path):
    [outcome] = crossings.judge(case(bench="nobench"), [], 0, "", tmp_path)
    assert outcome.status == "missed"


# command line

@pytest.mark.parametrize("argv, words", [
    (["--jobs", "0"], "--jobs takes a whole number from 1 to 8"),
    (["--jobs", "9"], "--jobs takes a whole number from 1 to 8"),
    (["--jobs", "four"], "--jobs takes a whole number from 1 to 8"),
    (["--benches", "nobench"], "--benches takes some of function"),
    (["--benches", ""], "--benches takes some of function"),
    (["--passives-on", "noprocess"], "--passives-on takes some of tt"),
])
def test_bad_argument_is_a_clear_error(argv, words, capsys):
    with pytest.raises(SystemExit) as stop:
        crossings.parser().parse_args(argv)
    assert stop.value.code == 2 and words in capsys.readouterr().err


def test_defaults():
    args = crossings.parser().parse_args([])
    assert args.jobs == 4 and args.benches == list(crossings.BENCHES)


def test_broken_results_file_is_an_error(tmp_path):
    (tmp_path / "results.json").write_text(json.dumps({"outcomes": [{"case": {}}]}))
    with pytest.raises(SystemExit, match="not a crossings result file"):
        crossings.load(tmp_path / "results.json")
    with pytest.raises(SystemExit, match="missing"):
        crossings.load(tmp_path / "none.json")


# project copy

def git(root, *argv):
    subprocess.run(["git", "-c", "user.name=crossings", "-c", "user.email=crossings@localhost", *argv],
                   cwd=root, check=True, capture_output=True)


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    root.mkdir()
    git(root, "init", "-q")
    (root / ".gitignore").write_text("build/\n")
    (root / "ota.spice").write_text("committed\n")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "first")
    (root / "ota.spice").write_text("edited\n")
    (root / "new.sp").write_text("untracked\n")
    (root / "build").mkdir()
    (root / "build" / "old.log").write_text("ignored\n")
    return root


def test_snapshot_copies_the_work_tree(project, tmp_path):
    head, changed = crossings.snapshot(tmp_path / "tree", root=project)
    assert (tmp_path / "tree" / "ota.spice").read_text() == "edited\n"
    assert (tmp_path / "tree" / "new.sp").is_file() and not (tmp_path / "tree" / "build").exists()
    assert changed == ["new.sp", "ota.spice"] and len(head) >= 7


def test_snapshot_exports_a_commit(project, tmp_path):
    head, changed = crossings.snapshot(tmp_path / "tree", "HEAD", root=project)
    assert (tmp_path / "tree" / "ota.spice").read_text() == "committed\n"
    assert not (tmp_path / "tree" / "new.sp").exists() and changed == []


def test_snapshot_of_an_unknown_commit_is_an_error(project, tmp_path):
    with pytest.raises(SystemExit, match="nosuchcommit is not a commit"):
        crossings.snapshot(tmp_path / "tree", "nosuchcommit", root=project)


# whole tool with a stand-in for signoff

def test_main_reports_progress_and_keeps_every_case(tmp_path, monkeypatch, capsys):
    def fake_run(one, rows, work):
        if one.process == "fs":
            raise RuntimeError("stand-in crash")
        return [crossings.Outcome(one, row.name, row.quantity, 0.1, row.limit, "met") for row in rows]

    def fake_snapshot(folder, revision=None):
        shutil.copytree(ROOT / "signoff", folder / "signoff")
        return "abc1234", []

    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "run", fake_run)
    monkeypatch.setattr(crossings, "snapshot", fake_snapshot)
    monkeypatch.setattr(crossings, "build_copy", lambda folder: None)
    table = tmp_path / "crossings.rst"
    code = crossings.main(["--benches", "droop", "--passives-on", "ss", "--jobs", "2", "--table", str(table)])
    out = capsys.readouterr().out
    assert code == 1
    assert sum(line.startswith("[") for line in out.splitlines()) == 28
    text = table.read_text()
    assert "python3 tools/crossings.py --benches droop" in text
    assert "then, on the ss process, with both at their high and at their low end" in text
    droop_rows = len(crossings.rows_of(crossings.read_config(crossings.CONFIG), "droop"))
    assert droop_rows == 2
    assert text.count("stand-in crash") == 4 * droop_rows
    assert "Of 28 cases, 24 met every row, 4 missed at least one and 0 were not run." in text
    outcomes, *_ = crossings.load(tmp_path / "results.json")
    assert len({outcome.case for outcome in outcomes}) == 28
    assert {outcome.status for outcome in outcomes if outcome.case.process == "fs"} == {"missed"}
    assert (tmp_path / "corners" / "cross_ss_high.toml").is_file()


def test_table_is_valid_restructured_text(tmp_path):
    import docutils.core as docutils
    one, other = case(), case(process="tt", vdd=1.98, temp=-40.0)
    outcomes = [crossings.Outcome(one, "settle_fast", "error_mv", 1.94, "at most 0.5 mV", "missed", "outside the limit"),
                crossings.Outcome(other, "settle_fast", "error_mv", 0.04, "at most 0.5 mV", "met")]
    text = crossings.render(outcomes, "abc1234", ["spice/ota.spice"], "python3 tools/crossings.py")
    assert "abc1234" in text and "uncommitted changes in spice" in text
    docutils.publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 5})
