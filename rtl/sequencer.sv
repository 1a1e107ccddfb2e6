`timescale 1ns / 1ps

// Wake-up sequencer of the CCO loop. After en we keep vtune precharged (pre) until the CCO
// has been seen running for 8 reference cycles in a row, then release the loop and raise
// ready after 16 clean PFD cycles in a row. Four unclean cycles in a row drop ready again, and
// a loop that has not locked about 256 cycles after release is precharged and released again.
module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic en,
    input  logic cco,
    input  logic clean,
    output logic pre,
    output logic ready
);

  // Reset
  // The flops below see pd through always_comb, which runs once at time zero after every
  // process has started. An event simulator that starts with pd already high then still
  // sees a rising reset, where pd itself brings no edge and would leave every flop unknown.
  logic reset;

  always_comb reset = pd;

  // Enable synchroniser
  // Its output also resets the rest of the clk domain, so pd clears everything at once and
  // the release always lands on a clk edge.
  logic en_meta, en_sync;

  always_ff @(posedge clk or posedge reset)
    if (reset) {en_sync, en_meta} <= '0;
    else    {en_sync, en_meta} <= {en_meta, en};

  // CCO domain reset
  // The CCO side runs on the falling edge of cco. At lock the PFD lines up the rising edges
  // of cco and clk, and this keeps every crossing sample half a period away from the edge
  // that launched it. The chain loads !reset rather than a constant to save a tie cell.
  logic cco_meta, cco_run;

  always_ff @(negedge cco or posedge reset)
    if (reset) {cco_run, cco_meta} <= '0;
    else       {cco_run, cco_meta} <= {cco_meta, !reset};

  // CCO edge counter
  // Six Johnson states, so the reference sees it move without aliasing up to five CCO edges
  // per reference cycle.
  logic [2:0] johnson;

  always_ff @(negedge cco or negedge cco_run)
    if (!cco_run) johnson <= '0;
    else          johnson <= {johnson[1:0], ~johnson[2]};

  // Reference watchdog
  // quiet fills with ones while the synchronised tick stands still. Three quiet CCO cycles,
  // about five and a half after the last reference edge, mean that the reference stopped.
  // A CCO over three times too fast fills it too, but such a loop is never locked.
  logic       tick;
  logic [2:0] tick_seen;
  logic [2:0] quiet;
  logic       starved;

  always_ff @(negedge cco or negedge cco_run)
    if (!cco_run) begin
      tick_seen <= '0;
      quiet     <= '0;
    end else begin
      tick_seen <= {tick_seen[1:0], tick};
      quiet     <= (tick_seen[2] != tick_seen[1]) ? '0 : {quiet[1:0], 1'b1};
    end

  assign starved = quiet[2];

  // Input synchronisers
  logic [1:0] clean_seen;
  logic [2:0] johnson_meta, johnson_sync, johnson_last;
  logic       moved, moved_before, good;

  always_ff @(posedge clk or negedge en_sync)
    if (!en_sync) begin
      clean_seen   <= '0;
      johnson_meta <= '0;
      johnson_sync <= '0;
      johnson_last <= '0;
      moved_before <= 1'b0;
      tick         <= 1'b0;
    end else begin
      clean_seen   <= {clean_seen[0], clean};
      johnson_meta <= johnson;
      johnson_sync <= johnson_meta;
      johnson_last <= johnson_sync;
      moved_before <= moved;
      tick         <= !tick;
    end

  // The CCO is alive when it moved in this or the previous reference cycle, and a cycle is
  // good when the CCO is alive and the PFD saw it clean.
  logic alive;

  assign moved = johnson_sync != johnson_last;
  assign alive = moved || moved_before;
  assign good  = alive && clean_seen[1];

  // Phase
  // streak counts alive cycles in a row during precharge, good ones while the loop acquires
  // and bad ones once it is locked. Reaching the end of the run moves to the next phase.
  logic       run, locked;
  logic [3:0] streak;
  logic       hit, done, acquiring, timeout;

  // streak never runs past the end of its phase, so done only decodes the bits that tell
  // the ends apart (7 alive, 15 good, 3 bad).
  assign hit  = run ? good ^ locked : alive;
  assign done = &streak[1:0] && (locked || (streak[2] && (!run || streak[3])));

  always_ff @(posedge clk or negedge en_sync)
    if (!en_sync) begin
      run    <= 1'b0;
      locked <= 1'b0;
      streak <= '0;
    end else begin
      streak <= (hit && !done && !timeout) ? streak + 4'd1 : '0;
      if (hit && done) begin
        run    <= 1'b1;
        locked <= run && !locked;
      end else if (timeout) begin
        run <= 1'b0;
      end
    end

  // Acquisition timer
  // A maximal-length LFSR (x^8 + x^6 + x^5 + x^4 + 1, XNOR feedback) is cheaper than a binary
  // counter. It starts from zero and holds 8'h80, the state before zero, in the 255th
  // acquisition cycle. It is held in reset unless the loop is acquiring, so timeout needs no
  // other term. run and locked only change together when en_sync resets both, and the short
  // release that this can cause lies between clock edges, where it does no harm.
  logic [7:0] count;

  assign acquiring = run && !locked;
  assign timeout   = count == 8'h80;

  always_ff @(posedge clk or negedge acquiring)
    if (!acquiring) count <= '0;
    else            count <= {count[6:0], ~^{count[7], count[5], count[4], count[3]}};

  // Outputs
  // The watchdog gates ready directly because a stopped reference also freezes locked.
  assign pre   = !run;
  assign ready = locked && !starved;

endmodule
