"""SPICE text and ngspice batch runs, shared by the testbench writers, the model, the sizing tool and the tools"""

import subprocess
from pathlib import Path

# ngspice settings of every run: one thread, the kit's models read without model checks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceRunError(RuntimeError):
    """An ngspice run that exited with an error, or SPICE text that can't be read."""


def logical_lines(text, source="netlist"):
    """(line number, line) of each statement, with its '+' continuation lines joined to it."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise SpiceRunError(f"{source}:{number}: continuation line with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            lines.append((number, line.rstrip()))
    return lines


def pwl(points, per_line=6):
    """Breakpoints (seconds, value) of a pwl source, as continuation lines of per_line points."""
    pairs = [f"{time * 1e9:.6g}n {value}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line))


def run(deck, folder, name):
    """Write deck to folder/name.sp, run ngspice there in batch, keep name.log, return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise SpiceRunError(f"cannot run ngspice: {error}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceRunError(f"ngspice exited with {result.returncode} on {path}")
    return output
