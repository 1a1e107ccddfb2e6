"""Image rejection of one mismatch sample: lock point on the ring alone, then AC of the filter there.

With the argument 11 both range units are on (range 11), as in the ring's lock search."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

FILTER = deckrun.TEST_FILTER + """.control
ac lin 41 3.069e6 5.115e6
let hi = v(oip)-v(oin)
let hq = v(oqp)-v(oqn)
wrdata desired.txt hi hq
* ngspice 45 gives a single point for lin 2
ac lin 3 4.092e6 10.092e6
let hi = v(oip)-v(oin)
let hq = v(oqp)-v(oqn)
wrdata rej10.txt hi hq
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
    deckrun.run("filter", deck, settle=True, hold=deckrun.TEST_BYPASSED, free=("xin.",))
    freq, (di, dq) = measure.read_wrdata(os.path.join(folder, "desired.txt"), 2, complex_values=True)
    _, (ii, iq) = measure.read_wrdata(os.path.join(folder, "image.txt"), 2, complex_values=True)
    rejection = measure.power_ratio_db(di, dq, ii, iq)
    print(f"imrr_db = {rejection.min():.3f}")
    print(f"imrr_fc_db = {np.interp(measure.F_CENTRE, freq, rejection):.3f}")

    # printed only, the row rej10 takes the system bench's figure
    freq, (hi, hq) = measure.read_wrdata(os.path.join(folder, "rej10.txt"), 2, complex_values=True)
    print(f"rej10_db = {measure.rejection_db(freq, measure.complex_response(hi, hq)):.3f}")


if __name__ == "__main__":
    measure.run_cli(main, "imrr")
