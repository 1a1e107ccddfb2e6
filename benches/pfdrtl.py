"""pfdrtl testbench: the transistor PFD and its loop-model form, each in a run of its own,
driven by the same reference and cco edges. Prints the reference cycles whose clean bits
differ and the largest difference in up and dn pulse widths."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402
import pfdrtl_edges  # noqa: E402

ROOT = deckrun.ROOT

# A clean bit that disagrees for longer than this within a reference cycle counts as a
# difference. The two forms' sample edges differ by tens of picoseconds, and a real
# disagreement holds until the next sample, a large part of the cycle.
CLEAN_SLACK = 1e-9

# pulses of the two forms that start further apart than this are not the same pulse
PAIR_WINDOW = 2e-9

# lag of the first calibration run, in ns
CALIBRATION_LAG = 1.0

TIMING = os.path.join(ROOT, "rtl", "loop_timing.svh")

COMMON = """.include {root}/benches/drive.spice
.option method=gear reltol=1e-4 klu
Vdd vdd 0 {{vdd}}
{sources}
XREF refs ref vdd 0 drive
XCCO ccos cco vdd 0 drive
Vpd pds 0 pwl(0 {{vdd}} 30n {{vdd}} 31n 0)
XPD pds pd vdd 0 drive
XUPLOAD up_load up vdd vdd 0 sg13g2_nand2_1
XDNLOAD dn_load dn vdd vdd 0 sg13g2_nand2_1
"""

# The transistor run takes steps of at most 0.5 ns. With 20 ns and edges of one piece it
# stopped at 4.95 us at tt ('timestep too small' in the reference's drive buffer, 0.4 ns into
# a reference edge). With the edges in pieces it ran through, but at slow a sample whose D fell
# about 20 ps past its capture edge resolved 0.46 ns later than with 0.5 ns steps, and the
# clean bit fell 1.09 ns after the model's, past CLEAN_SLACK.
TRANSISTOR = """XPFD ref cco pd up upb dn dnb clean vdd 0 pfd
.save v(vdd) v(up) v(dn) v(clean) v(xpfd.ref_sample)
.tran 5n {end}n 0 0.5n
.control
run
wrdata {name}.txt v(vdd) v(up) v(dn) v(clean) v(xpfd.ref_sample)
quit
.endc
"""

# the divider held in reset and the sequencer in power-down
MODEL = """.include loop_rtl.spice
.include {root}/benches/pfd_gates.spice
XGATES ref cco pd up dn late early reset_b pd_b ref_sample cco_sample clean vdd 0 pfd_gates
XLOGIC 0 0 reset_b ref cco ref_sample cco_sample pd_b vdd 0 clean div up dn late early pre ready loop_rtl
.save v(vdd) v(up) v(dn) v(clean) v(ref_sample)
.tran 5n {end}n 0 20n
.control
set xtrtol=7
run
wrdata {name}.txt v(vdd) v(up) v(dn) v(clean) v(ref_sample)
quit
.endc
"""


def crossings(t, y, level):
    """Times of the rising and of the falling crossings of level, linearly interpolated."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def pulses(t, y, level):
    """(start, width) of each high pulse that both starts and ends within the record."""
    rises, falls = crossings(t, y, level)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0] - rise))
    return found


def width_difference(first, second):
    """Largest difference in width between pulses paired by start time, in seconds. A pulse
    with no partner counts with its whole width."""
    worst = 0.0
    for these, those in ((first, second), (second, first)):
        starts = np.array([start for start, _ in those])
        for start, width in these:
            near = np.nonzero(np.abs(starts - start) < PAIR_WINDOW)[0] if len(starts) else []
            other = min((those[k][1] for k in near), key=lambda w: abs(w - width), default=0.0)
            worst = max(worst, abs(width - other))
    return worst


def clean_differences(t, first, second, level, edges, end):
    """Reference cycles, from each edge to the next (the last to end), in which the two clean
    bits disagree for longer than CLEAN_SLACK."""
    bounds = list(edges) + [end]
    if bounds[0] < t[0] or end > t[-1]:
        raise measure.MeasureError(f"cycles from {bounds[0]:g} to {end:g} s lie outside the record")
    step = 10e-12
    grid = np.arange(t[0], t[-1], step)
    apart = (np.interp(grid, t, first) > level) != (np.interp(grid, t, second) > level)
    total = np.concatenate(([0], np.cumsum(apart)))
    index = np.searchsorted(grid, bounds)
    return int(np.count_nonzero(np.diff(total[index]) * step > CLEAN_SLACK))


def threshold(t, up, sample, level, lag):
    """Lag at which the up pulse would end exactly at the ref sample, in ns, from the second
    cycle of a run whose cco lags by lag: the sample's delay after the reference edge less the
    time from the cco edge to the end of up."""
    ends = crossings(t, up, level)[1]
    samples = crossings(t, sample, level)[0]
    if len(ends) < 2 or len(samples) < 2:
        raise measure.MeasureError("the calibration run shows fewer than two up pulses or ref samples")
    edge = pfdrtl_edges.START + pfdrtl_edges.PERIOD
    return (samples[1] * 1e9 - edge) - (ends[1] * 1e9 - edge - lag)


