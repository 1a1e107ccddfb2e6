* loop_rtl: the loop's flip-flops and the sequencer in Icarus, bridged to the kit gates around them
.subckt loop_rtl refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean div up dn late early pre ready

* One threshold with no band between in_low and in_high, because the bridge reports a
* level inside such a band as unknown and Verilog takes 0 to x and x to 1 as two edges.
* The delays and the dac edge are those that rtl/loop_rtl.sv takes off its output delays.
.model loop_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model loop_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)

* The flip-flop timing of each corner is compiled into its own file, chosen here by the
* corner's supply. A supply of no sign-off corner leaves loop_logic undefined and stops the run.
* d_cosim's delay is 50 ps, 150 ps at slow, so that an output from Icarus can go out
* directly. With less, ngspice cut its step back to each output, and when that shortened step
* failed in turn, it fell behind Icarus ('time reversal' in the shim): with 1 ps at tt, and
* with 50 ps at slow, once a divided reference cycle. rtl/loop_timing.svh must match.
.if (vdd == 1.08)
.model loop_logic d_cosim simulation="ivlng" delay=150p sim_args=["$ROOT/build/loop_rtl_slow.vvp"]
.elseif (vdd == 1.2)
.model loop_logic d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/loop_rtl_tt.vvp"]
.elseif (vdd == 1.32)
.model loop_logic d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/loop_rtl_fast.vvp"]
.endif

* inputs
AIN [refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean]
+ [refn_d pdb_d reset_b_d refdiv_d cco_d ref_sample_d cco_sample_d pd_b_d rst_g_d en_d clean_d] loop_in

* logic
ALOOP [refn_d pdb_d reset_b_d refdiv_d cco_d ref_sample_d cco_sample_d pd_b_d rst_g_d en_d clean_d]
+ [div_d up_d dn_d late_d early_d pre_d ready_d] loop_logic

* outputs
AOUT [div_d up_d dn_d late_d early_d pre_d ready_d] [div up dn late early pre ready] loop_out
.ends loop_rtl
