import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_runner(tmp_path, name, bench_case):
    """Run a control-logic runner in a copy of the project holding a case bench."""
    tool = "verilator" if name == "ctrl_bench" else "iverilog"
    assert shutil.which(tool), f"{tool} is not on PATH"
    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True)
    (project / "benches" / "ctrl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "ibahold_ctrl.sv", project / "rtl")
    shutil.copy(ROOT / "benches" / "ctrl" / f"{name}.sh", project / "benches" / "ctrl")
    shutil.copy(CASES / bench_case, project / "benches" / "ctrl" / f"{name}.sv")
    env = dict(os.environ, HOME="", SIGNOFF_DIR=str(tmp_path / "run"))
    print(f"running {name}.sh on {bench_case}")
    return subprocess.run(["bash", f"benches/ctrl/{name}.sh"], cwd=project, env=env,
                          capture_output=True, text=True, timeout=600)


def test_reset_runner_passes_a_count_through(tmp_path):
    result = run_runner(tmp_path, "ctrl_reset", "ctrl_reset_three.sv")
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 3" in result.stdout.splitlines()


@pytest.mark.parametrize("case", ["ctrl_reset_silent.sv", "ctrl_reset_garbled.sv"])
def test_reset_runner_fails_without_a_count(tmp_path, case):
    result = run_runner(tmp_path, "ctrl_reset", case)
    assert result.returncode != 0
    assert "expected one line 'unknown_outputs = N', found 0" in result.stderr


def test_reset_runner_fails_on_a_build_error(tmp_path):
    result = run_runner(tmp_path, "ctrl_reset", "ctrl_reset_broken.sv")
    assert result.returncode != 0
    assert "the build failed" in result.stderr


def test_bench_runner_fails_without_a_count(tmp_path):
    result = run_runner(tmp_path, "ctrl_bench", "ctrl_bench_silent.sv")
    assert result.returncode != 0
    assert "expected one line 'failures = N', found 0" in result.stderr
