* loop_rtl: the loop's flip-flops and the sequencer in Icarus, bridged to the kit gates around them
.subckt loop_rtl refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean div up dn late early pre ready

* One threshold with no band between in_low and in_high, because the bridge reports a
* level inside such a band as unknown and Verilog takes 0 to x and x to 1 as two edges.
* The delays and the dac edge are those that rtl/loop_rtl.sv takes off its output delays.
.model loop_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model loop_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)

* The flip-flop timing of each corner is compiled into its own file, chosen here by the
* corner's supply. A supply of no sign-off corner leaves loop_logic undefined and stops the run.
* d_cosim passes an output from Icarus straight on only if ngspice's step ends within its delay
* after it. Otherwise it cuts the step back to just after the output, and if ngspice rejects
* that shorter step it falls behind Icarus ('time reversal' in the shim). The delays, with the
* marks below, keep every step inside that window, and they leave every delay of
* rtl/loop_rtl.sv at or above zero. rtl/loop_timing.svh must match.
.if (vdd == 1.08)
.model loop_logic d_cosim simulation="ivlng" delay=180p sim_args=["$ROOT/build/loop_rtl_slow.vvp"]
.model loop_later adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=357p fall_delay=357p)
.elseif (vdd == 1.2)
.model loop_logic d_cosim simulation="ivlng" delay=110p sim_args=["$ROOT/build/loop_rtl_tt.vvp"]
.model loop_later adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=217p fall_delay=217p)
.elseif (vdd == 1.32)
.model loop_logic d_cosim simulation="ivlng" delay=70p sim_args=["$ROOT/build/loop_rtl_fast.vvp"]
.model loop_later adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=137p fall_delay=137p)
.endif

* inputs
AIN [refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean]
+ [refn_d pdb_d reset_b_d refdiv_d cco_d ref_sample_d cco_sample_d pd_b_d rst_g_d en_d clean_d] loop_in

* logic
ALOOP [refn_d pdb_d reset_b_d refdiv_d cco_d ref_sample_d cco_sample_d pd_b_d rst_g_d en_d clean_d]
+ [div_d up_d dn_d late_d early_d pre_d ready_d] loop_logic

* outputs
AOUT [div_d up_d dn_d late_d early_d pre_d ready_d] [div up dn late early pre ready] loop_out

* Step marks
* The mark dac_bridge puts a breakpoint on each change at its inputs: 1 ps after each input
* crossing, and twice the d_cosim delay less 4 ps after that. ngspice at most doubles its step
* from one point to the next, so after the 1 ps step onto the first mark an output up to the
* delay less 2 ps later has a step end inside its window, and a later one has the second mark.
* The latest output is div, 182, 325 and 119 ps after refn in Icarus at tt, slow and fast.
.model loop_mark dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
ALATER [refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean]
+ [refn_l pdb_l reset_b_l refdiv_l cco_l ref_sample_l cco_sample_l pd_b_l rst_g_l en_l clean_l] loop_later
AMARK [refn_d pdb_d reset_b_d refdiv_d cco_d ref_sample_d cco_sample_d pd_b_d rst_g_d en_d clean_d
+ refn_l pdb_l reset_b_l refdiv_l cco_l ref_sample_l cco_sample_l pd_b_l rst_g_l en_l clean_l]
+ [mark1 mark2 mark3 mark4 mark5 mark6 mark7 mark8 mark9 mark10 mark11
+ mark12 mark13 mark14 mark15 mark16 mark17 mark18 mark19 mark20 mark21 mark22] loop_mark
.ends loop_rtl
