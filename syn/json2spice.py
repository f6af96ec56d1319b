#!/usr/bin/env python3
# ============================================================================
# json2spice.py : Yosys JSON netlist to kit-ordered SPICE subcircuit
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_MAP = {"VDD": "VDDD", "VSS": "VSS"}
SUBCKT_PORTS = ["CLK", "RSTN", "CHA", "CHB", "PH1", "PH2", "PH3", "PH4",
                "GRSTN", "VDDD", "VSS"]

# Estimated wire load of a net before layout, as a fixed part plus a part
# for every cell pin that the net reaches.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


def read_kit_ports(spice_path):
    ports = {}
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def node_name(name):
    name = name.lstrip("\\").strip()
    name = re.sub(r"[\[\]\.]", "_", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return re.sub(r"_+", "_", name).strip("_") or "n"


def build_net_names(module):
    names = {}

    # Ports first
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names.setdefault(bit, port + suffix)

    # Public nets
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = node_name(net + suffix)

    # Generated nets
    count = 0
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    count += 1
                    names[bit] = f"net{count}"
    return names


def instance_names(module):
    names = {}
    count = 0
    for cell_name, cell in sorted(module["cells"].items()):
        if cell.get("hide_name", 0):
            count += 1
            names[cell_name] = f"xcell{count}"
        else:
            names[cell_name] = "x" + node_name(cell_name)
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="intac_clkgen")
    parser.add_argument("--ports", help="subcircuit ports in order, supplies last")
    parser.add_argument("--no-wire-load", action="store_true")
    args = parser.parse_args()

    design = json.loads(Path(args.json_netlist).read_text())
    module = design["modules"][args.top]
    kit_ports = read_kit_ports(args.kit_spice)
    names = build_net_names(module)
    instances = instance_names(module)

    # Port order check
    subckt_ports = args.ports.split() if args.ports else SUBCKT_PORTS
    logic_ports = [p for p in subckt_ports if p not in SUPPLY_MAP.values()]
    if args.ports:
        matches = sorted(module["ports"]) == sorted(logic_ports)
    else:
        matches = list(module["ports"]) == logic_ports
    if not matches:
        sys.exit(f"port order {list(module['ports'])} differs from {logic_ports}")

    lines = []
    pin_count = {}
    errors = []

    # Cell instances
    for cell_name, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in kit_ports:
            errors.append(f"{cell_name}: {cell_type} is not a kit cell")
            continue
        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY_MAP:
                nodes.append(SUPPLY_MAP[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if cell["port_directions"].get(pin, "output") == "output":
                    nodes.append(f"{instances[cell_name]}_{pin}_open")
                    continue
                errors.append(f"{cell_name}: input {pin} is unconnected")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                errors.append(f"{cell_name}: {pin} is tied to constant {bit}")
                continue
            nodes.append(names[bit])
            pin_count[names[bit]] = pin_count.get(names[bit], 0) + 1
        lines.append(f"{instances[cell_name]} {' '.join(nodes)} {cell_type}")

    if errors:
        sys.exit("\n".join(errors))

    # Wire loads
    loads = []
    if not args.no_wire_load:
        for net, count in sorted(pin_count.items()):
            if net in SUPPLY_MAP.values():
                continue
            value = WIRE_BASE_FF + WIRE_PER_PIN_FF * count
            loads.append(f"xcw_{net} {net} VSS cparasitic c={value:g}f")

    rule = "* " + "=" * 76
    text = [
        rule,
        f"* {Path(args.output).name} : {args.top} cells from Yosys",
        rule,
        "",
        f".subckt {args.top} {' '.join(subckt_ports)}",
        *lines,
    ]
    if loads:
        text += ["", "* estimated wire loads", *loads]
    text += [f".ends {args.top}", ""]
    Path(args.output).write_text("\n".join(text))


if __name__ == "__main__":
    main()
