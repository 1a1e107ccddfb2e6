Design notes
============

Failures met while building the first cut, each with its cause and the fix. Figures are from
schematic simulations at the corner named, unless a note says otherwise.

Transconductor linearity at the slow corner
-------------------------------------------
With 4.5 uA tails of W/L 1 the cell's gm moved by +9 % and -6 % over +-150 mV at ss, -40 C.
The tails left saturation because the pair's sources sat at 0.17 V. Tails of 6 uA at W/L 3,
a 16 um pair and an 8 um long triode device brought the deviation to 0.5 % at the slow corner
(``ota_gm``).

Output conductance of the cell
------------------------------
A cell's differential output conductance is about 0.6 uS, so node 2, which carries six cell
outputs per rail, loses about 4 uS instead of the planned 1 uS. Longer PMOS loads changed
almost nothing: the pair's drain conductance at 0.5 um length dominates, even behind the
degeneration. A 1 um pair cut it to 0.49 uS but tripled the pair's gate area and so the device
share of every node. We kept the 0.5 um pair. By the ideal node equations the extra loss costs
about 1.5 dB of passband gain and 1.4 dB of rej10. Nodes 1 and 3 take their losses out of the
terminations (triode widths 0.635 um and 0.774 um against 1.083 um for a ladder cell).

