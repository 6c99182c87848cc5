#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}
SUPPLY_PORTS = ["vdd", "vss"]
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def default_cell_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def read_cell_pins(path):
    """Return {cell name: [pins in subcircuit order]} from the kit SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    # join continuation lines before looking for .subckt cards
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"no subcircuits found in cell library {path}")
    return cells


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"netlist {path} holds no modules")

    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"cannot tell the top module in {path}, pass --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    return top, modules[top], cell_directions(modules)


def cell_directions(modules):
    """{cell type: {pin: direction}} of the empty modules that read_liberty -lib writes"""
    directions = {}
    for name, module in modules.items():
        ports = module.get("ports") if isinstance(module, dict) else None
        if isinstance(ports, dict):
            directions[name] = {pin: port.get("direction") for pin, port in ports.items()
                                if isinstance(port, dict)}
    return directions


def net_name(bit, port_of_bit):
    if isinstance(bit, str):
        if bit in CONSTANT_NETS:
            return CONSTANT_NETS[bit]
        raise NetlistError(f"constant '{bit}' cannot be mapped to a net")
    if bit in port_of_bit:
        return port_of_bit[bit]
    return f"n{bit}"


def build_subcircuit(module, top, cell_pins, expected_ports=None, directions=None):
    """Return (ports, instances), each instance a (cell, [nets in kit pin order]).

    expected_ports sets the port order, since the frontend may list the ports in another.
    """
    ports = module.get("ports", {})
    names = list(ports)
    if expected_ports is not None:
        expected = list(expected_ports)
        if sorted(names) != sorted(expected) or len(set(expected)) != len(expected):
            raise NetlistError(f"ports of {top} are {' '.join(names)}, "
                               f"expected {' '.join(expected)}")
        names = expected
    directions = directions or {}
    for supply in SUPPLY_PORTS:
        if supply in names:
            raise NetlistError(f"port {supply} clashes with the supply port of the same name")

    # a port is one net, so every port needs its own single, non-constant bit
    port_of_bit = {}
    for name, port in ports.items():
        bits = port.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {name} has {len(bits)} bits, only scalar ports are handled")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to constant '{bit}'")
        if bit in port_of_bit:
            raise NetlistError(f"ports {port_of_bit[bit]} and {name} are the same net, "
                               "insert a buffer in synthesis")
        port_of_bit[bit] = name

    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} contains no cells")

    instances = []
    driven = set()
    for index, (instance, cell) in enumerate(cells.items(), start=1):
        kind = cell.get("type", "")
        if not kind.startswith(CELL_PREFIX) or kind not in cell_pins:
            raise NetlistError(f"cell {instance} of type {kind} is not a kit cell")
        connections = cell.get("connections", {})
        pin_directions = dict(directions.get(kind, {}))
        pin_directions.update(cell.get("port_directions", {}))
        signal_pins = [pin for pin in cell_pins[kind] if pin not in POWER_NETS]

        extra = set(connections) - set(signal_pins)
        if extra:
            raise NetlistError(f"cell {instance} ({kind}) has unknown pins {sorted(extra)}")

        nets = []
        for pin in cell_pins[kind]:
            if pin in POWER_NETS:
                nets.append(POWER_NETS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                # unused output, such as a flop's Q_N
                if pin not in connections and pin_directions.get(pin) == "output":
                    nets.append(f"x{index}_{pin.lower()}")
                    continue
                raise NetlistError(f"pin {pin} of cell {instance} ({kind}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {instance} ({kind}) has {len(bits)} bits")
            if pin_directions.get(pin) == "output":
                if isinstance(bits[0], str):
                    raise NetlistError(f"output {pin} of cell {instance} is tied to a constant")
                driven.add(bits[0])
            nets.append(net_name(bits[0], port_of_bit))
        instances.append((kind, nets))

    for name, port in ports.items():
        if port.get("direction") == "output" and port["bits"][0] not in driven:
            raise NetlistError(f"output port {name} is not driven by any cell")

    return names + SUPPLY_PORTS, instances


def format_subcircuit(top, ports, instances, source):
    # the subcircuit card stays on the first line because every file in cir/ starts with it
    lines = [f".subckt {top} {' '.join(ports)}",
             f"* generated by rtl/netlist_to_spice.py from {source}, do not edit"]
    for index, (kind, nets) in enumerate(instances, start=1):
        lines.append(f"x{index} {' '.join(nets)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the marked top)")
    parser.add_argument("--cells", default=default_cell_library(),
                        help="kit cell SPICE file (default: from $PDK_ROOT)")
    parser.add_argument("--ports", help="the module's ports in the order to write them, space separated, "
                        "without supplies")
    args = parser.parse_args(argv)

    try:
        if not args.cells:
            raise NetlistError("no cell library, set PDK_ROOT or pass --cells")
        cell_pins = read_cell_pins(args.cells)
        top, module, directions = load_module(args.netlist, args.top)
        expected = args.ports.split() if args.ports else None
        ports, instances = build_subcircuit(module, top, cell_pins, expected, directions)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    text = format_subcircuit(top, ports, instances, os.path.basename(args.netlist))
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
