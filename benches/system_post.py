"""Figures of the system testbench, from the files that its deck wrote in SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

# timeline and tones of benches/system.sp
T_EN = 0.5e-6
WINDOW = 2.2e-6
F_TONE = 4.592e6
A_DESIRED = 0.02
A_IMAGE = 0.06
MAP_STEP = 0.015


def vdd_level():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def main(folder):
    t, (vtf, ready, idd, yi, yq, pre) = measure.read_wrdata(os.path.join(folder, "tran.txt"), 6)
    _, (lock, final_time) = measure.read_wrdata(os.path.join(folder, "lock.txt"), 2, rows=1)
    vlock = float(lock[-1])
    end = float(final_time[-1])
    start = end - WINDOW

    try:
        ready_us = (measure.first_rise(t, ready, 0.5 * vdd_level(), T_EN) - T_EN) * 1e6
        print(f"ready_us = {ready_us:.3f}")
    except measure.MeasureError:
        print("system_post: ready never rose, figures are from the end of the run", file=sys.stderr)
    try:
        print(f"pre_us = {(t[np.nonzero((t > T_EN) & (pre < 0.5 * vdd_level()))[0][0]] - T_EN) * 1e6:.3f}")
    except IndexError:
        print("system_post: pre never fell", file=sys.stderr)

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

    # AC map
    vtunes, centres = [], []
    for index in range(5):
        freq, (hi, hq) = measure.read_wrdata(os.path.join(folder, f"ac{index}.txt"), 2, complex_values=True)
        response = measure.complex_response(hi, hq)
        centre, width = measure.centre_frequency(freq, response)
        vtunes.append(vlock + (index - 2) * MAP_STEP)
        centres.append(centre)
        if index == 2:
            print(f"fc_mhz = {centre / 1e6:.4f}")
            print(f"bw_mhz = {width / 1e6:.4f}")
            rejection = measure.gain_db(freq, response, measure.F_CENTRE) - measure.gain_db(freq, response, 10.092e6)
            print(f"rej_db = {rejection:.3f}")
            print(f"gain_db = {measure.gain_db(freq, response, measure.F_CENTRE):.3f}")

    low, high = measure.tuning_window(vtunes, centres)
    print(f"window_lo_v = {low:.4f}")
    print(f"window_hi_v = {high:.4f}")
    print(f"wake_us = {measure.settle_time(t, vtf, low, high, T_EN) * 1e6:.3f}")


if __name__ == "__main__":
    measure.run_cli(lambda: main(os.environ.get("SIGNOFF_DIR", ".")), "system_post")
