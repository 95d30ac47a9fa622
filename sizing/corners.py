"""Process corners"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ibahold.limits.toml"
PROJECT = ROOT / "signoff" / "ibahold.toml"

RES_CAP = {"nom": "typical", "high": "high", "low": "low"}


def read_table(path):
    """The [[corner]] entries of one configuration, by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for entry in table.get("corner", []):
        if entry["name"] in corners:
            raise ValueError(f"{path}: corner {entry['name']!r} given twice")
        corners[entry["name"]] = {
            "process": entry.get("process", "tt"),
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "nom"),
            "cap": entry.get("cap", "nom"),
        }
    return corners


def load_corners(path=LIMITS, project=PROJECT):
    """Return the corners of the locked table, then the project's own ([[corner]] in its configuration), by name."""
    corners = read_table(path)
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    if project is not None:
        own = read_table(project)
        clash = sorted(set(own) & set(corners))
        if clash:
            raise ValueError(f"{project}: corner {', '.join(clash)} is already a corner of {path}")
        corners.update(own)
    return corners


def header(name, corners=None, temp=None, seed=1):
    """SPICE lines that load the kit's models at one corner."""
    corners = corners or load_corners()
    if name not in corners:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(corners)}")
    corner = corners[name]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise RuntimeError(f"no sky130A models under {kit}")
    process = corner["process"]
    res, cap = corner["res"], corner["cap"]
    rescap = f"res_{RES_CAP[res]}__cap_{RES_CAP[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* models at {name}"]
    for param in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {param}=0")
    for param in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {param}=1")
    lines += [f".include {kit / item}" for item in files]
    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp'] if temp is None else temp:g}")
    lines.append(f".param vdd={corner['vdd']:g}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m sizing.corners CORNER\n")
        return 2
    try:
        sys.stdout.write(header(argv[1]))
    except (KeyError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
