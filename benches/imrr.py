"""Image rejection of one mismatch sample: lock point on the ring alone, then AC of the filter there.

With the argument 11 both range units are on (range 11), as in the ring's lock search."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

# In test mode the inputs settle through 1.6 MOhm and 2 pF, too slowly for the transient that
# starts the operating point, so that transient runs with the bypass on. The coupler's logic then
# stands the other way, and its nodes start free.
BYPASSED = {"Vto tovr 0 {vdd}": "Vto tovr 0 0", "Vpre pre 0 0": "Vpre pre 0 {vdd}"}

FILTER = """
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
XSQ ringp ringn cco nbc pdb vdd 0 squarer
CLIP oip 0 0.3p
CLIN oin 0 0.3p
CLQP oqp 0 0.3p
CLQN oqn 0 0.3p
.control
ac lin 41 3.069e6 5.115e6
let hi = v(oip)-v(oin)
let hq = v(oqp)-v(oqn)
wrdata desired.txt hi hq
alter vqp acphase=90
alter vqn acphase=-90
ac lin 41 3.069e6 5.115e6
let hi = v(oip)-v(oin)
let hq = v(oqp)-v(oqn)
wrdata image.txt hi hq
.endc
"""


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    range11 = sys.argv[1:] == ["11"]
    if sys.argv[1:] not in ([], ["11"]):
        raise measure.MeasureError("the only argument taken is 11, for range 11")
    vlock, _ = deckrun.ring_lock(range11)
    print(f"vtune_lock_v = {vlock:.4f}")

    deck = FILTER.replace("{vlock}", f"{vlock:.5f}").replace("{range1}", "{vdd}" if range11 else "0")
    deckrun.run("filter", deck, settle=True, hold=BYPASSED, free=("xin.",))
    freq, (di, dq) = measure.read_wrdata(os.path.join(folder, "desired.txt"), 2, complex_values=True)
    _, (ii, iq) = measure.read_wrdata(os.path.join(folder, "image.txt"), 2, complex_values=True)
    rejection = measure.power_ratio_db(di, dq, ii, iq)
    print(f"imrr_db = {rejection.min():.3f}")
    print(f"imrr_fc_db = {np.interp(measure.F_CENTRE, freq, rejection):.3f}")


if __name__ == "__main__":
    measure.run_cli(main, "imrr")
