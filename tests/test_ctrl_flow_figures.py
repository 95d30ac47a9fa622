"""Control logic flow figures"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TOOL = ROOT / "benches" / "ctrl" / "flow" / "figures.py"
DESIGN_PATH = "sky130hd/ibahold_ctrl/base"
GOOD = {
    "slow": "ctrl_flow_sta_slow.log",
    "fast": "ctrl_flow_sta_fast.log",
    "drc": "ctrl_flow_drc_two.rpt",
    "route": "ctrl_flow_route_two.json",
}


def run_figures(tmp_path, **cases):
    """Lay out a work folder from case files and read its figures, leaving out any case given as None."""
    chosen = dict(GOOD, **cases)
    work = tmp_path / "work"
    places = {
        "slow": work / "sta_slow.log",
        "fast": work / "sta_fast.log",
        "drc": work / "reports" / DESIGN_PATH / "5_route_drc.rpt",
        "route": work / "logs" / DESIGN_PATH / "5_2_route.json",
    }
    for key, place in places.items():
        place.parent.mkdir(parents=True, exist_ok=True)
        if chosen[key] is not None:
            shutil.copy(CASES / chosen[key], place)

    print(f"reading figures from {', '.join(f'{key}={name}' for key, name in chosen.items())}")
    return subprocess.run([sys.executable, str(TOOL), str(work), DESIGN_PATH],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return [line for line in stdout.splitlines() if not line.startswith("ctrl_flow:")]


# known answer

def test_figures_of_a_run_with_violations(tmp_path):
    result = run_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "ctrl_flow: slow corner setup slack 8.613 ns",
        "ctrl_flow: slow corner hold slack 0.731 ns",
        "ctrl_flow: fast corner setup slack 9.248 ns",
        "ctrl_flow: fast corner hold slack 0.156 ns",
        "ctrl_flow: 2 routing DRC and 1 antenna violations",
        "setup_slack_ns = 8.613",
        "hold_slack_ns = 0.156",
        "violations = 3",
    ]


def test_clean_route_gives_no_violations(tmp_path):
    result = run_figures(tmp_path, drc="ctrl_flow_drc_empty.rpt", route="ctrl_flow_route_clean.json")
    assert result.returncode == 0, result.stderr
    assert "ctrl_flow: 0 routing DRC and 0 antenna violations" in result.stdout.splitlines()
    assert figures(result.stdout)[-1] == "violations = 0"


# worst slack over the corners

@pytest.mark.parametrize("slow, fast", [
    ("ctrl_flow_sta_slow.log", "ctrl_flow_sta_fast.log"),
    ("ctrl_flow_sta_fast.log", "ctrl_flow_sta_slow.log"),
])
def test_worst_slack_does_not_depend_on_the_corner(tmp_path, slow, fast):
    result = run_figures(tmp_path, slow=slow, fast=fast)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["setup_slack_ns = 8.613", "hold_slack_ns = 0.156", "violations = 3"]


@pytest.mark.parametrize("slow, fast", [
    ("ctrl_flow_sta_failing.log", "ctrl_flow_sta_fast.log"),
    ("ctrl_flow_sta_fast.log", "ctrl_flow_sta_failing.log"),
])
def test_negative_slack_is_the_worst(tmp_path, slow, fast):
    result = run_figures(tmp_path, slow=slow, fast=fast)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[:2] == ["setup_slack_ns = -0.417", "hold_slack_ns = 0.062"]


# bad input

@pytest.mark.parametrize("cases, message", [
    ({"fast": None}, "missing .*sta_fast.log"),
    ({"drc": None}, "missing .*5_route_drc.rpt"),
    ({"route": None}, "missing .*5_2_route.json"),
    ({"slow": "ctrl_flow_sta_no_hold.log"}, "no hold slack at the slow corner"),
    ({"fast": "ctrl_flow_sta_twice.log"}, "no setup slack at the fast corner"),
    ({"slow": "ctrl_flow_sta_inf.log"}, "setup slack at the slow corner is INF"),
    ({"fast": "ctrl_flow_sta_untimed.log"}, "setup slack at the fast corner is 1e\\+30"),
    ({"fast": "ctrl_flow_sta_garbled.log"}, "unreadable setup slack '9.24.8117' at the fast corner"),
    ({"slow": "ctrl_flow_sta_unclean.log"}, "check_setup is not clean at the slow corner"),
    ({"route": "ctrl_flow_route_clean.json"}, "the DRC report lists 2 violations but the router counted 0"),
    ({"drc": "ctrl_flow_drc_empty.rpt"}, "the DRC report lists 0 violations but the router counted 2"),
    ({"drc": "ctrl_flow_drc_empty.rpt", "route": "ctrl_flow_route_no_antenna.json"},
     "the router did not check antennas"),
    ({"route": "ctrl_flow_route_no_drc.json"}, "no detailedroute__route__drc_errors"),
    ({"drc": "ctrl_flow_drc_empty.rpt", "route": "ctrl_flow_route_fraction.json"}, "0.5, not a count"),
    ({"route": "ctrl_flow_route_truncated.json"}, "unreadable route metrics"),
])
def test_bad_input_fails_with_a_clear_error(tmp_path, cases, message):
    result = run_figures(tmp_path, **cases)
    assert result.returncode == 1
    assert result.stderr.startswith("ctrl_flow: ")
    assert "Traceback" not in result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert figures(result.stdout) == []


def test_missing_arguments_fail():
    result = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "usage:" in result.stderr
