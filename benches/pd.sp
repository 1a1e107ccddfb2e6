ALLIF power-down current with the reference running, then power-up of the gated sequencer
.include $ROOT/spice/ring.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/corewire.spice
.include $ROOT/spice/pole2.spice
.include $ROOT/spice/pole3.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/allif_aon.spice
.include $ROOT/spice/allif.spice
.option method=gear reltol=1e-4 rshunt=1e12

.param tpd=0.6u tend=1.3u
Vdd vdd 0 {vdd}

* Logic pins driven by kit buffers on their own supply, so Vdd carries the macro alone. The
* buffer inputs idle 20 mV below ground, as in the whole-macro testbenches.
.param vlow=-0.02
Vdrv vdrv 0 {vdd}
Vref refs 0 pulse({vlow} {vdd} 10n 1n 1n 29.55n 61.095n)
XDREF ref refs vdrv 0 sg13g2_buf_1
Vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} {vlow})
XDPD pd pds vdrv 0 sg13g2_buf_1
Ven ens 0 {vdd}
XDEN en ens vdrv 0 sg13g2_buf_1
Vr1 r1s 0 {vlow}
XDR1 range1 r1s vdrv 0 sg13g2_buf_1
Vr0 r0s 0 {vdd}
XDR0 range0 r0s vdrv 0 sg13g2_buf_1
Vto tos 0 {vlow}
XDTO tovr tos vdrv 0 sg13g2_buf_1
Vvx vxs 0 0
Rvx vxs vtune_x 1k

* inputs idle at mid-range
VIP ips 0 0.6
VIN ins 0 0.6
VQP qps 0 0.6
VQN qns 0 0.6
RIP ips iip 1k
RIN ins iin 1k
RQP qps iqp 1k
RQN qns iqn 1k

XA iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x ready vdd 0 allif

* The gated rail floats in power-down. At the slow corner its leakage paths are so weak that
* the operating point failed every method from zero, and it converges from this start.
.nodeset v(xa.vddg)=0.1
CLIP oip 0 0.3p
CLIN oin 0 0.3p
CLQP oqp 0 0.3p
CLQN oqn 0 0.3p

* The step is held at 0.1 ns, because with 2 ns ngspice stopped with 'timestep too small'
* at single edges of the gated logic (power-up, reset release, cco falling).
.save i(Vdd) v(vdd) v(pd) v(ready) v(xa.vddg) v(xa.rst_g) v(xa.pre_g) v(xa.ready_g) v(xa.pre) v(xa.prech)
.tran 0.1n {tend} 0 0.1n
.control
run
let idd = -i(Vdd)
let vsup = v(vdd)[0]
let half = vsup/2
let top = 0.9*vsup

* power-down
meas tran ipd avg idd from=0.3u to=0.6u
meas tran rail_pd avg v(xa.vddg) from=0.3u to=0.6u
meas tran pre_pd min v(xa.pre) from=0.3u to=0.6u
meas tran prech_pd min v(xa.prech) from=0.3u to=0.6u
meas tran ready_pd max v(ready) from=0.3u to=0.6u
let ipd_ua = ipd*1e6
echo "ipd_ua = $&ipd_ua"
echo "rail_pd_v = $&rail_pd"
echo "pre_pd_v = $&pre_pd"
echo "prech_pd_v = $&prech_pd"
echo "ready_pd_v = $&ready_pd"

* power-up
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_rail when v(xa.vddg)=$&top rise=1
meas tran t_rst when v(xa.rst_g)=$&half fall=1
meas tran rail_rst find v(xa.vddg) at=t_rst
let rise_ns = (t_rail - t_pd)*1e9
let rst_ns = (t_rst - t_pd)*1e9
let rail_at_rst = rail_rst/vsup
echo "rise_ns = $&rise_ns"
echo "rst_ns = $&rst_ns"
echo "rail_at_rst = $&rail_at_rst"

* Reset values after release: pre_g high, ready_g low, each at a full level, and the same
* at the isolated outputs
let t_check = t_rst + 50n
let t_end = time[length(time)-1]
meas tran pre_g_min min v(xa.pre_g) from=$&t_check to=$&t_end
meas tran ready_g_max max v(xa.ready_g) from=$&t_check to=$&t_end
meas tran pre_min min v(xa.pre) from=$&t_check to=$&t_end
meas tran ready_max max v(ready) from=$&t_check to=$&t_end
let high = 0.9*vsup
let low = 0.1*vsup
let powerup_ok = (pre_g_min gt high) * (ready_g_max lt low) * (pre_min gt high) * (ready_max lt low)
echo "pre_g_min_v = $&pre_g_min"
echo "ready_g_max_v = $&ready_g_max"
echo "powerup_ok = $&powerup_ok"
.endc
.end
