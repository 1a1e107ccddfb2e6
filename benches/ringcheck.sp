ALLIF ring: vtune sweep from 0 to vdd, counting points where the ring does not run
.include $ROOT/spice/ring.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})
Vr1 range1 0 0
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 0
XR ringp ringn vt nba nbb pba pbb nbc vcm pd pdb vdd 0 ring
XSQ ringp ringn cco nbc pdb vdd 0 squarer
.save v(ringp) v(ringn) v(cco) v(vdd)

* Each point starts from power-down, whose pulled-apart node alone gives a large swing
* for about a microsecond. A point counts as running if the squarer still toggles from 4.2 to
* 5.2 us and the ring still swings 20 mV from 4.7 us on. Below about 0.5 V the cells have almost
* no gm and the negative cells make the nodes relax against the amplitude loop instead, which
* still gives the phase detector edges and so counts as running.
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
  tran 2n 5.2u 0 2n
  let d = v(ringp) - v(ringn)
  meas tran dpp pp d from=4.2u to=5.2u
  meas tran dlate pp d from=4.7u to=5.2u
  meas tran cpp pp v(cco) from=4.2u to=5.2u
  setplot const
  let ring_pp = tran1.dpp
  let late_pp = tran1.dlate
  let sq_pp = tran1.cpp
  if late_pp > 0.02 and sq_pp > 0.5*vs
    if first_run < 0
      let first_run = vnow
    end
  else
    let dead_all = dead_all + 1
    if first_run >= 0
      let dead_high = dead_high + 1
    end
  end
  echo "vtune $&vnow ring $&ring_pp late $&late_pp squarer $&sq_pp"
  destroy all
  let k = k + 1
end
echo "first_run_v = $&first_run"
echo "dead_points = $&dead_all"
echo "dead_high_points = $&dead_high"
.endc
.end
