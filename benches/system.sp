ALLIF whole-macro testbench: wake-up, lock and selectivity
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
.option method=gear reltol=1e-4 rshunt=1e12 klu

* tones and timeline
.param ftone=4.592e6 vin=0.6
.param adesired=0.02 aimage=0.06
.param trel=0.2u ten=0.5u tend=24u

Vdd vdd 0 {vdd}

* logic pins, each from a kit buffer on the digital core's own supply
Vcore core 0 {vdd}
Vref refs 0 pulse(0 {vdd} 10n 1n 1n 29.55n 61.095n)
XDREF refs ref core 0 drive
Vpd pds 0 dc {vdd} pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
XDPD pds pd core 0 drive
Ven ens 0 dc 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
XDEN ens en core 0 drive
Vr1 r1s 0 0
XDR1 r1s range1 core 0 drive
Vr0 r0s 0 {vdd}
XDR0 r0s range0 core 0 drive
Vto tos 0 dc 0
XDTO tos tovr core 0 drive
Vvx vxs 0 dc 0
Rvx vxs vtune_x 1k

* Inputs
* The desired tone (I = cos, Q = sin) and its image (Q = -sin), three times larger, run
* together from the start, so the run can end one window after ready.
VIP ips 0 dc {vin} ac 0.5 sin({vin} {adesired+aimage} {ftone} 0 0 90)
VIN ins 0 dc {vin} ac 0.5 180 sin({vin} {-adesired-aimage} {ftone} 0 0 90)
VQP qps 0 dc {vin} ac 0.5 -90 sin({vin} {adesired-aimage} {ftone} 0 0 0)
VQN qns 0 dc {vin} ac 0.5 90 sin({vin} {aimage-adesired} {ftone} 0 0 0)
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

.save v(pre) v(xaon.vtf) v(ready) v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(Vdd)
.tran 0.5n {tend} 0 2n

.control
* ngspice lowers trtol to 1 in any deck with XSPICE devices. No kit flip-flop switches here,
* so the usual 7 is restored.
set xtrtol=7

* Stop at ready, then run on for one measurement window. Without ready the run ends at tend.
* Never resume after 'timestep too small': ngspice then starts the run again from time zero
* and the d_cosim instance comes back with no ports.
let window = 2.2u
stop when v(ready) > 0.5
run
let last = length(time) - 1
if v(ready)[last] > 0.5
  let tlast = time[last] + window
  delete all
  stop when time > $&tlast
  resume
end

let tune_filter = v(xaon.vtf)
let ready_level = v(ready)
let supply_current = -i(vdd)
let out_i = v(oip)-v(oin)
let out_q = v(oqp)-v(oqn)
let pre_level = v(pre)
wrdata tran.txt tune_filter ready_level supply_current out_i out_q pre_level
let tfinal = time[length(time) - 1]
let tfrom = tfinal - window
meas tran vlock avg v(xaon.vtf) from=$&tfrom to=$&tfinal
setplot const
let lockv = tran1.vlock
let finalt = tran1.tfinal
wrdata lock.txt lockv finalt

quit
.endc
.end
