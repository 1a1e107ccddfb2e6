"""Tuning loop margin confirmed in transient: a charge packet on the locked loop's pump node,
against the linear loop model that the stability bench uses."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

T_STEP = 3.0e-6
T_END = 5.05e-6
CHARGE = 60e-15
WINDOW = 2.0e-6
# R C1 of the loop filter, 120 kOhm and 30 pF
TAIL = 3.6e-6

# ring, squarer, reference divider, PFD, pump and loop filter, logic levels from kit cells
# With the drawn core's wiring and the ring's dummy cells, the operating point at slow failed
# every Newton, gmin and source step (node xpd.net1, in the pd buffer), and gmin stepping alone,
# with no plain Newton pass first, converged at every corner.
LOOP = """
.option method=gear reltol=1e-4 rshunt=1e12 noopiter
Vdd vdd 0 {vdd}
Vpd pds 0 pwl(0 {vdd} 0.2u {vdd} 0.201u -0.02)
XPD pd pds vdd 0 sg13g2_buf_1
XPDB pdb pd vdd 0 sg13g2_inv_1
Vlow lows 0 -0.02
XLOW low lows vdd 0 sg13g2_buf_1
XR1 range1 lows vdd 0 sg13g2_buf_1
XR0 range0 vdd vdd 0 sg13g2_buf_1
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vref refs 0 pulse(-0.02 {vdd} 10n 1n 1n 29.55n 61.095n)
XRB ref refs vdd 0 sg13g2_buf_1
XREF ref pd pdb refdiv vdd 0 refbuf
XR ringp ringn bp bn vtc nba nbb pba pbb nbc vcm pd pdb vdd 0 ring
XRW ringp ringn bp bn 0 ringwire
XSQ ringp ringn cco nbc pdb vdd 0 squarer
XPFD refdiv cco pd up upb dn dnb clean vdd 0 pfd
XCP up dn low low vtc nbc vdd 0 chargepump
XLF vtc vtf low low low low vdd 0 loopfilter
* the filter's triode gates, about 2.3 pF
XCF vtf 0 cap_cmim w=39u l=39u
Ipk 0 vtc pulse(0 1u {tstep} 1n 1n {width} 1)
.ic v(xlf.z)={vlock} v(vtc)={vlock} v(vtf)={vlock}
.save v(vtc)
.tran 0.1n {tend} 0 0.1n
.control
run
wrdata step.txt v(vtc)
.endc
"""


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vlock, gain = deckrun.ring_lock()
    icp, freq, impedance = deckrun.loop_impedance(vlock)
    delay = 0.5 / measure.F_CENTRE
    crossover, margin = measure.pll_margin(freq, impedance, icp, gain, delay)
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"pm_model_deg = {margin:.2f}")

    deck = LOOP
    for key, value in (("vlock", f"{vlock:.5f}"), ("tstep", f"{T_STEP:g}"), ("tend", f"{T_END:g}"),
                       ("width", f"{CHARGE / 1e-6:g}")):
        deck = deck.replace("{" + key + "}", value)
    deckrun.run("loop", deck)
    t, (vtc,) = measure.read_wrdata(os.path.join(folder, "step.txt"), 1)

    # Response against the loop model, both averaged over each reference period. The loop is
    # still settling on its slow pole, near the zero of R and C1, when the packet lands, so a
    # level and that decay are fitted out together with each trial of the model.
    period = 1 / measure.F_CENTRE
    times = T_STEP + np.arange(period, WINDOW, period / 4)
    measured = measure.period_average(t, vtc, period, times)
    tail = np.column_stack([np.ones(len(times)), np.exp(-(times - T_STEP) / TAIL)])
    fine = np.arange(0, WINDOW + period / 40, period / 40)
    scales = np.geomspace(0.3, 3, 49)
    errors = []
    for scale in scales:
        model = measure.packet_response(freq, impedance, icp, gain * scale, delay, CHARGE, fine)
        rest = measured - measure.period_average(fine, model, period, times - T_STEP)
        level, *_ = np.linalg.lstsq(tail, rest, rcond=None)
        errors.append(np.sqrt(np.mean((rest - tail @ level) ** 2)))
    best = scales[int(np.argmin(errors))]
    if best in (scales[0], scales[-1]):
        raise measure.MeasureError(f"the fitted gain scale {best:.2f} lies at the end of the search")
    _, fitted = measure.pll_margin(freq, impedance, icp, gain * best, delay)
    print(f"peak_mv = {1e3 * np.max(np.abs(measured - measured[-1])):.3f}")
    print(f"gain_scale = {best:.3f}")
    print(f"fit_rms_mv = {1e3 * min(errors):.4f}")
    print(f"pm_step_deg = {fitted:.2f}")


if __name__ == "__main__":
    measure.run_cli(main, "pllstep")
