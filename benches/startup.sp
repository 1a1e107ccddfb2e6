ALLIF start-up from power-down with en already high
.include $ROOT/spice/ring.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/pole2.spice
.include $ROOT/spice/pole3.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/allif_aon.spice
.include $ROOT/spice/allif.spice
.option method=gear reltol=1e-4 rshunt=1e12

* Logic drivers idle 20 mV below ground, as in the system testbench.
.param vlow=-0.02
.param trel=0.2u tend=3.5u

Vdd vdd 0 {vdd}
Vref refs 0 pulse({vlow} {vdd} 10n 1n 1n 29.55n 61.095n)
Rref refs ref 1k
Cref ref 0 50f
Vpd pds 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} {vlow})
Rpd pds pd 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vr1 r1s 0 {vlow}
Rr1 r1s range1 1k
Vr0 r0s 0 {vdd}
Rr0 r0s range0 1k
Vto tos 0 {vlow}
Rto tos tovr 1k
Vvx vxs 0 0
Rvx vxs vtune_x 1k
VIP ips 0 0.6
VIN ins 0 0.6
VQP qps 0 0.6
VQN qns 0 0.6
RIP ips iip 1k
RIN ins iin 1k
RQP qps iqp 1k
RQN qns iqn 1k

XA iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x ready vdd 0 allif
CLIP oip 0 0.3p
CLIN oin 0 0.3p
CLQP oqp 0 0.3p
CLQN oqn 0 0.3p

.save v(xa.vcm) v(xa.nba) v(xa.pba) v(xa.ringp) v(xa.ringn)
.tran 1n {tend} 0 2n
.control
run
let ring = v(xa.ringp) - v(xa.ringn)
wrdata startup.txt v(xa.vcm) v(xa.nba) v(xa.pba) ring
quit
.endc
.end
