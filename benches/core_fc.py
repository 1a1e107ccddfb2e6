"""Filter centre with the extracted core, tuned where the core's own ring runs at 4.092 MHz."""

import os
import re
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import corewire  # noqa: E402
import deckrun  # noqa: E402
import measure  # noqa: E402
import ringmeasure  # noqa: E402

# the filter level's stand-in for the core's wiring, empty here
DRAWN = os.path.join(os.path.dirname(os.path.abspath(__file__)), "corewire_drawn.spice")

# The sign-off's netlist holds the extracted core alone, ring included. The blocks around it
# and the levels above it are read as schematics from spice/.
ABOVE = ["gm_cell", "cmfb", "negcell", "bias", "squarer", "incouple", "pole2", "pole3", "filter"]

# Both decks solve with KLU. With the extracted core's 9,500 wiring capacitors, the default
# solver spent nine tenths of a ring transient factoring, and KLU runs it about ten times faster.

# ring of the extracted core from power-down, pole 1 idle with every input at vcm
RING = """
.option method=gear reltol=1e-4 klu
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})
Vr1 range1 0 0
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
EX xi 0 vcm 0 1
Vt vt 0 {vtune}
XC xi xi xi xi xi xi xi xi v1ip v1in v1qp v1qn vt vt ringp ringn bp bn nba nbb pba pbb nbc vcm pd pdb vdd 0 core
XSQ ringp ringn cco nbc pdb vdd 0 squarer
.save v(ringp) v(ringn)
.control
tran 2n {stop} 0 2n
let d = v(ringp) - v(ringn)
wrdata {name}.txt d
.endc
"""
STOP = 8.3e-6
# least amplitude of a running ring, half the 20 mV peak-to-peak that ringcheck asks for
RUNNING = 0.01

# At slow every trial operating point of the extracted core failed gmin and source stepping,
# with singular-matrix warnings at the junctions of its rhigh chains, and with 1 TOhm from every
# node to ground they still failed at tt and ss at -40 C with 1.08 and 1.32 V. 10 GOhm lets them
# converge: it draws 60 pA from a node at 0.6 V and is nothing beside the nodes' own impedance
# at 4 MHz (about 30 kOhm).
FILTER = ".option klu rshunt=1e10\n" + deckrun.TEST_FILTER + """.control
ac lin 321 0.5e6 8.5e6
let hi = v(oip)-v(oin)
let hq = v(oqp)-v(oqn)
wrdata response.txt hi hq
.endc
"""

# The sign-off's extraction gives every transistor pre_layout=0, the kit's setting for a netlist
# whose extraction holds the capacitance between each gate and its source and drain contacts, and
# the kit's model then leaves that capacitance out of the device. Magic's rules for the kit
# extract only the metal1 fringe to the gate: between the gate of the unit A device (two 8 um
# fingers) of pole 1's Q cell that reads node 2 and its source it gives 0.44 fF, where
# pre_layout=0 takes 3.2 fF out (and 2.0 fF to its drain; 0.57 V on gate and drain, 0.25 V on
# the source, tt). The
# extracted ring ran 2.6 % faster than the same extraction at pre_layout=1 (4.068 against
# 3.963 MHz at vtune 0.7512 V, tt). The bench therefore tunes and measures twice: on the
# extraction as given (fc_mhz), and on a copy with every transistor at pre_layout=1, the kit's
# gate capacitance before layout (fc_gatecap_mhz). The copy keeps Magic's fringe as well, so
# it counts that part twice.
PRE_LAYOUT = re.compile(r"\bpre_layout=0\b")
MOS = re.compile(r"^X\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", re.I | re.M)

# first two vtunes of the lock search, around the schematic ring's lock points (0.69 to 0.83 V)
START = (0.70, 0.85)


