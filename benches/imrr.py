"""Image rejection of one mismatch sample: lock point on the ring alone, then AC of the filter there.

With the argument 11 both range units are on (range 11), as in the ring's lock search."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402
import ringmeasure  # noqa: E402

FILTER = deckrun.TEST_FILTER + """.control
ac lin 21 3.069e6 5.115e6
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
ac lin 21 3.069e6 5.115e6
let hi = v(oip)-v(oin)
let hq = v(oqp)-v(oqn)
wrdata image.txt hi hq
.endc
"""

# The ring alone with the instances of the shared lock search in the same order, so that it
# gets the same mismatch draw. Rather than start three runs from power-down, the first run
# starts there and each later one runs on from the node voltages at the end of the one before.
RING = deckrun.RING.split(".control")[0].replace("Vt vt 0 0.75", "Vt vt 0 {vtune}") + """.control
tran {step} {stop} 0 {step}
let d = v(ringp) - v(ringn)
wrdata {name}.txt d
wrnodev {name}_end.txt
.endc
"""
RUNNING = {"Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)": "Vpd pd 0 0",
           "Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})": "Vpdb pdb 0 {vdd}"}

# The first run starts from power-down and only aims the second, so it is timed on three
# cycles or more while the slow corner's amplitude tail still moves it by up to 0.5 %. The
# later runs are timed from 0.4 us after their start, where at slow that tail is down to
# about 0.05 %. The ring's gain runs from 12.6 MHz/V (fast, range 01) to 26 MHz/V (slow,
# range 11), so the second run can land as low as 3 MHz and gets a window of four cycles at
# 2.5 MHz. The third lands within a few percent of 4.092 MHz.
FIRST = (deckrun.RELEASE + 9 / measure.F_CENTRE, deckrun.RELEASE + 15 / measure.F_CENTRE, 5e-9)
SECOND = (0.4e-6, 2.4e-6, 2e-9)
THIRD = (0.4e-6, 1.9e-6, 2e-9)
START = 0.77
GAIN = 20e6


def ring_lock(range11=False):
    """vtune where the settled ring runs at 4.092 MHz, from the follow search."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    tag = "ring11" if range11 else "ring"
    base = RING.replace("{range1}", "{vdd}" if range11 else "0")
    if "{vtune}" not in base or any(line not in base for line in RUNNING):
        raise deckrun.DeckError("the shared ring deck no longer holds the lines that the follow search changes")
    driven = {line.split()[1].lower() for line in base.split("\n") if line[:1] in ("V", "E")}
    runs = []

    def tone(vtune):
        name = f"{tag}_{len(runs)}"
        deck = base.replace("{vtune}", f"{vtune:.6f}").replace("{name}", name)
        if runs:
            t0, stop, step = SECOND if len(runs) == 1 else THIRD
            for line, running in RUNNING.items():
                deck = deck.replace(line, running)
            last = deckrun.node_voltages(os.path.join(folder, runs[-1] + "_end.txt"))
            deck = "".join(f".ic v({node})={level:.6g}\n" for node, level in last.items()
                           if node.lower() not in driven) + deck
        else:
            t0, stop, step = FIRST
        for path in (f"{name}.txt", f"{name}_end.txt"):
            if os.path.exists(os.path.join(folder, path)):
                os.remove(os.path.join(folder, path))
        deckrun.run(name, deck.replace("{stop}", f"{stop:g}").replace("{step}", f"{step:g}"))
        t, (d,) = measure.read_wrdata(os.path.join(folder, name + ".txt"), 1)
        if runs:
            freq, amplitude, _ = ringmeasure.settled_tone(t, d, t0, skip=0)
        else:
            freq, amplitude, _ = ringmeasure.settled_tone(t, d, t0, skip=0, least=3, tolerance=1e-2)
        runs.append(name)
        print(f"{name}: vtune {vtune:.4f} V, ring {freq / 1e6:.4f} MHz at {1e3 * amplitude:.1f} mV")
        return freq, amplitude

    vlock, _, _ = ringmeasure.follow_search(tone, START, measure.F_CENTRE, GAIN)
    return vlock


# The filter's settling transient only gives nodesets, and the operating point itself is
# solved at the deck's own tolerance, so it runs at 5 ns steps and reltol 1e-3 (19 s against
# 37 s at tt). At 10 ns the slow corner's run crawled at 25 s per 0.1 us after 2.5 us. Should
# no trial converge, the usual settling runs instead.
COARSE = {".option method=gear reltol=1e-4": ".option method=gear reltol=1e-3", **deckrun.TEST_BYPASSED}
COARSE_STEP = "5n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    range11 = sys.argv[1:] == ["11"]
    if sys.argv[1:] not in ([], ["11"]):
        raise measure.MeasureError("the only argument taken is 11, for range 11")
    vlock = ring_lock(range11)
    print(f"vtune_lock_v = {vlock:.4f}")

    deck = FILTER.replace("{vlock}", f"{vlock:.5f}").replace("{range1}", "{vdd}" if range11 else "0")
    try:
        deckrun.run("filter", deck, settle=True, hold=COARSE, free=("xin.",), step=COARSE_STEP)
    except deckrun.DeckError as err:
        print(f"coarse settling failed ({err}), settling again at the usual step")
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
