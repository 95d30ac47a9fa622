"""Datasheet writer"""

import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CONFIG = datasheet.configuration()
DRAWN = ["bootswitch", "ota"]


def row(name):
    return next(spec for spec in CONFIG["specs"] if spec["name"] == name)


def source(name, netlist="schematic", extracted=DRAWN):
    return datasheet.source(row(name), netlist, extracted, CONFIG["benches"])


# Source column

def test_model_row_names_the_model_and_its_blocks():
    print("source of model rows")
    for name in ("model_fast", "noise_slow", "sfdr"):
        assert source(name) == ("behavioural model, parameters from block simulations of "
                                "extracted bootswitch and ota, other blocks schematic")
    assert source("model_slow", extracted=[]).endswith("block simulations of the schematic")


def test_logic_rows_name_their_tool():
    print("source of logic rows")
    assert source("ctrl_bench", "configured") == "RTL (Verilator)"
    assert source("ctrl_reset", "configured") == "RTL (Icarus)"
    for name in ("ctrl_setup_slack", "ctrl_hold_slack", "ctrl_route"):
        assert source(name, "configured") == "routed netlist (OpenROAD)"


def test_transistor_rows_say_schematic_or_extracted():
    print("source of transistor rows")
    assert source("settle_fast") == "extracted bootswitch and ota, other blocks schematic"
    assert source("settle_fast", extracted=["ota"]) == "extracted ota, other blocks schematic"
    assert source("pm_hold_fast", extracted=[]) == "schematic"
    assert source("droop", "layout") == "extracted layout"
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        source("settle_fast", "configured")


