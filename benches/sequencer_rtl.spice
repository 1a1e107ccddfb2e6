* sequencer_rtl: the sequencer's RTL in Icarus, bridged to the kit cells around it
.subckt sequencer_rtl clk pd en cco clean pre ready vdd vss

* One threshold with no band between in_low and in_high, because the bridge reports a
* level inside such a band as unknown and Verilog takes 0 to x and x to 1 as two edges.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* inputs
ACLK [clk pd en cco clean] [clk_d pd_d en_d cco_d clean_d] seq_in

* logic
ASEQ [clk_d pd_d en_d cco_d clean_d] [pre_d ready_d] seq_rtl

* outputs
APRE [pre_d ready_d] [pre ready] seq_out
.ends sequencer_rtl
