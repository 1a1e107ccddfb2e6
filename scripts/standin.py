#!/usr/bin/env python3
"""Stand-in run of a whole-macro testbench at a 0.1 ns step limit, outside the sign-off.

ngspice 45 stops the long mixed transients with 'timestep too small' (a NaN from a device
model at a resting logic node, design notes). A 0.1 ns step limit keeps it off that point,
but makes a run too long for CI. This runs the deck that signoff writes for one bench and
corner, with the kit's models as they are and only the step limit changed, then the bench's
post script. Its figures stand in for the open rows and are never a sign-off.

Usage: python3 scripts/standin.py BENCH [CORNER]
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/allif.toml"
CORNERS = {"tt": (1.2, 27), "slow": (1.08, -40), "fast": (1.32, 85)}
STEP = "0.1n"


class StandinError(Exception):
    pass


def limit_step(deck, step=STEP):
    """The deck with its transient's print and maximum step set to step."""
    text, count = re.subn(r"^\.tran\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s*$", rf".tran {step} \1 \2 {step}", deck, flags=re.M)
    if count != 1:
        raise StandinError("the deck has no single .tran line with a start time and a step limit")
    return text


def bench_entry(bench):
    with open(ROOT / CONFIG, "rb") as config:
        entries = [entry for entry in tomllib.load(config).get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1 or "deck" not in entries[0]:
        raise StandinError(f"{CONFIG} has no deck bench {bench}")
    return entries[0]


def main(bench, corner="tt"):
    if corner not in CORNERS:
        raise StandinError(f"unknown corner {corner}")
    entry = bench_entry(bench)
    out = ROOT / "build" / "standin" / f"{bench}-{corner}"

    # signoff writes the deck, its cells and start-up file; its own run is expected to stop
    subprocess.run(["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", str(out)],
                   cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench / corner
    deck = folder / "run.sp"
    if not deck.exists():
        raise StandinError(f"signoff wrote no deck for {bench} at {corner} under {out}")
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    (folder / "standin.sp").write_text(limit_step(deck.read_text()))

    result = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "standin.log").write_text(log)
    if result.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted", log):
        raise StandinError(f"the stand-in run stopped too, see {folder / 'standin.log'}")
    figures = [line.strip() for line in log.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]

    if "post" in entry:
        vdd, temp = CORNERS[corner]
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd),
                   SIGNOFF_TEMP=str(temp))
        result = subprocess.run(entry["post"], shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        if result.returncode != 0:
            raise StandinError(f"{entry['post']} failed: {result.stderr.strip()[-400:]}")
        figures += result.stdout.splitlines()
    print(f"{bench} at {corner}, schematic, kit models, {STEP} step limit (stand-in, not a sign-off)")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (StandinError, TypeError) as err:
        print(f"standin: {err}", file=sys.stderr)
        sys.exit(1)
