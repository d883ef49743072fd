#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path

import wire_estimate

POWER_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
RAILS = {"1": "vddd", "0": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell library not found: {path}")

    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def port_bit_names(name, width, offset=0):
    # dec[3] becomes dec3, dacp2[5] becomes dacp2_5
    if width == 1 and offset == 0:
        return [name]
    separator = "_" if name[-1].isdigit() else ""
    return [f"{name}{separator}{offset + index}" for index in range(width)]


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def node_names(module):
    nodes = {}

    # ports first, bit 0 first
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        names = port_bit_names(name, len(bits), port.get("offset", 0))
        for bit, bit_name in zip(bits, names):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {bit_name} share one net")
            nodes[bit] = bit_name
            ports.append(bit_name)

    # Internal nets take their shortest readable name. Names made by Yosys and
    # names that collide fall back to a numbered node.
    candidates = {}
    for name, net in module["netnames"].items():
        readable = not name.startswith("$") and not net.get("hide_name", 0)
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in nodes or not readable:
                continue
            label = spice_name(f"{name}_{index}" if len(net["bits"]) > 1 else name)
            candidates.setdefault(bit, []).append(label)

    used = set(ports) | set(RAILS.values())
    for bit, labels in sorted(candidates.items()):
        for label in sorted(labels, key=lambda label: (label.count("_"), len(label), label)):
            if label not in used:
                nodes[bit] = label
                used.add(label)
                break
    return ports, nodes, used


def net_fanouts(module):
    """Loads of every net bit: its cell pins and port bits, less the one that drives it."""
    pins = {}
    for port in module["ports"].values():
        for bit in port["bits"]:
            if isinstance(bit, int):
                pins[bit] = pins.get(bit, 0) + 1
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int):
                    pins[bit] = pins.get(bit, 0) + 1
    return {bit: count - 1 for bit, count in pins.items() if count > 1}


def convert(netlist, cell_pins, top, source, cell_area):
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise NetlistError(f"module {top} not in the Yosys netlist") from None

    ports, nodes, used = node_names(module)

    def unique(label):
        while label in used:
            label += "_"
        used.add(label)
        return label

    def node(bit):
        if isinstance(bit, int):
            if bit not in nodes:
                nodes[bit] = unique(f"n{bit}")
            return nodes[bit]
        if bit in RAILS:
            return RAILS[bit]
        raise NetlistError(f"undriven or unknown bit {bit!r}")

    instances = []
    for index, (name, cell) in enumerate(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in cell_pins:
            raise NetlistError(f"cell {name} has type {cell_type}, which the cell library lacks")
        pins = cell_pins[cell_type]
        connections = cell["connections"]
        directions = dict(cell.get("port_directions", {}))
        if cell_type in netlist["modules"]:
            library_ports = netlist["modules"][cell_type].get("ports", {})
            directions.update({pin: port["direction"] for pin, port in library_ports.items()})

        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {name} ({cell_type}) has pins {sorted(extra)} not in the library")

        row = []
        for pin in pins:
            if pin in POWER_PINS:
                row.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                # an unused output, such as the spare side of a tie cell
                if directions.get(pin) == "output":
                    row.append(unique(spice_name(f"open_{index}_{pin}")))
                    continue
                raise NetlistError(f"cell {name} ({cell_type}) leaves pin {pin} open")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits")
            row.append(node(bits[0]))
        instances.append(f"X{index} {' '.join(row)} {cell_type}")

    # wire estimate
    wires = []
    total = 0.0
    fanouts = net_fanouts(module)
    order = {name: index for index, name in enumerate(ports)}
    for bit in sorted(fanouts, key=lambda bit: (order.get(node(bit), len(order)), node(bit))):
        capacitance = round(wire_estimate.wire_capacitance_ff(fanouts[bit], cell_area), 3)
        total += capacitance
        wires.append(f"cwire_{node(bit)} {node(bit)} vss {capacitance:.3f}f")

    header = [f"* Generated by tools/yosys_to_spice.py from {source}, do not edit",
              f"* {len(instances)} cells of sky130_fd_sc_hd"]
    header += [f"* {line}" for line in wire_estimate.describe(cell_area)]
    header.append(f"* {len(wires)} nets, {total:.1f} fF of estimated wire in all")
    subckt = [f".subckt {top}"]
    for start in range(0, len(ports), 12):
        subckt.append("+ " + " ".join(ports[start:start + 12]))
    subckt.append("+ vddd vss")
    return "\n".join(header + [""] + subckt + instances + ["", "* wires"] + wires
                     + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("--cells", type=Path, required=True, help="kit SPICE cell library")
    parser.add_argument("--stat", type=Path, required=True,
                        help="Yosys stat -liberty report with the cell area")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(args.netlist.read_text())
        cell_area = wire_estimate.read_cell_area(args.stat, args.top)
        text = convert(netlist, read_cell_pins(args.cells), args.top, args.netlist.name, cell_area)
    except (OSError, ValueError, NetlistError) as error:
        print(f"yosys_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
