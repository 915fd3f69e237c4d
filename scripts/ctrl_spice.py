#!/usr/bin/env python3
"""Write ctrl's synthesised netlist (Yosys JSON) as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(spice_path):
    ports = {}
    for match in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", Path(spice_path).read_text()):
        ports[match[1]] = match[2].split()
    return ports


def bit_names(module):
    names = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = f"{name}{index}" if len(bits) > 1 else name
            names[bit] = label
            ports.append(label)
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if bit not in names:
                names[bit] = "n_" + re.sub(r"\W", "_", f"{name}_{index}" if len(net["bits"]) > 1 else name).strip("_")
    return names, ports


def main(json_path, spice_path, out_path):
    netlist = json.loads(Path(json_path).read_text())
    module = netlist["modules"]["ctrl"]
    cells = kit_ports(spice_path)
    names, ports = bit_names(module)
    lines = [f"* ctrl as sky130_fd_sc_hd cells, written by scripts/ctrl_spice.py from {json_path}; do not edit",
             ".subckt ctrl " + " ".join(ports + ["vdd", "vss"])]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            sys.exit(f"ctrl_spice: {kind} is not a cell of {spice_path}")
        nodes = []
        for pin in cells[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                sys.exit(f"ctrl_spice: pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends ctrl")
    Path(out_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: ctrl_spice.py NETLIST.json CELLS.spice OUT.spice")
    main(*sys.argv[1:])
