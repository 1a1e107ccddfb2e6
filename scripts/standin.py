#!/usr/bin/env python3
"""Full run of a whole-macro testbench outside the sign-off, without the CI time-out.

This runs the deck that signoff writes for one bench and corner, with the kit's models as
they are, then the bench's post script, for a run longer than the bench's slot in CI. With
--step it also sets the transient's step limit. Its figures stand in for the open rows and
are never a sign-off.

Usage: python3 scripts/standin.py BENCH [CORNER] [--step STEP]
"""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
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


def write_deck(bench, corner, out):
    """Lets signoff write the bench's deck and start-up file, and stops it once ngspice starts."""
    folder = out / "spec" / bench / corner
    shutil.rmtree(out, ignore_errors=True)
    job = subprocess.Popen(["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", str(out)],
                           cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True)
    for _ in range(600):
        if (folder / "run.log").exists() or job.poll() is not None:
            break
        time.sleep(1)
    if job.poll() is None:
        os.killpg(job.pid, signal.SIGTERM)
        job.wait()
    deck = folder / "run.sp"
    if not deck.exists():
        raise StandinError(f"signoff wrote no deck for {bench} at {corner} under {out}")
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder, deck


def main(bench, corner="tt", *options):
    if corner not in CORNERS:
        raise StandinError(f"unknown corner {corner}")
    if options and (len(options) != 2 or options[0] != "--step"):
        raise StandinError("the only option is --step STEP")
    step = options[1] if options else None
    entry = bench_entry(bench)
    out = ROOT / "build" / "standin" / f"{bench}-{corner}"
    folder, deck = write_deck(bench, corner, out)
    text = deck.read_text()
    (folder / "standin.sp").write_text(limit_step(text, step) if step else text)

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
    limit = f"{step} step limit" if step else "the deck's own step limit"
    print(f"{bench} at {corner}, schematic, kit models, {limit} (stand-in, not a sign-off)")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (StandinError, TypeError) as err:
        print(f"standin: {err}", file=sys.stderr)
        sys.exit(1)
