ALLIF ring: vtune_x sweep from 0 to vdd, counting points where the ring does not run
.include $ROOT/spice/cco_stage.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vr1 range1 0 0
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 0
XS1 q4n q4p q1p q1n vt nba nbb pba pbb nbc vcm pdb vdd 0 cco_stage
XS2 q1p q1n q2p q2n vt nba nbb pba pbb nbc vcm pdb vdd 0 cco_stage
XS3 q2p q2n q3p q3n vt nba nbb pba pbb nbc vcm pdb vdd 0 cco_stage
XS4 q3p q3n q4p q4n vt nba nbb pba pbb nbc vcm pdb vdd 0 cco_stage
XSQ q4p q4n cco nbc pdb vdd 0 squarer
* the same imbalance that power-down leaves on stage 1
.ic v(q1p)=0.6 v(q1n)=0.5

.control
op
let vsup = v(vdd)
setplot const
let vs = op1.vsup
let k = 0
let dead_high = 0
let dead_all = 0
let first_run = -1
repeat 14
  let vnow = k*vs/13
  alter vt dc=$&vnow
  tran 1n 2.2u 0 2n
  let d = v(q4p) - v(q4n)
  meas tran dpp pp d from=1.2u to=2.2u
  meas tran cpp pp v(cco) from=1.2u to=2.2u
  setplot const
  let ring_pp = tran1.dpp
  let sq_pp = tran1.cpp
  if ring_pp > 0.02 and sq_pp > 0.5*vs
    if first_run < 0
      let first_run = vnow
    end
  else
    let dead_all = dead_all + 1
    if first_run >= 0
      let dead_high = dead_high + 1
    end
  end
  echo "vtune $&vnow ring $&ring_pp squarer $&sq_pp"
  destroy all
  let k = k + 1
end
echo "first_run_v = $&first_run"
echo "dead_points = $&dead_all"
echo "dead_high_points = $&dead_high"
.endc
.end
