#!/usr/bin/env python3
"""Write a SPICE subcircuit of kit standard cells from a Yosys JSON netlist."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vddd"}


def read_cell_pins(spice_path):
    """Pin order of every .subckt in the kit's SPICE file, continuation lines included."""
    lines = []
    for raw in Path(spice_path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise SystemExit(f"no .subckt found in {spice_path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def port_nodes(ports):
    """Subcircuit pins in declaration order, buses MSB first (hold[4] -> hold4)."""
    nodes = {}
    order = []
    for name, port in ports.items():
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            bit = bits[index]
            node = spice_name(name) + (str(index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise SystemExit(f"port {name}[{index}] is the constant {bit}: buffer it in synthesis")
            if bit in nodes:
                raise SystemExit(f"port {name}[{index}] shares its net with {nodes[bit]}: buffer it in synthesis")
            nodes[bit] = node
            order.append(node)
    return nodes, order


def net_names(module, nodes):
    """Names for the remaining nets: public names first, then n1, n2, ..."""
    names = dict(nodes)
    used = set(names.values()) | {"vddd", "vss"}
    public = sorted((name, info) for name, info in module["netnames"].items() if not info.get("hide_name"))
    for name, info in public:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                node = spice_name(name) + (str(index) if len(bits) > 1 else "")
                if node in used:
                    raise SystemExit(f"net {name}[{index}] and another net both map to {node}")
                names[bit] = node
                used.add(node)

    count = 0
    for info in module["netnames"].values():
        for bit in info["bits"]:
            if isinstance(bit, int) and bit not in names:
                count += 1
                while f"n{count}" in used:
                    count += 1
                names[bit] = f"n{count}"
                used.add(names[bit])
    return names


def node_of(bit, names, where):
    if isinstance(bit, str):
        if bit not in CONSTANT_NETS:
            raise SystemExit(f"{where} is driven by '{bit}', which has no SPICE form")
        return CONSTANT_NETS[bit]
    if bit not in names:
        raise SystemExit(f"{where} is on net {bit}, which has no name in the netlist")
    return names[bit]


def convert(netlist, cell_spice, top):
    modules = netlist["modules"]
    if top not in modules:
        raise SystemExit(f"module {top} not found in the netlist")
    module = modules[top]
    cell_pins = read_cell_pins(cell_spice)

    nodes, order = port_nodes(module["ports"])
    for supply in ("vddd", "vss"):
        if supply in order:
            raise SystemExit(f"port {supply} clashes with the supply nets")
    names = net_names(module, nodes)

    instances = []
    used = set()
    for number, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise SystemExit(f"cell {name} is a {kind}, which is not in {cell_spice}")
        instance = f"xu{number}" if cell.get("hide_name") else "x" + spice_name(name)
        if instance in used:
            raise SystemExit(f"two cells map to the instance name {instance}")
        used.add(instance)

        connections = cell["connections"]
        pins = cell_pins[kind]
        missing = [pin for pin in pins if pin not in connections and pin not in SUPPLY_PINS]
        extra = [pin for pin in connections if pin not in pins]
        if missing or extra:
            raise SystemExit(f"{name} ({kind}): pins missing {missing}, unknown {extra}")

        row = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                row.append(SUPPLY_PINS[pin])
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise SystemExit(f"{name}.{pin} has {len(bits)} bits")
            row.append(node_of(bits[0], names, f"{name}.{pin}"))
        instances.append(f"{instance} {' '.join(row)} {kind}")

    return order, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="the kit's standard-cell SPICE file")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    netlist = json.loads(Path(args.netlist).read_text())
    order, instances = convert(netlist, args.cells, args.top)
    cells = Path(args.cells).resolve()

    text = [
        f"* {args.top}: generated by scripts/yosys_to_spice.py from {args.netlist}, do not edit",
        f".include \"{cells}\"",
        "",
        f".subckt {args.top} {' '.join(order)} vddd vss",
        *instances,
        f".ends {args.top}",
        "",
    ]
    output = Path(args.output)
    temporary = output.with_suffix(output.suffix + ".tmp")
    temporary.write_text("\n".join(text))
    temporary.replace(output)
    print(f"{output}: {len(instances)} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
