"""Write the Yosys netlist of a kit-cell design as a SPICE subcircuit with supply ports.

Yosys's own SPICE writer orders pins as the Liberty does and leaves out the
supplies, so we take each cell's pin order from the kit's SPICE instead.
"""

import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def kit_pins(spice_path):
    pins = {}
    try:
        with open(spice_path) as stream:
            for line in stream:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    pins[words[1]] = words[2:]
    except OSError as error:
        raise NetlistError(f"cannot read {spice_path}: {error.strerror}")
    if not pins:
        raise NetlistError(f"no subcircuit in {spice_path}")
    return pins


def kit_outputs(liberty_path):
    outputs = {}
    cell = pin = None
    try:
        with open(liberty_path) as stream:
            for line in stream:
                found = re.match(r'\s*(cell|pin)\s*\(\s*"?([\w]+)"?\s*\)', line)
                if found and found.group(1) == "cell":
                    cell, pin = found.group(2), None
                    outputs[cell] = set()
                elif found:
                    pin = found.group(2)
                elif cell and pin and re.match(r"\s*direction\s*:\s*\"?output", line):
                    outputs[cell].add(pin)
    except OSError as error:
        raise NetlistError(f"cannot read {liberty_path}: {error.strerror}")
    if not outputs:
        raise NetlistError(f"no cell in {liberty_path}")
    return outputs


def read_module(json_path, top):
    try:
        with open(json_path) as stream:
            design = json.load(stream)
    except OSError as error:
        raise NetlistError(f"cannot read {json_path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{json_path} is not JSON: {error}")
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"no module {top} in {json_path}")


def spice_name(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return f"{name}_{index}" if width > 1 else name


def net_names(module):
    names = {}

    # ports first, then named wires, then the rest by number
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, spice_name(name, index, len(port["bits"])))
    for name, net in module["netnames"].items():
        if name.startswith("$") or net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, spice_name(name, index, len(net["bits"])))
    return names


def write_subckt(module, top, pins, outputs):
    names = net_names(module)
    used = set(names.values()) | set(SUPPLIES)

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to constant {bit}; map constants to tie cells first")
        if bit not in names:
            names[bit] = f"n{bit}"
            if names[bit] in used:
                raise NetlistError(f"net name n{bit} is taken")
            used.add(names[bit])
        return names[bit]

    ports = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} is {port['direction']}")
        ports += [net(bit, f"port {name}") for bit in port["bits"]]
    for supply in SUPPLIES:
        if supply in ports:
            raise NetlistError(f"design port {supply} clashes with the supply port")

    lines = [f".subckt {top} {' '.join(SUPPLIES + tuple(ports))}"]
    for number, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} is not in the kit's SPICE")
        connections = cell["connections"]
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise NetlistError(f"{kind} has no pin {', '.join(sorted(unknown))} in the kit's SPICE")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {kind} has {len(bits)} bits")
                nodes.append(net(bits[0], f"pin {pin} of {kind}"))
            elif pin in outputs.get(kind, ()):
                nodes.append(f"nc_{number}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {kind} is not connected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spice_netlist.py", description=__doc__)
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE")
    parser.add_argument("liberty", help="a Liberty file of the same cells, for the direction of pins left open")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        module = read_module(args.json, args.top)
        lines = write_subckt(module, args.top, kit_pins(args.kit_spice), kit_outputs(args.liberty))
    except NetlistError as error:
        print(f"spice_netlist.py: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as stream:
        stream.write(f"* {args.top} as kit cells, written by flow/ctrl/spice_netlist.py from {args.json}\n")
        stream.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
