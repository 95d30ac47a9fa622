"""Noise estimate"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import MeasureError
from measure import noise

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_noise.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_noise.raw"


def test_rc_gives_kt_over_c(rc_raw):
    columns = noise.read_raw(rc_raw)
    powers = noise.part(columns, period=80e-9)
    expected = math.sqrt(BOLTZMANN * (105 + 273.15) / 1e-12)
    assert list(powers) == ["r1"]
    assert math.sqrt(powers["r1"]) == pytest.approx(expected, rel=0.03)


def test_stored_source_is_weighted_at_low_frequency(rc_raw):
    columns = noise.read_raw(rc_raw)
    columns = {name.replace("onoise_r1", "onoise_rvcm"): value for name, value in columns.items()}
    plain = noise.part(noise.read_raw(rc_raw), period=80e-9)["r1"]
    stored = noise.part(columns, period=80e-9)["rvcm"]

    # an extracted OTA device counts as stored too
    extracted = {name.replace("onoise_r1", "onoise.m.xota.x0.msky130_fd_pr__nfet_01v8"): value
                 for name, value in noise.read_raw(rc_raw).items()}
    assert noise.part(extracted, period=80e-9)["xota.x0"] == pytest.approx(stored)

    # a white source well above 1/T keeps most of its power
    assert 0.9 * plain < stored < plain
    assert noise.cds_weight(1e3, 80e-9) < 1e-6
    assert noise.cds_weight(1e9, 80e-9) == pytest.approx(1, rel=1e-3)


def test_estimate_adds_hold_and_track_in_power(rc_raw):
    columns = noise.read_raw(rc_raw)
    result = noise.estimate(columns, columns, period=80e-9)
    assert result["total"] == pytest.approx(math.sqrt(2) * result["hold"])
    assert result["hold"] == pytest.approx(result["track"])


def test_worst_in_both_orders():
    assert noise.worst({"fast": 110.0, "slow": 130.0}) == ("slow", 130.0)
    assert noise.worst({"slow": 130.0, "fast": 110.0}) == ("slow", 130.0)
    assert noise.worst({"ss_hot": 95.0, "tt": 90.0, "ff_hot": 101.0}) == ("ff_hot", 101.0)
    with pytest.raises(MeasureError):
        noise.worst({"fast": math.nan, "slow": 1.0})
    with pytest.raises(MeasureError):
        noise.worst({})


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "noise_hold.raw")
    assert noise.main(["--cds-ns", "80", "--dir", str(tmp_path)]) == 1


def test_truncated_output_fails(rc_raw, tmp_path):
    lines = rc_raw.read_text().splitlines()
    short = tmp_path / "short.raw"
    short.write_text("\n".join(lines[: len(lines) - 7]) + "\n")
    with pytest.raises(MeasureError, match="values"):
        noise.read_raw(short)


def test_garbled_value_fails(rc_raw, tmp_path):
    text = rc_raw.read_text()
    head, _, values = text.partition("Values:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(head + "Values:" + values.replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="garbled"):
        noise.read_raw(garbled)


def test_other_plot_fails(rc_raw, tmp_path):
    other = tmp_path / "op.raw"
    other.write_text(rc_raw.read_text().replace("Noise Spectral Density Curves", "Operating Point"))
    with pytest.raises(MeasureError, match="not a noise spectrum"):
        noise.read_raw(other)


def test_parts_must_add_up(rc_raw):
    columns = noise.read_raw(rc_raw)
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(MeasureError, match="add up"):
        noise.part(columns, period=80e-9)


def test_device_names():
    assert noise.device_name("onoise.m.xota.xm7.msky130_fd_pr__nfet_01v8") == "xota.xm7"
    assert noise.device_name("onoise_r.xota.xrz1.x0.rbody") == "xota.xrz1"
    assert noise.device_name("onoise_rvin") == "rvin"
    assert noise.device_name("onoise.m.xota.x12.msky130_fd_pr__pfet_01v8_lvt") == "xota.x12"


# names of the extracted fingers

def test_fingers_of_an_extracted_device_take_its_schematic_name():
    print("noise contributions by schematic device, from an extracted block")
    deck = (CASES / "datasheet_deck.sp").read_text()
    cells = (CASES / "datasheet_cells.spice").read_text()
    names = noise.schematic_names(deck, cells, CASES / "noise_schematic")
    assert names == {"xota.x0": "xota.xm7", "xota.x1": "xota.xm7", "xota.x2": "xota.xm7", "xota.x3": "xota.xrz*",
                     "xota.x4": "xota.xm4"}
    powers = {"xota.x0": 1e-9, "xota.x1": 2e-9, "xota.x2": 3e-9, "xota.x3": 4e-9, "xota.x4": 0.5e-9,
              "xsampler.xmaz1": 5e-9, "rvin": 0.1e-9}
    groups = noise.grouped(powers, names)
    assert list(groups) == ["xota.xm7", "xsampler.xmaz1", "xota.xrz*", "xota.xm4", "rvin"]
    assert groups["xota.xm7"] == pytest.approx(6e-9)
    assert sum(groups.values()) == pytest.approx(sum(powers.values()))


def test_a_schematic_netlist_keeps_its_names():
    deck = (CASES / "datasheet_deck.sp").read_text()
    cells = (CASES / "noise_schematic" / "ota.spice").read_text()
    assert noise.schematic_names(deck, cells, CASES / "noise_schematic") == {}


def test_a_finger_that_matches_no_schematic_device_fails():
    deck = (CASES / "datasheet_deck.sp").read_text()
    cells = (CASES / "noise_extracted_slip.spice").read_text()
    with pytest.raises(MeasureError, match="xota.x1 .* matches no device of the schematic ota"):
        noise.schematic_names(deck, cells, CASES / "noise_schematic")


def test_the_printout_needs_the_netlists(rc_raw, tmp_path, capsys):
    for name in ("noise_hold.raw", "noise_track.raw"):
        shutil.copy(rc_raw, tmp_path / name)
    assert noise.main(["--dir", str(tmp_path), "--cds-ns", "80"]) == 1
    assert "missing" in capsys.readouterr().err
