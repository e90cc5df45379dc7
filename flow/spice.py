#!/usr/bin/env python3
"""Write the routed sequencer netlist of the flow as a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: python3 flow/spice.py NETLIST OUTPUT
"""

import os
import re
import sys
from pathlib import Path

PORTS = ["clk", "enable", "reset_n", "bias_en", "clamp", "ready"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RESERVED = {"0", "gnd", "vdd", "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bB][01])
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\];,.:=])
""", re.VERBOSE | re.DOTALL)


class ConversionError(Exception):
    pass


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup == "space":
            continue
        value = match.group()
        if match.lastgroup == "escaped":
            value = value[1:]
        found.append((match.lastgroup, value))
    return found


class Reader:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            raise ConversionError("netlist ends early")
        return self.items[self.index][1]

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise ConversionError("netlist ends early")
        kind, value = self.items[self.index]
        if expected is not None and value != expected:
            raise ConversionError(f"expected {expected or 'a token'}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            raise ConversionError(f"expected a name, found {value!r}")
        return value

    def net(self):
        kind, value = self.take()
        if kind == "constant":
            if value not in CONSTANTS:
                raise ConversionError(f"cannot map constant {value}")
            return CONSTANTS[value]
        if kind not in ("name", "escaped"):
            raise ConversionError(f"cannot map connection {value!r}")
        if self.peek() == "[":
            self.take("[")
            _, bit = self.take()
            self.take("]")
            value = f"{value}[{bit}]"
        return value


def read_netlist(text):
    reader = Reader(tokens(text))
    reader.take("module")
    module = reader.name()
    reader.take("(")
    ports = []
    while reader.peek() != ")":
        ports.append(reader.name())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    instances = []
    while reader.peek() != "endmodule":
        word = reader.peek()
        if word in ("input", "output", "wire"):
            while reader.take()[1] != ";":
                pass
            continue
        if word in ("assign", "inout", "supply0", "supply1", "module"):
            raise ConversionError(f"cannot map a '{word}' statement")
        cell = reader.name()
        instance = reader.name()
        reader.take("(")
        pins = {}
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.name()
            reader.take("(")
            pins[pin] = reader.net() if reader.peek() != ")" else None
            reader.take(")")
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        instances.append((cell, instance, pins))
    reader.take("endmodule")
    if reader.index != len(reader.items):
        raise ConversionError("more than one module in the netlist")
    return module, ports, instances


def read_subcircuits(text):
    """Pin order of every cell, and whether its body holds any device."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["devices"] += 1
    return cells


def output_pins(liberty, names):
    """Pins with direction output, for the cells named."""
    directions = {}
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', liberty)]
    for index, (start, cell) in enumerate(starts):
        if cell not in names:
            continue
        end = starts[index + 1][0] if index + 1 < len(starts) else len(liberty)
        body = liberty[start:end]
        pins = set()
        for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)', body[match.end():])
            if direction and direction.group(1) == "output":
                pins.add(match.group(1))
        directions[cell] = pins
    return directions


class Names:
    """SPICE-safe node and instance names, distinct from each other and from the supplies."""

    def __init__(self, taken):
        self.map = {}
        self.used = set(taken)

    def get(self, name, prefix=""):
        if name in self.map:
            return self.map[name]
        base = prefix + re.sub(r"[^A-Za-z0-9_]", "_", name)
        candidate = base
        count = 1
        while candidate.lower() in self.used or candidate.lower() in RESERVED:
            candidate = f"{base}_{count}"
            count += 1
        self.used.add(candidate.lower())
        self.map[name] = candidate
        return candidate


def convert(netlist_text, cells_text, liberty_text, source):
    module, ports, instances = read_netlist(netlist_text)
    if module != "sequencer":
        raise ConversionError(f"module {module} is not the sequencer")
    if sorted(ports) != sorted(PORTS):
        raise ConversionError(f"ports {ports} differ from {PORTS}")
    cells = read_subcircuits(cells_text)

    unknown = sorted({cell for cell, _, _ in instances if cell not in cells})
    if unknown:
        raise ConversionError(f"no subcircuit for {', '.join(unknown)}")
    outputs = output_pins(liberty_text, {cell for cell, _, _ in instances})

    nets = Names(PORTS + ["vdd", "vss"])
    for port in PORTS:
        nets.map[port] = port
    nets.map["vdd"] = "vdd"
    nets.map["vss"] = "vss"
    labels = Names([])

    lines = []
    floating = 0
    for cell, instance, pins in instances:
        subcircuit = cells[cell]
        if subcircuit["devices"] == 0:
            continue
        extra = sorted(set(pins) - set(subcircuit["pins"]))
        if extra:
            raise ConversionError(f"{instance} ({cell}) has pins {extra} that its subcircuit lacks")
        nodes = []
        for pin in subcircuit["pins"]:
            if pin in SUPPLIES:
                if pins.get(pin) is not None:
                    raise ConversionError(f"{instance} ({cell}) connects supply pin {pin} in the netlist")
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(nets.get(pins[pin]))
            elif pin in outputs.get(cell, set()):
                floating += 1
                nodes.append(nets.get(f"floating {floating}"))
            else:
                raise ConversionError(f"{instance} ({cell}) leaves pin {pin} unconnected and it is no output")
        lines.append(" ".join([labels.get(instance, "x")] + nodes + [cell]))

    if not lines:
        raise ConversionError("the netlist holds no cell with devices")
    return "\n".join([
        f"* generated by flow/spice.py from the flow's routed netlist {source}",
        f".include $PDK_ROOT/{CELLS}",
        "",
        ".subckt sequencer " + " ".join(PORTS + ["vdd", "vss"]),
        *lines,
        ".ends sequencer",
        "",
    ])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: spice.py NETLIST OUTPUT")
    netlist, output = Path(sys.argv[1]), Path(sys.argv[2])
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("spice.py: PDK_ROOT is not set")
    try:
        text = convert(netlist.read_text(), (Path(root) / CELLS).read_text(), (Path(root) / LIBERTY).read_text(),
                       netlist.name)
    except (OSError, ConversionError) as error:
        sys.exit(f"spice.py: {netlist}: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
