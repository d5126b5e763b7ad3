#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# Output pins of sky130_fd_sc_hd cells, which may be left open (the tie cell's unused LO or HI)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}


def kit_ports(spice_path):
    """Port order of every cell in the kit's SPICE library."""
    ports = {}
    text = Path(spice_path).read_text()
    for name, rest in re.findall(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[name] = [word for word in rest.split() if "=" not in word]
    return ports


def parse(verilog):
    """The module's name, port list, instances and net aliases."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        raise ValueError(f"expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [word.strip() for word in port_text.split(",") if word.strip()]
    instances, aliases = [], {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire|inout)\b", statement):
            if re.search(r"\[\d+:\d+\]", statement) and statement.startswith(("input", "output", "inout")):
                raise ValueError(f"bus port not supported: {statement}")
            continue
        if statement.startswith("assign "):
            left, right = (side.strip() for side in statement[len("assign "):].split("="))
            aliases[left] = right
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\?[\w$.\[\]]+)\s*\((.*)\)", statement)
        if not match or not re.fullmatch(r"\s*(\.\w+\s*\([^()]*\)(\s*,\s*\.\w+\s*\([^()]*\))*)?\s*", match[3]):
            raise ValueError(f"unparsed statement: {statement}")
        cell, instance, connections = match.groups()

        # Tap and fill cells of a placed netlist have no signal pins
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
        if any(not net for net in pins.values()):
            raise ValueError(f"instance {instance} has an empty connection")
        instances.append((cell, instance, pins))
    return name, ports, instances, aliases


def net_name(net, aliases):
    seen = set()
    while net in aliases and net not in seen:
        seen.add(net)
        net = aliases[net]
    constants = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vdd", "1'h1": "vdd"}
    if net in constants:
        return constants[net]
    if "'" in net:
        raise ValueError(f"unsupported constant {net}")
    name = re.sub(r"\W", "_", net.replace("\\", "")).strip("_")
    if not name:
        raise ValueError(f"net or instance name {net!r} has no letter or digit")
    return name if name[0].isalpha() else f"n{name}"


def convert(verilog, kit_spice, title, order=None):
    name, ports, instances, aliases = parse(verilog)
    library = kit_ports(kit_spice)

    # Put the ports in the order that the level above instantiates them
    if order is not None:
        if sorted(order) != sorted(ports):
            raise ValueError(f"ports {' '.join(order)} are not those of {name}: {' '.join(ports)}")
        ports = list(order)

    # Name an internal net after the port that Yosys assigned it to
    for port in ports:
        target = aliases.get(port)
        if target is None:
            continue
        if target in ports or "'" in target:
            raise ValueError(f"port {port} is assigned from {target}; a buffer or tie cell is needed")
        del aliases[port]
        aliases[target] = port
    lines = [f"* {title}", f".subckt {name} vdd vss {' '.join(ports)}"]
    names = set()
    for cell, instance, pins in instances:
        if cell not in library:
            raise ValueError(f"{cell} is not a cell of {kit_spice}")
        label = net_name(instance, {})
        if label in names:
            raise ValueError(f"two instances are both named {label} once escaped")
        names.add(label)
        unknown = set(pins) - set(library[cell])
        if unknown:
            raise ValueError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for port in library[cell]:
            if port in POWER:
                nodes.append(POWER[port])
            elif port in pins:
                nodes.append(net_name(pins[port], aliases))
            elif port in OUTPUT_PINS:
                nodes.append(f"open_{label}_{port}")
            else:
                raise ValueError(f"{instance}: pin {port} of {cell} is not connected")
        lines.append(f"x{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--ports", help="port order of the subcircuit, space-separated (default: the module's)")
    parser.add_argument("--kit", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args(argv)
    order = args.ports.split() if args.ports else None
    try:
        text = convert(Path(args.verilog).read_text(), args.kit,
                       f"{Path(args.verilog).stem} as sky130_fd_sc_hd cells, generated by tools/seq2spice.py", order)
    except (OSError, ValueError) as error:
        print(f"seq2spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    count = text.count("\nx")
    print(f"seq2spice: {count} cells into {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
