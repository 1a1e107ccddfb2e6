"""Runs ngspice decks for command testbenches, with the sign-off header and netlist."""

import os
import re
import subprocess

import measure
import ringmeasure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["ring", "core", "pole2", "pole3", "filter", "allif_aon", "allif"]


class DeckError(measure.MeasureError):
    pass


def levels(names=LEVELS):
    return "".join(f".include {os.path.join(ROOT, 'spice', name + '.spice')}\n" for name in names)


def run(name, body, folder=None):
    """Writes NAME.sp in the run folder, runs it, and returns ngspice's output."""
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write(f"* {name}\n.include {header}\n.include {netlist}\n{levels()}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=3600)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(output)
    if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small|simulation\(s\) aborted", output, re.M):
        raise DeckError(f"{name}: ngspice failed, see {name}.log")
    return output


def value(output, name):
    """The number printed as 'name = number'; a missing or garbled value fails."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise DeckError(f"no value printed for {name}")
    try:
        return float(found[-1])
    except ValueError as err:
        raise DeckError(f"{name} is not a number: {found[-1]}") from err


# The ring starts from its power-down state, as in the macro, and is timed from 20 cycles of
# 4.092 MHz after the release on.
RING = """
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})
Vr1 range1 0 {range1}
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 0.75
XR ringp ringn vt nba nbb pba pbb nbc vcm pd pdb vdd 0 ring
XSQ ringp ringn cco nbc pdb vdd 0 squarer
.save v(ringp) v(ringn)
.control
foreach vt {points}
  alter vt dc=$vt
  tran 2n {stop} 0 2n
  let d = v(ringp) - v(ringn)
  wrdata {name}_{$vt}.txt d
  destroy all
end
.endc
"""
RELEASE = 0.21e-6


def ring_tones(points, range11=False, name="ring", stop=8.3e-6):
    """Settled frequency and amplitude (half the differential peak-to-peak) of the ring alone,
    with its squarer and the bias, at each vtune."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    deck = RING.replace("{points}", " ".join(f"{v:.4f}" for v in points))
    deck = deck.replace("{range1}", "{vdd}" if range11 else "0").replace("{name}", name)
    deck = deck.replace("{stop}", f"{stop:g}")
    for v in points:
        path = os.path.join(folder, f"{name}_{v:.4f}.txt")
        if os.path.exists(path):
            os.remove(path)
    run(name, deck)
    tones = []
    for v in points:
        t, (d,) = measure.read_wrdata(os.path.join(folder, f"{name}_{v:.4f}.txt"), 1)
        freq, amplitude, _ = ringmeasure.settled_tone(t, d, RELEASE + 20 / measure.F_CENTRE, skip=0)
        tones.append((freq, amplitude))
    return tones


def ring_frequencies(points, range11=False):
    """Settled ring frequency at each vtune."""
    tag = "ring11" if range11 else "ring"
    return [freq for freq, _ in ring_tones(points, range11, tag)]


def ring_lock(range11=False, target=4.092e6):
    """vtune where the settled ring runs at target, and the ring's gain there in Hz/V."""
    coarse = [0.70, 0.80]
    vlock = measure.lock_point(coarse, ring_frequencies(coarse, range11), target)
    fine = [vlock - 0.01, vlock + 0.01]
    freqs = ring_frequencies(fine, range11)
    return measure.lock_point(fine, freqs, target), (freqs[1] - freqs[0]) / 0.02


# pump current and loop filter impedance at the lock point
PUMP = """
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vr1 range1 0 0
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
XPU vdd 0 0 0 pu nbc vdd 0 chargepump
XPN 0 vdd 0 0 pn nbc vdd 0 chargepump
VPU pu 0 {vlock}
VPN pn 0 {vlock}
XLF lf lff 0 0 0 0 vdd 0 loopfilter
* the filter and its ring load both vtune nodes with their triode gates
Vpdb pdb 0 {vdd}
EIN xi 0 vcm 0 1
XF xi xi xi xi oip oin oqp oqn lff lf ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd 0 filter
XSQ ringp ringn cco nbc pdb vdd 0 squarer
RLF lf lfb 1e12
VLF lfb 0 {vlock}
ILF 0 lf dc 0 ac 1
.control
op
let icp = (abs(i(vpu)) + abs(i(vpn)))/2
echo "icp = $&icp"
ac dec 50 1e4 1e8
let z = v(lf)
wrdata {name}_z.txt z
.endc
"""


def loop_impedance(vlock, name="pump"):
    """Pump current and the loop filter's impedance at the pump node, at vlock."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    output = run(name, PUMP.replace("{vlock}", f"{vlock:.5f}").replace("{name}", name))
    freq, (impedance,) = measure.read_wrdata(os.path.join(folder, f"{name}_z.txt"), 1, complex_values=True)
    return value(output, "icp"), freq, impedance
