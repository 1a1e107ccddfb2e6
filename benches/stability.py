"""Stability of every feedback loop: each cmfb at ranges 01 and 11, and the tuning loop."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

# The whole filter at the ring's lock vtune, inputs at vcm, the output pins' load, the squarer
# on the ring. Every cmfb line is opened in a copy of its block (open_line), and each loop is
# measured in turn by double injection while the others stay closed.
FILTER = """.option method=gear reltol=1e-4
.global {globals}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vr1 range1 0 {range1}
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 {vlock}
EIN xi 0 vcm 0 1
XF xi xi xi xi oip oin oqp oqn vt vt ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd 0 filter
""" + deckrun.LOADS + """{sources}
.control
{runs}
.endc
"""

# (level, path of its instance in the filter deck, cmfb instance, its output net, loop name)
LOOPS = [
    ("ring", "xf.xcore.xring", "XCMA", "cma", "ring_a"),
    ("ring", "xf.xcore.xring", "XCMB", "cmb", "ring_b"),
    ("core", "xf.xcore", "XICM", "cmci", "pole1_i"),
    ("core", "xf.xcore", "XQCM", "cmcq", "pole1_q"),
    ("pole2", "xf.xp2", "XICM", "cmci", "pole2_i"),
    ("pole2", "xf.xp2", "XQCM", "cmcq", "pole2_q"),
    ("pole3", "xf.xp3", "XICM", "cmci", "pole3_i"),
    ("pole3", "xf.xp3", "XQCM", "cmcq", "pole3_q"),
]
SWEEP = "ac dec 40 1e3 1e9"


def open_line(text, instance, net, loop):
    """A block's netlist with the output of its cmfb instance cut from net, the line to the
    cells' cmc gates (side x). The cmfb drives net_y through a 0 V source (i_y), a series
    voltage set by the global node z_<loop>_v lies between net_y and the cells (i_x through a
    0 V source), and a current set by z_<loop>_i enters net_y. At DC all three are zero."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise deckrun.DeckError(f"{instance} is not one line of its block")
    k = found[0]
    nodes = lines[k].split()
    if len(nodes) < 5 or nodes[4] != net or nodes[-2 if "=" in nodes[-1] else -1] != "cmfb":
        raise deckrun.DeckError(f"{instance} is not a cmfb driving {net}")
    nodes[4] = f"{net}_d"
    lines[k] = " ".join(nodes)
    lines[k + 1:k + 1] = [
        f"VZY_{loop} {net}_d {net}_y 0",
        f"EZ_{loop} {net}_j {net}_y z_{loop}_v 0 1",
        f"VZX_{loop} {net}_j {net} 0",
        f"GZ_{loop} 0 {net}_y z_{loop}_i 0 1",
    ]
    return "\n".join(lines) + "\n"


def injection_runs(loop, path, net, folder_tag):
    """ngspice control lines: voltage injection, then current injection, into one loop."""
    return "\n".join([
        f"alter vz_{loop}_v ac=1",
        SWEEP,
        f"wrdata {folder_tag}_{loop}_v.txt v({path}.{net}) v({path}.{net}_y)",
        "destroy all",
        f"alter vz_{loop}_v ac=0",
        f"alter vz_{loop}_i ac=1",
        SWEEP,
        f"wrdata {folder_tag}_{loop}_i.txt i(v.{path}.vzx_{loop}) i(v.{path}.vzy_{loop})",
        "destroy all",
        f"alter vz_{loop}_i ac=0",
    ])


def loop_gain(folder, tag, loop):
    """The loop gain from the two injection runs' records."""
    freq, (vx, vy) = measure.read_wrdata(os.path.join(folder, f"{tag}_{loop}_v.txt"), 2, complex_values=True)
    freq_i, (ix, iy) = measure.read_wrdata(os.path.join(folder, f"{tag}_{loop}_i.txt"), 2, complex_values=True)
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise measure.MeasureError(f"{loop}: the two injection runs have different sweeps")
    return freq, measure.double_injection(-vy / vx, -iy / ix)


def cmfb_margins(vlock, range11, tag):
    """Unity-gain frequency and phase margin of every cmfb loop, by name."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    blocks = {}
    for level, _, instance, net, loop in LOOPS:
        if level not in blocks:
            with open(os.path.join(deckrun.ROOT, "spice", level + ".spice")) as block:
                blocks[level] = block.read()
        blocks[level] = open_line(blocks[level], instance, net, loop)
    sources = [f"Vz_{loop}_{kind} z_{loop}_{kind} 0 dc 0 ac 0" for *_, loop in LOOPS for kind in "vi"]
    for *_, loop in LOOPS:
        for kind in "vi":
            path = os.path.join(folder, f"{tag}_{loop}_{kind}.txt")
            if os.path.exists(path):
                os.remove(path)
    deck = FILTER.replace("{globals}", " ".join(f"z_{loop}_v z_{loop}_i" for *_, loop in LOOPS))
    deck = deck.replace("{vlock}", f"{vlock:.5f}").replace("{range1}", "{vdd}" if range11 else "0")
    deck = deck.replace("{sources}", "\n".join(sources))
    deck = deck.replace("{runs}", "\n".join(injection_runs(loop, path, net, tag) for _, path, _, net, loop in LOOPS))
    deck = "".join(blocks.values()) + deck
    names = [name for name in deckrun.LEVELS[:deckrun.LEVELS.index("filter") + 1] if name not in blocks]
    deckrun.run(tag, deck, settle=True, names=names)
    return {loop: measure.loop_margin(*loop_gain(folder, tag, loop), start=0) for *_, loop in LOOPS}


# the PFD acts half a period after the phase error on average
DELAY = 0.5 / measure.F_CENTRE


def main():
    margins = []
    for name, range11 in (("01", False), ("11", True)):
        vlock, gain = deckrun.ring_lock(range11)
        print(f"ring_lock_{name}_v = {vlock:.4f}")
        print(f"ring_gain_{name}_mhz_per_v = {gain / 1e6:.3f}")

        found = cmfb_margins(vlock, range11, f"cmfb{name}")
        for loop, (crossover, margin) in found.items():
            print(f"cmfb_{loop}_{name}_mhz = {crossover / 1e6:.2f}")
            print(f"pm_cmfb_{loop}_{name}_deg = {margin:.2f}")
        cmfb = min(margin for _, margin in found.values())
        print(f"pm_cmfb_{name}_deg = {cmfb:.2f}")

        icp, freq, impedance = deckrun.loop_impedance(vlock, f"pll{name}")
        crossover, margin = measure.pll_margin(freq, impedance, icp, gain, DELAY)
        print(f"pll_crossover_{name}_khz = {crossover / 1e3:.1f}")
        print(f"pm_pll_{name}_deg = {margin:.2f}")
        margins += [cmfb, margin]
    print(f"pm_min_deg = {min(margins):.2f}")


if __name__ == "__main__":
    measure.run_cli(main, "stability")
