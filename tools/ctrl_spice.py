#!/usr/bin/env python3
"""Gate-level Verilog to SPICE"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spiceio  # noqa: E402

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RESERVED = {"vdd", "vss", "0", "gnd"}
NO_FUNCTION = re.compile(r"__(tap\w*|fill_\d+|decap_\d+|lpflow_decapkapwr_\d+)$")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "supply0", "supply1",
            "reg", "always", "initial", "function", "task", "generate", "parameter", "localparam"}
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<symbol>[()\[\]{},;.:=#])
  | (?P<other>/\*|\(\*|.)
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclasses.dataclass
class Module:
    name: str
    ports: list
    directions: dict = dataclasses.field(default_factory=dict)
    ranges: dict = dataclasses.field(default_factory=dict)
    aliases: list = dataclasses.field(default_factory=list)
    instances: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    text: str
    uses: list


def tokenize(text, source):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        kind = match.lastgroup
        if kind == "other" and match.group() in ("/*", "(*"):
            raise NetlistError(f"{source}:{line}: unterminated comment or attribute")
        if kind in ("escaped", "name", "number", "symbol", "other"):
            value = match.group()[1:] if kind == "escaped" else match.group()
            tokens.append(Token("name" if kind == "escaped" else kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def error(self, message, token=None):
        token = token or self.peek()
        where = f"{self.source}:{token.line}" if token else f"{self.source}: end of file"
        return NetlistError(f"{where}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.source}: the file ends where {text or kind} was expected")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            raise self.error(f"expected {text or kind}, found '{token.text}'")
        self.index += 1
        return token

    def skip(self, text):
        token = self.peek()
        if token is not None and token.text == text and token.kind == "symbol":
            self.index += 1
            return True
        return False

    def name(self):
        token = self.take(kind="name")
        if token.text in KEYWORDS:
            raise self.error(f"expected a name, found the keyword '{token.text}'", token)
        return token.text

    def modules(self):
        found = {}
        while self.peek() is not None:
            module = self.module()
            if module.name in found:
                raise self.error(f"module {module.name} is defined twice")
            found[module.name] = module
        if not found:
            raise NetlistError(f"{self.source}: no module found")
        return found

    def module(self):
        self.take("module")
        module = Module(self.name(), [])
        if self.skip("("):
            if not self.skip(")"):
                while True:
                    token = self.peek()
                    if token is not None and token.text in ("input", "output", "inout"):
                        raise self.error("ANSI-style port declarations are not supported")
                    module.ports.append(self.name())
                    if self.skip(")"):
                        break
                    self.take(",")
        self.take(";")
        while True:
            token = self.peek()
            if token is None:
                raise self.error(f"module {module.name} has no endmodule")
            if token.text == "endmodule":
                self.index += 1
                break
            self.statement(module)
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"{self.source}: port {port} of {module.name} has no direction")
        return module

    def range(self):
        if not self.skip("["):
            return None
        high = int(self.take(kind="number").text)
        self.take(":")
        low = int(self.take(kind="number").text)
        self.take("]")
        return high, low

    def declare(self, module, kind):
        width = self.range()
        while True:
            token = self.peek()
            name = self.name()
            if name in module.ranges and module.ranges[name] != width:
                raise self.error(f"net {name} is declared twice with different widths", token)
            module.ranges[name] = width
            if kind != "wire":
                if name not in module.ports:
                    raise self.error(f"{name} is declared {kind} but is not a port of {module.name}", token)
                module.directions[name] = kind
            if self.skip(";"):
                return
            if self.peek() is not None and self.peek().text == "=":
                raise self.error("net declaration assignments are not supported")
            self.take(",")

    def statement(self, module):
        token = self.peek()
        if token.text in ("input", "output", "inout", "wire"):
            self.index += 1
            self.declare(module, token.text)
        elif token.text == "assign":
            self.index += 1
            left = self.net()
            self.take("=")
            right = self.net()
            self.take(";")
            module.aliases.append((left, right, token.line))
        elif token.kind == "name" and token.text not in KEYWORDS:
            module.instances.append(self.instance())
        else:
            raise self.error(f"'{token.text}' is not part of a gate-level netlist")

    def instance(self):
        cell_token = self.take(kind="name")
        if self.skip("#"):
            raise self.error(f"parameters on instance of {cell_token.text} are not supported")
        name = self.name()
        pins = {}
        self.take("(")
        if not self.skip(")"):
            while True:
                if self.peek() is not None and self.peek().text != ".":
                    raise self.error(f"instance {name} connects its pins by position; named pins are needed")
                self.take(".")
                pin_token = self.take(kind="name")
                self.take("(")
                net = None if self.skip(")") else self.net()
                if net is not None:
                    self.take(")")
                if pin_token.text in pins:
                    raise self.error(f"pin {pin_token.text} of instance {name} is connected twice", pin_token)
                pins[pin_token.text] = net
                if self.skip(")"):
                    break
                self.take(",")
        self.take(";")
        return Instance(cell_token.text, name, pins, cell_token.line)

    def net(self):
        token = self.peek()
        if token is not None and token.kind == "number":
            raise self.error(f"constant {token.text} in the netlist; the kit's tie cell is needed instead")
        if token is not None and token.text == "{":
            raise self.error("concatenations are not supported")
        name = self.name()
        if self.skip("["):
            bit = int(self.take(kind="number").text)
            if self.skip(":"):
                raise self.error(f"part-select of {name} is not supported")
            self.take("]")
            return name, bit, token.line
        return name, None, token.line


def read_verilog(path, top=None):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    modules = Parser(tokenize(text, path), path).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path}: {len(modules)} modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    module = modules[top]
    for instance in module.instances:
        if instance.cell in modules:
            raise NetlistError(f"{path}:{instance.line}: {top} instantiates module {instance.cell}; "
                               "a flat netlist is needed")
    return module


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from None

    try:
        lines = spiceio.logical_lines(text, str(path))
    except spiceio.SpiceRunError as error:
        raise NetlistError(str(error)) from None

    # Collect the subcircuits
    library = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, line + "\n", [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current.text += ".ends\n"
            if current.name in library:
                raise NetlistError(f"{path}:{number}: subcircuit {current.name} is defined twice")
            library[current.name] = current
            current = None
        elif current is not None:
            current.text += line + "\n"
            if keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    current.uses.append(names[-1])
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if not library:
        raise NetlistError(f"{path}: no subcircuit found")
    return library


class Namer:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self, taken=()):
        self.taken = {name.lower() for name in taken}

    def __call__(self, text, prefix=""):
        base = prefix + re.sub(r"[^A-Za-z0-9_]", "_", text)
        name, count = base, 0
        while name.lower() in self.taken:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        return name


def resolve_nets(module, source):
    def full_name(reference):
        name, bit, line = reference
        if name not in module.ranges:
            raise NetlistError(f"{source}:{line}: net {name} is not declared")
        width = module.ranges[name]
        if bit is None:
            if width is not None:
                raise NetlistError(f"{source}:{line}: bus {name} is connected whole to one pin")
            return name
        if width is None:
            raise NetlistError(f"{source}:{line}: {name} is not a bus")
        if not min(width) <= bit <= max(width):
            raise NetlistError(f"{source}:{line}: bit {bit} is outside {name}[{width[0]}:{width[1]}]")
        return f"{name}[{bit}]"

    # Merge the nets that assign statements join
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right, line in module.aliases:
        left, right = find(full_name(left)), find(full_name(right))
        if left == right:
            continue
        if left in module.ports and right in module.ports:
            raise NetlistError(f"{source}:{line}: ports {left} and {right} are joined; SPICE cannot short two ports")
        if right in module.ports:
            left, right = right, left
        parent[right] = left

    # Name every net once
    for port in module.ports:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", port) or port.lower() in RESERVED:
            raise NetlistError(f"{source}: port name {port} cannot be used in SPICE")
    namer = Namer(RESERVED | set(module.ports))
    names = {port: port for port in module.ports}

    def spice_net(reference):
        net = find(full_name(reference))
        if net not in names:
            names[net] = namer(net)
        return names[net]

    return spice_net


def convert(verilog, library_path, top=None):
    verilog = Path(verilog)
    module = read_verilog(verilog, top)
    library = read_library(library_path)
    spice_net = resolve_nets(module, verilog)
    instance_names = Namer()
    lines, used, skipped = [], [], 0

    # Map every instance onto the kit's port order
    for instance in module.instances:
        if NO_FUNCTION.search(instance.cell):
            skipped += 1
            continue
        where = f"{verilog}:{instance.line}: instance {instance.name}"
        cell = library.get(instance.cell)
        if cell is None:
            raise NetlistError(f"{where}: cell {instance.cell} is not in {library_path}")
        for pin in instance.pins:
            if pin not in cell.ports:
                raise NetlistError(f"{where}: cell {instance.cell} has no pin {pin}")
        nodes = []
        for port in cell.ports:
            if port in SUPPLIES:
                if port in instance.pins:
                    raise NetlistError(f"{where}: supply pin {port} is connected in the netlist")
                nodes.append(SUPPLIES[port])
            elif instance.pins.get(port) is None:
                raise NetlistError(f"{where}: pin {port} of {instance.cell} is not connected")
            else:
                nodes.append(spice_net(instance.pins[port]))
        lines.append(" ".join([instance_names(instance.name, "x")] + nodes + [instance.cell]))
        if instance.cell not in used:
            used.append(instance.cell)
    if not lines:
        raise NetlistError(f"{verilog}: {module.name} has no cell with a function")

    # Copy the kit's subcircuits, with the ones that they call
    copies, index = list(used), 0
    while index < len(copies):
        for name in library[copies[index]].uses:
            if name in library and name not in copies:
                copies.append(name)
        index += 1

    header = [
        f"* {module.name} gate-level netlist",
        f"* Generated by tools/ctrl_spice.py from {verilog}; do not edit.",
        f"* Cell subcircuits are run-time copies from {library_path}.",
        "",
        f".subckt {module.name} {' '.join(module.ports)} vdd vss",
    ]
    cells = [library[name].text for name in copies]
    text = "\n".join(header + lines + [f".ends {module.name}", ""]) + "\n" + "\n".join(cells)
    return text, len(lines), skipped, len(copies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate-level Verilog netlist into a SPICE subcircuit "
                                                 "of sky130_fd_sc_hd cells.")
    parser.add_argument("verilog", help="gate-level netlist, flat")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--library", help="cell SPICE library (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    args = parser.parse_args(argv)

    library = args.library
    if library is None:
        if not os.environ.get("PDK_ROOT"):
            print("ctrl_spice: error: PDK_ROOT is not set and no --library is given", file=sys.stderr)
            return 1
        library = str(Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY)

    # Convert, and write only a complete file
    print(f"ctrl_spice: reading {args.verilog}", flush=True)
    try:
        text, instances, skipped, cells = convert(args.verilog, library, args.top)
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        partial = output.with_name(output.name + ".partial")
        partial.write_text(text)
        partial.replace(output)
    except (NetlistError, OSError) as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"ctrl_spice: {instances} instances of {cells} kit cells, {skipped} without function left out, "
          f"written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
