#!/usr/bin/env python3
"""Write the routed sequencer as a SPICE subcircuit of sky130_fd_sc_hd cells with OpenROAD's write_cdl.

Usage: python3 flow/netlist.py FOLDER OUTPUT

FOLDER is the work folder of flow/run.py.
"""

import os
import sys
from pathlib import Path

from run import run

FLOW = Path(__file__).resolve().parent
SCRIPT = FLOW / "netlist.tcl"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
MASTERS = f"{KIT}/cdl/sky130_fd_sc_hd.cdl"
CELLS = f"{KIT}/spice/sky130_fd_sc_hd.spice"
PORTS = ["clk", "enable", "reset_n", "bias_en", "clamp", "ready"]
INPUTS = {"clk", "enable", "reset_n"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def fail(message):
    sys.exit(f"netlist: {message}")


def required(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path


def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def subcircuits(text):
    return {words[1]: words[2:] for words in cards(text) if words[0].lower() == ".subckt"}


def directions(text):
    found = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].upper() == "*.PININFO" and cell:
            found.setdefault(cell, {}).update(item.rsplit(":", 1) for item in words[1:])
    return found


def write_cdl(odb, masters, cdl, log):
    cdl.unlink(missing_ok=True)
    env = dict(os.environ, NETLIST_ODB=str(odb), NETLIST_MASTERS=str(masters), NETLIST_CDL=str(cdl))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], log, cwd=None, env=env)
    return required(cdl).read_text()


def convert(text, masters_text, cells_text):
    deck = cards(text)
    headers = [words for words in deck if words[0].lower() == ".subckt"]
    if len(headers) != 1 or deck[0] != headers[0] or headers[0][1] != "sequencer" \
            or deck[-1][0].lower() != ".ends":
        fail("write_cdl did not give one subcircuit named sequencer")
    ports = headers[0][2:]
    if sorted(ports) != sorted(PORTS + list(SUPPLIES)):
        fail(f"the routed sequencer has ports {' '.join(ports)}, the macro needs {' '.join(PORTS)} "
             f"and supplies {' '.join(SUPPLIES)}")

    masters = subcircuits(masters_text)
    pin_directions = directions(masters_text)
    cells = subcircuits(cells_text)
    drivers = {port: int(port in INPUTS) for port in PORTS}
    loads = {port: int(port not in INPUTS) for port in PORTS}
    instances = []
    for words in deck[1:-1]:
        name, nodes, master = words[0], words[1:-1], words[-1]
        if not name.upper().startswith("X"):
            fail(f"unexpected card in the routed netlist: {' '.join(words)}")
        if master not in masters or cells.get(master) != masters[master]:
            fail(f"{master} has no subcircuit in {CELLS} with the pins of its CDL")
        pins = masters[master]
        if len(nodes) != len(pins):
            fail(f"{name} connects {len(nodes)} nodes to the {len(pins)} pins of {master}")
        for pin, node in zip(pins, nodes):
            if pin in SUPPLY_PINS:
                if node != SUPPLY_PINS[pin]:
                    fail(f"{name} ({master}) has {pin} on {node}, not on {SUPPLY_PINS[pin]}")
                continue
            if node in SUPPLIES:
                continue
            direction = pin_directions.get(master, {}).get(pin)
            if direction not in ("I", "O"):
                fail(f"{master} gives pin {pin} no input or output direction in its CDL")
            drivers.setdefault(node, 0)
            loads.setdefault(node, 0)
            if direction == "O":
                drivers[node] += 1
            else:
                loads[node] += 1
        instances.append(" ".join([name] + [SUPPLIES.get(node, node) for node in nodes] + [master]))

    # ngspice folds case and treats 0 and gnd as its own ground, so a name that differs only in case
    # or takes one of those would short two nets
    nets = list(drivers) + list(SUPPLIES.values())
    labels = [line.split()[0] for line in instances]
    for kind, names in (("net", nets), ("instance", labels)):
        folded = [item.lower() for item in names]
        if len(set(folded)) != len(folded) or {"0", "gnd"} & set(folded):
            fail(f"{kind} names clash once ngspice folds their case")

    # undriven nets would be constants that no tie cell resolved
    for net in sorted(drivers):
        if drivers[net] > 1 or (loads[net] and drivers[net] != 1):
            fail(f"net {net} has {drivers[net]} drivers and {loads[net]} loads")
    return instances


def main():
    if len(sys.argv) != 3:
        fail("usage: netlist.py FOLDER OUTPUT")
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    work, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    masters = required(Path(root) / MASTERS)
    cells = required(Path(root) / CELLS)
    odb = required(work / "results" / "sky130hd" / "sequencer" / "base" / "6_final.odb")

    cdl = write_cdl(odb, masters, work / "sequencer.cdl", work / "netlist.log")
    instances = convert(cdl, masters.read_text(), cells.read_text())

    text = "\n".join([
        f"* generated by make sequencer: OpenROAD's write_cdl of the routed {odb.name} with the kit's",
        "* standard-cell CDL, ports in the macro's order and supplies renamed by flow/netlist.py",
        f".include $PDK_ROOT/{CELLS}",
        "",
        ".subckt sequencer " + " ".join(PORTS + list(SUPPLIES.values())),
        *instances,
        ".ends sequencer",
        "",
    ])

    # write in one step, so that a failed run leaves no netlist that make takes as current
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)


if __name__ == "__main__":
    main()
