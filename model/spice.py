"""ngspice runs of the model's testbenches"""

import os
import re
from pathlib import Path

import spiceio
from model import ModelError

DONE = "model_run_complete"
FINISH = f".control\necho {DONE}\n.endc\n"

# ngspice goes on to the next line after most failures, so its log is searched as well
FAILURES = re.compile(
    r"^\s*(error\b|.*\berror:|.*doanalyses|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
    r"|.*no such vector|.*cannot open)",
    re.IGNORECASE,
)


class Setting:
    """Files and corner that the sign-off command hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise ModelError(f"environment variables not set: {', '.join(missing)}")
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.corner = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise ModelError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} does not exist")
        if not self.folder.is_dir():
            raise ModelError(f"run folder {self.folder} does not exist")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def subckt_ports(text, name):
    """Port names of one subcircuit in a netlist, continuation lines included."""
    try:
        lines = spiceio.logical_lines(text)
    except spiceio.SpiceRunError as error:
        raise ModelError(str(error)) from error
    for _, line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [port for port in fields[2:] if "=" not in port]
    raise ModelError(f"the netlist has no subcircuit {name}")


def instance(label, name, nets, ports):
    """Instance line that connects each port of a subcircuit by name."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ModelError(f"no net given for port {', '.join(unknown)} of {name}")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def run(deck, folder, outputs=()):
    """Run one deck in its own folder; return what ngspice printed."""
    folder = Path(folder)

    # clear the records of an earlier run
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    path = folder / "run.sp"
    try:
        output = spiceio.run(deck, folder, "run")
    except spiceio.SpiceRunError as error:
        raise ModelError(str(error)) from error
    failed = [line.strip() for line in output.splitlines() if FAILURES.match(line)]
    if failed:
        raise ModelError(f"{path}: {failed[0]}")
    if DONE not in output.split():
        raise ModelError(f"{path}: the run stopped before its end")
    for name in outputs:
        if not (folder / name).is_file():
            raise ModelError(f"{path}: no {name} written")
    return output
