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
reduced by the grounded part's differential share. Margins are 62 to 78 degrees at tt
(``stability``).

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
now equal the starting values and are changed with alter before the AC map.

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

Stops in long transients: the gate-current model
------------------------------------------------
The whole-macro transients kept stopping with 'timestep too small' after one to a few
microseconds, at a node of a resting logic gate (the inner node of a pin buffer, the
reset line of the reference divider's flip-flops) or of a bias cascode. The stop does not
depend on the circuit's function. The tuning loop alone (ring, squarer, reference divider,
PFD, pump and loop filter behind kit-cell drivers) stopped between 0.3 and 2.5 us at tt
whatever we changed: integration method (gear, trap, gear of order 1), reltol (1e-3 and
1e-4), abstol (1e-12 to 1e-9), vntol, chgtol, gmin, rshunt, itl4, KLU, logic pins driven by
tie cells or buffers, and 2 to 10 fF of wire load on every logic net. The smallest deck
that shows it is ``tests/cases/refbuf_stop.sp``: two pin buffers and the reference divider
stop at 12.7 us at tt.

The stop goes away when only the gate-current switch of the kit's MOS cards (swigate) is
set to 0: the same small deck runs through 20 us, and the loop alone runs through 6.5 us
and locks. Setting the GIDL switch to 0 instead does not help. The step falls to the limit
of double precision at the stop, so the model most likely returns a value that Newton
cannot settle at a resting device whose drain and source are nearly equal. We did not
find a setting of ngspice that avoids it with the kit's cards as they are.

The sign-off runs the kit's cards as they are, so the rows that need a long transient
(fc, rej10, idd, wake, function_tt, function, startup_bias, startup_cco) stay open with a
reason that starts with 'tool:'. ``scripts/standin.py BENCH CORNER`` runs the same deck
that the sign-off writes, with copies of the kit's cards in which only swigate is 0, and
prints its figures as a stand-in. Gate current matters in the power-down current, which is
always run with the kit's cards, and is far below the pump current on the loop filter.

Tuning loop with the two-stage ring
-----------------------------------
The two-stage ring's gain at lock is 12.7 to 26.3 MHz/V over the corners and both range
settings, highest at the slow corner with range 11. With the first cut's 1 uA pump and
100 kOhm the loop crossed at up to 460 kHz there and kept 42 degrees. The loop filter's AC
had also left out the triode gates on both vtune nodes (the ring's on vtc and the filter's
behind the 500 kOhm), which sit beside C2. The AC now loads the loop filter with the filter
itself. Half the pump current (0.49 to 0.71 uA over the corners), 120 kOhm and a C2 of
0.6 pF give crossovers of 151 to 239 kHz and 56 to 59 degrees after the PFD's half-period
delay at every corner and range (schematic, ring gains from the ring alone).
