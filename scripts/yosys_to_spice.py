#!/usr/bin/env python3
"""Write a SPICE subcircuit of kit standard cells from a Yosys JSON netlist.

The kit's cell netlists give their transistors no junction areas, and nothing carries the wiring between
cells. The output therefore holds a copy of each cell that the netlist uses, each transistor with the
junction areas that the project's own schematics take (0.29 um of diffusion beyond the gate on each side),
and an estimated wire load on each net of the block.
"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.netlist import NetlistError, number  # noqa: E402

SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}

# diffusion length beyond the gate, as in the project's schematics (um)
DIFFUSION = 0.29
# wire estimate of a net between cells: a few tens of um of local metal in a block of about 30 cells
WIRE_FF = 1.0
CONSTANT_NETS = {"0": "vss", "1": "vddd"}


def read_cells(spice_path):
    """Every .subckt of the kit's SPICE file: its pin order and its lines, continuation lines joined."""
    lines = []
    for raw in Path(spice_path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    name = None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = {"pins": [field for field in fields[2:] if "=" not in field], "lines": [line]}
        elif name is not None:
            cells[name]["lines"].append(line)
            if fields and fields[0].lower() == ".ends":
                name = None
    if not cells:
        raise SystemExit(f"no .subckt found in {spice_path}")
    return cells


def spice_number(text, where):
    """A SPICE number with its scale suffix."""
    try:
        return number(text)
    except NetlistError:
        raise SystemExit(f"{where}: cannot read the number {text!r}") from None


def with_junctions(line, where):
    """A kit transistor line with drain and source areas and perimeters added, in the deck's units."""
    fields = line.split()
    params = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if not fields[0].upper().startswith("X") or "w" not in params or "l" not in params:
        raise SystemExit(f"{where}: not a transistor line with w and l: {line}")
    if {"ad", "as", "pd", "ps"} & params.keys():
        raise SystemExit(f"{where}: the kit's line already has junction areas: {line}")
    width = spice_number(params["w"], where)
    return (
        f"{line} ad={DIFFUSION * width:.6g} as={DIFFUSION * width:.6g}"
        f" pd={2 * (width + DIFFUSION):.6g} ps={2 * (width + DIFFUSION):.6g}"
    )


def cell_copy(name, cell):
    """One cell's subcircuit with junction areas on each transistor."""
    out = []
    for line in cell["lines"]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            out.append(line)
        else:
            out.append(with_junctions(line, name))
    return out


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
    cells = read_cells(cell_spice)

    nodes, order = port_nodes(module["ports"])
    for supply in ("vddd", "vss"):
        if supply in order:
            raise SystemExit(f"port {supply} clashes with the supply nets")
    names = net_names(module, nodes)

    instances = []
    used = set()
    nets = set()
    kinds = set()
    for number, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"cell {name} is a {kind}, which is not in {cell_spice}")
        instance = f"xu{number}" if cell.get("hide_name") else "x" + spice_name(name)
        if instance in used:
            raise SystemExit(f"two cells map to the instance name {instance}")
        used.add(instance)

        connections = cell["connections"]
        pins = cells[kind]["pins"]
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
        nets.update(node for node in row if node not in ("vddd", "vss"))
        kinds.add(kind)

    copies = [line for kind in sorted(kinds) for line in cell_copy(kind, cells[kind]) + [""]]
    wires = [f"cw_{node} {node} vss {WIRE_FF:g}f" for node in sorted(nets)]
    return order, instances, copies, wires


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="the kit's standard-cell SPICE file")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    netlist = json.loads(Path(args.netlist).read_text())
    order, instances, copies, wires = convert(netlist, args.cells, args.top)
    cells = Path(args.cells).resolve()

    text = [
        f"* {args.top}: generated by scripts/yosys_to_spice.py from {args.netlist}, do not edit",
        f"* the cells are copies of those in {cells}, with junction areas added",
        "",
        *copies,
        f".subckt {args.top} {' '.join(order)} vddd vss",
        *instances,
        f"* wire estimates, {WIRE_FF:g} fF a net",
        *wires,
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
