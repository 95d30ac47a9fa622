import numpy as np
import pytest

from measure import MeasureError
from sizing import errors, evaluate

LATE_NS = 150
NAMES = ["time", "i7", "i8", "i5", "vout", "clk", "vdd", "ready"]


def record(path, rising_first=True):
    """Two holds after a track phase each: M7 dips to 60 uA from 300 uA in the rising one."""
    time = np.arange(0, 700e-9, 0.5e-9)
    ns = time * 1e9
    clock = np.where((ns < 100) | ((ns >= 300) & (ns < 400)), 1.8, 0.0)
    first, second = (ns >= 100) & (ns < 400), ns >= 400
    rising, falling = (first, second) if rising_first else (second, first)
    rising_edge, falling_edge = (100, 400) if rising_first else (400, 100)
    output = np.full_like(time, 0.6)
    output[rising & (clock == 0)] = 1.2
    output[falling & (clock == 0)] = 0.4

    # M7 at 300 uA, 150 uA before the falling hold, and a dip in each hold
    current = np.full_like(time, 300e-6)
    current[(ns > falling_edge - 50) & (ns < falling_edge)] = 150e-6
    current[(ns > rising_edge + 5) & (ns < rising_edge + 25)] = 60e-6
    current[(ns > falling_edge + 5) & (ns < falling_edge + 25)] = 15e-6
    columns = [time, current, np.full_like(time, 320e-6), np.full_like(time, 180e-6), output, clock,
               np.full_like(time, 1.8), np.full_like(time, 1.8)]
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(NAMES) + "\n" + rows + "\n")
    return path


@pytest.mark.parametrize("rising_first", [True, False])
def test_slew_ratio_of_a_known_record(tmp_path, rising_first):
    figures = evaluate.slew_figures(record(tmp_path / "slew.dat", rising_first), LATE_NS)
    print(f"slew ratio {figures['slew_ratio']:.4f}")
    assert figures["slew_ratio"] == pytest.approx(0.2, rel=1e-3)
    assert figures["i7_ua"] == pytest.approx(300, rel=1e-3)
    assert figures["i8_ua"] == pytest.approx(320, rel=1e-3)
    assert figures["tail_ua"] == pytest.approx(180, rel=1e-3)
    assert evaluate.TARGETS["slew_ratio"] == pytest.approx(0.2)
    assert errors.at_least(figures["slew_ratio"], 0.4) == pytest.approx(0.5, rel=1e-2)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="slew.dat"):
        evaluate.slew_figures(tmp_path / "slew.dat", LATE_NS)


def test_a_garbled_record_fails(tmp_path):
    path = record(tmp_path / "slew.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="slew.dat:41"):
        evaluate.slew_figures(path, LATE_NS)


def test_a_truncated_record_fails(tmp_path):
    path = record(tmp_path / "slew.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000]) + "\n")
    with pytest.raises(MeasureError):
        evaluate.slew_figures(path, LATE_NS)


def test_a_record_without_m7_fails(tmp_path):
    path = record(tmp_path / "slew.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i7", "i9")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column 'i7'"):
        evaluate.slew_figures(path, LATE_NS)


def test_a_record_without_a_rising_step_fails(tmp_path):
    path = record(tmp_path / "slew.dat")
    names, *rows = path.read_text().splitlines()
    rows = [row.split() for row in rows]
    for row in rows:
        row[4] = "6.0e-01"
    path.write_text(names + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="no rising step"):
        evaluate.slew_figures(path, LATE_NS)
