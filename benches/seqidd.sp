ALLIF sequencer current behind its supply header, clocked and enabled
.include $ROOT/spice/seqpower.spice
* At slow the power-down operating point failed gmin and source stepping on the floating
* gated logic. 100 GOhm from every node gives it a DC path and adds about 0.4 % to the current
* (0.011 uA at slow, from a run with 10 GOhm).
.option method=gear reltol=1e-4 rshunt=1e11

* reference and CCO periods, the ring 0.5% fast and 60 ns late
.param tref=244.38n tcco={tref/1.005}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Drivers on their own supply, so Vdd carries the sequencer and seqpower alone. Their inputs
* idle 20 mV below ground, as in the whole-macro testbenches.
.param vlow=-0.02
Vpd pds 0 pwl(0 {vdd} 20n {vdd} 21n {vlow})
XDPD pd pds vdrv 0 sg13g2_buf_1
Ven ens 0 {vdd}
XDEN en ens vdrv 0 sg13g2_buf_1
Vclean cleans 0 {vdd}
XDCL clean cleans vdrv 0 sg13g2_buf_1
Vref refs 0 pulse({vlow} {vdd} 100n 1n 1n {tref/2-1n} {tref})
XDREF refdiv refs vdrv 0 sg13g2_buf_1
Vcco ccos 0 pulse({vlow} {vdd} 160n 2n 2n {tcco/2-2n} {tcco})
XDCCO cco ccos vdrv 0 sg13g2_buf_1

XPWR pd en pre_g ready_g rst_g vddg pre prech ready vdd 0 seqpower
XSEQ refdiv rst_g en cco clean pre_g ready_g vddg 0 sequencer

* start of the floating rail's operating point, as in the pd testbench
.nodeset v(vddg)=0.1

* The step is held at 0.1 ns. With 2 ns, ngspice stopped with 'timestep too small' at
* single edges of the gated logic (power-up, reset release, cco falling).
.save i(Vdd) v(vdd) v(vddg) v(pd) v(rst_g)
.tran 0.1n 1.2u 0 0.1n
.control
run
let idd = -i(Vdd)
let vsup = v(vdd)[0]
let half = vsup/2
let top = 0.9*vsup
* two reference periods, once the rail is up and the reset released at every corner
meas tran idd_avg avg idd from=0.7u to=1.18876u
meas tran rail_min min v(vddg) from=0.7u to=1.18876u
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_rail when v(vddg)=$&top rise=1
meas tran t_rst when v(rst_g)=$&half fall=1
meas tran rail_rst find v(vddg) at=t_rst
let seq_idd_ua = idd_avg*1e6
let seq_drop_mv = (vsup - rail_min)*1e3
let seq_rise_ns = (t_rail - t_pd)*1e9
let seq_rst_ns = (t_rst - t_pd)*1e9
let seq_rail_at_rst = rail_rst/vsup
echo "seq_idd_ua = $&seq_idd_ua"
echo "seq_drop_mv = $&seq_drop_mv"
echo "seq_rise_ns = $&seq_rise_ns"
echo "seq_rst_ns = $&seq_rst_ns"
echo "seq_rail_at_rst = $&seq_rail_at_rst"
.endc
.end
