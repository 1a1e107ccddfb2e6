`timescale 1ns / 1ps

// Reset test of the wake-up sequencer: pd alone must define both outputs
module sequencer_reset_tb;

  localparam real ClkPeriod = 1.0e3 / 4.092;

  // Three copies, each starting with every flop unknown
  //   pulse:   pd rises at 10 ns with en and clean unknown, as in the first cut's test
  //   stopped: pd high from time zero, en high, clk and cco stopped until pd falls, as the
  //            macro's refbuf and squarer hold them in power-down
  //   running: the same with clk running in power-down
  logic clk = 1'b0, cco = 1'b1;
  logic clk_pulse = 1'b0, cco_pulse = 1'b0;
  logic clk_stopped = 1'b0, cco_stopped = 1'b1;
  logic pd_pulse = 1'b0, pd = 1'b1;
  logic en_pulse = 1'bx, clean_pulse = 1'bx;
  logic en = 1'b1, clean = 1'b1;
  logic pre_pulse, ready_pulse, pre_stopped, ready_stopped, pre_running, ready_running;

  sequencer pulse (.clk(clk_pulse), .pd(pd_pulse), .en(en_pulse), .cco(cco_pulse),
                   .clean(clean_pulse), .pre(pre_pulse), .ready(ready_pulse));
  sequencer stopped (.clk(clk_stopped), .pd, .en, .cco(cco_stopped), .clean,
                     .pre(pre_stopped), .ready(ready_stopped));
  sequencer running (.clk, .pd, .en, .cco(cco_stopped), .clean,
                     .pre(pre_running), .ready(ready_running));

  // Clocks
  bit powered = 1'b0;

  initial forever begin
    #(ClkPeriod / 2);
    clk = !clk;
    if (powered) clk_stopped = clk;
  end

  initial forever begin
    #(ClkPeriod / 2 + 7);
    if (powered) cco_stopped = !cco_stopped;
  end

  // Unknown outputs
  // Each output counts once, the first time it is seen unknown.
  bit [5:0] seen_unknown = '0;
  int       unknown = 0;

  function automatic bit [5:0] unknown_now();
    return {$isunknown(pre_stopped), $isunknown(ready_stopped), $isunknown(pre_running),
            $isunknown(ready_running), $isunknown(pre_pulse), $isunknown(ready_pulse)};
  endfunction

  task automatic sample(input bit [5:0] mask);
    seen_unknown |= unknown_now() & mask;
  endtask

  always @(pre_stopped or ready_stopped or pre_running or ready_running)
    if ($time > 1) sample(6'b111100);

  // Wake after power-up
  int  wakes = 0;
  time released;

  initial begin
    // Pulse on pd with stopped clocks and unknown inputs
    #10;
    pd_pulse = 1'b1;
    #10;
    sample(6'b000011);
    $display("pd pulse with stopped clocks: pre=%b ready=%b", pre_pulse, ready_pulse);
    repeat (20) begin
      #61 cco_pulse = !cco_pulse;
      #61 cco_pulse = !cco_pulse;
      clk_pulse = !clk_pulse;
    end
    sample(6'b000011);
    $display("pd pulse with running clocks: pre=%b ready=%b", pre_pulse, ready_pulse);

    // Power-down from time zero, then release
    #(3000 - $time);
    sample(6'b111100);
    $display("pd from time zero: stopped pre=%b ready=%b, running pre=%b ready=%b",
             pre_stopped, ready_stopped, pre_running, ready_running);
    pd = 1'b0;
    released = $time;
    #500;
    powered = 1'b1;

    fork
      begin
        wait (pre_stopped === 1'b0 && ready_stopped === 1'b1);
        wakes++;
        $display("stopped clocks: ready %0.2f us after pd fell", ($time - released) / 1.0e3);
      end
      begin
        wait (pre_running === 1'b0 && ready_running === 1'b1);
        wakes++;
        $display("running clk: ready %0.2f us after pd fell", ($time - released) / 1.0e3);
      end
    join_none
    #(60 * ClkPeriod);
    disable fork;
    sample(6'b111111);

    for (int i = 0; i < 6; i++) unknown += seen_unknown[i];
    $display("wakes after power-up = %0d of 2", wakes);
    $display("unknown_outputs = %0d", unknown + 2 - wakes);
    $finish;
  end

endmodule
