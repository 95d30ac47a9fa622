from pathlib import Path

import pytest

from sizing import design

CASE = (Path(__file__).parent / "cases" / "two_devices.spice").read_text()


def line_of(text, device):
    return next(line for line in text.splitlines() if line.split()[:1] == [device])


def test_width_keeps_junctions_consistent():
    text = design.rewrite(CASE, "xm1", "w", 96)
    line = line_of(text, "xm1")
    assert "w=96 " in line and "nf=16" in line
    assert "ad=13.92 " in line and "pd=100.64 " in line
    assert line.endswith("$ pair")
    assert line_of(text, "xm10") == line_of(CASE, "xm10")


def test_width_snaps_to_the_finger_grid():
    line = line_of(design.rewrite(CASE, "xm1", "w", 100.013), "xm1")
    assert "w=100 " in line


def test_length_changes_only_its_device():
    text = design.rewrite(CASE, "xm10", "l", 0.75)
    assert "l=0.75 " in line_of(text, "xm10")
    assert "l=1 " in line_of(text, "xm1")


def test_missing_or_repeated_device_fails():
    with pytest.raises(design.DesignError, match="0 times"):
        design.rewrite(CASE, "xm7", "w", 10)
    with pytest.raises(design.DesignError, match="2 times"):
        design.rewrite(CASE, "xcc", "side", 40)


def test_missing_parameter_fails():
    with pytest.raises(design.DesignError):
        design.rewrite(CASE, "xm10", "mult", 2)


def test_unit_interval_round_trip():
    variable = design.Variable("pair_w", "ota", ("xm1",), "w", 64, 256)
    assert variable.value(0) == pytest.approx(64)
    assert variable.value(1) == pytest.approx(256)
    assert variable.value(0.5) == pytest.approx(128)
    assert variable.unit(128) == pytest.approx(0.5)
    assert variable.value(2) == pytest.approx(256)


def test_mirror_choice_sets_the_model_of_both_devices():
    cells = design.read_cells()
    regular = design.choose(cells, {"mirror": "regular"})
    assert design.chosen(regular) == {"mirror": "regular"}
    for device in ("xm3", "xm4"):
        assert " sky130_fd_pr__nfet_01v8 " in line_of(regular["ota"], device)
    assert line_of(regular["ota"], "xm1") == line_of(cells["ota"], "xm1")
    assert design.chosen(design.choose(regular, {"mirror": "lvt"})) == {"mirror": "lvt"}


def test_unknown_choice_fails():
    with pytest.raises(design.DesignError, match="no option"):
        design.choose(design.read_cells(), {"mirror": "nokit"})


def test_autozero_switch_is_a_variable_of_the_sampler():
    cells = design.read_cells()
    changed = design.apply(cells, {"autozero_w": 6})
    for device in ("xmaz1", "xmaz2"):
        assert "w=6 " in line_of(changed["sampler"], device)
    assert design.current(changed)["autozero_w"] == pytest.approx(6)


def test_a_pattern_sets_every_matching_device():
    cells = design.read_cells()
    changed = design.apply(cells, {"rz_l": 1.5})
    segments = [line for line in changed["ota"].splitlines() if line.startswith("xrz")]
    assert len(segments) >= 4
    assert all(" l=1.5" in line for line in segments)
    with pytest.raises(design.DesignError, match="no device matches"):
        design.devices(CASE, ["xq*"])


def test_degeneration_length_sets_both_resistors():
    cells = design.read_cells()
    variable = next(item for item in design.VARIABLES if item.name == "degeneration_l")
    assert (variable.low, variable.high) == (0.8, 2.0)
    changed = design.apply(cells, {"degeneration_l": 1.7})
    for device in ("xrd3", "xrd4"):
        assert " l=1.7 " in line_of(changed["ota"], device) + " "
    assert design.current(changed)["degeneration_l"] == pytest.approx(1.7)
    assert line_of(changed["ota"], "xm3") == line_of(cells["ota"], "xm3")


def test_scaled_width_keeps_junctions_consistent():
    text = design.scaled(CASE, "xm1", "w", 0.5)
    assert line_of(text, "xm1") == line_of(design.rewrite(CASE, "xm1", "w", 64), "xm1")
    with pytest.raises(design.DesignError):
        design.scaled(CASE, "xm10", "mult", 2)
