#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_NODES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 3:
                raise NetlistError(f"malformed .subckt line in {path}: {line!r}")
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def node_name(name):
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.lower()


def port_nodes(module):
    ports = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} has direction {port['direction']}")
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} bit {index} is tied to constant {bit!r}")
            label = name if len(port["bits"]) == 1 else f"{name}{index}"
            ports.append((node_name(label), bit, port["direction"]))
    return ports


def bit_names(module, ports):
    names = {}
    for label, bit, _ in ports:
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {label} share one net; a buffer is needed")
        names[bit] = label

    taken = set(names.values()) | set(SUPPLY_NODES.values())
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            label = node_name(name if len(net["bits"]) == 1 else f"{name}_{index}")
            if label in taken:
                continue
            names[bit] = label
            taken.add(label)
    return names


def convert(design, cell_pins, top, subckt):
    if top not in design["modules"]:
        raise NetlistError(f"module {top} not in the yosys netlist")
    module = design["modules"][top]
    ports = port_nodes(module)
    names = bit_names(module, ports)

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} left in the netlist; tie cells must drive it")
        return names.setdefault(bit, f"n{bit}")

    instances = []
    drivers = {}
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in cell_pins:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, which is not a kit cell")
        pins = cell_pins[cell_type]
        directions = cell.get("port_directions", {})
        connections = cell["connections"]

        for pin in connections:
            if pin not in pins or pin in SUPPLY_NODES:
                raise NetlistError(f"cell {cell_name} ({cell_type}) has no pin {pin}")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of cell {cell_name} ({cell_type}) is unconnected")
                nodes.append(f"x{index}_{pin.lower()}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is {len(bits)} bits wide")
            node = net(bits[0])
            if directions.get(pin) == "output":
                if node in drivers:
                    raise NetlistError(f"net {node} has two drivers, {drivers[node]} and {cell_name}")
                drivers[node] = cell_name
            nodes.append(node)
        instances.append(f"x{index} " + " ".join(nodes) + f" {cell_type}")

    for label, _, direction in ports:
        if direction == "output" and label not in drivers:
            raise NetlistError(f"output {label} is not driven by a cell")

    port_list = " ".join(label for label, _, _ in ports) + " vdd vss"
    lines = [f".subckt {subckt} {port_list}", *instances, f".ends {subckt}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("cells", help="kit standard cell SPICE library")
    parser.add_argument("output")
    parser.add_argument("--top", default="riblattice_seq")
    parser.add_argument("--subckt", default="riblattice_seq_gates")
    args = parser.parse_args(argv)

    design = json.loads(Path(args.netlist).read_text())
    text = convert(design, read_cell_pins(args.cells), args.top, args.subckt)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"gates_to_spice: {error}")
