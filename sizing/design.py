"""Design variables and netlist rewriting"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LEAVES = ["bootswitch", "sampler", "ota", "bias", "phases"]


@dataclass(frozen=True)
class Variable:
    name: str
    cell: str
    devices: tuple
    key: str
    low: float
    high: float

    def value(self, unit):
        """Size at a point of the unit interval, on a log scale."""
        unit = min(1.0, max(0.0, float(unit)))
        return self.low * (self.high / self.low) ** unit

    def unit(self, value):
        """Inverse of value(), clipped to the interval."""
        share = math.log(value / self.low) / math.log(self.high / self.low)
        return min(1.0, max(0.0, share))


VARIABLES = [
    Variable("pair_w", "ota", ("xm1", "xm2"), "w", 64, 256),
    Variable("pair_l", "ota", ("xm1", "xm2"), "l", 0.5, 2),
    Variable("mirror_w", "ota", ("xm3", "xm4"), "w", 24, 120),
    Variable("mirror_l", "ota", ("xm3", "xm4"), "l", 2, 6),
    Variable("tail_w", "ota", ("xm5",), "w", 300, 560),
    Variable("stage_w", "ota", ("xm7",), "w", 144, 720),
    Variable("load_w", "ota", ("xm8",), "w", 360, 900),
    Variable("load_bias_w", "ota", ("xm9",), "w", 5, 10),
    Variable("cc_side", "ota", ("xcc",), "side", 42, 58),
    Variable("rz_l", "ota", ("xrz*",), "l", 0.5, 3),
    Variable("cout_side", "ota", ("xcout",), "side", 25, 50),
    Variable("degeneration_l", "ota", ("xrd3", "xrd4"), "l", 0.8, 2.0),
    Variable("slow_cc_side", "ota", ("xccs",), "side", 20, 40),
    Variable("switch_w", "bootswitch", ("xswitch",), "w", 6, 24),
    Variable("boot_side", "bootswitch", ("xboot",), "side", 12, 24),
    Variable("autozero_w", "sampler", ("xmaz1", "xmaz2"), "w", 4, 16),
]


@dataclass(frozen=True)
class Choice:
    name: str
    cell: str
    devices: tuple
    options: dict


# The mirror stays on lvt devices, whose lower gate-source drop keeps the input pair out of triode at ff_hot.
CHOICES = [
    Choice("mirror", "ota", ("xm3", "xm4"), {"lvt": "sky130_fd_pr__nfet_01v8_lvt", "regular": "sky130_fd_pr__nfet_01v8"}),
]
FIXED = {"mirror": "lvt"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DesignError(ValueError):
    """A netlist that does not hold the device or parameter asked for."""


def read_cells(folder=SPICE):
    cells = {}
    for name in LEAVES:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise DesignError(f"missing block netlist {path}")
        cells[name] = path.read_text()
    return cells


def _parameter(line, key):
    match = re.search(rf"\b{key}=({NUMBER})", line)
    return float(match.group(1)) if match else None


def _set(line, key, value):
    text = f"{value:.6g}"
    new, count = re.subn(rf"\b{key}={NUMBER}", f"{key}={text}", line, count=1)
    if count != 1:
        raise DesignError(f"no {key}= on line: {line.strip()}")
    return new


def junctions(width, fingers):
    """Drain and source areas and perimeters of a multi-finger device."""
    finger = width / fingers
    shared = math.ceil(fingers / 2)
    area = round(shared * finger * 0.29, 4)
    perimeter = round(2 * shared * (finger + 0.29), 4)
    return area, perimeter


def _device_line(lines, device):
    """Index of the one line that holds the device."""
    found = [index for index, line in enumerate(lines) if (line.split() or [""])[0].lower() == device]
    if len(found) != 1:
        raise DesignError(f"device {device} appears {len(found)} times, expected once")
    return found[0]


def rewrite(text, device, key, value):
    """Set one parameter of one device line, keeping junctions consistent."""
    lines = text.splitlines(keepends=True)
    index = _device_line(lines, device)
    line = lines[index]
    if key == "side":
        line = _set(_set(line, "w", value), "l", value)
    elif key == "w":
        fingers = int(_parameter(line, "nf") or 1)
        value = round(value / (0.01 * fingers)) * 0.01 * fingers
        area, perimeter = junctions(value, fingers)
        line = _set(line, "w", value)
        for name, number in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
            line = _set(line, name, number)
    else:
        line = _set(line, key, round(value, 2))
    lines[index] = line
    return "".join(lines)


def scaled(text, device, key, factor):
    """Multiply one parameter of one device line by factor, through rewrite()."""
    lines = text.splitlines(keepends=True)
    value = _parameter(lines[_device_line(lines, device)], key)
    if value is None:
        raise DesignError(f"no {key}= on device {device}")
    return rewrite(text, device, key, value * factor)


def set_model(text, device, model):
    """Put one device on another model of the kit."""
    lines = text.splitlines(keepends=True)
    index = _device_line(lines, device)
    new, count = re.subn(r"\bsky130_fd_pr__\w+", model, lines[index], count=1)
    if count != 1:
        raise DesignError(f"no kit model on line: {lines[index].strip()}")
    lines[index] = new
    return "".join(lines)


def choose(cells, fixed):
    """Block netlists with the fixed choices made; `fixed` maps choice names to options."""
    cells = dict(cells)
    for choice in CHOICES:
        option = fixed[choice.name]
        if option not in choice.options:
            raise DesignError(f"{choice.name} has no option {option!r}; known: {', '.join(choice.options)}")
        for device in choice.devices:
            cells[choice.cell] = set_model(cells[choice.cell], device, choice.options[option])
    return cells


def chosen(cells):
    """Options that the netlists hold now."""
    fixed = {}
    for choice in CHOICES:
        line = next((line for line in cells[choice.cell].splitlines() if line.split()[:1] == [choice.devices[0]]), "")
        model = next((field for field in line.split() if field.startswith("sky130_fd_pr__")), None)
        names = [name for name, option in choice.options.items() if option == model]
        if not names:
            raise DesignError(f"{choice.devices[0]} in {choice.cell} is on {model}, which {choice.name} does not offer")
        fixed[choice.name] = names[0]
    return fixed


def devices(text, names):
    """Device names of a netlist that match the names given, where a trailing * matches any ending."""
    present = [line.split()[0].lower() for line in text.splitlines() if line.split()[:1]]
    found = []
    for name in names:
        if name.endswith("*"):
            matches = [device for device in present if device.startswith(name[:-1])]
            if not matches:
                raise DesignError(f"no device matches {name}")
            found += matches
        else:
            found.append(name)
    return found


def apply(cells, values):
    """Block netlists with the variables set; `values` maps names to sizes."""
    cells = dict(cells)
    for variable in VARIABLES:
        if variable.name not in values:
            continue
        for device in devices(cells[variable.cell], variable.devices):
            cells[variable.cell] = rewrite(cells[variable.cell], device, variable.key, values[variable.name])
    return cells


def current(cells):
    """Sizes that the netlists hold now."""
    values = {}
    for variable in VARIABLES:
        text = cells[variable.cell]
        device = devices(text, variable.devices)[0]
        line = next((line for line in text.splitlines() if line.split()[:1] == [device]), None)
        if line is None:
            raise DesignError(f"device {device} is not in {variable.cell}")
        values[variable.name] = _parameter(line, "w" if variable.key == "side" else variable.key)
    return values


def write_back(cells, folder=SPICE):
    for name in sorted({item.cell for item in VARIABLES + CHOICES}):
        (Path(folder) / f"{name}.spice").write_text(cells[name])
