"""Figures of the system testbench, from the files that its deck wrote in SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

# timeline of benches/system.sp
T_EN = 0.5e-6
T_DESIRED = 7.5e-6
T_IMAGE = 9.25e-6
T_END = 11e-6
F_TONE = 4.592e6
MAP_STEP = 0.015


def vdd_level(folder):
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def main(folder):
    t, (vtf, ready, idd, yi, yq) = measure.read_wrdata(os.path.join(folder, "tran.txt"), 5)
    _, (lock,) = measure.read_wrdata(os.path.join(folder, "lock.txt"), 1, rows=1)
    vlock = float(lock[-1])

    idle = (T_DESIRED - 1.5e-6, T_DESIRED - 0.1e-6)
    print(f"idd_ma = {measure.mean_in(t, idd, *idle) * 1e3:.4f}")
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"ripple_mv = {measure.ripple(t, vtf, *idle) * 1e3:.3f}")
    cco = measure.tone(t, yi, yq, measure.F_CENTRE, *idle)
    print(f"cco_tone_mv = {abs(cco) * 1e3:.4f}")
    try:
        print(f"ready_us = {(measure.first_rise(t, ready, 0.5 * vdd_level(folder), T_EN) - T_EN) * 1e6:.3f}")
    except measure.MeasureError:
        print("system_post: ready never rose", file=sys.stderr)

    desired = measure.tone(t, yi, yq, F_TONE, T_DESIRED + 1e-6, T_IMAGE)
    image = measure.tone(t, yi, yq, -F_TONE, T_IMAGE + 1e-6, T_END)
    print(f"sel_db = {20 * np.log10(abs(desired) / abs(image)):.3f}")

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
