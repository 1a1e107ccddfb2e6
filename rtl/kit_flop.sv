`timescale 1ns / 1ps

// Kit flip-flop with its corner's timing, for the loop model. The state changes at the clock
// edge, and the outputs follow it after the cell's clock-to-output delays. Setup is applied by
// delaying D, and a negative setup (D still taken after the clock) by delaying the clock as
// well, so SKEW must be at least the larger of -SETUP_RISE and -SETUP_FALL.
module kit_flop #(
    parameter real Q_RISE = 0.3,
    parameter real Q_FALL = 0.3,
    parameter real QN_RISE = 0.3,
    parameter real QN_FALL = 0.3,
    parameter real SETUP_RISE = 0.0,
    parameter real SETUP_FALL = 0.0,
    parameter real SKEW = 0.0
) (
    input  logic clk,
    input  logic d,
    input  logic reset_b,
    output logic q,
    output logic qn
);

  logic clk_seen, d_seen, state, clear;

  // Clear by level
  // always_comb runs once at time zero, so a reset_b already low at the start still clears
  // the state, as in the kit cell, where a bare negedge would leave it unknown.
  always_comb clear = !reset_b;

  assign #(SKEW) clk_seen = clk;
  assign #(SKEW + SETUP_RISE, SKEW + SETUP_FALL) d_seen = d;

  always_ff @(posedge clk_seen or posedge clear)
    if (clear) state <= 1'b0;
    else          state <= d_seen;

  // Inertial output delays, measured from the clock pin itself
  assign #(Q_RISE - SKEW, Q_FALL - SKEW) q = state;
  assign #(QN_RISE - SKEW, QN_FALL - SKEW) qn = !state;

endmodule
