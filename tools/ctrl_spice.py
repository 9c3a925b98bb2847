#!/usr/bin/env python3
"""Supervisor gate-level netlist to SPICE."""

import argparse
import os
import re
import sys

PORTS = {"clk": "CKS", "up": "UPS", "rst_n": "RSTB", "clk_ok": "CKOK", "range": "RNGS", "pg": "PG"}
SUPPLIES = {"VDD": "VOUT", "VSS": "VSS"}
TIES = {"0": "sg13g2_tielo", "1": "sg13g2_tiehi"}


def fail(message):
    print(f"ctrl_spice: {message}", file=sys.stderr)
    sys.exit(1)


def read_kit(path):
    """Return each kit cell's port order."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        fail(f"no subcircuits in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def net_name(expression):
    """Map one Verilog net bit or constant to a SPICE node name."""
    expression = expression.strip()
    constant = re.fullmatch(r"1'[bh]([01])", expression)
    if constant:
        return "const" + constant.group(1)
    if expression.startswith("\\"):
        expression = expression[1:]
    bit = re.fullmatch(r"([A-Za-z_][\w$.]*)\s*\[\s*(\d+)\s*\]", expression)
    if bit:
        return f"{bit.group(1)}_{bit.group(2)}".replace(".", "_").replace("$", "_")
    if not re.fullmatch(r"[A-Za-z_][\w$.\[\]]*", expression):
        fail(f"cannot map net expression '{expression}'")
    return re.sub(r"[^\w]", "_", expression)


def parse(path):
    """Return the module's port names, instances and assignments."""
    text = strip_comments(open(path).read())
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if modules != ["rail_ctrl"]:
        fail(f"expected one module rail_ctrl in {path}, found {modules}")
    header = re.search(r"module\s+rail_ctrl\s*\((.*?)\)\s*;", text, re.S)
    ports = [p.strip() for p in header.group(1).split(",")]
    if sorted(ports) != sorted(PORTS):
        fail(f"ports {ports} differ from {sorted(PORTS)}")
    body = text[header.end():text.index("endmodule")]

    assigns = []
    for left, right in re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        if "{" in left or "{" in right:
            fail(f"concatenation in 'assign {left} = {right}' is not handled")
        assigns.append((net_name(left), net_name(right)))

    instances = []
    pattern = re.compile(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, pins in pattern.findall(body):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)", pins, re.S):
            connections[pin] = net_name(net) if net else None
        instances.append((cell, name.lstrip("\\"), connections))
    if not instances:
        fail(f"no sg13g2 cells in {path}")

    return ports, instances, assigns


def resolve(assigns):
    """Merge nets joined by assignments, keeping ports and constants as names."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def rank(node):
        if node in PORTS:
            return 0
        if node.startswith("const"):
            return 1
        return 2

    for left, right in assigns:
        a, b = find(left), find(right)
        if a == b:
            continue
        if rank(a) < 2 and rank(b) < 2:
            fail(f"assignment joins {a} and {b}")
        keep, drop = (a, b) if rank(a) <= rank(b) else (b, a)
        parent[drop] = keep
    return find


WRAPPER = """\
// Supervisor wrapper for d_cosim
module rail_ctrl_cosim (input [0:4] in, output [0:0] out);
  rail_ctrl ctrl (.clk(in[0]), .up(in[1]), .rst_n(in[2]), .clk_ok(in[3]), .range(in[4]),
                  .pg(out[0]));
endmodule
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("--spice", help="write the transistor view here")
    parser.add_argument("--wrapper", help="write the d_cosim wrapper here")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    print(f"ctrl_spice: reading {args.netlist}")
    ports, instances, assigns = parse(args.netlist)

    # Write the wrapper with one input and one output vector
    # Separate ports can reach d_cosim in another order than declared, so the pins go in
    # vectors, most significant bit first.
    if args.wrapper:
        with open(args.wrapper, "w") as handle:
            handle.write(WRAPPER)
        print(f"ctrl_spice: wrote {args.wrapper}")
    if not args.spice:
        return

    kit = read_kit(args.kit)
    find = resolve(assigns)

    # Map each instance's pins in the kit's port order
    lines = []
    used = set()
    constants = set()
    for cell, name, connections in instances:
        if cell not in kit:
            fail(f"cell {cell} is not in {args.kit}")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in connections:
                fail(f"{name} ({cell}) leaves pin {pin} out")
            net = connections[pin]
            if net is None:
                net = f"open_{name}_{pin}"
            else:
                net = find(net)
            if net.startswith("const"):
                constants.add(net[-1])
            nodes.append(PORTS.get(net, net))
        extra = set(connections) - set(kit[cell])
        if extra:
            fail(f"{name} ({cell}) has pins {sorted(extra)} that the kit cell lacks")
        used.add(cell)
        label = re.sub(r"[^\w]", "_", name)
        lines.append(f"X{label} {' '.join(nodes)} {cell}")

    # Drive constants from the kit's tie cells
    for value in sorted(constants):
        cell = TIES[value]
        used.add(cell)
        lines.append(f"Xtie{value} const{value} VOUT VSS {cell}")

    # Estimate wire loads, 2 fF a net and 1 fF for each pin past the first
    pins = {}
    for line in lines:
        for node in line.split()[1:-1]:
            if node not in SUPPLIES.values():
                pins[node] = pins.get(node, 0) + 1
    wires = [f"CW{index} {node} VSS {1 + pins[node]}f"
             for index, node in enumerate(sorted(pins))]

    # Write the subcircuit
    # The kit cells are left out. signoff takes them from the kit's own SPICE.
    with open(args.spice, "w") as handle:
        handle.write("* Supervisor logic, transistor view\n")
        handle.write(f"* Written by tools/ctrl_spice.py from {args.netlist} and {args.kit}\n\n")
        handle.write(".subckt rail_ctrl VOUT VSS CKS UPS RSTB CKOK RNGS PG\n")
        handle.write("\n".join(lines) + "\n\n")
        handle.write("\n".join(wires) + "\n")
        handle.write(".ends rail_ctrl\n")
    print(f"ctrl_spice: wrote {args.spice}, {len(instances)} cells of {len(used)} kinds,"
          f" {len(wires)} wire loads")


if __name__ == "__main__":
    main()
