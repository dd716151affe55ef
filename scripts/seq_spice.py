#!/usr/bin/env python3
"""Standard-cell netlist to SPICE."""

import argparse
import json
import os
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}

# estimated wire load of a routed net, femtofarads
WIRE_BASE_FF = 2.0
WIRE_PER_SINK_FF = 1.5


def cell_ports(spice_path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    pattern = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    with open(spice_path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                ports[match.group(1)] = match.group(2).split()
    return ports


def net_names(module):
    """Name of every bit, preferring port names, then short wire names."""
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, name if len(port["bits"]) == 1 else f"{name}_{index}")
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0]))):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        if not clean[:1].isalpha():
            clean = "n" + clean
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, clean if len(net["bits"]) == 1 else f"{clean}_{index}")
    return names


def wire_loads(module, names):
    """Estimated capacitance of every net, from the number of pins it drives."""
    sinks = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if isinstance(bit, int):
                    sinks.setdefault(names[bit], 0)
                    if pin not in OUTPUT_PINS:
                        sinks[names[bit]] += 1
    return {net: WIRE_BASE_FF + WIRE_PER_SINK_FF * count for net, count in sorted(sinks.items())}


def write_wire_loads(module, names, out):
    out.write(f"* estimated wire loads, {WIRE_BASE_FF:g} fF and {WIRE_PER_SINK_FF:g} fF a sink\n")
    for index, (net, load) in enumerate(wire_loads(module, names).items()):
        out.write(f"Cwire{index} {net} VSS {load:g}f\n")


def write_spice(design, top, ports, out):
    module = design["modules"][top]
    names = net_names(module)
    top_ports = [p for p in module["ports"]]
    out.write(f"* {top} netlist\n")
    out.write("* Written by scripts/seq_spice.py from the Yosys netlist; do not edit.\n")
    out.write("* Each net carries a wire load estimated from its sinks, because the kit's cells have no\n")
    out.write("* parasitics. The estimate is close to the routed block's (about 1.5 fF and 1 fF a sink).\n")
    out.write(f".subckt {top} {' '.join(top_ports)} VDD VSS\n")
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"seq_spice: {kind} is not a cell of the kit's netlist")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in cell["connections"]:
                if cell.get("port_directions", {}).get(pin, "output") != "output":
                    raise SystemExit(f"seq_spice: input {pin} of {name} ({kind}) is not connected")
                nodes.append(f"open_{index}_{pin}")
                continue
            bits = cell["connections"][pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"seq_spice: pin {pin} of {name} is tied to a constant")
            nodes.append(names[bits[0]])
        out.write(f"X{index} {' '.join(nodes)} {kind}\n")
    write_wire_loads(module, names, out)
    out.write(f".ends {top}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="citrel_seq")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()
    with open(args.json_netlist) as handle:
        design = json.load(handle)
    ports = cell_ports(args.cells)
    with open(args.output, "w") as out:
        write_spice(design, args.top, ports, out)
    print(f"seq_spice: wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
