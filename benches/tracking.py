"""Filter centre over ring frequency at three vtunes around lock, with the ring timed once settled."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402
import ringmeasure  # noqa: E402

# filter with its bias, both triode gates on one vtune, desired input through 1 kOhm a pin
FILTER = """
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vr1 range1 0 {range1}
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 {vmid}
EIP eip 0 vcm 0 1
EIN ein 0 vcm 0 1
EQP eqp 0 vcm 0 1
EQN eqn 0 vcm 0 1
VIP ips eip dc 0 ac 0.5
VIN ins ein dc 0 ac 0.5 180
VQP qps eqp dc 0 ac 0.5 -90
VQN qns eqn dc 0 ac 0.5 90
RIP ips xip 1k
RIN ins xin 1k
RQP qps xqp 1k
RQN qns xqn 1k
XF xip xin xqp xqn oip oin oqp oqn vt vt ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd 0 filter
""" + deckrun.LOADS + """.control
foreach vt {points}
  alter vt dc=$vt
  ac lin 321 0.5e6 8.5e6
  let hi = v(oip)-v(oin)
  let hq = v(oqp)-v(oqn)
  wrdata {name}_{$vt}.txt hi hq
  destroy all
end
.endc
"""

STEP = 0.015


def filter_centres(points, range11=False, name="filter"):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    deck = FILTER.replace("{points}", " ".join(f"{v:.4f}" for v in points)).replace("{name}", name)
    deck = deck.replace("{range1}", "{vdd}" if range11 else "0").replace("{vmid}", f"{points[len(points) // 2]:.4f}")
    for v in points:
        path = os.path.join(folder, f"{name}_{v:.4f}.txt")
        if os.path.exists(path):
            os.remove(path)
    deckrun.run(name, deck, settle=True)
    centres = []
    for v in points:
        freq, (hi, hq) = measure.read_wrdata(os.path.join(folder, f"{name}_{v:.4f}.txt"), 2, complex_values=True)
        centre, _ = measure.centre_frequency(freq, measure.complex_response(hi, hq))
        centres.append(centre)
    return centres


def main():
    vlock, gain = deckrun.ring_lock()
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"ring_gain_mhz_per_v = {gain / 1e6:.3f}")

    points = [vlock - STEP, vlock, vlock + STEP]
    tones = deckrun.ring_tones(points, name="track")
    centres = filter_centres(points)
    ratios, worst = ringmeasure.tracking_ratios(centres, [freq for freq, _ in tones])
    for k, (v, (freq, amplitude), centre, ratio) in enumerate(zip(points, tones, centres, ratios)):
        print(f"point {k}: vtune {v:.4f} V, ring {freq / 1e6:.4f} MHz at {1e3 * amplitude:.1f} mV, "
              f"filter {centre / 1e6:.4f} MHz, ratio {ratio:.4f}")
        print(f"ratio_{k} = {ratio:.5f}")
    print(f"amplitude_mv = {1e3 * tones[1][1]:.1f}")
    print(f"worst_dev_pct = {worst:.3f}")


if __name__ == "__main__":
    measure.run_cli(main, "tracking")
