Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading that added
four cases (C1 to C4). The first transistor cut was then reviewed by reading its netlists and
running its decks, which gave R12 to R23 and changed the plan (two-stage ring, the sequencer
as RTL in the long transients and gated in power-down, a time budget). Each finding below names the failing case, how it was settled in the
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
     - ``system`` bench with the pin loads, ``fc_mhz`` at every corner (3.858 MHz at fast, 5.7 % low; at tt and slow the system transient stops (design notes), so fc stands open. A development AC run at tt gave 4.10 MHz at the vtune where the ring ran at 4.11 MHz).
   * - R2
     - A 16 MHz ring cannot track the filter's g/C.
     - high
     - The ring runs at 4.092 MHz; each stage is a node of C1/2 with a unit load cell.
       The reference is divided by four.
     - ``fc_mhz`` at every corner; ``cco_tone_mv`` prints the ring's tone at the outputs (open with fc; the ring's tone at the outputs is below 0.1 uV at fast).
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
       (tuning loop 56 to 59 degrees over corners and ranges, crossover 151 to 239 kHz, by AC
       with the filter loading both vtune nodes); ``pllstep`` fits the loop model to a charge
       packet in transient (gain scale 0.95 and 59.6 degrees at tt).
   * - R5
     - The cmfb loops had no dominant pole.
     - high
     - Diode-output cmfb mirrored by a quarter of each load, and part of every node capacitor
       placed as grounded MIM, which takes the dominant pole.
     - ``stability`` bench, every cmfb at ranges 01 and 11 (cmfb loops 54.8 to 60.9 degrees at the three corners and both ranges).
   * - R6
     - The input common mode and cmfb offsets move the triode overdrive.
     - high
     - AC-coupled inputs onto vcm (2 pF, 1.6 MOhm, bypassed during pre); cmfb sense pairs
       of 8 um2.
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
     - ``system``, outside the sign-off: desired over image printed from one window after ready (README).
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
