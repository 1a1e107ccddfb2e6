#!/usr/bin/env python3
"""Stand-in run of a testbench with the kit's MOS gate-current model switched off.

ngspice 45 stops the long mixed transients with 'timestep too small' while the kit's
PSP cards have swigate = 1 (design notes, whole-macro transient). This runs a bench
the way signoff does, at one corner, with copies of the kit's model cards in which
only swigate is set to 0. Its figures stand in for the open rows and are never a
sign-off.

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


class StandinError(Exception):
    pass


def gate_free_models(folder):
    """Copies the kit's ngspice models into folder with swigate = 0 on every MOS card."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not kit.is_dir():
        raise StandinError(f"no kit models under {kit}")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(kit, folder)
    cards = folder / "sg13g2_moslv_parm.lib"
    text, count = re.subn(r"(swigate\s*=\s*)1\.0", r"\g<1>0.0", cards.read_text())
    if count == 0:
        raise StandinError(f"{cards.name}: no swigate switch found")
    cards.write_text(text)
    return folder


def swap_models(deck, models):
    """The deck's corner header with the MOS cards taken from models."""
    text, count = re.subn(r"^(\.lib\s+)\S*/cornerMOSlv\.lib", rf"\g<1>{models}/cornerMOSlv.lib", deck, flags=re.M)
    if count != 1:
        raise StandinError("the deck has no single cornerMOSlv.lib line")
    return text


def bench_entry(bench):
    with open(ROOT / CONFIG, "rb") as config:
        entries = [entry for entry in tomllib.load(config).get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise StandinError(f"{CONFIG} has no bench {bench}")
    return entries[0]


def run_command(command, folder, env):
    result = subprocess.run(command, shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise StandinError(f"{command} failed: {result.stderr.strip()[-400:]}")
    return result.stdout.splitlines()


def main(bench, corner="tt"):
    if corner not in CORNERS:
        raise StandinError(f"unknown corner {corner}")
    entry = bench_entry(bench)
    out = ROOT / "build" / "standin" / f"{bench}-{corner}"
    models = gate_free_models(ROOT / "build" / "standin" / "models")

    # signoff writes the decks, cells and start-up file; its own run is expected to stop
    subprocess.run(["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", str(out)],
                   cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / bench / corner
    if not folder.is_dir():
        raise StandinError(f"signoff wrote no run folder for {bench} at {corner} under {out}")
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    vdd, temp = CORNERS[corner]
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))

    if "command" in entry:
        header = folder / "header.spice"
        if not header.exists():
            raise StandinError(f"no corner header in {folder}")
        (folder / "standin_header.spice").write_text(swap_models(header.read_text(), models))
        env.update(SIGNOFF_HEADER=str(folder / "standin_header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
        figures = run_command(entry["command"], folder, env)
    else:
        deck = folder / "run.sp"
        if not deck.exists():
            raise StandinError(f"signoff wrote no deck in {folder}")
        (folder / "standin.sp").write_text(swap_models(deck.read_text(), models))
        result = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "standin.log").write_text(log)
        if result.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted", log):
            raise StandinError(f"the stand-in run stopped too, see {folder / 'standin.log'}")
        figures = [line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]
        if "post" in entry:
            figures += run_command(entry["post"], folder, env)
    print(f"{bench} at {corner}, schematic, kit MOS cards with swigate = 0 (stand-in, not a sign-off)")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (StandinError, TypeError) as err:
        print(f"standin: {err}", file=sys.stderr)
        sys.exit(1)
