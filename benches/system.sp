ALLIF whole-macro testbench: wake-up, lock, selectivity and AC map
.include $ROOT/spice/ring.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/pole2.spice
.include $ROOT/spice/pole3.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/allif_aon.spice
.include $ROOT/spice/allif.spice
.option method=gear reltol=1e-4 rshunt=1e12

* tone and timeline
.param ftone=4.592e6 atone=0.05 vin=0.6
.param ten=0.5u tdes=7.5u timg=9.25u tend=11u
.param phimg={360*ftone*(timg-tdes)}

Vdd vdd 0 {vdd}

* Logic drivers idle 20 mV below ground. At exactly 0 V the gate charge of the first gate
* stopped ngspice with 'timestep too small' behind the 1 kOhm pins.
.param vlow=-0.02

* reference, 16.368 MHz with 1 ns edges
Vref refs 0 pulse({vlow} {vdd} 10n 1n 1n 29.55n 61.095n)
Rref refs ref 1k
Cref ref 0 50f

* control pins, 1 kOhm each
Vpd pds 0 dc {vdd} pwl(0 {vdd} 0.2u {vdd} 0.201u {vlow})
Rpd pds pd 1k
Ven ens 0 dc {vlow} pwl(0 {vlow} {ten} {vlow} {ten+1n} {vdd})
Ren ens en 1k
Vr1 r1s 0 {vlow}
Rr1 r1s range1 1k
Vr0 r0s 0 {vdd}
Rr0 r0s range0 1k
Vto tos 0 dc {vlow}
Rto tos tovr 1k
Vvx vxs 0 dc 0
Rvx vxs vtune_x 1k

* inputs: I = cos, Q = +sin from tdes (desired), Q = -sin from timg (image)
VIP ips 0 dc {vin} ac 0.5 sin({vin} {atone} {ftone} {tdes} 0 90)
VIN ins 0 dc {vin} ac 0.5 180 sin({vin} {-atone} {ftone} {tdes} 0 90)
VQP qps 0 dc {vin} ac 0.5 -90 sin({vin} {atone} {ftone} {tdes} 0 0)
VQP2 qps2 qps dc 0 sin(0 {-2*atone} {ftone} {timg} 0 {phimg})
VQN qns 0 dc {vin} ac 0.5 90 sin({vin} {-atone} {ftone} {tdes} 0 0)
VQN2 qns2 qns dc 0 sin(0 {2*atone} {ftone} {timg} 0 {phimg})
RIP ips iip 1k
RIN ins iin 1k
RQP qps2 iqp 1k
RQN qns2 iqn 1k

XA iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x ready vdd 0 allif

* output pins, 0.3 pF each
CLIP oip 0 0.3p
CLIN oin 0 0.3p
CLQP oqp 0 0.3p
CLQN oqn 0 0.3p

.save v(xa.pre) v(xa.vtf) v(ready) v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(Vdd)
.tran 0.5n {tend} 0 2n

.control
run
let yi = v(oip)-v(oin)
let yq = v(oqp)-v(oqn)
let idd = -i(vdd)
let vtf = v(xa.vtf)
let rdy = v(ready)
wrdata tran.txt vtf rdy idd yi yq
meas tran vlock avg v(xa.vtf) from=6u to=7.4u
let vsup = v(vdd)[0]
setplot const
let lockv = tran1.vlock
wrdata lock.txt lockv

* AC map in test mode, 15 mV apart around the settled vtune, pd low and en high
alter vto dc=$&tran1.vsup
alter ven dc=$&tran1.vsup
alter vpd dc=-0.02
foreach idx 0 1 2 3 4
  let vmapx = const.lockv + ($idx - 2)*0.015
  alter vvx dc=$&vmapx
  ac lin 241 0.05e6 12.05e6
  let hi = v(oip)-v(oin)
  let hq = v(oqp)-v(oqn)
  wrdata ac{$idx}.txt hi hq
end
quit
.endc
.end
