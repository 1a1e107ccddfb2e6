Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading that added
four cases (C1 to C4). The first transistor cut was then reviewed by reading its netlists and
running its decks, which gave R12 to R23 and changed the plan (two-stage ring, the sequencer
as RTL in the long transients and gated in power-down, a time budget). The corners-and-core
landing was reviewed the same way, which gave R24 to R35 (the loop's flip-flops as RTL in the
long transients, the core as matched tiles, ring reserve, node 2's loss, the CPU budget). Each finding below names the failing case, how it was settled in the
first transistor cut, and the testbench or run that shows the result. Figures come from the
schematic (transistors with junction areas and estimated wire loads), with the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - The 0.3 pF pin load on each output adds 0.15 pF to C3 and moves the centre 3.5 % low.
     - high
     - The pin load is part of C3; the node 3 MIM is sized with it.
     - ``system`` bench with the pin loads, ``fc_mhz`` at every corner: 4.107, 4.094 and 4.096 MHz at tt, slow and fast (CI run of 376be72, schematic core).
   * - R2
     - A 16 MHz ring cannot track the filter's g/C.
     - high
     - The ring runs at 4.092 MHz; each stage is a node of C1/2 with a unit load cell.
       The reference is divided by four.
     - ``fc_mhz`` at every corner; ``cco_tone_mv`` prints the ring's tone at the outputs (3.06 mV at slow; about 3.1 mV in the void runs at tt and fast).
   * - R3
     - A dead ring at high vtune locks the loop up.
     - high
     - Gain cells are degenerated cells on the same vtune; pre holds until the ring toggles 8
       times; no ring edge for 2 reference cycles counts as unclean.
     - ``ringcheck`` bench sweeps vtune from 0 to vdd and counts dead points above the first
       running one (none at any corner with the two-stage ring and its negative cells, row
       ring_alive).
   * - R4
     - The ring's gain was 3 to 6 times the estimate and the loop crossed at 1.4 to 2.8 MHz.
     - high
     - Pump and filter sized from the measured gain of the two-stage ring (12.7 to 26.3 MHz/V):
       0.49 to 0.71 uA, 120 kOhm, 30 pF and 0.6 pF, and 500 kOhm from the ring's vtune to the
       filter's triode gates.
     - ``stability`` bench: ring gain, pump current, crossover and margin at ranges 01 and 11
       (tuning loop 56.5 to 59.9 degrees over corners and ranges, crossover 144 to 224 kHz in the CI run of 376be72, by AC
       with the filter loading both vtune nodes); ``pllstep`` fits the loop model to a charge
       packet in transient (gain scale 0.95 and 59.6 degrees at tt).
   * - R5
     - The cmfb loops had no dominant pole.
     - high
     - Diode-output cmfb mirrored by a quarter of each load, and part of every node capacitor
       placed as grounded MIM, which takes the dominant pole; the tails and the diode are three
       fingers, for the diode's gm against the cells' cmc gates on its line.
     - ``stability`` bench, every cmfb line opened inside the whole filter and measured by
       double injection at ranges 01 and 11 (pole 2's nodes 53.3 to 56.1 degrees, pole 1's 61.1
       to 63.7, pole 3's 62.9 to 66.9 and the ring's 79.8 to 80.9 at the three corners and both
       ranges, CI run of 376be72).
   * - R6
     - The input common mode and cmfb offsets move the triode overdrive.
     - high
     - AC-coupled inputs onto vcm (2 pF, 1.6 MOhm, bypassed during pre); cmfb sense pairs
       of 9 um2.
     - ``imrr`` bench with I pins at 0.3 V and Q pins at 0.9 V (worst sample 25.8 dB at tt and 25.9 dB at fast).
   * - R7
     - Node losses cost up to 3 dB at the centre and erode rej10.
     - medium
     - Node 1 and 3 losses are taken out of their terminations. Node 2 stays at about
       4 uS, not 1 uS, because the pair's drain conductance dominates (see the design notes).
     - ``ota_gm`` prints ``gout_us``; ``rej_db`` at every corner (0.58 uS a cell at the slow corner; rej10 open with fc).
   * - R8
     - Floating gates leak in power-down, and the logic was not simulated.
     - high
     - pd forces every mirror gate; cmfb tails get a footer; the sequencer runs as kit-cell
       transistors in the ``pd`` and ``system`` benches.
     - ``pd`` bench at the fast corner (1.55 uA in the first cut; 0.542 uA with the
       sequencer's supply header, R16).
   * - R9
     - ready is no lock indicator when the reference stops.
     - medium
     - A watchdog clocked by the ring clears ready after 8 ring cycles with no reference edge.
     - Icarus testbench of the sequencer, case with the reference stopped (the testbench case passes (failures = 0)).
   * - R10
     - The wake window is about +-5 mV of vtune.
     - medium
     - Wake is timed on the filter's vtune; the ripple on it is printed; precharge near lock.
     - ``system`` bench: ``wake_us``, ``ripple_mv`` and the window from the AC map (at fast vtune settles 10 mV below the window, as fc is low; ripple 8 uV; not measured at tt and slow).
   * - R11
     - The lock point was placed without the pair's source voltage.
     - high
     - vtune at lock is printed by every bench that finds it.
     - ``imrr`` and ``system`` print ``vtune_lock_v`` (0.69 to 0.86 V over corners and samples).
   * - C1
     - Gain and load cells compress together, so the swing sets the ring frequency.
     - high
     - Superseded by R12: the two-stage ring has no gain cell, and an amplitude loop keeps
       its negative cells nearly linear.
     - ``tracking`` at every corner.
   * - C2
     - The clean bit cannot see a ring that is early or too fast.
     - high
     - Pulse width is checked on both sides: up sampled 3 ns after the reference edge, dn
       sampled 3 ns after the ring edge.
     - ``pfd`` bench rows ``pfd_early``, ``pfd_late``, ``pfd_fast`` and ``pfd_locked`` in the
       project's configuration (met at the three corners by the pfd testbench).
   * - C3
     - Range 11 breaks V_ov and the current budget.
     - high
     - Unit B is a fifth of unit A; range 10 is decoded as 01. The pump is not rescaled
       because the ring gain rises by only a fifth.
     - ``ota_gm`` prints ``gm_dev_pct`` at range 11 as well; ``stability`` runs both ranges
       (1.6 % at range 11, slow corner). ``imrr11`` runs the image rejection at range 11 on four
       samples a corner (row imrr_r11, README). idd at range 11 waits for the system bench and is
       listed as pending.
   * - C4
     - The centre frequency is never measured with the extracted core.
     - high
     - Not built yet: the core's layout comes later, with a configuration of kind analog
       whose bench joins the extracted core to poles 2 and 3 and the loop.
     - Listed as pending until the layout exists.
   * - R12
     - The four-stage ring's frequency moves with excess phase and losses, so it does not track the filter over corners.
     - high
     - Two-stage ring of integrators, a copy of pole 1's node pair with dummy loading and pole 1's replicas of the squarer and detector; its common mode matched to pole 1's; node 2 and 3 MIMs matched to pole 1.
     - ``tracking`` bench, row tracking at every corner (worst 0.17 % at tt, 0.27 % at slow, 0.40 % at fast).
   * - R13
     - The four-stage ring barely sustains at the fast corner.
     - high
     - Negative-conductance cells started at full current, with an amplitude loop.
     - ``ringcheck`` from 0 to vdd (no dead point at any corner); ``tracking`` prints the amplitude (110 mV at tt, 70 mV at slow, 140 mV at fast).
   * - R14
     - The whole-macro transient stops at tt and slow, and the kit-cell logic takes most of its time.
     - high
     - Logic pins driven by kit buffers; the sequencer runs as RTL through d_cosim in system and startup; fewer logic edges in the PFD. The stops were a Newton run-away in the kit's MOS model when a flip-flop switches inside a long step (design notes, with a minimal deck); breakpoints every 0.1 ns around each reference edge (benches/refsteps.spice) remove the stops there.
     - ``startup`` runs through at every corner in the sign-off. ``system`` still stops outside the windows (9.38 us at tt, 6.32 us at slow, before ready), and a full run takes about an hour a corner, beyond its 25-minute slot in CI, so its rows stand open (README).
   * - R15
     - The lock search times the ring while its amplitude is still growing.
     - medium
     - The ring is timed from 20 cycles after its release on.
     - ``tracking``, ``imrr`` and ``stability`` use the settled timing.
   * - R16
     - Power-down current is 1.55 uA at fast, 1.0 uA of it the sequencer's flip-flops.
     - high
     - PMOS header on the sequencer's supply, two steps with a rail detector and a reset hold.
     - ``pd`` at fast: 0.542 uA, and the gated logic comes up in its reset state at every corner.
   * - R17
     - CI takes 65 minutes against 30.
     - high
     - imrr's AC on the filter alone; the long transients cut short by their stops for now.
     - The README records each bench's time from the last full run.
   * - R18
     - The plan's kit delay cell is far shorter than the clean bit's 3 ns.
     - high
     - Each sampling delay is a nand4, an rppd-MIM section and an inverter (2.64 to 4.74 ns).
     - ``pfd`` rows pfd_early, pfd_late, pfd_fast and pfd_locked at every corner.
   * - R19
     - The ring's dummy cells, as first written, load nothing.
     - high
     - Biased dummy inputs with outputs on a held load, unbiased dummy outputs on the nodes, replicas of the squarer and detector on pole 1.
     - ``tracking`` at every corner; fc on the extracted core waits for the layout.
   * - R20
     - Without the sequencer the whole-macro transient still misses an 8-minute budget.
     - high
     - Both tones applied together and separated by projection, so the system run ends one window after ready.
     - ``system``: desired over image from one window after ready, 34.2 dB at slow (34.5 and 34.8 dB in the void runs at tt and fast).
   * - R21
     - The gated sequencer's outputs float into always-on gates and the ready pin.
     - high
     - Isolation gates on the always-on side, forced by the sequencer's reset, which covers pd and the rail's rise.
     - ``pd`` prints the gated rail (1.7 to 29 mV) and the isolated outputs in power-down (pre and prech at vdd, ready below 5 uV).
   * - R22
     - Precharge waits for the sequencer, so the ring has no gm for about 1 us after en.
     - medium
     - Precharge is (sequencer's pre or reset) and en, formed on the always-on side.
     - ``startup`` at every corner: bias settled 1.10 to 1.17 us and the ring at full swing 0.71 to 1.64 us after pd falls with en high (single-bench runs before the final sign-off run).
   * - R23
     - The sequencer's RTL, started in power-down, never leaves precharge in an event simulator.
     - high
     - Flops reset from an always_comb copy of pd, which SystemVerilog evaluates at time zero.
     - Reset test from pd high at time zero with en high and no cco edge (0 unknown outputs); the bridge check agrees with Icarus alone within 1.4 ns.
   * - R24
     - The whole-macro transient reaches ready at no corner within its slot: switching kit flip-flops run their Newton iterations away and force short steps.
     - high
     - In system and startup the loop's flip-flops (divider, PFD, sequencer) run as RTL in Icarus through d_cosim, behind the kit gates at each boundary; fc and rej10 come from the filter's AC in test mode from the settled start that imrr uses.
     - ``startup`` on the loop model at every corner: bias 1.10, 1.17 and 1.03 us, ring 1.10, 1.64 and 0.71 us, 4 to 5 CPU minutes a corner (17 to 18 before). ``system``: clean at every corner once the loop model puts breakpoints on its input edges (design notes, loop model for the long transients); ready 18.12, 13.96 and 13.96 us, fc 4.098, 4.059 and 4.135 MHz at tt, slow and fast (single-bench runs of commit f9c8137).
   * - R25
     - The drawn core's common triode array puts 70 to 310 fF on each triode end, the extracted ring stops, and the core is 0.154 mm2.
     - high
     - Node tiles with each triode device inside its cell, in two halves (the ring's and pole 1's) drawn by the same steps and placed mirrored; every device, column and track at a coordinate given in the script.
     - ``signoff run signoff/core.toml``: DRC clean, LVS match, the layout fault caught by LVS; core_fc on the extracted core 4.008, 3.995 and 3.997 MHz at tt, slow and fast and 3.965 MHz at ss_hot_high, under the window (CI run of 376be72; fc_core pending, R37); the core is 0.111 mm2 (layout pending).
   * - R26
     - The schematic ring stops with 100 fF added at each triode end.
     - high
     - The negative cell's pair is 2/0.5 um with a 0.5/1 um triode, and its detector drives ctl through its own diodes and a mirror, so ctl reaches 0.91 to 0.95 V with no swing.
     - ``ringcheck`` rows ring_alive_100f (0 dead points with 100 fF on every triode end at every corner) and ring_reserve (5.31, 5.79 and 4.54 uS at the lock at tt, slow and fast, CI run of bf03b6d).
   * - R27
     - Wire estimates inside drawn cells, and a unit B triode 0.127 um wide, cannot be drawn.
     - high
     - Unit B's triode is one device of unit A's W/L over five, at least 0.15 um wide on the 10 nm grid. No drawn cell holds a wire estimate; the extracted wiring of the core's nodes stands at the filter level for the schematic-level benches (spice/corewire.spice, from ``make corewire``), and pole 2 and 3 hold their own estimates.
     - ``stability`` at slow 53.26 and at fast 55.16 degrees, ``ota_gm`` at slow gm_lin_r11 1.62 %, ``imrr11`` at slow 29.09 dB in the worst of four samples; LVS match in core.toml; ``tracking`` with the extracted wiring 0.61, 0.19 and 1.03 % at tt, slow and fast (fast pending) (CI run of 376be72).
   * - R28
     - Rejection at 10.092 MHz is 22.35 dB at tt and 21.67 dB at fast, under 0.5 dB of margin.
     - high
     - A cross-coupled pair degenerated by rhigh on each rail of node 2 makes up about 4 uS of the cells' loss, and follows it over the corners.
     - ``imrr`` prints rej10 23.95 to 25.27 dB at every corner (two samples a corner); ``system`` rej10 24.23, 24.22 and 24.55 dB at tt, slow and fast (single-bench runs of commit f9c8137).
   * - R29
     - Open system rows carried 'tool:' reasons, though the stops lie in the kit flip-flops and the slot is the project's.
     - medium
     - Plain reasons; the rows are measured by the system bench in the sign-off.
     - signoff/pending.
   * - R30
     - CI took 340 to 448 CPU minutes, over three hours on a 2-core machine.
     - high
     - Per-bench budget with the cut named for each bench over it.
     - The README gives each bench's CPU time from the final CI run, against its budget.
   * - R31
     - Ready cannot come within 5 us with the loop as sized.
     - medium
     - Ready within 20 us is the project's row ready_us; 5 us is a stretch row.
     - ``system`` ready 18.12, 13.96 and 13.96 us at tt, slow and fast (single-bench runs of commit f9c8137); the 5 us stretch row is missed at every corner.
   * - R32
     - With the whole PFD as RTL, its sampling RCs become typed delays and bridges drive the pump.
     - high
     - Only the flip-flops are RTL; the reset gate, sampling chains, squarer loads and pump drivers stay transistors. pfdrtl compares the two forms.
     - ``pfdrtl`` at every corner, with the samples' timing measured through the real chain: no cycle differs at tt and fast and widths agree within 10.9 and 13.5 ps; at slow two cycles of the lead sweep differ (30.7 ps), pending (single-bench runs of commit f9c8137).
   * - R33
     - The ring tiles miss pole 1's route to pole 2, about 2 % of tracking.
     - high
     - Each ring node shares its channel track with the pole 1 node it stands for, in mirrored halves, and runs out to the ring's end dummy inputs as pole 1's runs out of the core; both halves have the same guard ring and end cells.
     - core_fc prints each node's extracted wiring: 374.7 and 405.2 fF on the ring's nodes, 329.2 and 335.6 fF on pole 1's, set against each node's grounded capacitor.
   * - R34
     - The CPU budget did not add up.
     - high
     - Budget from measured times, with the cut for each bench over it (README).
     - Measured times and cuts in the README; the run is still above 180 CPU minutes.
   * - R35
     - Triode-end wiring is budgeted nowhere.
     - high
     - At most 20 fF of drawn wiring on each triode end; the negative cells' reserve covers 100 fF.
     - ``ringcheck`` reserve and ring_alive_100f; core_fc prints the triode ends' wiring from the extraction, at most 5.63 fF of 128 ends.
   * - R36
     - Breaking each cmfb with 1 GH and 1 kF took its cmc gate load off; loops read 54 degrees had 31 to 40.
     - high
     - Double injection inside the whole filter; three-finger cmfb tails and diode.
     - Rows stability and stability_pole2.
   * - R37
     - The drawn core's tuned centre left the window at ss, 1.32 V, 85 C.
     - high
     - Extraction's missing gate capacitance: stand-in row; poles 2 and 3 estimated with the drawn tile's wiring.
     - fc_core_gatecap at five corners; core crossings.
