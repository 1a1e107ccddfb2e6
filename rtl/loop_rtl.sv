`timescale 1ns / 1ps

// Model of the tuning loop's logic for the long whole-macro transients. It holds the kit
// flip-flops of the reference divider and the PFD (tri-state pair and clean-bit samples) with
// the kit cells' timing at one corner, and the sequencer beside them. The gates, RC chains and
// pump around it stay transistors, so every flip-flop here must switch when its transistor
// cell would: each output delay is the cell's, less what the bridges add on the way out.
module loop_rtl (
    input  logic refn,
    input  logic pdb,
    input  logic reset_b,
    input  logic refdiv,
    input  logic cco,
    input  logic ref_sample,
    input  logic cco_sample,
    input  logic pd_b,
    input  logic rst_g,
    input  logic en,
    input  logic clean,
    output logic div,
    output logic up,
    output logic dn,
    output logic late,
    output logic early,
    output logic pre,
    output logic ready
);

  `include "loop_timing.svh"

  // Bridge delay
  // From an input crossing vdd/2 to an output crossing it, the bridges of
  // benches/loop_rtl.spice add the adc_bridge delay, half the dac_bridge edge and what d_cosim
  // adds, which is 2 ps more than its delay (tests/cases/loop_bridges.sp, at tt). COSIM_DELAY
  // is the corner's, in rtl/loop_timing.svh.
  // The adc_bridge also sees a crossing only at the first timestep after it. With 5 ps steps
  // that costs nothing, but in the steps of a whole run the model's up and dn edges came
  // 13 ps late (pfdrtl at tt), so ADC_LAG is taken off as well.
  localparam real ADC_DELAY = 0.001;
  localparam real ADC_LAG = 0.013;
  localparam real DAC_EDGE = 0.060;
  localparam real BRIDGE = ADC_DELAY + ADC_LAG + COSIM_DELAY + DAC_EDGE / 2;

  // Reference divider
  logic q1, q1b, q2b;

  kit_flop #(
      .Q_RISE (DIV_Q_RISE),
      .Q_FALL (DIV_Q_FALL),
      .QN_RISE(DIV_QN_RISE),
      .QN_FALL(DIV_QN_FALL)
  ) divide_first (
      .clk(refn),
      .d(q1b),
      .reset_b(pdb),
      .q(q1),
      .qn(q1b)
  );

  kit_flop #(
      .Q_RISE (DIV_Q_RISE - BRIDGE),
      .Q_FALL (DIV_Q_FALL - BRIDGE),
      .QN_RISE(DIV_QN_RISE),
      .QN_FALL(DIV_QN_FALL)
  ) divide_second (
      .clk(q1b),
      .d(q2b),
      .reset_b(pdb),
      .q(div),
      .qn(q2b)
  );

  // Tri-state pair
  logic up_qn, dn_qn;

  kit_flop #(
      .Q_RISE(UP_RISE - BRIDGE),
      .Q_FALL(UP_CLEAR - BRIDGE)
  ) up_flop (
      .clk(refdiv),
      .d(1'b1),
      .reset_b(reset_b),
      .q(up),
      .qn(up_qn)
  );

  kit_flop #(
      .Q_RISE(UP_RISE - BRIDGE),
      .Q_FALL(UP_CLEAR - BRIDGE)
  ) dn_flop (
      .clk(cco),
      .d(1'b1),
      .reset_b(reset_b),
      .q(dn),
      .qn(dn_qn)
  );

  // Clean-bit samples
  // The samples take up and dn as the analog side sees them, one bridge later than the
  // events that drive the outputs.
  logic up_seen, dn_seen, late_qn, early_qn;

  assign #(BRIDGE) up_seen = up;
  assign #(BRIDGE) dn_seen = dn;

  kit_flop #(
      .Q_RISE(SAMPLE_RISE - BRIDGE),
      .Q_FALL(SAMPLE_FALL - BRIDGE),
      .SETUP_RISE(SETUP_RISE),
      .SETUP_FALL(SETUP_FALL),
      .SKEW(SAMPLE_SKEW)
  ) late_flop (
      .clk(ref_sample),
      .d(up_seen),
      .reset_b(pd_b),
      .q(late),
      .qn(late_qn)
  );

  kit_flop #(
      .Q_RISE(SAMPLE_RISE - BRIDGE),
      .Q_FALL(SAMPLE_FALL - BRIDGE),
      .SETUP_RISE(SETUP_RISE),
      .SETUP_FALL(SETUP_FALL),
      .SKEW(SAMPLE_SKEW)
  ) early_flop (
      .clk(cco_sample),
      .d(dn_seen),
      .reset_b(pd_b),
      .q(early),
      .qn(early_qn)
  );

  // Sequencer
  sequencer wake (
      .clk(refdiv),
      .pd(rst_g),
      .en(en),
      .cco(cco),
      .clean(clean),
      .pre(pre),
      .ready(ready)
  );

endmodule
