#!/usr/bin/env python3
"""Turn the mapped Yosys JSON of bomret_logic into a SPICE subcircuit and a
structural Verilog netlist, both with the port order of the RTL."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N"}


def rtl_ports(path, module):
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(r"\bmodule\s+" + module + r"\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not match:
        sys.exit(f"module {module} not found in {path}")

    ports = []
    direction, width = None, 1
    for item in match.group(2).split(","):
        words = item.split()
        if not words:
            continue
        head = re.match(r"\s*(input|output|inout)\b\s*(?:logic|wire|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*$", item)
        if head:
            direction = head.group(1)
            width = abs(int(head.group(2)) - int(head.group(3))) + 1 if head.group(2) else 1
            name = head.group(4)
        else:
            name = item.strip()
            if not re.fullmatch(r"\w+", name) or direction is None:
                sys.exit(f"cannot parse port declaration '{item.strip()}'")
        ports.append((name, direction, width))
    return ports


def kit_pins(path):
    pins = {}
    with open(path) as kit:
        lines = kit.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def write_spice(path, top, title, ports, instances, pins, spice_name):
    with open(path, "w") as out:
        out.write(f"* {title}\n")
        out.write(f".subckt {top}")
        for start in range(0, len(ports), 12):
            out.write((" " if start == 0 else "\n+ ") + " ".join(ports[start:start + 12]))
        out.write("\n+ vdd vss\n")
        for name, kind, connections in instances:
            nodes = [SUPPLY[pin] if pin in SUPPLY else spice_name[connections[pin][0]] for pin in pins[kind]]
            out.write(f"X{name} {' '.join(nodes)} {kind}\n")
        out.write(f".ends {top}\n")


def cone(instances, outputs, ports):
    """Instances in the fan-in cone of the named output ports, in netlist order."""
    driver = {}
    for index, (_, _, connections) in enumerate(instances):
        for pin, bits in connections.items():
            if pin in OUTPUT_PINS:
                driver[bits[0]] = index
    missing = [name for name in outputs if name not in ports or ports[name]["direction"] != "output"]
    if missing:
        sys.exit(f"no output port {', '.join(missing)} for the cone")
    pending = [bit for name in outputs for bit in ports[name]["bits"]]
    kept = set()
    while pending:
        bit = pending.pop()
        index = driver.get(bit)
        if index is None or index in kept:
            continue
        kept.add(index)
        pending += [bits[0] for pin, bits in instances[index][2].items() if pin not in OUTPUT_PINS]
    return [instance for index, instance in enumerate(instances) if index in kept]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", required=True)
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice, read for pin order only")
    parser.add_argument("--top", default="bomret_logic")
    parser.add_argument("--spice", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--cone", help="comma-separated output ports whose fan-in cone is written alone")
    parser.add_argument("--cone-spice", help="SPICE file of that cone, same ports, subcircuit TOP_cone")
    args = parser.parse_args()

    module = json.load(open(args.json))["modules"][args.top]
    ports = rtl_ports(args.rtl, args.top)
    pins = kit_pins(args.kit)

    # PORTS
    if {name for name, _, _ in ports} != set(module["ports"]):
        sys.exit("port names differ between the RTL and the netlist")

    spice_name = {"0": "vss", "1": "vdd"}
    verilog_name = {"0": "1'b0", "1": "1'b1"}
    spice_ports = []
    for name, direction, width in ports:
        entry = module["ports"][name]
        if len(entry["bits"]) != width or entry["direction"] != direction:
            sys.exit(f"port {name} differs between the RTL and the netlist")
        for index, bit in enumerate(entry["bits"]):
            node = f"{name}{index}" if width > 1 else name
            if isinstance(bit, str) or bit in spice_name:
                # A constant or repeated port bit needs a driver cell, see insbuf and hilomap.
                sys.exit(f"port bit {node} is constant or shared with another port")
            spice_name[bit] = node
            verilog_name[bit] = f"{name}[{index}]" if width > 1 else name
            spice_ports.append(node)

    # INTERNAL NETS
    internal = []

    def net(bit):
        if bit not in spice_name:
            if isinstance(bit, str):
                sys.exit(f"undriven or unknown bit '{bit}'")
            spice_name[bit] = f"n{bit}"
            verilog_name[bit] = f"n{bit}"
            internal.append(f"n{bit}")
        return bit

    # CELLS
    instances = []
    for number, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {kind} is not in the kit SPICE")
        connections = {pin: bits for pin, bits in cell["connections"].items()}
        for pin, bits in connections.items():
            if len(bits) != 1:
                sys.exit(f"pin {pin} of {kind} is {len(bits)} bits wide")
            net(bits[0])
        missing = [pin for pin in pins[kind] if pin not in SUPPLY and pin not in connections]
        if missing:
            sys.exit(f"{kind} leaves pins {missing} unconnected")
        instances.append((f"u{number}", kind, connections))

    # SPICE
    write_spice(args.spice, args.top, f"{args.top} mapped to sky130_fd_sc_hd",
                spice_ports, instances, pins, spice_name)
    if args.cone:
        kept = cone(instances, [name for name in args.cone.split(",") if name], module["ports"])
        write_spice(args.cone_spice, f"{args.top}_cone",
                    f"fan-in cone of {args.cone} in {args.top}, written by scripts/logic_to_spice.py",
                    spice_ports, kept, pins, spice_name)

    # VERILOG
    with open(args.verilog, "w") as out:
        out.write(f"module {args.top} (\n")
        declarations = []
        for name, direction, width in ports:
            bus = f" [{width - 1}:0]" if width > 1 else ""
            declarations.append(f"  {direction} wire{bus} {name}")
        out.write(",\n".join(declarations) + "\n);\n\n")
        for node in internal:
            out.write(f"  wire {node};\n")
        out.write("\n")
        for name, kind, connections in instances:
            pin_list = ", ".join(f".{pin}({verilog_name[bits[0]]})" for pin, bits in connections.items())
            out.write(f"  {kind} {name} ({pin_list});\n")
        out.write("\nendmodule\n")

    print(f"{len(instances)} cells, {len(internal)} internal nets")


if __name__ == "__main__":
    main()
