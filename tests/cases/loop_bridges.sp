Loop RTL through the d_cosim bridges: clock-to-output and clear delays at tt
.param vdd=1.2
.include loop_rtl.spice

* edges as the kit gates give them
Vrefn refn 0 pulse(0 {vdd} 20n 60p 60p 20n 40n)
Vpdb pdb 0 pwl(0 0 5n 0 5.06n {vdd})
Vrefdiv refdiv 0 pulse(0 {vdd} 30n 60p 60p 20n 80n)
Vreset reset_b 0 pwl(0 0 5n 0 5.06n {vdd} 40n {vdd} 40.06n 0 45n 0 45.06n {vdd})
Vcco cco 0 0
Vrs ref_sample 0 0
Vcs cco_sample 0 0
Vpdbs pd_b 0 pwl(0 0 5n 0 5.06n {vdd})
Vrst rst_g 0 {vdd}
Ven en 0 0
Vclean clean 0 0
XLOOP refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean div up dn late early pre ready loop_rtl

.tran 5p 120n
.control
run
let half = 0.5*v(refn)[length(time)-1]
meas tran trefdiv when v(refdiv)=0.6 rise=1
meas tran tup when v(up)=0.6 rise=1
meas tran treset when v(reset_b)=0.6 fall=1
meas tran tupc when v(up)=0.6 fall=1
meas tran trefn when v(refn)=0.6 rise=2
meas tran tdiv when v(div)=0.6 rise=1
let up_rise_ps = (tup - trefdiv)*1e12
let up_clear_ps = (tupc - treset)*1e12
let div_ps = (tdiv - trefn)*1e12
print up_rise_ps up_clear_ps div_ps
quit
.endc
.end