Common-mode loops
-----------------
The first cmfb had a high-impedance output and the nodes had only floating capacitors. Its
loop on a ring stage crossed at 13 MHz with 12 degrees of margin, and in the first whole-macro
run the ring's common mode swung between 0.4 and 0.8 V. The cmfb now has a diode output that
the quarter loads mirror, and part of every node capacitor is a grounded MIM (100 fF a side on
a ring stage, 450 fF on nodes 1 and 2; node 3 has the pins' 0.3 pF). The floating MIMs were
reduced by the grounded part's differential share.

The stability bench first broke each cmfb loop at the cmfb's output with 1 GH and 1 kF. At AC
that takes the cells' cmc gates off the diode, about 37 um2 of gate on pole 2's line against a
2 um by 2 um diode, and with them the pole they make, so its worst loop read 53.0 to 54.6
degrees at the three corners (CI run of f142f8a) on loops that had 31 to 40. The bench now opens each cmfb line in a copy of its block, inside the whole
filter at the ring's lock vtune, and measures it by Middlebrook's double injection, which keeps
the loading on both sides of the break; a loop of controlled sources, whose gain a 1 GH break
would read twice too high and without its 1 MHz pole, checks it (tests). With the one-finger cmfb it gave 32.3 degrees at
16.8 MHz on pole 2's nodes, 40.2 on pole 1's, 38.6 on pole 3's and 72.0 on the ring's at tt
(single-bench run at tt, range 01), and 31.5 on pole 2's at slow and 32.5 at fast (trial runs
of the bench's cmfb deck at vtune 0.69 and 0.83 V).

The fix raises the diode's gm against the same gate load. The tails and the diode became three
fingers of the old ones, so the diode carries three times the current: pole 2's node went to
54.5 degrees at tt in both ranges. Trial runs of the cmfb deck at tt gave 45.3, 54.2 and 60.7
degrees with the tails and diode two, three and four times as wide in one finger, 59.0 with
three fingers. Each node's common mode must stay put, because the cells that read it change gm
with it (node 2 and the filter's centre, below). With the old 4 um by 2 um sense pairs at three
times the current, node 1 rose 7.1 mV and the ring's nodes 10.5 mV at tt; pairs of 6.9 by
1.15 um (the old W/L over current) lowered them 6.0 and 5.4 mV. Pairs of 5.6 by 1.6 um hold
nodes 1 and 2 within 0.6 mV and the outputs within 1.1 mV at tt, slow and fast, but the ring's
nodes still rose 1.2 to 2.0 mV against pole 1's, as their cmfb steers two cells where pole 1's
steers six. Its reference divider went from 2.1 to 2.4 % of vcm (36.6 um instead of 31.6 um),
which left the ring 0.3 mV higher against pole 1 than before at tt (single-bench run). The three-finger tails raised
the enabled supply current from 0.647 to 0.755 mA at tt and from 0.713 to 0.825 mA at fast
(system, CI runs of f142f8a and bf03b6d), and in the core the cmfb grew 8 um wider, so pole 1's
replica moved 6 um right to clear it. On the extracted core core_fc moved from 4.003, 3.965 and
4.041 MHz to 4.011, 3.963 and 4.046 MHz at tt, slow and fast, and tracking from 0.42, 0.76 and
1.98 % to 0.57, 0.77 and 2.10 %.

Ring gain cell
--------------
A gain cell with half the unit's tail current, which would limit well before the load cell,
did not start: with the output conductance of both cells on the node its gm stayed below
1.41 times the load. The gain cell keeps the unit's tails with twice the triode width.

Precharge
---------
The precharge switch charged only C1. The ring's vtune and the filter's vtune then followed
through their 100 kOhm sections with a time constant of about 1 us, so the filter's vtune was
still 0.2 V low when pre fell. Switches on cp and vtf now precharge all three nodes within
0.4 us. The precharge also fought the test mode and the power-down clamp; it is now enabled by
pre only outside pd and tovr.

Input bypass in test mode
-------------------------
The input resistors' bypass follows pre. In the AC runs of test mode the sequencer's state is
arbitrary, and a bypass left on shorts the inputs to vcm. The bypass is now off whenever tovr
is high.

Power-down current
------------------
The first ``pd`` run gave 1.87 uA at the fast corner against 1 uA. With the node outputs
floating high in power-down, each cmfb's tails sat alone across the supply and leaked about
40 nA; a footer switch on pdb removed that, and the run gave 1.55 uA. The rest is mostly the
sequencer's 40 flip-flops, about 1.0 uA at 1.32 V and 85 C by an operating point of the
netlist alone (a kit flip-flop leaks about 21 nA there, against the 5 nA a cell of the first
budget).

A header switch on the loop logic's supply, with the reset held 15 ns past the end
of pd, brought the ``pd`` run to 0.41 uA at the fast corner. The kit cells then powered up from
a collapsed supply inside the transient, and every whole-macro run stopped with 'timestep too
small' between 10 and 700 ns after pd was released, at all three corners (the logic and the header alone did
the same). The header was taken out again, so the power-down current stays at 1.55 uA and the
row stands open. Fewer flip-flops in the sequencer, or a header with a power-up the simulator
can follow, are the ways left.

Unit B and the cmfb
-------------------
With unit B's loads fixed at 0.9 uA against 1.2 uA of tails, the cmfb had to supply the
difference and the ring's common mode at range 11 sat 50 mV below vcm. Unit B now has its own
quarter loads on the cmfb line, which leaves it 30 mV low.

Whole-macro transient
---------------------
With the kit-cell logic in the circuit, whole-macro runs stopped with 'timestep too small' at
one of the logic pins driven through 1 kOhm (ref or pd), between 0.2 and 1.9 us, whatever the
integration method (gear, trap, backward Euler), reltol (1e-3 or 1e-4), shunt resistance or
capacitance, solver, step limit or pin capacitance we tried. Cut down to the reference buffer
with the PFD or the sequencer behind it, it still stopped. It ran through with the first gate
behind a buffer, with 2 ns edges, or with the driver's low level at -20 mV, and stopped again
with the low level at +20 mV, so the trouble sits in the gate charge of the first gate near
0 V. The whole-macro testbenches drive their logic pins from -20 mV to vdd and run with a
reltol of 1e-4, the combination that went furthest; even so the relaxed tolerances of
reltol 5e-3, vntol 50 uV and abstol 10 pA only moved the stop to 3.1 us.

The system testbench also gave its pd, en and input sources DC values that differed from
their values at time zero. ngspice 45 takes the DC value for the transient's operating point,
so the run started enabled and was thrown into power-down at the first step. The DC values
now equal the starting values.

Tuning loop margin
------------------
The first loop filter fed the filter's triode gates through 100 kOhm and a 5 pF MIM. Below
its 300 kHz corner that branch added 5 pF to the 1.2 pF on the ring's vtune, put a pole near
the crossover and left 46 degrees at tt. A 500 kOhm rhigh into the gates alone (about 2.3 pF)
gives 57 degrees at range 01 and 56 at range 11 with a crossover of 215 to 245 kHz, and still
attenuates the 4.092 MHz ripple 29 times.

Image rejection runs at the slow corner
---------------------------------------
In the first sign-off run seven of the ten ``imrr`` samples at slow did not finish within 30
minutes. Almost all of that time went into the operating point of the whole macro in test mode,
which failed gmin and source stepping at slow. The AC now runs on the filter alone, with its
bias, the input coupler in test mode, the squarer on the ring and both triode gates on a source
at the ring's lock point. That is the same circuit as the macro in test mode at DC, because
vtf follows vtune_x through a resistor that carries no current. The operating point and both
AC sweeps take about 7 s at slow, and a whole sample about 40 s.

Stops in long transients: Newton run-away in the kit's MOS model
----------------------------------------------------------------
The long transients stop with 'timestep too small' after one to a few microseconds. ngspice
names a node of a resting logic gate (the inner node of a pin buffer, the reset line of the
reference divider's flip-flops, the sequencer's gated rail) or of a bias cascode, and with its
debug output reports a NaN there. The smallest deck that shows it is
``tests/cases/refbuf_stop.sp``: two pin buffers and the reference divider stop at 12.7 us at
tt.

To find the cause we compiled the kit's PSP 103.6 source with OpenVAF into a copy outside the
project, with a check that prints every evaluation whose terminal voltages pass 3 V or whose
currents or charges are not finite, and ran the small deck with it. The named node is not the
cause:

- At nearly every reference edge the first Newton iterations of a time step put nodes of the
  divider's flip-flops and pin buffers several volts outside the rails (up to about 20 V). The
  iteration fails and ngspice recovers with a shorter step. The kit's MOS model has no voltage
  limiting, as ngspice's built-in MOS models have.
- Once in a while the iteration inside a flip-flop that is switching runs away to hundreds and
  then thousands of volts within two or three iterations. ngspice 45 raises any iteration
  limit per time point below 100 to 100 (so itl4 changes nothing), and the run-away goes on
  until the gate-current exponentials overflow and the model returns NaN.
- From then on every evaluation sees NaN terminal voltages, also after the step is cut, so the
  run cannot recover and the step falls to 2.5e-21 s. The node in the message is the first NaN
  ngspice finds.

So a stop is a flip-flop switching inside a long step. It moves with every change of the deck
because the run-away depends on the exact step at that edge. The induced gate noise switch
(swign) feeds the model's noise nodes in transient too, but setting it to 0 in a copy of the
cards stopped the small deck at exactly the same time.

Short steps only at the reference edges are enough for the small deck. Twenty zero-amplitude
pulse sources across 1 GOhm put breakpoints every 0.1 ns from 0.5 ns before to 3.5 ns after
each reference edge. The stock deck stopped at 12.7 us, and at 11.1 us with the reference
period 0.1 ps longer; with the windows it ran through 20 us, and so did four variants (two
other periods, the pin buffers' low level at +20 mV, a 4 ns step limit). It took 2.1 minutes,
against 1.8 minutes of CPU for the stock run to its stop.

The benches' windows (``benches/refsteps.spice``, written by ``scripts/refsteps.py``) run from
0.5 ns before to 6.5 ns after each edge, so that they also cover the PFD's sampling delay at
slow. With them the start-up bench runs through at every corner, and the system bench at tt
(on the ring before its last change) ran through in 57 minutes. That is no faster than the old
0.1 ns step limit: ngspice starts every interval after a breakpoint with a tenth of the last
step, so the windows hold about 900 of the 1030 time points of each reference period, with a
mean step of about 20 ps inside them. With 0.5 ns between breakpoints the small deck also ran
through; the system run with such windows was still going after 26 minutes and was stopped.
The same run with reltol 1e-3 in place of 1e-4 stopped at 3.2 us. With the ring's last change
the system deck stopped again, at 9.38 us at tt and 6.32 us at slow, before ready. Both stops
lie outside the windows (26 and 14 ns after a rising reference edge), so they are probably a
flip-flop clocked by the ring: the PFD's down flip-flop, its early sample or its reset, whose
edges no source can announce.

What we tried on the tuning loop alone (ring, squarer, reference divider, PFD, pump and
loop filter behind kit-cell drivers, a charge packet at 3 us), each run at tt:

- integration method (gear, trap, gear of order 1), reltol 1e-3 and 1e-4, abstol 1e-12
  to 1e-9, vntol, chgtol, gmin, rshunt, itl4, KLU, pivrel and pivtol: stops between 0.3
  and 2.5 us;
- logic pins from tie cells or buffers, and 2 to 10 fF of wire load on every logic net:
  stops between 1.0 and 2.5 us;
- the kit's MOS gate-current switch (swigate) set to 0 in a copy of the model cards: the
  small deck ran 20 us and the loop 6.5 us once, but the loop stopped at 1.46 us after the
  ring's final changes, so this is no cure and the cards stay the kit's;
- a maximum step of 1, 0.5 and 0.25 ns: the small deck ran through at 0.25 ns, the loop
  stopped at 0.29 us;
- a maximum step of 0.1 ns: the power-down bench, whose gated rail showed the NaN at
  every corner, runs through at all three corners.

The pd and step benches run at a 0.1 ns step, which costs them little, because the ring keeps
the steps short anyway. ``scripts/standin.py BENCH CORNER`` runs
the deck that the sign-off writes, with the kit's models as they are, outside the sign-off and
without its time-out, and prints its figures as a stand-in.

Three 2.5 us slices of the system deck at tt on one core, all run through: with the 0.1 ns
windows 668 s, with breakpoints 0.5 ns apart in the same windows 456 s, and with no windows and
a 0.2 ns step limit 545 s. Run to the end, the last variant stopped at 2.39 us at tt, while at
slow it ran through in 43 minutes (ready 13.23 us after en, desired over image 32.7 dB, idd
0.588 mA, vtune 0.691 V, ripple 0.88 mV, ring tone 2.5 mV). Its AC map in test mode then failed
its operating point (operating points at slow), so it gave no fc or rej10. The
variant with breakpoints 0.5 ns apart ran through all 24 us at tt in about 70 minutes, but
ready never rose. After the precharge (pre fell 3.45 us after en) vtf drifted down from 0.757 V
to 0.707 V over 14 us, against a lock point of 0.756 V on the ring alone, then moved back up
to 0.73 V, and the AC map at the final 0.726 V gave fc 3.61 MHz. The tuning loop did not
acquire at tt in that run, while the runs at fast and slow locked 12 to 13 us after en.

Flip-flops that set with no clock edge
--------------------------------------
We ran the same tt deck again to 9 us with the PFD's up, down, ref and cco saved. The loop
was pulling in normally when, at 6.787 us, the down flip-flop set while cco stood still at
1.2 V, 1.5 ns before its falling edge and 125 ns after its last rising one. The dn pulse that
followed lasted until the next reference edge, the pump took vtc down by 45 mV, and the loop
started its acquisition again. That is the wander of vtf in the 24 us run.

``tests/cases/pfd_flip.sp`` shows it without the rest of the macro: bias, squarer driven by an
ideal 3.98 MHz sine, reference divider and PFD, with the same 0.5 ns reference windows.
Run 20 us at tt, the down flip-flop set twice with no cco edge (3.52 and 15.83 us), each time
in the first step after a 2 ns step, 1.5 ns before the squarer began to switch. The same
deck with trtol 1 or with reltol 1e-5 ran 20 us with no such edge and no stop, at 1.7 and
1.8 times the CPU time. A 0.5 ns step limit or trapezoidal integration stopped with 'timestep
too small' at 4.9 and 3.0 us. So this is the same Newton run-away as above, landing on the
latch's other stable state instead of on a NaN, and the truncation check at trtol 7 lets the
step through. The loop itself acquires. A short behavioural model in Python (ideal PFD, the
pump, R, C1 and C2, and a linear ring of 19 MHz/V; a scratch script, not kept in the project)
pulls in from the 57 ns offset that one of these runs had at release and is within 2 ns about
11 us later, the slow part set by the zero of R and C1 (3.6 us).

ngspice lowers trtol to 1 in any deck with XSPICE devices, and the system deck had put it
back to 7 to halve its timesteps. It now keeps trtol at 1, because a run that locks on a
false edge is worse than a slow one. The whole tt deck at trtol 1 took 4.7 minutes a simulated
microsecond, and it stopped with 'timestep too small' at 4.25 us, just after the precharge.
With ready about 14 us after the start, a tt run through ready and its window needs over an
hour, against the bench's 25 minutes in CI. These three runs are the recorded attempts for
function_tt with the final ring (signoff/pending).

Sequencer RTL in an event simulator
-----------------------------------
The RTL's resets were edge-triggered (posedge pd, negedge cco_run). A bench that starts in
power-down has pd high from time zero, no edge arrives, and the Johnson counter stays
unknown, so pre never fell. The flops now reset from a signal that an ``always_comb`` copies
from pd. SystemVerilog runs ``always_comb`` once at time zero, so a pd that is already high
still resets every flop. The reset test starts with pd high at time zero, en high and no
cco edge, with the reference stopped and running; the old RTL left 5 unknown outputs there.

d_cosim bridges
---------------
An adc_bridge level between its low and high thresholds reads as unknown, and Verilog counts
0 to x and x to 1 as two clock edges. The bridges use one threshold at vdd/2. With XSPICE
devices in a deck ngspice lowers trtol from 7 to 1, which doubles the timesteps at every
logic edge; ``set xtrtol=7`` restores it. After a failed timestep, ``resume`` restarts the
run from time zero and d_cosim comes back with no ports, so the benches never resume after a
failure. A ``stop when`` condition followed by ``resume`` keeps the instance: the system run
at tt stopped at ready and ran on to 21.06 us with ready held high.

Loop model for the long transients
----------------------------------
The system and startup benches run the loop's kit flip-flops as a model in Icarus through
d_cosim: the divider's two dfrbp_1, the PFD's tri-state pair and its two dfrbpq_1 samples,
with the sequencer in the same module (``rtl/loop_rtl.sv``, ``benches/allif_aon_rtl.spice``).
The gates around them stay transistors: the reference pin's nor2 and the divider's output
buffer, the PFD's a21oi reset gate, both sampling chains with their rppd and MIM, the clean
nor2, the squarer, the pump's input gates, and the precharge and ready gates. Each flip-flop
pin that left a kit gate's output is replaced by a kit gate of about its Liberty capacitance
(inv_1 for CLK, 2.9 against 2.8 fF, and inv_2 for RESET_B, 5.7 against 5.1 fF), so the
squarer, the chains and the reset gate keep their real loads.

The model's flip-flops switch with the kit cells' clock-to-output, clear and setup times at
the corner, which ``benches/ffdelay.sp`` measures with the loop's pin loads and drivers
(up's clock-to-output 227, 375 and 152 ps and its clear 302, 505 and 217 ps at tt, slow and
fast). ``make build`` compiles one file a corner, and ``benches/loop_rtl.spice`` picks it by
the corner's supply, so a supply that matches no sign-off corner stops the run. The model
takes from each cell delay what the bridges add: the adc_bridge's delay and its lag to the
next timestep (about 13 ps, fitted at tt and used at every corner), d_cosim's delay plus
2 ps, and half the dac_bridge's 60 ps edge. The logic bench checks the sum at tt
(``tests/cases/loop_bridges.sp``).

The delays depend on the edges that drive the cell. With one inverter clocking three
flip-flops, up rose 400 ps after its clock at tt; with a buf_1 of its own, as the divided
reference has, it rose in 227 ps. With an inverter on its reset, up cleared in 258 ps; with
the PFD's a21oi and its loads, in 302 ps, and the shorter figure had left the model's pulses
40 to 55 ps short in ``pfdrtl``.

d_cosim learns of an output only when ngspice has accepted a step and run Icarus to its end.
If the step ends within d_cosim's delay after the output, the output goes out at exactly its
Icarus time plus the delay. Otherwise d_cosim cuts the step back to a third of the delay after
the output, and ngspice retakes it at first order. When ngspice rejects that shorter step on
truncation error, it lands before the output, behind Icarus, and the shim prints a time
reversal for each step until ngspice catches up. In the fast run of 5bfa977, dn came 56 ps
after a cco edge at 2.7075 us; the step after the edge was longer than 107 ps, and the retaken
step was cut from 73 to 14 ps. dn still rose exactly 50 ps after its Icarus time, but the run
was void. ``pfdrtl`` runs the transistor PFD and its model in two separate runs for the same
reason: with switching kit flip-flops beside the model, the message came 32 times in 3 us.

The loop model therefore puts a breakpoint on each input edge and a second one twice the
d_cosim delay less 4 ps later, from a dac_bridge on the adc outputs and a second adc_bridge
with that delay. The step onto the first breakpoint is the adc's 1 ps, and ngspice at most
doubles its step from one point to the next, so an output up to the delay less 2 ps after an
edge always has a step end inside its window, and a later output has the second breakpoint.
The delay is 110 ps at tt, 180 ps at slow and 70 ps at fast, so that div, the latest output at
182, 325 and 119 ps after refn in Icarus, comes before the second breakpoint and no flip-flop
delay of the model goes below zero. A dac_bridge sets no breakpoint at the end of its ramp in
ngspice 45, which is why the second mark needs its own adc_bridge. The breakpoints add about
24 % of time points to the system run. A mark at the edge alone added 11 % but left div
uncovered. The second mark only on refn, reset_b and the samples, with no first mark on refn
and reset_b, keeps the same coverage with about half the added points (8066 against 8592 in the
first 3 us at fast), but it has had no full runs.

The clean-bit samples take their clock from the inverter at the end of the sampling chain, and
their capture edge depends on that clock. ``benches/ffdelay.sp`` therefore clocks each sample
through its own copy of the ref chain (drive buffer, nand4 with the up flip-flop's clock pin
beside it, 14 kOhm of rppd into 200 fF of MIM, inverter), and takes D from an up flip-flop with
the pump's nand2, its a21oi reset gate and the other flip-flop's reset pin. Through this chain
a falling D is still taken 31 ps after the sample clock at tt and 117 ps after it at slow, and
must arrive 7 ps before it at fast. The earlier deck clocked the samples from a 5.8 ns ramp and
gave 7 ps after the clock at tt, so the model read unclean where the transistor PFD read clean
(4 cycles differed at tt and 7 at slow). The transistor PFD in ``pfdrtl`` brackets the new
figures: it read clean with up ending 32 ps after the ref sample at tt and 110 ps at slow, and
unclean at 82 and 160 ps.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - slow
     - fast
   * - sample clock-to-output, rising and falling
     - 295, 287
     - 576, 564
     - 189, 185
   * - setup, rising D
     - 49
     - 34
     - 49
   * - setup, falling D
     - -31
     - -117
     - 7
   * - ref edge to sample clock
     - 3230
     - 4881
     - 2572

``pfdrtl`` centres its lag and lead sweeps on the lag at which the transistor sample sits on its
capture edge, so that every point lies about 25 ps from it. The lag at which up ends exactly at
the ref sample comes from two short transistor runs, the second with the cco at that lag,
because the cco chain switching near the ref sample moved the sample by 25 ps at slow; the
corner's falling-D setup from ``rtl/loop_timing.svh`` is then added. Before, one point of each
sweep lay within a few picoseconds of the edge, and the model read it the other way whenever
its sample clock reached Icarus early: the adc_bridge passes a crossing on at the next ngspice
step, 0.6 to 50 ps later in the sweeps at tt, against the 13 ps that the model allows for. A
setup figure wrong by more than 25 ps still puts a transistor point on the wrong side and
fails the row.

At slow the transistor sample resolves slowly near its edge. With up ending about 20 ps past
it, the clean bit fell 0.63 ns after the model's, against the bench's 1 ns slack, and 1.09 ns
after it with 20 ns steps, so the transistor run keeps its 0.5 ns steps.

At fast the transistor run stopped with 'timestep too small' at 1.77 us because ngspice let its
step grow to 0.2 ns inside a 1 ns cco edge, and the next step did not converge at any size.
Each source edge is now five straight pieces of the same ramp, which puts a breakpoint every
0.2 ns along it. Trapezoidal integration, trtol=1 and a 0.2 ns step limit also ran past
1.77 us, but the pieces leave the method and the step limit as they were. With both changes
``pfdrtl`` gave no differing cycle and widths within 10.1, 28.9 and 14.2 ps at tt, slow and
fast (single-bench runs of commit ed88a38), in 2.8 to 3.2 CPU minutes a corner. With the step
marks of the system bench merged in (above, d_cosim's delay 180 ps at slow) two cycles differ at
slow, both on the lead sweep 25 and 75 ps past the threshold, while tt and fast stay at none
(10.9 and 13.5 ps); that case is open.

System runs with the loop model
-------------------------------
With the loop model the whole-macro transient ran through to one window after ready at every
corner, in 20 to 25 CPU minutes (``signoff sim`` runs of the system bench alone on the final
circuits). Ready came 17.87 us after en at tt, 13.96 us at slow and 15.92 us at fast, the
desired tone stood 34.5, 34.2 and 34.8 dB over its image, and the supply took 0.647, 0.615 and
0.713 mA. The precharge put vtune on its lock point within a few millivolts at tt, so the time
goes to pulling in the phase after pre falls (3.0 to 4.2 us after en) and to the 16 clean
cycles: the phase error's tail decays with R C1 (3.6 us) and must fall inside the clean
window of about 2.4 ns.

With the step marks (commit b9ef941, on the circuits before the drawn core's wiring) the system
run was clean at every corner: ready 17.87 us after en at tt, 13.96 us at slow and 15.92 us at
fast, fc 4.050, 4.081 and 4.035 MHz and rej10 24.68, 24.04 and 25.44 dB, in 2069, 1718 and
1939 CPU seconds under load, with 60415, 46734 and 55071 time points against 48601, 37188 and
45261 before.

Clean-bit delay
---------------
Each sampling delay of the PFD was eight nand4 and nor4 stages, and their edges took a large
share of the whole-macro timesteps. Each is now a nand4, 14 kOhm of rppd into 200 fF of MIM,
and an inverter: 3.24 ns at tt, 4.74 ns at slow and 2.64 ns at fast, with the reset pulse at
0.30 to 0.67 ns. The four pfd rows stay met.

Sequencer supply header
-----------------------
A single header that switched the rail at once stopped ngspice, as did every other rail we
tried, even through 1 mOhm: the gated cells on a rail that is a circuit node show the NaN
above. The header is now a weak 0.6/1 um device that ramps the rail with a 5.4 pF MIM, and a
40/0.25 um device that a rail detector turns on once the rail is near vdd. The 0.25 um length
leaks about four times less than 0.13 um for the same resistance. With 1.35 pF on the rail it
dropped 181 mV at fast while clocked, with 5.4 pF 76 mV. The operating point of the floating
rail at slow needed a nodeset. The reset is released with the rail at 0.79 of vdd at slow,
0.87 at tt and 0.92 at fast, a little early; a larger capacitor on the release node is the
fix not yet run.

Ring amplitude loop
-------------------
A detector referenced to vcm saw the ring nodes 25 to 30 mV above it, so the reference is
now the node's own common mode, taken from a rhigh divider across the node. That divider is
also a fixed 0.5 uS loss, without which the amplitude took over 7 us to settle at slow. An
NMOS amplifier after NMOS followers had no tail voltage at slow, so detector and amplifier
are one weak-inversion pair. Dummy cell outputs with their sources on the rails leaked at
fast and pulled the node 26 mV down, so their sources float. A mirror in strong inversion
capped the control at 0.75 V and the ring died above 1.1 V of vtune. The amplitude held is
69 mV at slow, 111 mV at tt and 141 mV at fast, because the detector's offset is a
weak-inversion width ratio, and the ring's frequency falls with the square of amplitude. The
detector has since been rebuilt with its own diodes and a mirrored output (ring reserve).

Ring reserve
------------
With 100 fF added on each triode end of the ring's cells, the ring stopped at high vtune. The
capacitors sit on the cells' inner nodes by their flattened names (xr.xga1.sa1 and so on); a
check with 1 pF there stopped the ring at tt and vtune 0.75 V, so they do load those nodes.

The first negative cell could not make up that loss. By an AC run of one cell at 4.092 MHz,
its -g at the ctl that the loop reaches with no swing was 3.5 to 3.7 uS. It settles at about
1.5 to 2 uS, which leaves a reserve near 2 uS against the roughly 4 uS that 100 fF costs at
lock. Its 1 uA, 0.5/0.5 um pair limited the gm, and its 0.5/6 um triode the degeneration.

A stronger pair and triode alone did not help at slow. The detector's drains sat on ctl, so
the amplifier's balance moved with ctl through channel-length modulation, and at small swing
it pulled ctl up with under 0.1 uA. In a loaded ring at slow, ctl crept up a few mV per
microsecond and was still at 0.54 V at 5.2 us, so the ring died. The detector now drives two
PMOS diodes, one per side, and a mirror pair (8/4 um PMOS, 4/4 um NMOS) drives ctl. With no
swing ctl reaches 0.91 to 0.95 V. Reference devices 1.25 times as wide as the node devices
hold 80 to 86 mV, and the amplitude settles within about 2 us of the end of the start-up
window, without ringing.

We first raised the tails to 3 uA, with loads scaled to keep the node's common mode at tt and
fast. With swing, the node then sat about 1.5 mV high at slow, the ring ran about 1 % slow
there, and tracking gave 1.062 % at fast. The tails and loads are back at 1 uA and 0.73 um,
and the gm comes from a 2/0.5 um pair and the degeneration from a 0.5/1 um triode.

.. list-table::
   :header-rows: 1

   * - Corner
     - -g at free ctl
     - Reserve at lock
     - Reserve at vdd
     - Dead points, bare and with 100 fF
   * - tt
     - 7.35 uS (0.951 V)
     - 5.28 uS
     - 4.06 uS
     - 0 and 0
   * - slow
     - 7.76 uS (0.946 V)
     - 5.73 uS
     - 4.41 uS
     - 0 and 0
   * - fast
     - 6.76 uS (0.908 V)
     - 4.53 uS
     - 3.33 uS
     - 0 and 0

These figures come from ``ringcheck`` runs alone (commits 76533ba and d05980b). The reserve
printed uses the cell's small-signal -g at the settled ctl, a little more than its -g at
85 mV, so it errs low. At vdd the ring runs 2.2 to 2.7 times faster than at lock, so wiring
costs more there, and the reserve at fast falls under 4 uS; the ring_reserve row is judged at
the lock.

A sweep of added capacitance on each triode end, started from power-down and timed to 5.2 us,
was run outside CI. At the lock the ring ran with up to 300 fF at tt and slow and 200 fF at
fast (300 fF at the edge, 21 mV peak-to-peak). At vdd it ran with 100 fF at every corner and
stopped with 150 fF. The drawn limit of 20 fF a triode end is well inside that.

The new detector holds about 85 mV at every corner, where the old one held 71, 110 and 140 mV,
and the ring's frequency at a fixed vtune falls with its amplitude (about 1 % from 100 to
140 mV at fast). Tracking on this ring alone went from 0.17, 0.27 and 0.40 % to 0.56, 0.69 and
0.83 %. ``ringcheck`` runs 28 transients of 5.2 us and takes 11 to 14 CPU minutes a corner. A
vtune staircase in one transient a pass, or fewer points in the loaded pass, would cut it.

Filter nodes 2 and 3 against pole 1
-----------------------------------
With the ring a copy of pole 1, the whole filter sat 5 to 7 % below the ring at the same
vtune. By AC of each pole alone at tt, pole 2 was 7.4 % and pole 3 2.7 % below pole 1, because
their floating MIMs had been sized without the same device share. The node 2 MIMs went from
18.6 to 17.63 um and the node 3 MIMs from 12.2 to 11.93 um.

Loss on node 2
--------------
Nodes 1 and 3 take their cells' losses out of their terminations. Node 2 has no termination,
and its six cell outputs a rail cost about 4 uS there. Before the change below, ``imrr``
printed rej10 of 22.06 to 22.28 dB at tt, 22.31 to 22.52 dB at slow and 21.36 to 21.59 dB at
fast (two mismatch samples a corner, commit 047fe08), against the 23.5 dB that leaves 1.5 dB
for extraction.

Each rail of node 2 now carries a cross-coupled NMOS pair degenerated by about 0.19 MOhm of
rhigh, with unit A's tails and loads. By a DC sweep of the pair alone at 0.58 V, its
conductance is -4.5 uS at tt, -3.9 uS at slow and -5.8 uS at fast, and at fast it stays within
1.4 % of that out to +-150 mV. The cells' losses grow from the slow corner to the fast one, and
rhigh falls the same way (-2300 ppm/K, and its bcs corner at fast), so the pair follows the
losses over the corners. It does not move with vtune or the range setting. By the ideal
ladder's poles, node 2 stays stable down to a net conductance of about -21 uS.

We tried a gm cell first, with its inputs on its own outputs and a narrow triode (wt 0.45 to
0.6 um), a negative copy of the terminations of nodes 1 and 3. Its conductance follows g_u,
which the loop sets 10 % lower at fast (MIM at bcs) and 10 % higher at slow, the opposite of
the losses. With wt = 0.6 um and node 2's floating MIMs cut to 16.89 um, rej10 came to 24.3 dB
at fast, but at slow the response rose 0.9 dB above its centre value at 3 MHz and the centre
fell 2.1 % (4.003 against 4.088 MHz).

Node 2's common mode mattered more than the pair's size. The cells that read node 2 change gm
with their input common mode, and at slow the filter's centre moved about 0.35 % per mV of
node 2's common mode. A pair with half of unit A's currents raised node 2 by 4 mV and put the
centre 1.7 % low at slow. Raising the cmfb's kt to 3.25 or 3.5 for the extra loads moved node 2
by 6 to 7 mV, so kt stays 3. The pair has a quarter load on the cmfb line like a cell, and its
fixed loads are 3.2 um wide instead of unit A's 3 um, which held node 2 within 0.5 mV of node 1
at tt and slow. These trials were AC runs of the filter in test mode at vtune 0.756, 0.691 and
0.834 V, outside the testbenches.

With the pair, ``imrr`` gave rej10 of 24.21 to 24.29 dB at tt, 24.05 to 24.08 dB at slow and
24.38 to 24.52 dB at fast (two samples, commit f44b01e), and imrr_fc met 30 dB at every corner.
The cost is in tracking, which went from 0.17, 0.27 and 0.40 % to 0.43 % at tt, 0.69 % at slow
(filter low) and 0.71 % at fast (filter high) (commit d751513). Fixed loads of 3.0 and 3.3 um
moved slow and fast the same way, so node 2's common mode is not the cause of that spread. The
pair also raises the loop gain of node 2's cmfb (13 quarter loads instead of 12), and its
margin at range 11 and fast fell from 57.27 to 55.80 degrees. It adds about 25 uA to the
supply. The -3 dB bandwidth in test mode narrowed from 4.30 to 4.20 MHz at tt and from 4.27 to
4.08 MHz at fast; no row covers it.

Ring in power-down
------------------
The ring's node B was pulled apart to the rails in power-down, as the first ring's first stage
was. With the negative cell's 2 MOhm divider across the node that put 1.1 uA on the supply at
the fast corner, and the pd bench read 1.94 uA. Holding node B low on one side only gave
0.794 uA, but the ring then started from about 1.5 mV of imbalance: at fast the stability
bench's lock search found it still settling in its window, and the step bench's loop locked
too late for its fit.

An operating point of the whole macro in power-down at fast (ref and pins static, the rest as
in the pd bench) gives the same 1.94 uA as the pd bench, and takes a minute, so the fixes below
were compared that way. Opening the divider with transmission gates in power-down left
1.097 uA: with bp at vdd the node's drain junctions and gates still leak 0.3 uA (0.12 uA with
bp held at 0.3 V by an ideal source). Left alone, both sides of node B float to about 2 mV and the macro draws
0.792 uA. A pair of 30 fF MIMs from node B to pd and pdb (carved out of the node's grounded
capacitors, so the node is unchanged in operation) kicks it apart at release by a few tens of
mV (from the capacitor ratio),
but the kick is lost before the bias is up: on the bias, ring and squarer alone the ring
reached 90 % of its swing 1.05, 1.37 and 2.02 us after release at tt, slow and fast, against
0.60, 0.63 and 0.65 us for the pull-apart (timed on half-cycles, as below).

The pull-apart now runs only in a window after pd falls, which ends when an RC on pdb
crosses an inverter's threshold; three small gates in the ring make the window from pdb and
that inverter. In power-down node B floats, and the operating point at fast gives 0.801 uA
(the pd bench 0.804 uA).

The first window, 1 MOhm and 0.5 pF (about 0.35 us at nominal), looked well on the bias, ring
and squarer alone, but in the whole-macro start-up bench at fast it ended while vcm was still
settling: the ring's swing fell to about 1 mV at 0.9 us and reached 90 % of its final value
only 2.47 us after release. The amplitude loop also saw the pulled-apart node as a large swing
and turned the negative cells down, so they are now held at full current through the window,
as in power-down, but that alone gave 2.36 us. With 2 MOhm the window ends after the bias has
settled, and the ring reaches full swing 0.71 us after release at fast.

The start-up bench timed the ring from the first sample at 90 % of its final swing, which the
pulled-apart node met within 35 ns of release without any oscillation. It now takes only
half-cycles between zero crossings no longer than twice the final half-period.

Operating point at range 11
---------------------------
The image rejection bench takes an argument for range 11 (``python3 benches/imrr.py 11``).
Run on two mismatch samples at the slow corner, its lock search found the ring at 0.639 and
0.663 V, and the filter's AC gave 8.3 and 9.2 dB. The response shows no fault of the filter:
its operating point is not a DC solution. At range 11 and the slow corner the filter deck
fails dynamic and true gmin stepping and source stepping, and ngspice then falls back to a
transient operating point, which ends in a state that rejects the image by 8 dB with the I
pins at 0.3 V and the Q pins at 0.9 V. The same sample with all four pins at 0.6 V goes the
same way and ends at 27.8 dB, and at range 01 the operating point converges at once (27.7 dB).
With vtune at 0.691 V the range 11 operating point fails outright. Nodesets that latch the
ring's two node pairs did not change it. With the settled starts of the next section the same
two samples gave 27.90 and 27.71 dB, and range 11 now has its own row (``imrr_r11``).

Operating points at slow
------------------------
With the ring's start-up window (the RC on pdb, three gates and the hold of the negative
cells), the AC operating points of the filter and of the pump deck failed at the slow corner.
Gmin stepping and source stepping failed, and ngspice's transient operating point then ran
for minutes or stopped. In the sign-off run of 2a8cb13 this took 9 of the 10 ``imrr`` samples
at slow, the tuning loop of ``stability``, the pump deck of ``pllstep`` and the filter of
``tracking``, which had all met at slow with the ring before the window. The result hung on
small changes: in the tracking deck the operating point converged at two of the three
vtunes and failed at the third (0.676 V), and the first ``imrr`` sample converged with the
1 MOhm window and failed with the 2 MOhm one.

The operating point that is wanted holds the ring at its balance, with both node pairs at
0.580 V and ctl at 0.725 V at slow, and that balance is unstable because the ring
oscillates. Newton's method only finds it from a close start. We first took the node
voltages at the end of a 2 us transient from power-down as nodesets, and the deck's operating
point still failed at 0.676 V, from its own transient and from one at the middle vtune. At
2 us the ring at slow has only just left its start-up window (ringp at 0.10 V and ringn at
1.08 V at 1.6 us, ctl still at 0.35 V at 2 us). Starts taken at 2.6 and 2.8 us converged by
plain Newton at every vtune we tried, and the balance found at one vtune converged in 2 s at
a vtune 15 mV away. Raising the iteration limit (itl1 1000) or the gmin and source steps
(100 each), or averaging each ring pair, did not help.

Every AC deck with the ring (the filter of ``imrr`` and ``tracking``, the pump deck of
``stability`` and ``pllstep``) therefore runs a 3 us transient from power-down first. Its
node voltages at 2.6 us, 2.8 us and 3 us each start a trial operating point, and the first
trial that converges without the transient fallback, with ringp and ringn within 20 mV, gives
the nodesets of the deck. The decks themselves turn the fallback into a 1 ns run and fail if
it is taken, so an operating point that is not a DC solution never reaches a figure. The
pump deck's transient holds the loop filter at the lock point through 1 kOhm.

Two more causes showed up on the way. The pump deck held lf at the lock point through
1e12 Ohm, and leakage left its operating point 0.24 V low at slow (0.449 against 0.691 V), so
the ring's triode gates sat away from lock and no start near lock converged. It now holds lf
through 1 GOhm, which moves the loop filter's impedance from 10 kHz up by under 0.1 %. At slow
the charge-packet fit then agrees better with the model (gain scale 0.995 against 0.822, fit
residue 0.67 against 1.63 mV rms). In the image rejection deck the input coupler in test mode
settles through 1.6 MOhm and 2 pF, and after 3 us the filter inputs still sat at 0.17 V
against 0.558 V. Its transient now runs with the bypass on. The bypass logic then stands the
other way than in the deck, and a start with that gate flipped failed at every instant, so the
coupler's inner nodes get no nodeset.

Runs at slow with these starts, outside the sign-off: tracking 0.273 % (first trial), the
tuning loop and cmfb margins 55.68 degrees (first trial), the charge-packet margin 59.83
degrees, and two image rejection samples 27.98 and 28.26 dB (the second converged at its third
trial). The bench times were 3.2, 4.8, 10.6 and 5.3 minutes.

System AC map
-------------
The system deck first mapped vtune to centre frequency with AC runs of the whole macro in test
mode after its transient, from ngspice's own operating point, and at slow that operating point
failed, so fc and rej10 had no value there even where the transient went through. The map now
runs on the filter in test mode from the settled start that ``imrr`` uses (a 3 us transient
from power-down, then a trial operating point from its snapshots), with every input at 0.6 V,
at five vtunes 15 mV apart around the transient's settled vtune. Run alone at the lock points
of the README's last full run (0.756, 0.691 and 0.834 V), it converged at tt, slow and fast in
about a minute each and gave fc 4.101, 4.088 and 4.109 MHz and rej10 22.27, 22.72 and
21.62 dB, so on the schematic rej10 already misses at fast.

Image rejection in about a CPU minute a sample
----------------------------------------------
Each imrr sample took about 2.1 to 2.7 CPU minutes at 4c968a5: three ring runs from power-down
of 8.3 us each for the lock search, the filter's 3 us settling transient and the AC. It now
takes 0.8 to 1.1 minutes (commit 66eea1c, two samples a corner, imrr and imrr11), and every
figure of samples 1 and 2 at each corner stayed within 0.01 dB and 0.05 mV of vtune.

The lock search still runs the sample's own ring alone, with the instances of the shared ring
deck in the same order, so that it gets the same mismatch draw. Only the first run starts from
power-down. It runs at 0.77 V for 3.9 us and is timed roughly on its last cycles, because it
only aims the second run by a nominal gain of 20 MHz/V. The second and third runs start from the
node voltages at the end of the run before, so the ring comes in at its running amplitude and
is timed from 0.4 us on. The line through the first two runs aims the third, and the lock point
lies on the line through the second and third, which are kept at least 5 mV apart. Run on this
way at 0.7422 V, the ring of tt sample 1 ran at 4.09132 MHz within its first cycle, where the
older search's line gives 4.09130 MHz. The second run can land well off 4.092 MHz (3.16 MHz at
slow in range 11, where the ring's gain is 26 MHz/V), so its window is 2 us.

The filter's settling transient only gives nodesets, so it runs at 5 ns steps and reltol 1e-3;
the operating point is still solved at the deck's reltol of 1e-4. At tt the transient took
18.9 s against 36.7 s. At 10 ns the slow corner's run crawled at 25 s per 0.1 us after 2.5 us.
Should no trial converge, the usual 2 ns transient runs. The image band is swept at 21 points,
because the lowest rejection sat at the band edge in every sample we ran.

We tried the ring's lock point from its small-signal loop first. With a differential AC current
into the ring at its balanced operating point, the pole at tt sample 1 came out at 4.1297 MHz
at 0.7427 V, against 4.0993 MHz for the settled ring, 0.74 % high. At the balance the amplitude
loop sees no swing and holds the negative cells at full current, so the linearised ring grows
at about 1.26 MHz and is not the ring that settles at 74 mV. It missed the 0.2 % that this cut
needs at tt, and slow and fast were not run.

Layout of the core
------------------
``make layout`` draws the core from the kit's generators with ``layout/core.tcl``. It is two
halves drawn by the same steps: the ring's (its end dummies, ring A, ring B, and the ring's
reference divider and start-up window) and pole 1's (its end dummies, pole 1 I, pole 1 Q). Pole
1's half is placed mirrored to the right of the ring's, so every pole 1 node's wiring is the
mirror image of the wiring of the ring node that stands for it, and the two share one channel
track. Each half has one channel of metal3 tracks with a row of cells below it, a row above
it, and a guard ring of its own.

