from pathlib import Path

import pytest

from sizing import spice

CASES = Path(__file__).parent / "cases"
EXPECTED = ["pm_track_deg", "idd_ua", "settle_mv"]


def read(name):
    return (CASES / name).read_text()


def test_reads_every_figure():
    figures = spice.parse_figures(read("ngspice_good.log"), EXPECTED)
    assert figures == {"pm_track_deg": 62.345, "idd_ua": 481.2, "settle_mv": 0.21}


@pytest.mark.parametrize(
    "case, message",
    [
        ("ngspice_truncated.log", "truncated"),
        ("ngspice_garbled.log", "garbled"),
        ("ngspice_missing.log", "missing"),
        ("ngspice_nan.log", "not finite"),
    ],
)
def test_bad_output_fails_clearly(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_figures(read(case), EXPECTED)


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("", EXPECTED)