def kit_cells():
    """.include of the kit's standard cells, which the squarer and the bias use."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise measure.MeasureError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.exists(path):
        raise measure.MeasureError(f"no standard cells at {path}")
    return f".include {path}\n.include {DRAWN}\n"


def ring_tone(vtune):
    """Settled frequency and amplitude of the extracted core's ring at one vtune."""
    name = f"ring_{vtune:.4f}"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    deck = RING.replace("{vtune}", f"{vtune:.5f}").replace("{stop}", f"{STOP:g}").replace("{name}", name)
    deckrun.run(name, kit_cells() + deck, names=ABOVE)
    t, (d,) = measure.read_wrdata(path, 1)
    freq, amplitude, _ = ringmeasure.settled_tone(t, d, deckrun.RELEASE + 20 / measure.F_CENTRE, skip=0)
    print(f"ring at vtune {vtune:.4f} V: {freq / 1e6:.4f} MHz, {1e3 * amplitude:.2f} mV")
    if amplitude < RUNNING:
        raise measure.MeasureError(f"the ring is not running at vtune {vtune:.4f} V")
    return freq, amplitude


def filter_centre(vtune):
    """Centre and width of the filter's desired response at vtune."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "response.txt")
    if os.path.exists(path):
        os.remove(path)
    deck = kit_cells() + FILTER.replace("{vlock}", f"{vtune:.5f}").replace("{range1}", "0")
    deckrun.run("filter", deck, settle=True, hold=deckrun.TEST_BYPASSED, free=("xin.",), names=ABOVE)
    freq, (hi, hq) = measure.read_wrdata(path, 2, complex_values=True)
    return measure.centre_frequency(freq, measure.complex_response(hi, hq))


def gate_charge(text):
    """The extraction's text with every transistor at pre_layout=1, and the number changed. Each
    transistor line must carry pre_layout=0 and nothing else may, or the copy would not be the
    extraction with the kit's gate capacitance."""
    devices = len(MOS.findall(text))
    marked = len(PRE_LAYOUT.findall(text))
    if devices == 0 or marked != devices:
        raise measure.MeasureError(f"{devices} transistors and {marked} pre_layout=0 marks in the extraction, "
                                   "which must be equal and not zero")
    return PRE_LAYOUT.sub("pre_layout=1", text), devices


def tuned_centre():
    """Lock vtune of the ring and the filter's centre and width there, with SIGNOFF_NETLIST's core."""
    vlock, _ = ringmeasure.lock_search(ring_tone, START, measure.F_CENTRE)
    centre, width = filter_centre(vlock)
    return vlock, centre, width


def wiring():
    """The extraction's wiring on the triode ends and on the node pairs, printed."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise measure.MeasureError("SIGNOFF_NETLIST is not set, so the extraction cannot be read")
    try:
        with open(path) as netlist:
            lines = netlist.readlines()
        ends = corewire.triode_ends(lines)
        nodes = {}
        for names in (corewire.RING, corewire.POLE):
            ground, pairs = corewire.node_wiring(lines, names)
            for (p, n), cross in pairs.items():
                # as each side of the pair sees it in differential mode
                nodes[p] = (ground[p] + ground[n]) / 2 + 2 * cross
    except (OSError, corewire.WireError) as err:
        raise measure.MeasureError(str(err)) from err
    worst = max(ends, key=ends.get)
    print(f"triode ends: {len(ends)}, the most {ends[worst] * 1e15:.1f} fF on {worst}")
    print(f"triode_end_max_ff = {ends[worst] * 1e15:.2f}")
    for node, farads in nodes.items():
        print(f"wiring_{node}_ff = {farads * 1e15:.1f}")


def main():
    wiring()
    start = time.monotonic()
    vlock, centre, width = tuned_centre()
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"fc_mhz = {centre / 1e6:.4f}")
    print(f"bw_mhz = {width / 1e6:.4f}")

    # the same on a copy of the extraction at the kit's gate capacitance, in a folder of its own
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gatecap")
    os.makedirs(folder, exist_ok=True)
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
            text, devices = gate_charge(netlist.read())
    except (KeyError, OSError) as err:
        raise measure.MeasureError(f"the extraction cannot be read: {err}") from err
    copy = os.path.join(folder, "cells.spice")
    with open(copy, "w") as out:
        out.write(text)
    print(f"{devices} transistors at pre_layout=1 in {copy}")
    os.environ["SIGNOFF_DIR"] = folder
    os.environ["SIGNOFF_NETLIST"] = copy
    vlock, centre, width = tuned_centre()
    print(f"vtune_lock_gatecap_v = {vlock:.4f}")
    print(f"fc_gatecap_mhz = {centre / 1e6:.4f}")
    print(f"bw_gatecap_mhz = {width / 1e6:.4f}")
    print(f"bench_seconds = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    measure.run_cli(main, "core_fc")
