ALLIF start-up from power-down with en already high
.include $ROOT/spice/ring.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/corewire.spice
.include $ROOT/spice/pole2.spice
.include $ROOT/spice/pole3.spice
.include $ROOT/spice/filter.spice
.include $ROOT/benches/allif_aon_rtl.spice
.include $ROOT/benches/pfd_gates.spice
.include $ROOT/benches/loop_rtl.spice
.include $ROOT/benches/drive.spice
.option method=gear reltol=1e-4 rshunt=1e12

.param trel=0.2u tend=3.2u

Vdd vdd 0 {vdd}

* logic pins, each from a kit buffer on the digital core's own supply
Vcore core 0 {vdd}
Vref refs 0 pulse(0 {vdd} 10n 1n 1n 29.55n 61.095n)
XDREF refs ref core 0 drive
Vpd pds 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
XDPD pds pd core 0 drive
Ven ens 0 {vdd}
XDEN ens en core 0 drive
Vr1 r1s 0 0
XDR1 r1s range1 core 0 drive
Vr0 r0s 0 {vdd}
XDR0 r0s range0 core 0 drive
Vto tos 0 0
XDTO tos tovr core 0 drive
Vvx vxs 0 0
Rvx vxs vtune_x 1k

* inputs at the common mode
VIP ips 0 0.6
VIN ins 0 0.6
VQP qps 0 0.6
VQN qns 0 0.6
RIP ips iip 1k
RIN ins iin 1k
RQP qps iqp 1k
RQN qns iqn 1k

* macro, with the loop's flip-flops and the sequencer in the loop model
XAON iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x refdiv cco clean pre prech rst_g pre_g ready_g vdd 0 allif_aon_rtl
XPWR pd en pre_g ready_g rst_g vddg pre prech ready vdd 0 seqpower

* output pins, 0.3 pF each
CLIP oip 0 0.3p
CLIN oin 0 0.3p
CLQP oqp 0 0.3p
CLQN oqn 0 0.3p

.save v(xaon.vcm) v(xaon.nba) v(xaon.pba) v(xaon.ringp) v(xaon.ringn)
.tran 1n {tend} 0 2n
.control
* ngspice lowers trtol to 1 in any deck with XSPICE devices, and no kit flip-flop switches
* here, so the usual 7 is restored.
set xtrtol=7
run
let ring = v(xaon.ringp) - v(xaon.ringn)
wrdata startup.txt v(xaon.vcm) v(xaon.nba) v(xaon.pba) ring
quit
.endc
.end
