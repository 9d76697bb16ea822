#!/usr/bin/env python3
"""Turn the mapped Yosys JSON of bomret_logic into a SPICE subcircuit and a
structural Verilog netlist, both with the port order of the RTL."""

import argparse
import itertools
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


def cone(instances, outputs, ports, constant=None):
    """Instances in the fan-in cone of the named output ports, in netlist order.

    The walk stops at bits in `constant`, except where such a bit is one of the
    named ports, whose driver is kept so that the port stays driven.
    """
    constant = constant or {}
    driver = {}
    for index, (_, _, connections) in enumerate(instances):
        for pin, bits in connections.items():
            if pin in OUTPUT_PINS:
                driver[bits[0]] = index
    missing = [name for name in outputs if name not in ports or ports[name]["direction"] != "output"]
    if missing:
        sys.exit(f"no output port {', '.join(missing)} for the cone")
    pending = [bit for name in outputs for bit in ports[name]["bits"]]
    port_bits = set(pending)
    kept = set()
    while pending:
        bit = pending.pop()
        index = driver.get(bit)
        if index is None or index in kept or (bit in constant and bit not in port_bits):
            continue
        kept.add(index)
        pending += [bits[0] for pin, bits in instances[index][2].items() if pin not in OUTPUT_PINS]
    return [instance for index, instance in enumerate(instances) if index in kept]


# CONSTANTS
def liberty_cells(path, kinds):
    """Output functions of each cell kind, and for a flip-flop its clear and preset, from a Liberty file."""
    text = open(path).read()
    cells = {}
    for kind in kinds:
        start = text.find(f'cell ("{kind}")')
        if start < 0:
            sys.exit(f"cell {kind} is not in {path}")
        end = text.find("\n    cell (", start + 1)
        block = text[start:end if end > 0 else len(text)]
        outputs = {}
        for pin, body in re.findall(r'pin\s*\("(\w+)"\)\s*\{(.*?)\n\s{8}\}', block, re.S):
            found = re.search(r'\bfunction\s*:\s*"([^"]*)"', body)
            if found and pin in OUTPUT_PINS:
                outputs[pin] = found.group(1)
        flop = {}
        for key in ("clear", "preset"):
            found = re.search(rf'\b{key}\s*:\s*"([^"]*)"', block)
            if found:
                flop[key] = found.group(1)
        if not outputs:
            sys.exit(f"no output function for {kind} in {path}")
        cells[kind] = {"outputs": outputs, "flop": flop}
    return cells


def evaluate(function, values):
    """A Liberty function (!, &, |, ^, parentheses) of pins given as {pin: 0 or 1}."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"not", "and", "or"}
    unknown = names - set(values)
    if unknown:
        raise KeyError(f"function {function!r} reads {', '.join(sorted(unknown))}")
    return int(bool(eval(expression, {"__builtins__": {}}, dict(values))))


def settled(function, inputs, constant):
    """The value of `function` when it is the same for every level of its inputs that are not constant, else None."""
    free = [pin for pin in inputs if inputs[pin] not in constant]
    fixed = {pin: constant[bits] for pin, bits in inputs.items() if bits in constant}
    results = {evaluate(function, {**fixed, **dict(zip(free, levels))})
               for levels in itertools.product((0, 1), repeat=len(free))}
    return results.pop() if len(results) == 1 else None


def constant_bits(instances, cells, held):
    """Every net bit that is constant once the bits in `held` ({bit: 0 or 1}) are held.

    A combinational output is constant when its function no longer depends on
    its free inputs, and a flip-flop's output when its clear or preset is
    constantly active.
    """
    constant = dict(held)
    changed = True
    while changed:
        changed = False
        for _, kind, connections in instances:
            inputs = {pin: bits[0] for pin, bits in connections.items() if pin not in OUTPUT_PINS}
            cell = cells[kind]
            state = None
            if cell["flop"]:
                for key, level in (("clear", 0), ("preset", 1)):
                    if key in cell["flop"] and settled(cell["flop"][key], inputs, constant) == 1:
                        state = level
            for pin, function in cell["outputs"].items():
                if pin not in connections or connections[pin][0] in constant:
                    continue
                if cell["flop"]:
                    value = None if state is None else {"IQ": state, "IQ_N": 1 - state}.get(function.strip())
                else:
                    value = settled(function, inputs, constant)
                if value is not None:
                    constant[connections[pin][0]] = value
                    changed = True
    return constant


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
    parser.add_argument("--hold", help="comma-separated PORT=LEVEL held for a second cone of the same outputs")
    parser.add_argument("--held-spice", help="SPICE file of the held cone, same ports, subcircuit TOP_held")
    parser.add_argument("--held-whole", help="SPICE file of the whole logic with --hold, subcircuit TOP")
    parser.add_argument("--liberty", help="Liberty of the kit's cells, read for functions, with --hold")
    args = parser.parse_args()
    if args.hold and not (args.cone and args.held_spice and args.liberty):
        sys.exit("--hold needs --cone, --held-spice and --liberty")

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
    if args.hold:
        held = {}
        for item in args.hold.split(","):
            name, _, level = item.partition("=")
            if name not in module["ports"] or module["ports"][name]["direction"] != "input" or level not in "01":
                sys.exit(f"cannot hold '{item}': not an input port held at 0 or 1")
            held.update({bit: int(level) for bit in module["ports"][name]["bits"]})
        constant = constant_bits(instances, liberty_cells(args.liberty, {kind for _, kind, _ in instances}), held)
        ports_bits = {bit for entry in module["ports"].values() for bit in entry["bits"]}
        held_name = dict(spice_name)
        held_name.update({bit: "vdd" if level else "vss" for bit, level in constant.items() if bit not in ports_bits})
        kept = cone(instances, [name for name in args.cone.split(",") if name], module["ports"], constant)
        write_spice(args.held_spice, f"{args.top}_held",
                    f"fan-in cone of {args.cone} in {args.top} with {args.hold} held, nets that are then "
                    f"constant tied to their rail, written by scripts/logic_to_spice.py",
                    spice_ports, kept, pins, held_name)
        if args.held_whole:
            outputs = [name for name, direction, _ in ports if direction == "output"]
            write_spice(args.held_whole, args.top,
                        f"{args.top} with {args.hold} held, nets that are then constant tied to their rail, "
                        f"written by scripts/logic_to_spice.py",
                        spice_ports, cone(instances, outputs, module["ports"], constant), pins, held_name)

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
