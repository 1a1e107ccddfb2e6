#!/usr/bin/env python3
"""Writes the synthesised sequencer as a SPICE subcircuit of SG13G2 standard cells."""

import json
import re
import sys
from pathlib import Path

KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
PORTS = ["clk", "pd", "en", "cco", "clean", "pre", "ready"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# Wire estimate from the kit's 0_1k wire-load table: length in um by fan-out, 0.1 fF/um
FANOUT_LENGTH = [(1, 6.43), (5, 38.56), (20, 146.8)]
SLOPE_UM = 7.387
CAP_FF_PER_UM = 0.1


def kit_pin_orders():
    orders = {}
    for line in CELL_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            orders[words[1]] = words[2:]
    return orders


def wire_length(fanout):
    for (low, low_um), (high, high_um) in zip(FANOUT_LENGTH, FANOUT_LENGTH[1:]):
        if fanout <= high:
            return low_um + (high_um - low_um) * (fanout - low) / (high - low)
    return FANOUT_LENGTH[-1][1] + SLOPE_UM * (fanout - FANOUT_LENGTH[-1][0])


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def main(json_path="build/sequencer.json", spice_path="build/sequencer.spice"):
    module = json.loads(Path(json_path).read_text())["modules"]["sequencer"]
    orders = kit_pin_orders()

    # Net names: ports first, then public wires, then numbered nets
    names = {}
    for port in PORTS:
        names[module["ports"][port]["bits"][0]] = port
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} on a cell pin: every constant must come from a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    sinks = {}
    errors = []
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            errors.append(f"{cell_name}: {kind} is no kit cell")
            continue
        signal_pins = [pin for pin in orders[kind] if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(cell["connections"]):
            errors.append(f"{cell_name}: pins {sorted(cell['connections'])} against kit {signal_pins}")
            continue
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bit = cell["connections"][pin][0]
            nodes.append(net(bit))
            if cell["port_directions"][pin] == "input":
                sinks[bit] = sinks.get(bit, 0) + 1
        lines.append(f"X{spice_name(cell_name)} {' '.join(nodes)} {kind}")
    if errors:
        sys.exit("\n".join(errors))

    caps = []
    for bit, fanout in sorted(sinks.items(), key=lambda item: names[item[0]]):
        farads = wire_length(fanout) * CAP_FF_PER_UM
        caps.append(f"Cw_{names[bit]} {names[bit]} vss {farads:.2f}f")

    cells = sorted(cell["type"] for cell in module["cells"].values())
    with open(spice_path, "w") as out:
        out.write("* Wake-up sequencer, synthesised to SG13G2 standard cells by flow/synth.ys\n")
        out.write(f"* {len(cells)} cells, {sum(kind.startswith('sg13g2_dfrbp') for kind in cells)} of them flops\n")
        out.write(f".subckt sequencer {' '.join(PORTS)} vdd vss\n")
        out.write("\n".join(lines) + "\n")
        out.write("* wire estimate, kit 0_1k wire-load table\n")
        out.write("\n".join(caps) + "\n")
        out.write(".ends sequencer\n")
    print(f"{spice_path}: {len(cells)} cells, port order checked against {CELL_SPICE.name}")


if __name__ == "__main__":
    main(*sys.argv[1:])
