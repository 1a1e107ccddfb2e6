`timescale 1ns / 1ps

// Reset test of the wake-up sequencer: pd alone must define both outputs
module sequencer_reset_tb;

  logic clk = 1'b0, cco = 1'b0, pd = 1'b0;
  logic en = 1'bx, clean = 1'bx;
  logic pre, ready;
  int   unknown = 0;

  sequencer dut (.clk, .pd, .en, .cco, .clean, .pre, .ready);

  function automatic int count_unknown();
    return int'($isunknown(pre)) + int'($isunknown(ready));
  endfunction

  initial begin
    // Every flop starts unknown and no clock runs
    #10;
    pd = 1'b1;
    #10;
    unknown = count_unknown();
    $display("pd with stopped clocks: pre=%b ready=%b", pre, ready);

    // Clocks run while pd stays high and the other inputs are unknown
    repeat (20) begin
      #61 cco = !cco;
      #61 cco = !cco;
      clk = !clk;
    end
    unknown = count_unknown() > unknown ? count_unknown() : unknown;
    $display("pd with running clocks: pre=%b ready=%b", pre, ready);

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
