#!/usr/bin/env python3
"""Write a Yosys JSON netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")
WIRE_LOAD = "2f"


# Pin order comes from the kit's cell SPICE, because write_spice orders pins by
# the Liberty cell and leaves out the supplies.
def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise ValueError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    # Public names are kept, generated ones become n<bit>.
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name", 0):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if len(bits) == 1:
                names[bit] = spice_name(name)
            else:
                names[bit] = f"{spice_name(name)}_{net.get('offset', 0) + index}"
    return names


def write_netlist(design, top, cell_pins, output):
    module = design["modules"][top]
    names = net_names(module)

    ports = []
    for port_name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {port_name} is a bus, which this writer does not handle")
        ports.append(spice_name(port_name))
        names[port["bits"][0]] = spice_name(port_name)

    lines = [f".subckt {top} {' '.join(ports + list(SUPPLY_PINS))}"]
    nets = set()
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"]
        if cell_type not in cell_pins:
            raise ValueError(f"cell {cell_type} ({instance}) is not in the kit's cell SPICE")
        connections = cell["connections"]
        unknown = set(connections) - set(cell_pins[cell_type])
        if unknown:
            raise ValueError(f"{instance}: pins {sorted(unknown)} not on {cell_type}")
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
                continue
            if pin not in connections:
                raise ValueError(f"{instance}: pin {pin} of {cell_type} is unconnected")
            bits = connections[pin]
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"{instance}: pin {pin} is tied to a constant {bits}")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        lines.append(f"X{index} {' '.join(nodes)} {cell_type}")
        nets.update(node for node in nodes if node not in SUPPLY_PINS)

    # Each net carries an estimated wire load, as the analog schematics do.
    lines += [f"XW_{net} {net} VSS cparasitic C={WIRE_LOAD}" for net in sorted(nets)]
    lines.append(f".ends {top}")

    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(module["cells"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("cells", help="kit cell SPICE (sg13g2_stdcell.spice)")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="sb_ctrl")
    arguments = parser.parse_args()

    try:
        with open(arguments.json) as handle:
            design = json.load(handle)
        cell_pins = read_cell_pins(arguments.cells)
        if arguments.top not in design.get("modules", {}):
            raise ValueError(f"module {arguments.top} not in {arguments.json}")
        count = write_netlist(design, arguments.top, cell_pins, arguments.output)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    print(f"spice_netlist: {count} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
