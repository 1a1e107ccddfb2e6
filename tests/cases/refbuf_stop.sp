* refbuf behind kit buffers: stops with 'timestep too small' near 12.7 us at tt
* Needs the corner header and the kit cells that signoff writes (signoff sim ... refbuf_stop).
.option method=gear reltol=1e-4 rshunt=1e12
Vdd vdd 0 {vdd}
Vpd pds 0 pwl(0 {vdd} 0.2u {vdd} 0.201u -0.02)
XPD pd pds vdd 0 sg13g2_buf_1
XPDB pdb pd vdd 0 sg13g2_inv_1
Vref refs 0 pulse(-0.02 {vdd} 10n 1n 1n 29.55n 61.095n)
XRB ref refs vdd 0 sg13g2_buf_1
XREF ref pd pdb refdiv vdd 0 refbuf
.save v(pd) v(refdiv)
.tran 2n 20u 0 2n
.control
run
meas tran tlast max time
echo "last_time_us = $&tlast"
.endc
.end
