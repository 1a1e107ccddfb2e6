* ALLIF bias block testbench
.option method=gear reltol=1e-4

* scenario controls, changed by alterparam in the control section
.param pdlevel=1 start=1 sel1=1 sel0=1 trel=1u tramp=10u

* block supply alone on vblk, loads and drivers on their own sources
vblk vdd 0 pwl(0 {start*vdd} {tramp} {vdd})
vload vddl 0 pwl(0 {start*vdd} {tramp} {vdd})
vtail ntail 0 0.2
vdrain nload 0 0.55
vsrc nsrc 0 0.2

* logic inputs through 1 kOhm, 1 ns edges
vpd pds 0 pwl(0 {pdlevel*vdd} {trel} {pdlevel*vdd} {trel+1n} 0)
rpd pds pd 1k
vsel1 sel1s 0 pwl(0 {sel1*start*vdd} {tramp} {sel1*vdd})
rsel1 sel1s range1 1k
vsel0 sel0s 0 pwl(0 {sel0*start*vdd} {tramp} {sel0*vdd})
rsel0 sel0s range0 1k

xdut pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias

* Each line carries ten real gates, one of them measured, and the other 70
* (30 for nbc) as capacitance of 79, 51, 15, 10 and 24 fF per gate, taken
* from an ac run at tt. The last capacitor of each group is the 0.5 pF wire estimate.

* unit A tails
vita ta 0 0.2
xta ta nba 0 0 sg13_lv_nmos w=6u l=2u
xtar ntail nba 0 0 sg13_lv_nmos w=6u l=2u m=9
cta nba 0 5.5p
cwa nba 0 0.5p

* unit A loads
vila la 0 0.55
xla la pba vddl vddl sg13_lv_pmos w=3u l=2u
xlar nload pba vddl vddl sg13_lv_pmos w=3u l=2u m=9
cla pba 0 3.6p
cwla pba 0 0.5p

* unit B tails
vitb tb 0 0.2
xtb tb nbb 0 0 sg13_lv_nmos w=1.2u l=2u
xtbr ntail nbb 0 0 sg13_lv_nmos w=1.2u l=2u m=9
ctb nbb 0 1.06p
cwb nbb 0 0.5p

* unit B loads
vilb lb 0 0.55
xlb lb pbb vddl vddl sg13_lv_pmos w=0.6u l=2u
xlbr nload pbb vddl vddl sg13_lv_pmos w=0.6u l=2u m=9
clb pbb 0 0.7p
cwlb pbb 0 0.5p

* nbc users, about 40 gates
vitc tc 0 0.2
xtc tc nbc 0 0 sg13_lv_nmos w=2u l=2u
xtcr ntail nbc 0 0 sg13_lv_nmos w=2u l=2u m=9
ctc nbc 0 0.73p
cwc nbc 0 0.5p

* vcm users: 20 CMFB input gates (8 um2, ten real), wire, and four 2 MOhm
* input resistors, each assumed to end on 1 pF
xcm nload vcm nsrc 0 sg13_lv_nmos w=4u l=2u m=10
ccm vcm 0 0.44p
cwm vcm 0 0.5p
xri1 vcm in1 0 rhigh w=0.5u l=735u
xri2 vcm in2 0 rhigh w=0.5u l=735u
xri3 vcm in3 0 rhigh w=0.5u l=735u
xri4 vcm in4 0 rhigh w=0.5u l=735u
cin1 in1 0 1p
cin2 in2 0 1p
cin3 in3 0 1p
cin4 in4 0 1p

.save v(nba) v(pba) v(vcm) i(vblk) i(vita) i(vila) i(vitb) i(vilb) i(vitc)

.control
* release from power-down at trel with range 11, steady state taken at the
* end of the run
alterparam pdlevel=1
reset
tran 2n 8u 0 5n
let last = length(time) - 1
let vcm_v = v(vcm)[last]
let itail_a_ua = -i(vita)[last]*1e6
let iload_a_ua = i(vila)[last]*1e6
let itail_b_ua = -i(vitb)[last]*1e6
let iload_b_ua = i(vilb)[last]*1e6
let inbc_ua = -i(vitc)[last]*1e6
let idd_bias_ua = -i(vblk)[last]*1e6
let nba_final = v(nba)[last]
let pba_final = v(pba)[last]
let vcm_final = v(vcm)[last]
let bad = (abs(v(nba)-nba_final) gt 0.02*nba_final) + (abs(v(pba)-pba_final) gt 0.02*pba_final) + (abs(v(vcm)-vcm_final) gt 0.02*vcm_final)
let late = (bad gt 0)*time
let bias_us = (vecmax(late) - 1u)*1e6
echo "vcm_v = $&vcm_v"
echo "itail_a_ua = $&itail_a_ua"
echo "iload_a_ua = $&iload_a_ua"
echo "itail_b_ua = $&itail_b_ua"
echo "iload_b_ua = $&iload_b_ua"
echo "inbc_ua = $&inbc_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "bias_us = $&bias_us"
set vcm_target = "$&vcm_final"

* range decode: a unit reads 1 when its tail and load carry over half the
* current, 0 when both are below 1 %, and 0.5 for anything between
foreach code 11 01 10 00
  if $code eq 11
    let ita = itail_a_ua
    let ila = iload_a_ua
    let itb = itail_b_ua
    let ilb = iload_b_ua
  else
    if $code eq 01
      alterparam sel1=0
      alterparam sel0=1
    end
    if $code eq 10
      alterparam sel1=1
      alterparam sel0=0
    end
    if $code eq 00
      alterparam sel1=0
      alterparam sel0=0
    end
    reset
    tran 5n 4u 0 10n
    let last = length(time) - 1
    let ita = -i(vita)[last]*1e6
    let ila = i(vila)[last]*1e6
    let itb = -i(vitb)[last]*1e6
    let ilb = i(vilb)[last]*1e6
  end
  let a_on = 0.5
  let b_on = 0.5
  if (ita gt 3) & (ila gt 2.25)
    let a_on = 1
  end
  if (ita lt 0.06) & (ila lt 0.045)
    let a_on = 0
  end
  if (itb gt 0.6) & (ilb gt 0.45)
    let b_on = 1
  end
  if (itb lt 0.012) & (ilb lt 0.009)
    let b_on = 0
  end
  echo "a_on_$code = $&a_on"
  if $code ne 00
    echo "b_on_$code = $&b_on"
  end
end

* power-down supply current
alterparam sel1=1
alterparam sel0=1
alterparam trel=1
reset
op
let ipd_bias_na = -i(vblk)*1e9
echo "ipd_bias_na = $&ipd_bias_na"

* supply ramp 0 to vdd in 10 us with pd low, vcm checked 5 us after the ramp
alterparam pdlevel=0
alterparam start=0
alterparam trel=1u
reset
tran 10n 15u 0 20n
let last = length(time) - 1
let vcm_end = v(vcm)[last]
let ramp_start_ok = 0
if abs(vcm_end - $vcm_target) lt 0.02*$vcm_target
  let ramp_start_ok = 1
end
echo "ramp_start_ok = $&ramp_start_ok"
.endc
.end