def capture_offset(corner, path=TIMING):
    """How long before the sample clock a falling D must arrive to be taken, in ns, from the
    corner's SETUP_FALL in the loop model's timing file. Negative when D is still taken after
    the clock."""
    try:
        text = open(path).read()
    except OSError as err:
        raise measure.MeasureError(f"{path}: {err}") from err
    block = re.search(rf"`(?:ifdef|elsif) CORNER_{corner}\n(.*?)(?=`elsif|`endif)", text, re.S)
    found = block and re.search(r"real SETUP_FALL = (-?[\d.]+);", block[1])
    if not found:
        raise measure.MeasureError(f"{path}: no SETUP_FALL for corner '{corner}'")
    return float(found[1])


def sources(ref, cco):
    return pfdrtl_edges.pwl("Vref", "refs", ref) + "\n" + pfdrtl_edges.pwl("Vcco", "ccos", cco)


def run(name, form, ref, cco, folder):
    end = max(cco[-1], ref[-1]) + pfdrtl_edges.PERIOD
    body = COMMON.format(root=ROOT, sources=sources(ref, cco)) + form.format(root=ROOT, name=name, end=f"{end:.1f}")
    deckrun.run(name, body, folder, names=[])
    return measure.read_wrdata(os.path.join(folder, name + ".txt"), 5)


def compare(transistor, model, ref, cco):
    """Clean cycles that differ, and the largest width difference in seconds."""
    t, (vdd, up_t, dn_t, clean_t, _) = transistor
    s, (_, up_r, dn_r, clean_r, _) = model
    level = vdd[0] / 2
    end = (cco[-1] + pfdrtl_edges.PERIOD / 2) * 1e-9
    edges = [edge * 1e-9 for edge in ref]
    edges += [edges[-1] + pfdrtl_edges.PERIOD * 1e-9 * (k + 1) for k in range(pfdrtl_edges.STOPPED)]
    for name, wave in (("up", up_t), ("dn", dn_t)):
        if len(pulses(t, wave, level)) < len(ref) / 4:
            raise measure.MeasureError(f"the transistor PFD gave too few {name} pulses")
    grid = np.union1d(t, s)
    clean_t, clean_r = np.interp(grid, t, clean_t), np.interp(grid, s, clean_r)
    width = max(width_difference(pulses(t, up_t, level), pulses(s, up_r, level)),
                width_difference(pulses(t, dn_t, level), pulses(s, dn_r, level)))
    unclean = clean_differences(grid, clean_t, np.full_like(clean_t, vdd[0]), level, edges, end)
    return clean_differences(grid, clean_t, clean_r, level, edges, end), width, unclean


def model_files(folder):
    """The loop model's bridges with the corners' compiled files linked into the run folder,
    since ngspice lowers the case of a path in sim_args."""
    text = open(os.path.join(ROOT, "benches", "loop_rtl.spice")).read().replace("$ROOT/build/", "")
    for corner in ("tt", "slow", "fast"):
        link = os.path.join(folder, f"loop_rtl_{corner}.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.join(ROOT, "build", f"loop_rtl_{corner}.vvp"), link)
    with open(os.path.join(folder, "loop_rtl.spice"), "w") as out:
        out.write(text)


def calibrate(name, lag, folder):
    start = pfdrtl_edges.START
    ref = [start, start + pfdrtl_edges.PERIOD]
    t, (vdd, up, _, _, sample) = run(name, TRANSISTOR, ref, [edge + lag for edge in ref], folder)
    return threshold(t, up, sample, vdd[0] / 2, lag)


def main(folder, corner):
    # Calibration
    # The second run puts the cco edge where the sweeps have it: with the cco chain switching
    # near the ref sample, the sample moved by up to 25 ps at slow against a lag of 1 ns. The
    # sweeps then centre on the sample's own capture edge, which takes a falling D up to
    # 117 ps after its clock at slow, so that no point lies within a few picoseconds of it.
    rough = calibrate("calibration", CALIBRATION_LAG, folder)
    found = calibrate("calibration2", rough, folder) - capture_offset(corner)
    print(f"threshold_ns = {found:.3f}")

    ref, cco = pfdrtl_edges.edges(found)
    transistor = run("transistor", TRANSISTOR, ref, cco, folder)
    model_files(folder)
    model = run("model", MODEL, ref, cco, folder)
    differ, width, unclean = compare(transistor, model, ref, cco)
    print(f"unclean_cycles = {unclean}")
    print(f"clean_diff_cycles = {differ}")
    print(f"width_diff_ps = {width * 1e12:.1f}")


if __name__ == "__main__":
    measure.run_cli(lambda: main(os.environ.get("SIGNOFF_DIR", "."), os.environ.get("SIGNOFF_CORNER", "")), "pfdrtl")
