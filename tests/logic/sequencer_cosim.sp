Sequencer RTL through the d_cosim bridges
.param vdd=1.2
.param tref={1/4.092e6}
.include sequencer_rtl.spice

Vclk clk 0 pulse(0 {vdd} 1.5u 1n 1n {tref/2-1n} {tref})
Vcco cco 0 pulse({vdd} 0 2.0u 1n 1n {tref/2-1n} {tref})
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Ven en 0 {vdd}
Vclean clean 0 {vdd}
XSEQ clk pd en cco clean pre ready vdd 0 sequencer_rtl
Rpre pre 0 100k
Rready ready 0 100k

.tran 1n 12u
.control
run
meas tran pre_fall when v(pre)=0.6 fall=last
meas tran ready_rise when v(ready)=0.6 rise=1
let cosim_pre_us = 1e6*pre_fall
let cosim_ready_us = 1e6*ready_rise
echo "cosim_pre_us = $&cosim_pre_us"
echo "cosim_ready_us = $&cosim_ready_us"
quit
.endc
.end
