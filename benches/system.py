"""Whole macro from power-down: wake-up, lock and selectivity in transient, then the filter's
centre and rejection by AC in test mode at and around the settled vtune."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

DECK = os.path.join(deckrun.ROOT, "benches", "system.sp")

# timeline and tones of benches/system.sp
T_EN = 0.5e-6
WINDOW = 2.2e-6
F_TONE = 4.592e6
A_DESIRED = 0.02
A_IMAGE = 0.06

# AC map, 15 mV apart around the settled vtune
MAP_STEP = 0.015
MAP_POINTS = 5

# The map runs the filter in test mode with every input at the transient's common mode.
MAP = """.control
foreach vmap {points}
  alter vt dc=$vmap
  ac lin 241 0.05e6 12.05e6
  let hi = v(oip)-v(oin)
  let hq = v(oqp)-v(oqn)
  wrdata map_{$vmap}.txt hi hq
end
.endc
"""
INPUT_LEVEL = "0.6"


def vdd_level():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def with_root(text):
    """Deck text with the project's root filled in, and each included file of the project that
    names the root itself (the d_cosim model's compiled logic) written out in its place."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = os.path.join(deckrun.ROOT, words[1][len("$ROOT/"):])
            with open(path) as included:
                body = included.read()
            if "$ROOT" in body:
                lines.append(with_root(body.rstrip()))
                continue
        lines.append(line.replace("$ROOT", deckrun.ROOT))
    return "\n".join(lines)


def transient_deck():
    """benches/system.sp without its title and end lines, with the project's root filled in."""
    with open(DECK) as deck:
        lines = deck.read().rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise measure.MeasureError(f"{DECK} does not end in .end")
    return with_root("\n".join(lines[1:-1]))


def transient_figures(folder):
    """Figures of the wake-up transient; returns the settled vtune and the filter's vtune trace."""
    t, (vtf, ready, idd, yi, yq, pre) = measure.read_wrdata(os.path.join(folder, "tran.txt"), 6)
    _, (lock, final_time) = measure.read_wrdata(os.path.join(folder, "lock.txt"), 2, rows=1)
    vlock = float(lock[-1])
    end = float(final_time[-1])
    start = end - WINDOW

    # Without ready the run ends at its stop time, and the figures below come from there; the
    # rows on ready then fail for want of their figure.
    try:
        ready_us = (measure.first_rise(t, ready, 0.5 * vdd_level(), T_EN) - T_EN) * 1e6
        print(f"ready_us = {ready_us:.3f}")
    except measure.MeasureError:
        print("system: ready never rose, figures are from the end of the run", file=sys.stderr)
    released = np.nonzero((t > T_EN) & (pre < 0.5 * vdd_level()))[0]
    if len(released):
        print(f"pre_us = {(t[released[0]] - T_EN) * 1e6:.3f}")
    else:
        print("system: pre never fell", file=sys.stderr)

    # locked window
    print(f"idd_ma = {measure.mean_in(t, idd, start, end) * 1e3:.4f}")
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"ripple_mv = {measure.ripple(t, vtf, start, end) * 1e3:.3f}")
    cco = max(abs(measure.tone(t, yi, yq, f, start, end)) for f in (measure.F_CENTRE, -measure.F_CENTRE))
    print(f"cco_tone_mv = {cco * 1e3:.4f}")

    # Whole periods of the tone make the desired and image projections orthogonal.
    desired = measure.tone(t, yi, yq, F_TONE, start, end) / A_DESIRED
    image = measure.tone(t, yi, yq, -F_TONE, start, end) / A_IMAGE
    print(f"sel_db = {20 * np.log10(abs(desired) / abs(image)):.3f}")
    return vlock, t, vtf


def map_deck(vtunes):
    deck = deckrun.TEST_FILTER
    for level in ("dc 0.3", "dc 0.9"):
        if deck.count(level) != 2:
            raise measure.MeasureError(f"the test-mode filter has no pair of inputs at '{level}'")
        deck = deck.replace(level, "dc " + INPUT_LEVEL)
    deck = deck.replace("{vlock}", f"{vtunes[len(vtunes) // 2]:.5f}").replace("{range1}", "0")
    return deck + MAP.replace("{points}", " ".join(f"{v:.4f}" for v in vtunes))


def ac_map(folder, vlock):
    """Centre frequency at each vtune of the map, and the rejection at F_REJECT at vlock."""
    vtunes = [vlock + (index - MAP_POINTS // 2) * MAP_STEP for index in range(MAP_POINTS)]
    for v in vtunes:
        path = os.path.join(folder, f"map_{v:.4f}.txt")
        if os.path.exists(path):
            os.remove(path)
    deckrun.run("map", map_deck(vtunes), settle=True, hold=deckrun.TEST_BYPASSED, free=("xin.",))

    centres = []
    for index, v in enumerate(vtunes):
        freq, (hi, hq) = measure.read_wrdata(os.path.join(folder, f"map_{v:.4f}.txt"), 2, complex_values=True)
        response = measure.complex_response(hi, hq)
        centre, width = measure.centre_frequency(freq, response)
        centres.append(centre)
        if index == MAP_POINTS // 2:
            passband = measure.gain_db(freq, response, measure.F_CENTRE)
            print(f"fc_mhz = {centre / 1e6:.4f}")
            print(f"bw_mhz = {width / 1e6:.4f}")
            print(f"rej_db = {measure.rejection_db(freq, response):.3f}")
            print(f"gain_db = {passband:.3f}")
    return vtunes, centres


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name in ("tran.txt", "lock.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    deckrun.run("system", transient_deck(), names=())
    vlock, t, vtf = transient_figures(folder)

    vtunes, centres = ac_map(folder, vlock)
    low, high = measure.tuning_window(vtunes, centres)
    print(f"window_lo_v = {low:.4f}")
    print(f"window_hi_v = {high:.4f}")
    print(f"wake_us = {measure.settle_time(t, vtf, low, high, T_EN) * 1e6:.3f}")


if __name__ == "__main__":
    measure.run_cli(main, "system")
