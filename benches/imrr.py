"""Image rejection of one mismatch sample: lock point on the ring alone, then AC of the macro there."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

MACRO = """
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vref ref 0 0
Vpd pd 0 0
Ven en 0 {vdd}
Vr1 range1 0 0
Vr0 range0 0 {vdd}
Vto tovr 0 {vdd}
Vvx vtune_x 0 {vlock}
* I pins at 0.3 V and Q pins at 0.9 V, 1 kOhm each
VIP ips 0 dc 0.3 ac 0.5
VIN ins 0 dc 0.3 ac 0.5 180
VQP qps 0 dc 0.9 ac 0.5 -90
VQN qns 0 dc 0.9 ac 0.5 90
RIP ips iip 1k
RIN ins iin 1k
RQP qps iqp 1k
RQN qns iqn 1k
XA iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x ready vdd 0 allif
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
    vlock, _ = deckrun.ring_lock()
    print(f"vtune_lock_v = {vlock:.4f}")

    deckrun.run("macro", MACRO.replace("{vlock}", f"{vlock:.5f}"))
    freq, (di, dq) = measure.read_wrdata(os.path.join(folder, "desired.txt"), 2, complex_values=True)
    _, (ii, iq) = measure.read_wrdata(os.path.join(folder, "image.txt"), 2, complex_values=True)
    rejection = measure.power_ratio_db(di, dq, ii, iq)
    print(f"imrr_db = {rejection.min():.3f}")
    print(f"imrr_fc_db = {np.interp(measure.F_CENTRE, freq, rejection):.3f}")


if __name__ == "__main__":
    measure.run_cli(main, "imrr")
