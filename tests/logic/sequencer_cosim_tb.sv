`timescale 1ns / 1ps

// Reference for the bridge check: the waveforms of sequencer_cosim.sp, in Icarus alone
module sequencer_cosim_tb;

  localparam real ClkPeriod = 1.0e3 / 4.092;

  logic clk = 1'b0, cco = 1'b1;
  logic pd = 1'b1, en = 1'b1, clean = 1'b1;
  logic pre, ready;

  sequencer dut (.clk, .pd, .en, .cco, .clean, .pre, .ready);

  // Edges at the mid-supply crossings of the deck's 1 ns ramps
  initial #1000.5 pd = 1'b0;

  initial begin
    #1500.5;
    forever begin
      clk = 1'b1;
      #(ClkPeriod / 2);
      clk = 1'b0;
      #(ClkPeriod / 2);
    end
  end

  initial begin
    #2000.5;
    forever begin
      cco = 1'b0;
      #(ClkPeriod / 2);
      cco = 1'b1;
      #(ClkPeriod / 2);
    end
  end

  initial begin
    fork
      begin
        @(negedge pre);
        $display("rtl_pre_us = %0.4f", $realtime / 1.0e3);
        @(posedge ready);
        $display("rtl_ready_us = %0.4f", $realtime / 1.0e3);
      end
      #12000;
    join_any
    $finish;
  end

endmodule