A tile holds one node. The lower row has four gm cells (pole 1's input, termination and node 2
cells, or the ring's dummy outputs, which are the same cells with every device off) with the
node capacitors over them. The upper row has the gyrator pair and the negative cell, or pole
1's replica of the ring's squarer and detector inputs. Over the gyrator pair sits a top row
with the cmfb and one more gm cell (the ring's dummy input for the termination, or an off cell
on pole 1), whose columns pass down through the gyrator cells where these have no metal4. Each
gm cell is one strip with its triode devices between its own pair's sources, so a triode end
carries under 6 fF of wiring: 5.63 fF at the most of 128 ends in the extraction. The core is
clean in the kit's DRC deck and matches its schematic, with no wire estimate in any drawn cell.
The script checks that no two metal4 columns meet and that no two nets on one track touch.

The first drawing of this floorplan put 300 to 450 fF of wiring on each node, 190 fF of it
between the two nets of a pair, and the extracted ring ran 33 % slower than the schematic's at
vtune 0.85 V (3.87 against 5.79 MHz, core_fc at tt). With pole 2 and 3 unchanged the filter's
centre came out at 5.27 MHz. Two changes cut the wiring: no node track runs beside its partner
or another signal (an empty track either side of each), and no gm cell runs its outputs or its
inputs side by side. Each node now carries 330 to 405 fF as its two sides see it in
differential mode (core_fc prints them), most of it in the gm cells' own output tracks and the
channel. The node capacitors are sized against it: each node's grounded capacitor is C1 less
the devices' share and its own extracted wiring, which gives every node the total of pole 1's
node with its route to pole 2. The ring's nodes carry 45 to 70 fF more wiring than pole 1's
(the negative cells, the dummy inputs and node B's squarer replica), so their grounded
capacitors are smaller (14.35 and 13.53 um against 14.67 and 14.35 um). Pole 2's grounded
capacitors are smaller by the wiring that node 2's nets carry inside the core, 56 fF on the I
rail and 100 fF on the Q rail.

The schematic-level benches run the schematic core with the drawn core's wiring entered at the
filter level and beside every ring run alone (``spice/corewire.spice``, written by ``make
corewire`` from the extraction). core.toml runs core_fc on the extracted core itself, with that
stand-in left out. Giving the core its layout key in allif.toml, so that every bench runs the
extracted core, would cost each whole-macro run about twice its time.

On the extraction, with poles 2 and 3 as schematics, the tuned centre sits about 2 % under
its schematic value, because the sign-off's extraction leaves out part of every gate's
capacitance, and it moves with the MIM corners, because the wiring does not follow them. Both
are in the next section.

At slow every trial operating point of core_fc's filter deck failed gmin and source stepping,
with singular-matrix warnings at the junctions of the extracted rhigh chains, which the
schematic draws as one device each. A 1 TOhm shunt on every node of that deck let them
converge at slow, but not at tt and ss at -40 C with either supply or at ff at -40 C and 1.32 V;
10 GOhm converges at all of them, and draws 60 pA from a node at 0.6 V.

The core is 1058 by 105 um, 0.111 mm2, against 0.03 mm2 in the plan and at most 0.04. The 32 gm
cells (43 by 25.6 um each) take 0.037 mm2 of it and the two channels about 0.023 mm2. The
negative cells, the replicas and the start-up window hold 270 rhigh segments of 20 um, and the
upper row is as tall as the negative cell (52 um).

Centre after tuning at the supply and temperature crossings
-----------------------------------------------------------
core_fc ran at tt, slow and fast only, and the crossings of doc/crossings.rst never ran it. At
tt and ss with 1.32 V and 85 C (now corners tt_hot_high and ss_hot_high of core.toml) the
extracted core gave 3.988 and 3.930 MHz, the second 1.0 % under the window, and of the other
eight crossings of tt, ss and ff (``make core-crossings``) ss at 85 C and 1.08 V and ss at
-40 C and 1.32 V fell under it too, at 3.944 and 3.939 MHz (single-bench runs on the
circuits of commit 1dcb690). Two causes took it there, each measured at
ss_hot_high on the extraction.

*Gate capacitance.* The extracted ring ran 2.5 % faster than the schematic ring with the
same node wiring and 2.3 % faster with no wiring on either, so the difference lay in the
devices; the junction areas were already ruled out. The sign-off's extraction gives every
transistor pre_layout=0. In the kit's model that setting moves each device's charge-length
offset by 20 nm and cuts its overlap length by 9 nm, which takes the capacitance between the
gate and its source and drain contacts out of the device and leaves it to the extraction: for
the unit A device (two 8 um fingers) of pole 1's Q cell that reads node 2, 3.2 fF between gate
and source and 2.0 fF between gate and drain (0.57 V on gate and drain, 0.25 V on the source,
tt). Magic's rules for the kit extract only the metal1 fringe to the gate, 0.44 fF between that
gate and its source. The same
extraction with every transistor at pre_layout=1 ran its ring at 3.963 MHz against 4.068 MHz
at vtune 0.7512 V (tt), 2.6 % slower, which is the whole of the difference; at ss_hot_high
its tuned centre was 4.012 MHz instead of 3.930 MHz. This part lies in the sign-off command,
not in the drawing: fc_core stays open with a reason that starts with 'tool:', and core_fc
tunes and measures a second time on a copy of the extraction at pre_layout=1, which the row
fc_core_gatecap holds to the same window. That copy also keeps Magic's fringe, so it counts
that small part twice.

*MIM corners.* With typical passives in place of wcs the centre at ss_hot_high was 4.003 MHz,
so the wcs MIM took 1.9 % off. In differential mode each side of a pole 1 node holds 718 fF of
MIM against 330 fF of drawn wiring and the devices' share, and the ring's nodes alike, while
each side of node 2 held 2.18 pF of MIM against an 18 fF wire estimate (3 fF a cell output) and
a device share of the same kind. At wcs nodes 2 and 3 grow by more than the ring and pole 1, so
the filter falls under the ring, and at bcs it rises over it (tracking at fast, 2.10 %).

Attempt 1 gave poles 2 and 3 the wiring of nodes drawn in the core's tiles: pole 1's extracted
wiring for each cell output (212 fF to other nets and 61 fF to the partner on each side, the
means of pole 1's I and Q nodes), six outputs' worth on node 2 and four on node 3, with their
MIMs smaller by as much, so that each node's total at typical passives is the same. Node 2's
grounded MIMs took the grounded part, which keeps its common-mode load; node 3 has no grounded
MIM, so its estimate adds 129 fF a side to its common mode. On the stand-in this moved tt from
4.096 to 4.098 MHz, ss_hot_high from 4.012 to 4.047 MHz and ff at -40 C and 1.08 V from
4.2225 MHz, over the window, to 4.180 MHz; tracking at fast went from 2.10 to 1.03 %
(single-bench runs). The rest of the MIM spread is structural: node 2 holds twice node 1's
capacitance with as many cells, so its non-MIM share stays about half of node 1's, and only
less wiring in the core's tiles brings the two closer.

In the CI run of 376be72 fc_core gave 4.008, 3.995 and 3.997 MHz at tt, slow and fast, 3.985 MHz
at tt_hot_high and 3.965 MHz at ss_hot_high, 0.12 % under the window, and fc_core_gatecap 4.098,
4.075, 4.100, 4.077 and 4.047 MHz, all met. At the eight other crossings (``make -j 4
core-crossings`` on the same commit, doc/crossings.rst) fc_core gave 3.976 to 4.079 MHz and
fc_core_gatecap 4.055 to 4.179 MHz, all met. On the schematic the system bench's tuned centre
moved from 4.105, 4.056 and 4.139 MHz to 4.107, 4.094 and 4.096 MHz at tt, slow and fast, and
tracking gave 0.61, 0.19 and 1.03 %, still 0.03 % over at fast.

Sequencer current at slow
-------------------------
``seqidd`` starts in power-down, with the gated logic on a rail that the header leaves
floating. At slow its operating point failed dynamic and true gmin stepping and source
stepping, and the row had no value. With rshunt at 100 GOhm from every node it converged
there. The shunts add about 0.4 % to the current: at slow 10 GOhm gave 3.116 uA and
100 GOhm 3.005 uA, and at tt 10 GOhm gave 3.901 uA against 3.764 uA with none.

