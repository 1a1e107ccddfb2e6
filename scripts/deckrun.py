"""Runs ngspice decks for command testbenches, with the sign-off header and netlist."""

import math
import os
import re
import subprocess

import measure
import ringmeasure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["ring", "core", "corewire", "pole2", "pole3", "filter", "allif_aon", "allif"]


class DeckError(measure.MeasureError):
    pass


# A hung run's backstop only. The bench's time-out in the sign-off configuration is the real
# one, and the longest of them (system, whose transient is one run) must fit under this.
BACKSTOP = 180 * 60


def levels(names=LEVELS):
    return "".join(f".include {os.path.join(ROOT, 'spice', name + '.spice')}\n" for name in names)


def run(name, body, folder=None, settle=False, hold=None, free=(), names=LEVELS, step="2n"):
    """Writes NAME.sp in the run folder, runs it, and returns ngspice's output. With settle, the
    deck's operating point starts from the nodesets that settled() gives: hold maps lines of the
    deck to the lines that its settling transient runs instead, and the nodes under the instance
    prefixes in free get no nodeset. The levels of spice/ in names are included after the cells."""
    folder = os.path.abspath(folder or os.environ.get("SIGNOFF_DIR", "."))
    if settle:
        body = settled(name, body, folder, hold, free, names, step) + body.replace(".control", ".control\n" + NO_FALLBACK, 1)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write(f"* {name}\n.include {header}\n.include {netlist}\n{levels(names)}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=BACKSTOP)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(output)
    if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small|simulation\(s\) aborted", output, re.M):
        raise DeckError(f"{name}: ngspice failed, see {name}.log")
    if settle and FALLBACK in output:
        raise DeckError(f"{name}: the operating point failed from the settled nodesets, see {name}.log")
    return output


# The AC decks' operating points, the ring's balance among them, fail gmin and source stepping
# at the slow corner, and ngspice's fallback, a transient operating point, stops mid-cycle of
# the running ring. Each such deck is first run for a short transient from power-down, and its
# node voltages at one of six instants are the nodesets of a trial operating point. The first
# trial that converges without the fallback, with the ring balanced, gives the nodesets of the
# deck itself. At the slow corner the ring leaves its start-up window about 1.6 us after the
# release, and starts taken before about 2.5 us failed.
RELEASED = {
    "Vpd pd 0 0": "Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)",
    "Vpdb pdb 0 {vdd}": "Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})",
}
INSTANTS = ("2.5u", "2.6u", "2.7u", "2.8u", "2.9u")
SETTLE = ".tran {step} 3u 0 {step}\n.control\n{control}\n.endc\n"
# A failed operating point ends after a 1 ns transient instead of a long one.
NO_FALLBACK = "optran 1 1 1 1n 1n 0"
TRIAL = ".control\n" + NO_FALLBACK + "\nop\nwrnodev {name}.txt\n.endc\n"
FALLBACK = "Transient op started"
BALANCE = 0.02


def settled(name, body, folder=None, hold=None, free=(), names=LEVELS, step="2n"):
    """Nodeset lines for BODY from a converged trial operating point started at a settled
    transient, whose largest step is step. BODY holds pd and pdb as the lines in RELEASED, and
    every line that hold maps, before its control block."""
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    lines = body.split(".control")[0].split("\n")
    released = list(lines)
    for line, release in {**RELEASED, **(hold or {})}.items():
        if line not in lines:
            raise DeckError(f"{name}: no line '{line}' to change for the settling transient")
        released[lines.index(line)] = release
    driven = {line.split()[1].lower() for line in lines if line[:1].upper() in ("V", "E") and len(line.split()) > 2}

    tag = name + "_settle"
    snapshots = [os.path.join(folder, f"{tag}{k}.txt") for k in range(len(INSTANTS) + 1)]
    for path in snapshots:
        if os.path.exists(path):
            os.remove(path)
    # a stop condition holds at every step after its instant, so each is deleted once met
    control = []
    for k, path in enumerate(snapshots):
        if k < len(INSTANTS):
            control.append(f"stop when time > {INSTANTS[k]}")
        control += ["resume" if k else "run", f"wrnodev {os.path.basename(path)}", "delete all"]
    run(tag, "\n".join(released) + SETTLE.format(step=step, control="\n".join(control)), folder, names=names)

    for k, path in enumerate(snapshots):
        trial = f"{name}_trial{k}"
        result = os.path.join(folder, trial + ".txt")
        if os.path.exists(result):
            os.remove(result)
        output = run(trial, nodesets(path, driven, free) + "\n".join(lines) + TRIAL.format(name=trial), folder,
                     names=names)
        if FALLBACK not in output and balanced(result):
            return nodesets(result, driven)
    raise DeckError(f"{name}: no trial operating point converged from the settled transient")


def balanced(path):
    """True unless the ring's nodes in a wrnodev file stand more than BALANCE apart."""
    levels = node_voltages(path)
    if "ringp" not in levels or "ringn" not in levels:
        return True
    return abs(levels["ringp"] - levels["ringn"]) < BALANCE


def nodesets(path, driven=(), free=()):
    """.nodeset lines from a file that wrnodev wrote, for every node neither in driven nor under
    a prefix in free."""
    found = [f".nodeset v({node})={level:.6g}\n" for node, level in node_voltages(path).items()
             if node.lower() not in driven and not node.lower().startswith(tuple(free))]
    if not found:
        raise DeckError(f"no node voltages in {path}")
    return "".join(found)


def node_voltages(path):
    """Node voltages of a file that wrnodev wrote; a missing file, an unread line or a value that
    is not a finite number fails."""
    if not os.path.exists(path):
        raise DeckError(f"no node voltages in {path}")
    levels = {}
    with open(path) as record:
        for line in record:
            if line.startswith("*") or not line.strip():
                continue
            match = re.match(r"\.ic v\((\S+)\) = (\S+)$", line.strip())
            if not match:
                raise DeckError(f"{path}: unread line '{line.strip()}'")
            node, level = match.groups()
            try:
                level = float(level)
            except ValueError as err:
                raise DeckError(f"{path}: {node} is not a number: {level}") from err
            if not math.isfinite(level):
                raise DeckError(f"{path}: {node} is {level}")
            levels[node] = level
    return levels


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
# The filter in test mode at one vtune, its coupler fed at opposite common modes, with the
# squarer on the ring and the output pins' load. In test mode the inputs settle through
# 1.6 MOhm and 2 pF, too slowly for the transient that starts the operating point, so that
# transient runs with the bypass on (TEST_BYPASSED). The coupler's logic then stands the other
# way, and its nodes start free.
TEST_BYPASSED = {"Vto tovr 0 {vdd}": "Vto tovr 0 0", "Vpre pre 0 0": "Vpre pre 0 {vdd}"}

# the squarer on the ring and the output pins' 0.3 pF, as the filter decks hold them
LOADS = """XSQ ringp ringn cco nbc pdb vdd 0 squarer
CLIP oip 0 0.3p
CLIN oin 0 0.3p
CLQP oqp 0 0.3p
CLQN oqn 0 0.3p
"""

TEST_FILTER = """
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vr1 range1 0 {range1}
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias

* I pins at 0.3 V and Q pins at 0.9 V, 1 kOhm each, coupler in test mode
VIP ips 0 dc 0.3 ac 0.5
VIN ins 0 dc 0.3 ac 0.5 180
VQP qps 0 dc 0.9 ac 0.5 -90
VQN qns 0 dc 0.9 ac 0.5 90
RIP ips iip 1k
RIN ins iin 1k
RQP qps iqp 1k
RQN qns iqn 1k
Vto tovr 0 {vdd}
Vpre pre 0 0
XIN iip iin iqp iqn xip xin xqp xqn vcm pre tovr vdd 0 incouple

* filter and ring at the ring's lock point, the squarer on the ring
Vt vt 0 {vlock}
XF xip xin xqp xqn oip oin oqp oqn vt vt ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd 0 filter
""" + LOADS


RING = """
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})
Vr1 range1 0 {range1}
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 0.75
XR ringp ringn bp bn vt nba nbb pba pbb nbc vcm pd pdb vdd 0 ring
XRW ringp ringn bp bn 0 ringwire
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


def ring_lock(range11=False, target=4.092e6, start=(0.70, 0.80)):
    """vtune where the settled ring runs at target, and the ring's gain there in Hz/V, from the
    last line of the lock search: its third run and the nearer start point."""
    tag = "ring11" if range11 else "ring"
    runs = iter(range(3))

    def tone(vtune):
        return ring_tones([vtune], range11, f"{tag}_{next(runs)}")[0]

    vlock, points = ringmeasure.lock_search(tone, list(start), target)
    third = points[-1]
    near = min(points[:2], key=lambda point: abs(point[0] - third[0]))
    if third[0] == near[0]:
        near, third = points[:2]
    return vlock, (third[1] - near[1]) / (third[0] - near[0])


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
* lf held at the lock point, where leakage through 1e12 Ohm had left it 0.24 V low at slow;
* 1 GOhm moves the impedance from 10 kHz up by under 0.1 %
RLF lf lfb 1g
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
    # the loop filter never charges through 1 GOhm in the settling transient
    hold = {"RLF lf lfb 1g": "RLF lf lfb 1k"}
    output = run(name, PUMP.replace("{vlock}", f"{vlock:.5f}").replace("{name}", name), settle=True, hold=hold)
    freq, (impedance,) = measure.read_wrdata(os.path.join(folder, f"{name}_z.txt"), 1, complex_values=True)
    return value(output, "icp"), freq, impedance
