"""Writes spice/corewire.spice, the drawn core's node wiring for the schematic-level benches,
from the core's extracted netlist: corewire.py EXTRACTED OUTPUT"""

import re
import sys

RING = ("ringp", "ringn", "bp", "bn")
POLE = ("v1ip", "v1in", "v1qp", "v1qn")
NODE2 = ("v2ip", "v2in", "v2qp", "v2qn")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WireError(Exception):
    pass


def value(text):
    """A SPICE number with its scale letter, such as 2.5f or 8u."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", text)
    if not match:
        raise WireError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def capacitors(lines):
    """Each capacitor of a netlist as (net, net, farads)."""
    for line in lines:
        if not line.startswith(("C", "c")):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WireError(f"a capacitor line without its value: {line.strip()}")
        yield fields[1], fields[2], value(fields[3])


def node_wiring(lines, nodes):
    """For each node, its wiring capacitance to everything but its partner, and for each pair
    (first with second, third with fourth) the capacitance between them."""
    ground = {node: 0.0 for node in nodes}
    pairs = {(nodes[0], nodes[1]): 0.0, (nodes[2], nodes[3]): 0.0}
    found = False
    for a, b, farads in capacitors(lines):
        found = True
        for pair in pairs:
            if {a, b} == set(pair):
                pairs[pair] += farads
                break
        else:
            for node in (a, b):
                if node in ground:
                    ground[node] += farads
    if not found:
        raise WireError("no wiring capacitors in the netlist")
    for node, farads in ground.items():
        if farads <= 0:
            raise WireError(f"no wiring found on {node}")
    return ground, pairs


def triode_ends(lines, least=7e-6):
    """Wiring capacitance on each end of the gm cells' triode devices, the nmos devices of at
    least 7 um length (the triodes are 8 to 9.5 um long, every other nmos 4 um or less), with
    every capacitor on the net counted, as {net: farads}."""
    ends = {}
    for line in lines:
        fields = line.split()
        if line.startswith(("X", "x")) and "sg13_lv_nmos" in fields:
            length = [value(field[2:]) for field in fields if field.startswith("l=")]
            if len(length) != 1:
                raise WireError(f"a device without one length: {line.strip()}")
            if length[0] >= least:
                for net in (fields[1], fields[3]):
                    ends.setdefault(net, 0.0)
    if not ends:
        raise WireError("no triode devices found in the netlist")
    for a, b, farads in capacitors(lines):
        for net in (a, b):
            if net in ends:
                ends[net] += farads
    return ends


def subcircuit(name, nodes, ground, pairs):
    lines = [f".subckt {name} {' '.join(nodes)} vss"]
    for node in nodes:
        lines.append(f"CW{node.upper()} {node} vss {ground[node] * 1e15:.1f}f")
    for (a, b), farads in pairs.items():
        lines.append(f"CX{a.upper()} {a} {b} {farads * 1e15:.1f}f")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        raise WireError("usage: corewire.py EXTRACTED OUTPUT")
    try:
        with open(sys.argv[1]) as netlist:
            lines = netlist.readlines()
    except OSError as err:
        raise WireError(str(err)) from err
    blocks = []
    for name, nodes in (("ringwire", RING), ("polewire", POLE), ("node2wire", NODE2)):
        blocks.append(subcircuit(name, nodes, *node_wiring(lines, nodes)))
    with open(sys.argv[2], "w") as out:
        out.write("* corewire: the drawn core's wiring of pole 1's and the ring's nodes, and of node 2's nets that\n")
        out.write("* run into it, as extracted, for the schematic-level benches\n")
        out.write("* Written by scripts/corewire.py (make corewire) from the core's extraction; do not edit.\n")
        out.write("* Wiring to every net but the node's partner is taken to vss.\n")
        out.write("\n\n".join(blocks) + "\n")


if __name__ == "__main__":
    try:
        main()
    except WireError as err:
        print(f"corewire: {err}", file=sys.stderr)
        sys.exit(1)
