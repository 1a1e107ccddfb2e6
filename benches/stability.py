"""Stability of every feedback loop: each cmfb at ranges 01 and 11, and the tuning loop."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import deckrun  # noqa: E402
import measure  # noqa: E402

# cmfb loops, each broken at its output by 1 GH and 1 kF
CMFB = """.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vr1 range1 0 {range1}
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vtune 0 {vlock}

* ring node: two gyrator cells into it, two more and two dummies read it, four unbiased
* dummy outputs, the negative cell and the squarer
XRG1 vcm vcm rp rn vtune nba nbb pba pbb rcl vdd 0 gm_cell
XRG2 vcm vcm rp rn vtune nba nbb pba pbb rcl vdd 0 gm_cell
XRN1 rp rn rxp rxn vtune nba nbb pba pbb rxc vdd 0 gm_cell
XRN2 rp rn rxp rxn vtune nba nbb pba pbb rxc vdd 0 gm_cell
XRD1 rp rn rh1 rh1 vtune nba nbb pba pbb rh1 vdd 0 gm_cell wt=0.635u
XRD2 rp rn rh2 rh2 vtune nba nbb pba pbb rh2 vdd 0 gm_cell wt=1.083u
XRO1 rp 0 rof1 0 sg13_lv_nmos w=64u l=0.5u ng=8
XRO2 rn 0 rof2 0 sg13_lv_nmos w=64u l=0.5u ng=8
XRO3 rp 0 rof3 0 sg13_lv_nmos w=12.8u l=0.5u ng=1
XRO4 rn 0 rof4 0 sg13_lv_nmos w=12.8u l=0.5u ng=1
XRO5 rp vdd rof5 vdd sg13_lv_pmos w=12u l=2u ng=1
XRO6 rn vdd rof6 vdd sg13_lv_pmos w=12u l=2u ng=1
XRO7 rp vdd rof7 vdd sg13_lv_pmos w=4u l=2u ng=1
XRO8 rn vdd rof8 vdd sg13_lv_pmos w=4u l=2u ng=1
XRO9 rp vdd rof9 vdd sg13_lv_pmos w=2.4u l=2u ng=1
XRO10 rn vdd rof10 vdd sg13_lv_pmos w=2.4u l=2u ng=1
XRO11 rp vdd rof11 vdd sg13_lv_pmos w=0.8u l=2u ng=1
XRO12 rn vdd rof12 vdd sg13_lv_pmos w=0.8u l=2u ng=1
CROP rp 0 12f
CRON rn 0 12f
XRNG rp rn rctl nba nbc pba pdb vdd 0 negcell
XRSQ rp rn rsq nbc pdb vdd 0 squarer
VRX1 rxp vcm 0
VRX2 rxn vcm 0
VRXC rxc pba 0
XRC rp rn vcm rco nbc pdb vdd 0 cmfb kt=3
XRCA rp rn cap_cmim w=9.7u l=9.7u
XRCB rn rp cap_cmim w=9.7u l=9.7u
XRGP rp 0 cap_cmim w=17.3u l=17.3u
XRGN rn 0 cap_cmim w=17.3u l=17.3u
CRWP rp 0 30f
CRWN rn 0 30f
LR rco rcl 1e9
CR rcl rinj 1e3
VRI rinj 0 dc 0 ac 1

* node 1: six cells into it, three more read it
XA1 vcm vcm ap an vtune nba nbb pba pbb acl vdd 0 gm_cell wt=1.083u
XA2 vcm vcm ap an vtune nba nbb pba pbb acl vdd 0 gm_cell wt=1.083u
XA3 an ap ap an vtune nba nbb pba pbb acl vdd 0 gm_cell wt=0.635u
XA4 vcm vcm ap an vtune nba nbb pba pbb acl vdd 0 gm_cell wt=1.083u
XA5 vcm vcm ap an vtune nba nbb pba pbb acl vdd 0 gm_cell
XA6 vcm vcm ap an vtune nba nbb pba pbb acl vdd 0 gm_cell
XA7 ap an axp axn vtune nba nbb pba pbb axc vdd 0 gm_cell wt=1.083u
XA8 ap an axp axn vtune nba nbb pba pbb axc vdd 0 gm_cell
XA9 ap an axp axn vtune nba nbb pba pbb axc vdd 0 gm_cell
VAX1 axp vcm 0
VAX2 axn vcm 0
VAXC axc pba 0
XAC ap an vcm aco nbc pdb vdd 0 cmfb kt=3
XACA ap an cap_cmim w=9.7u l=9.7u
XACB an ap cap_cmim w=9.7u l=9.7u
XAGP ap 0 cap_cmim w=17.3u l=17.3u
XAGN an 0 cap_cmim w=17.3u l=17.3u
CAWP ap 0 30f
CAWN an 0 30f
LA aco acl 1e9
CA acl ainj 1e3
VAI ainj 0 dc 0 ac 1