def test_extracted_cells_come_from_the_run_netlists(tmp_path):
    print("extracted blocks of a run")
    (tmp_path / "netlists").mkdir()
    for name in ("ota.spice", "bootswitch.spice", "bias.schematic.spice", "sampler.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    assert datasheet.extracted_cells(tmp_path) == ["bootswitch", "ota"]
    shutil.rmtree(tmp_path / "netlists")
    with pytest.raises(datasheet.DatasheetError, match="netlists is missing"):
        datasheet.extracted_cells(tmp_path)


# results table

def test_table_places_each_value_under_its_corner():
    print("results table from a values case")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    text = datasheet.table(values, CONFIG, DRAWN, "a run")
    lines = text.splitlines()
    width = 3 + len(CONFIG["corners"]) + 2

    def cells(name):
        start = lines.index(f"   * - {name}")
        return [line.removeprefix("     -").strip() for line in lines[start + 1:start + width]]

    corners = CONFIG["corners"]
    assert cells("settle_fast")[2 + corners.index("tt")] == "0.09492"
    assert cells("settle_fast")[2 + corners.index("ss_hot")] == "0.201"
    assert cells("settle_fast")[2 + corners.index("ff_hot")] == ""
    assert cells("settle_fast_fs_hot")[2 + corners.index("fs_hot")] == "0.08748 to 0.1049"
    assert cells("offset")[2 + corners.index("tt")] == "2.7 to 2.751"
    assert cells("noise_fast")[2 + corners.index("tt")] == "162.4"
    assert cells("noise_fast")[-2:] == ["model_fast", source("noise_fast")]
    assert cells("ctrl_setup_slack")[-2:] == ["ctrl_flow", "routed netlist (OpenROAD)"]
    assert "   * - function" not in lines


def test_values_table_refuses_bad_input(tmp_path):
    print("garbled, unknown and missing values")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    values = datasheet.read_values(CASES / "datasheet_values_unknown_corner.csv")
    with pytest.raises(datasheet.DatasheetError, match="unknown corner"):
        datasheet.table(values, CONFIG, DRAWN, "a run")
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values(tmp_path / "values.csv")


def test_run_folder_names_follow_the_rows():
    print("run folders at tt")
    assert datasheet.condition(CONFIG, "settle_fast") == "tt"
    assert datasheet.condition(CONFIG, "model_fast") == "tt"
    assert datasheet.condition(CONFIG, "noise_fast") == "tt_temp_105"
    with pytest.raises(datasheet.DatasheetError, match="no row runs"):
        datasheet.condition(CONFIG, "droop")


# settling curves

def settle_record(tau=20e-9, step=0.1, ready_low_after=None):
    """Two holds, each settling exponentially by `step` volts towards its final value."""
    nanoseconds = np.arange(9000)
    time = nanoseconds * 1e-9
    clock = np.full(time.size, 1.8)
    vout = np.full(time.size, 0.8)
    for edge, final in ((2000, 1.2), (5500, 0.4)):
        hold = (nanoseconds >= edge) & (nanoseconds < edge + 2500)
        clock[hold] = 0.0
        clock[edge] = 0.9
        vout[hold] = final - step * np.exp(-(time[hold] - edge * 1e-9) / tau)
    ready = np.full(time.size, 1.8)
    if ready_low_after is not None:
        ready[time > ready_low_after] = 0.0
    return {"time": time, "vout": vout, "clk": clock, "vdd": np.full(time.size, 1.8), "ready": ready}


def test_settle_curves_give_the_known_error():
    print("settling error of an exponential record")
    curves = datasheet.settle_curves(settle_record(), "settle.dat", 80e-9, 2e-6, 2)
    expected = -0.1 * (math.exp(-4) - math.exp(-100))
    assert [curve["edge"] for curve in curves] == pytest.approx([2e-6, 5.5e-6], abs=1e-9)
    for curve in curves:
        assert curve["early_error"] == pytest.approx(expected, rel=0.02)
        assert curve["error"][0] == pytest.approx(-0.1, rel=0.02)
        assert curve["elapsed"][-1] == pytest.approx(2e-6, abs=1e-9)
    slower = datasheet.settle_curves(settle_record(tau=40e-9), "settle.dat", 80e-9, 2e-6, 2)
    assert slower[0]["early_error"] == pytest.approx(-0.1 * math.exp(-2), rel=0.02)


def test_settle_curves_refuse_a_record_without_ready_or_holds():
    print("settling record with ready low, and with one hold")
    with pytest.raises(datasheet.DatasheetError, match="ready is low"):
        datasheet.settle_curves(settle_record(ready_low_after=5e-6), "settle.dat", 80e-9, 2e-6, 2)
    with pytest.raises(datasheet.DatasheetError, match="expected at least 3"):
        datasheet.settle_curves(settle_record(), "settle.dat", 80e-9, 2e-6, 3)


# missing data

def empty_run(tmp_path):
    """A run folder with every bench folder at tt and no data in them."""
    run = tmp_path / "run"
    for bench in ("function", "settle_fast", "loop_fast", "noise_fast", "model_fast"):
        (run / "spec" / bench / datasheet.condition(CONFIG, bench)).mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "ota.spice").write_text("* netlist\n")
    (run / "spec" / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
    return run


@pytest.mark.parametrize("name, plot", datasheet.PLOTS)
def test_each_plot_fails_without_its_data(tmp_path, name, plot):
    print(f"{name} from an empty run folder")
    run = empty_run(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        plot(run, CONFIG, tmp_path / name)
    assert not (tmp_path / name).exists()
    shutil.rmtree(run / "spec")
    with pytest.raises(datasheet.DatasheetError, match=r"spec/\w+/tt\S* is missing"):
        plot(run, CONFIG, tmp_path / name)


def test_generator_exits_non_zero_without_a_run(tmp_path, capsys):
    print("generator on a missing and on an empty run folder")
    out = tmp_path / "out"
    assert datasheet.main(["--run", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert datasheet.main(["--run", str(empty_run(tmp_path)), "--out", str(out)]) == 1
    assert "function.dat is missing" in capsys.readouterr().err
    assert not (out / "datasheet.rst").exists()
