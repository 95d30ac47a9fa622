"""ngspice in batch"""

import math
import re

import spiceio

DONE = "sizing_run_complete"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SpiceError(spiceio.SpiceRunError):
    """A simulation that did not run to its end or printed something unreadable."""


def parse_figures(text, expected):
    """Figures printed as 'name = value' by a deck that ends by echoing DONE."""
    lines = text.splitlines()
    if not any(line.strip() == DONE for line in lines):
        raise SpiceError("output is truncated: the end marker is missing")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise SpiceError(f"figure {name} is garbled: {raw!r}") from error
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is not finite")
        if name in figures and figures[name] != value:
            raise SpiceError(f"figure {name} is printed twice with different values")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"figures missing from the output: {', '.join(missing)}")
    return figures


def run(deck, folder, name="deck"):
    """Run one deck in its own folder and return what ngspice printed."""
    try:
        return spiceio.run(deck, folder, name)
    except spiceio.SpiceRunError as error:
        raise SpiceError(str(error)) from error
