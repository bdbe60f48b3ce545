#!/usr/bin/env python3
"""Yosys gate-level netlist to a SPICE subcircuit of sky130_fd_sc_hd cells."""

import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# cell outputs that may be left open (the unused half of a tie cell, a spare Q)
OPEN_OUTPUTS = {"HI", "LO", "Q", "Q_N"}


def fail(message):
    sys.exit(f"netlist_to_spice: {message}")


def read_cell_pins(path):
    pins = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:].strip()
    if re.fullmatch(r"\d+'[bh][0-9a-fA-FxXzZ]+", token):
        fail(f"constant {token} left in the netlist (run hilomap)")
    match = re.fullmatch(r"([A-Za-z_][\w$.]*)\s*\[\s*(\d+)\s*\]", token)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if not re.fullmatch(r"[A-Za-z_][\w$.]*", token):
        fail(f"unexpected net expression {token!r}")
    return token.replace("$", "_").replace(".", "_")


def expand_port(name, ranges):
    if name not in ranges:
        return [name]
    high, low = ranges[name]
    step = -1 if high >= low else 1
    return [f"{name}_{bit}" for bit in range(high, low + step, step)]


def main():
    if len(sys.argv) != 3:
        fail("usage: netlist_to_spice.py NETLIST.v CELLS.spice")
    cell_pins = read_cell_pins(sys.argv[2])
    text = strip_comments(open(sys.argv[1]).read())

    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        fail(f"expected one module, found {len(modules)}")
    module, port_list, body = modules[0]
    ports = [port.strip() for port in port_list.split(",") if port.strip()]

    statements = [s.strip() for s in body.split(";") if s.strip()]
    ranges, directions, aliases, instances = {}, {}, [], []
    for statement in statements:
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            match = re.fullmatch(r"(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\S+)",
                                 statement)
            if not match:
                fail(f"unparsed declaration {statement!r}")
            kind, _, high, low, name = match.groups()
            if high is not None:
                ranges[name] = (int(high), int(low))
            if kind != "wire":
                directions[name] = kind
        elif words[0] == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                fail(f"unparsed assignment {statement!r}")
            aliases.append((net_name(match.group(1)), net_name(match.group(2))))
        else:
            match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
            if not match:
                fail(f"unparsed statement {statement!r}")
            cell, instance, connections = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
                if net:
                    pins[pin] = net_name(net)
            instances.append((cell, instance.lstrip("\\"), pins))

    port_nodes = []
    for port in ports:
        if port not in directions:
            fail(f"port {port} has no direction")
        port_nodes += expand_port(port, ranges)

    # merge assigned nets, keeping a port's own name
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in port_nodes and right in port_nodes:
            fail(f"ports {left} and {right} are the same net")
        if right in port_nodes:
            left, right = right, left
        parent[right] = left

    lines = [f"* {module}: {len(instances)} sky130_fd_sc_hd cells, written from {sys.argv[1]}",
             f".subckt {module} {' '.join(port_nodes)} vdd vss"]
    for cell, instance, pins in instances:
        if cell not in cell_pins:
            fail(f"cell {cell} has no subcircuit in {sys.argv[2]}")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(find(pins.pop(pin)))
            elif pin in OPEN_OUTPUTS:
                nodes.append(f"open_{instance}_{pin}")
            else:
                fail(f"pin {pin} of {instance} ({cell}) is not connected")
        if pins:
            fail(f"{instance} ({cell}) has no pins {sorted(pins)}")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