* node 2: six cells and the negative conductance into it, six more read it
XB1 vcm vcm bp bn vtune nba nbb pba pbb bcl vdd 0 gm_cell wt=1.083u
XB2 vcm vcm bp bn vtune nba nbb pba pbb bcl vdd 0 gm_cell wt=1.083u
XB3 vcm vcm bp bn vtune nba nbb pba pbb bcl vdd 0 gm_cell
XB4 vcm vcm bp bn vtune nba nbb pba pbb bcl vdd 0 gm_cell
XB5 vcm vcm bp bn vtune nba nbb pba pbb bcl vdd 0 gm_cell
XB6 vcm vcm bp bn vtune nba nbb pba pbb bcl vdd 0 gm_cell
XB7 bp bn bxp bxn vtune nba nbb pba pbb bxc vdd 0 gm_cell wt=1.083u
XB8 bp bn bxp bxn vtune nba nbb pba pbb bxc vdd 0 gm_cell wt=1.083u
XB9 bp bn bxp bxn vtune nba nbb pba pbb bxc vdd 0 gm_cell
XB10 bp bn bxp bxn vtune nba nbb pba pbb bxc vdd 0 gm_cell
XB11 bp bn bxp bxn vtune nba nbb pba pbb bxc vdd 0 gm_cell
XB12 bp bn bxp bxn vtune nba nbb pba pbb bxc vdd 0 gm_cell
VBX1 bxp vcm 0
VBX2 bxn vcm 0
VBXC bxc pba 0
XBN1 bn bp bns1 0 sg13_lv_nmos w=8u l=0.5u ng=1
XBN2 bp bn bns2 0 sg13_lv_nmos w=8u l=0.5u ng=1
XBNR bns1 bns2 0 rhigh w=0.5u l=70u
XBNS1 bns1 nba 0 0 sg13_lv_nmos w=6u l=2u ng=1
XBNS2 bns2 nba 0 0 sg13_lv_nmos w=6u l=2u ng=1
XBNL1 bn pba vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1
XBNL2 bp pba vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1
XBNC1 bn bcl vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XBNC2 bp bcl vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XBC bp bn vcm bco nbc pdb vdd 0 cmfb kt=3
XBCA bp bn cap_cmim w=17.27u l=17.27u
XBCB bn bp cap_cmim w=17.27u l=17.27u
XBGP bp 0 cap_cmim w=17.3u l=17.3u
XBGN bn 0 cap_cmim w=17.3u l=17.3u
CBWP bp 0 30f
CBWN bn 0 30f
LB bco bcl 1e9
CB bcl binj 1e3
VBI binj 0 dc 0 ac 1

* node 3 with the output pins' 0.3 pF each: four cells into it, three more read it
XC1 vcm vcm cp cn vtune nba nbb pba pbb ccl vdd 0 gm_cell wt=1.083u
XC2 cn cp cp cn vtune nba nbb pba pbb ccl vdd 0 gm_cell wt=0.774u
XC3 vcm vcm cp cn vtune nba nbb pba pbb ccl vdd 0 gm_cell
XC4 vcm vcm cp cn vtune nba nbb pba pbb ccl vdd 0 gm_cell
XC5 cp cn cxp cxn vtune nba nbb pba pbb cxc vdd 0 gm_cell wt=1.083u
XC6 cp cn cxp cxn vtune nba nbb pba pbb cxc vdd 0 gm_cell
XC7 cp cn cxp cxn vtune nba nbb pba pbb cxc vdd 0 gm_cell
VCX1 cxp vcm 0
VCX2 cxn vcm 0
VCXC cxc pba 0
XCC cp cn vcm cco nbc pdb vdd 0 cmfb kt=2
XCCA cp cn cap_cmim w=12.2u l=12.2u
XCCB cn cp cap_cmim w=12.2u l=12.2u
CCLP cp 0 0.3p
CCLN cn 0 0.3p
CCWP cp 0 30f
CCWN cn 0 30f
LC cco ccl 1e9
CC ccl cinj 1e3
VCI cinj 0 dc 0 ac 1

.control
* one ac run per range setting, one loop injected at a time
let pmmin = 360
foreach rng {range}
  foreach loop r a b c
    alter vri ac=0
    alter vai ac=0
    alter vbi ac=0
    alter vci ac=0
    alter v{$loop}i ac=1
    ac dec 40 1e3 1e9
    let lg = -v({$loop}co)/v({$loop}cl)
    let lgdb = db(lg)
    let lgph = 180/PI*cph(lg)
    meas ac fu when lgdb=0
    meas ac phu find lgph when lgdb=0
    setplot const
    let pm = 180 + ac1.phu
    echo "cmfb $loop range $rng crossover $&ac1.fu Hz margin $&pm deg"
    if pm < pmmin
      let pmmin = pm
    end
    destroy all
  end
end
echo "pm_cmfb_deg = $&pmmin"

.endc
"""

# the PFD acts half a period after the phase error on average
DELAY = 0.5 / measure.F_CENTRE


def main():
    margins = []
    for name, range11 in (("01", False), ("11", True)):
        vlock, gain = deckrun.ring_lock(range11)
        print(f"ring_lock_{name}_v = {vlock:.4f}")
        print(f"ring_gain_{name}_mhz_per_v = {gain / 1e6:.3f}")

        deck = CMFB.replace("{vlock}", f"{vlock:.5f}").replace("{range}", name)
        deck = deck.replace("{range1}", "{vdd}" if range11 else "0")
        output = deckrun.run(f"cmfb{name}", deck)
        cmfb = deckrun.value(output, "pm_cmfb_deg")
        print(f"pm_cmfb_{name}_deg = {cmfb:.2f}")

        icp, freq, impedance = deckrun.loop_impedance(vlock, f"pll{name}")
        crossover, margin = measure.pll_margin(freq, impedance, icp, gain, DELAY)
        print(f"pll_crossover_{name}_khz = {crossover / 1e3:.1f}")
        print(f"pm_pll_{name}_deg = {margin:.2f}")
        margins += [cmfb, margin]
    print(f"pm_min_deg = {min(margins):.2f}")


if __name__ == "__main__":
    measure.run_cli(main, "stability")
