`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer
module sequencer_tb;

  localparam real ClkPeriod = 1.0e3 / 4.092;

  logic clk = 1'b0, cco = 1'b0;
  logic pd = 1'b1, en = 1'b0, clean = 1'b1;
  logic pre, ready;

  sequencer dut (.clk, .pd, .en, .cco, .clean, .pre, .ready);

  // Stimulus clocks
  bit  clk_on = 1'b1, cco_on = 1'b1;
  real cco_period = ClkPeriod;

  initial forever begin
    #(ClkPeriod / 2);
    clk = clk_on ? !clk : 1'b0;
  end

  initial begin
    #20;
    forever begin
      #(cco_period / 2);
      if (cco_on) cco = !cco;
    end
  end

  // The PFD flag follows a reference edge by 3 ns
  logic clean_level = 1'b1;

  always @(posedge clk) clean <= #3 clean_level;

  // Bookkeeping
  int  failures = 0;
  int  cycle = 0;
  int  toggles = 0;
  time last_clk = 0;

  always @(posedge clk) begin
    cycle++;
    last_clk = $time;
  end

  always @(cco) toggles++;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("%t FAIL %s (pre=%b ready=%b)", $time, what, pre, ready);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Waits up to limit reference cycles for pre or ready and returns the cycles taken, or -1
  task automatic wait_for(input bit want_pre, input logic value, input int limit, output int taken);
    int start = cycle;
    taken = -1;
    repeat (limit) begin
      if ((want_pre ? pre : ready) === value) begin
        taken = cycle - start;
        return;
      end
      @(posedge clk or pre or ready);
      #0.1;
      if ((want_pre ? pre : ready) === value) begin
        taken = cycle - start;
        return;
      end
    end
  endtask

  // Holds for n reference cycles and checks that the outputs never move
  int output_edges = 0;

  always @(pre or ready) output_edges++;

  task automatic hold(input int n, input logic pre_value, input logic ready_value, input string what);
    int edges = output_edges;
    bit ok = pre === pre_value && ready === ready_value;
    cycles(n);
    ok &= pre === pre_value && ready === ready_value && output_edges == edges;
    check(ok, $sformatf("%s: pre=%b ready=%b not held for %0d cycles (%0d edges)",
                        what, pre_value, ready_value, n, output_edges - edges));
  endtask

  task automatic power_cycle();
    en = 1'b0;
    pd = 1'b1;
    #500;
    check(pre === 1'b1 && ready === 1'b0, "power-down outputs");
    pd = 1'b0;
    cycles(3);
  endtask

  // Enables the sequencer and checks precharge and lock
  task automatic wake(input string what, input int lock_limit);
    time    t_en, pre_time;
    int     toggles_en, taken, pre_cycle, pre_toggles;
    en = 1'b1;
    t_en = $time;
    toggles_en = toggles;
    wait_for(1, 1'b0, 60, taken);
    check(taken >= 0, {what, ": pre released"});
    if (taken < 0) return;
    check($time - t_en >= 1000, $sformatf("%s: pre held %0t after en", what, $time - t_en));
    check(toggles - toggles_en >= 8, $sformatf("%s: %0d CCO toggles in pre", what, toggles - toggles_en));
    pre_cycle = cycle;
    pre_time = $time;
    pre_toggles = toggles;
    wait_for(0, 1'b1, lock_limit, taken);
    check(taken >= 0, {what, ": ready raised"});
    if (taken < 0) return;
    check(cycle - pre_cycle == 16, $sformatf("%s: ready %0d cycles after pre fell", what, cycle - pre_cycle));
    $display("%s: pre fell %0.2f us and %0d CCO toggles after en, ready %0d cycles later",
             what, (pre_time - t_en) / 1.0e3, pre_toggles - toggles_en, cycle - pre_cycle);
  endtask

  // Drives n unclean reference cycles in a row and returns the cycle of the first one
  task automatic unclean(input int n, output int first);
    @(negedge clk);
    clean_level = 1'b0;
    @(posedge clk);
    #1 first = cycle;
    repeat (n) @(negedge clk);
    clean_level = 1'b1;
  endtask

  int taken, start, toggles_pre, raised;
  time t_stop, t_pre;

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // Power-down with running clocks
    #1000;
    check(pre === 1'b1 && ready === 1'b0, "outputs in power-down");
    pd = 1'b0;
    cycles(5);
    hold(20, 1'b1, 1'b0, "en low");

    // Normal wake
    wake("wake", 40);
    hold(50, 1'b0, 1'b1, "locked");

    // Three unclean cycles keep ready, four drop it
    unclean(3, start);
    hold(30, 1'b0, 1'b1, "three unclean");
    unclean(4, start);
    wait_for(0, 1'b0, 12, taken);
    check(taken >= 0, "four unclean drop ready");
    check(cycle - start == 2 + 4, $sformatf("ready dropped %0d cycles after the first unclean one", cycle - start));
    $display("unclean: ready dropped %0d cycles after the first unclean PFD cycle", cycle - start);
    check(pre === 1'b0, "loop stays released after losing lock");
    start = cycle;
    wait_for(0, 1'b1, 40, taken);
    check(taken >= 0 && cycle - start >= 16, $sformatf("relock after %0d cycles", cycle - start));

    // Retry after 256 cycles without lock
    clean_level = 1'b0;
    wait_for(0, 1'b0, 12, taken);
    check(taken >= 0, "ready drops when the PFD stays unclean");
    start = cycle;
    wait_for(1, 1'b1, 300, taken);
    check(taken >= 0 && cycle - start >= 250 && cycle - start <= 262,
          $sformatf("retry %0d cycles after losing lock", cycle - start));
    $display("retry: pre rose %0d cycles after ready fell", cycle - start);
    clean_level = 1'b1;
    start = cycle;
    t_pre = $time;
    toggles_pre = toggles;
    wait_for(1, 1'b0, 40, taken);
    check(taken >= 0, "precharge ends after retry");
    check($time - t_pre >= 1000, $sformatf("retry precharge %0t", $time - t_pre));
    check(toggles - toggles_pre >= 8, "CCO toggles in retry precharge");
    $display("retry: pre high for %0d cycles", cycle - start);
    wait_for(0, 1'b1, 40, taken);
    check(taken >= 0, "lock after retry");

    // Retry straight after the first release
    power_cycle();
    clean_level = 1'b0;
    en = 1'b1;
    wait_for(1, 1'b0, 60, taken);
    start = cycle;
    wait_for(1, 1'b1, 300, taken);
    check(taken >= 0 && cycle - start >= 254 && cycle - start <= 258,
          $sformatf("first release lasted %0d cycles", cycle - start));
    $display("retry: first release lasted %0d cycles", cycle - start);
    clean_level = 1'b1;
    wait_for(0, 1'b1, 80, taken);
    check(taken >= 0, "lock after first retry");

    // en low
    @(negedge clk);
    en = 1'b0;
    start = cycle;
    wait_for(0, 1'b0, 4, taken);
    check(taken >= 0 && cycle - start == 2, $sformatf("en low cleared ready after %0d cycles", cycle - start));
    check(pre === 1'b1, "en low sets pre");
    hold(20, 1'b1, 1'b0, "en low after lock");
    wake("wake after en", 40);

    // Reference stops while ready is high
    @(negedge clk);
    clk_on = 1'b0;
    t_stop = last_clk;
    fork
      wait (ready === 1'b0);
      #(20 * ClkPeriod);
    join_any
    disable fork;
    check(ready === 1'b0 && $time - t_stop >= 4 * cco_period && $time - t_stop <= 8 * cco_period,
          $sformatf("watchdog cleared ready %0.1f CCO cycles after the last reference edge",
                    ($time - t_stop) / cco_period));
    $display("watchdog: ready cleared %0.1f CCO cycles after the last reference edge",
             ($time - t_stop) / cco_period);
    #(10 * ClkPeriod);
    check(ready === 1'b0, "ready stays low while the reference is stopped");
    clk_on = 1'b1;
    wait_for(0, 1'b1, 6, taken);
    check(taken >= 0, "ready returns with the reference");

    // One missing CCO cycle is tolerated
    @(posedge cco);
    cco_on = 1'b0;
    #(ClkPeriod);
    cco_on = 1'b1;
    hold(30, 1'b0, 1'b1, "one CCO cycle missing");

    // CCO dies while locked
    cco_on = 1'b0;
    start = cycle;
    wait_for(0, 1'b0, 12, taken);
    check(taken >= 0, $sformatf("dead CCO drops ready (%0d cycles)", cycle - start));
    wait_for(1, 1'b1, 300, taken);
    check(taken >= 0, "dead CCO sends the loop back to precharge");
    hold(300, 1'b1, 1'b0, "dead CCO after lock");

    // Dead CCO from power-down
    power_cycle();
    en = 1'b1;
    hold(600, 1'b1, 1'b0, "dead CCO from wake");

    // CCO dies after the loop is released
    cco_on = 1'b1;
    clean_level = 1'b1;
    power_cycle();
    en = 1'b1;
    wait_for(1, 1'b0, 60, taken);
    cco_on = 1'b0;
    raised = 0;
    repeat (400) begin
      @(negedge clk);
      if (ready !== 1'b0) raised++;
    end
    check(raised == 0, "CCO dead before lock never raises ready");
    check(pre === 1'b1, "CCO dead before lock ends in precharge");
    cco_on = 1'b1;

    // Asynchronous power-down with the reference stopped
    power_cycle();
    wake("wake before power-down", 40);
    @(negedge clk);
    clk_on = 1'b0;
    pd = 1'b1;
    #2;
    check(pre === 1'b1 && ready === 1'b0, "pd acts without the reference");
    #500;
    clk_on = 1'b1;
    cycles(2);

    // CCO four times too fast
    cco_period = ClkPeriod / 4.1;
    power_cycle();
    wake("CCO at 4.1x", 80);

    // CCO at three times the reference
    cco_period = ClkPeriod / 3.0;
    power_cycle();
    wake("CCO at 3x", 40);
    hold(40, 1'b0, 1'b1, "locked with CCO at 3x");

    // Slow CCO still ends precharge
    cco_period = ClkPeriod / 0.6;
    power_cycle();
    wake("CCO at 0.6x", 60);

    // Nominal CCO again
    cco_period = ClkPeriod;
    power_cycle();
    wake("second wake", 40);
    hold(40, 1'b0, 1'b1, "second lock");

    // A CCO pause of one reference cycle during acquisition costs nothing, and a pause of
    // three restarts the count of clean cycles
    power_cycle();
    en = 1'b1;
    wait_for(1, 1'b0, 60, taken);
    start = cycle;
    cycles(6);
    @(posedge cco);
    cco_on = 1'b0;
    #(ClkPeriod);
    cco_on = 1'b1;
    wait_for(0, 1'b1, 40, taken);
    check(taken >= 0 && cycle - start == 16, $sformatf("short CCO pause: ready after %0d cycles", cycle - start));
    power_cycle();
    en = 1'b1;
    wait_for(1, 1'b0, 60, taken);
    start = cycle;
    cycles(6);
    @(posedge cco);
    cco_on = 1'b0;
    #(3 * ClkPeriod);
    cco_on = 1'b1;
    wait_for(0, 1'b1, 60, taken);
    check(taken >= 0 && cycle - start >= 6 + 16, $sformatf("long CCO pause: ready after %0d cycles", cycle - start));

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
