"""Start-up figures from the file that benches/startup.sp wrote in SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

T_RELEASE = 0.2e-6
TOLERANCE = 0.02


def main(folder):
    t, (vcm, nba, pba, ring) = measure.read_wrdata(os.path.join(folder, "startup.txt"), 4)
    end = t[-1]
    settled = [measure.settle_relative(t, v, TOLERANCE, T_RELEASE, end - 0.3e-6) for v in (vcm, nba, pba)]
    print(f"bias_us = {max(settled) * 1e6:.3f}")
    print(f"cco_us = {measure.swing_rise(t, ring, 0.9, T_RELEASE, end - 1e-6) * 1e6:.3f}")


if __name__ == "__main__":
    measure.run_cli(lambda: main(os.environ.get("SIGNOFF_DIR", ".")), "startup_post")
