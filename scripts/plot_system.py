"""Plots of one system testbench run: the filter's response at the settled vtune and the wake-up.

Usage: python3 scripts/plot_system.py RUN_FOLDER OUT_PREFIX
Writes OUT_PREFIX_response.png and OUT_PREFIX_wake.png (doc/ holds the committed ones).
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402


def main(folder, prefix):
    # the AC map's middle point is the settled vtune
    maps = sorted(glob.glob(os.path.join(folder, "map_*.txt")))
    if not maps:
        raise measure.MeasureError(f"no AC map in {folder}")
    freq, (hi, hq) = measure.read_wrdata(maps[len(maps) // 2], 2, complex_values=True)
    response = measure.complex_response(hi, hq)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(freq / 1e6, 20 * np.log10(np.abs(response)), label="desired input, test mode at the settled vtune")
    axes.axvline(4.092, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-60, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(prefix + "_response.png")

    t, (vtf, ready, _, _, _, _) = measure.read_wrdata(os.path.join(folder, "tran.txt"), 6)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(t * 1e6, vtf, label="filter vtune (V)")
    axes.plot(t * 1e6, ready / max(ready.max(), 1e-9), label="ready (scaled)", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(prefix + "_wake.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
