# ALLIF

ALLIF is a hard-macro complex band-pass filter for the low-IF GPS L1 receiver of a wearable
chip. It is a third-order Butterworth OTA-C filter centred at 4.092 MHz with 4.4 MHz of
bandwidth, made by shifting a 2.2 MHz low-pass ladder up in frequency, on IHP SG13G2 sg13_lv
devices at 1.08 to 1.32 V and -40 to 85 C. A two-stage ring oscillator, a copy of the
filter's first complex pole with its gyrator cells, is phase-locked to the 16.368 MHz
reference divided by four, and the tuning voltage that locks it sets the triode degeneration
of every filter transconductor. A SystemVerilog sequencer on its own gated supply runs the
wake-up from power-down.

```
 iip,iin ─┐     ┌──────────────── filter ─────────────────┐
 iqp,iqn ─┴─cpl─►│ core: pole 1 (I,Q) │ pole 2 │ pole 3    ├──► oip,oin,oqp,oqn
                 │  + ring (2 stages, │        │           │
                 │    pole 1's copy)  │        │           │
                 └─────┬──────▲───────┴───▲────┴────▲──────┘
                       │ring  │ vtc       └──vtf────┘ (one more RC)
 ref ─► refbuf ÷4 ─► pfd ◄────┘ squarer
                       │ up,dn,clean
                       ▼
                 chargepump ─► loopfilter ◄─ tovr, vtune_x (test)
                       ▲ pre        ▲ prech
 en, pd ──► seqpower (header, isolation) ◄──► sequencer (gated rail) ──► ready
 range[1:0] ─► bias: unit A (01, 10, 11) and unit B (11) of every gm cell   bias ─► every block
```

## Results

Figures come from one `signoff run signoff/allif.toml` in CI on 23 December 2026 (commit
69797d4, clean clone, empty HOME), on the schematic: transistors with junction areas and
estimated wire loads. Nothing is extracted and there is no model yet. The run ended in
SIGNOFF OPEN.

The next CI run, of commit 6407912 (clean clone, empty HOME, 58 minutes and 448 minutes of CPU),
ended in SIGNOFF FAIL. Its gm_cell had unit B's triode as three series devices, and the cmfb
margin at range 11 fell to 44.21 degrees at slow (stability) while one imrr11 sample at slow
failed its lock search. gm_cell is back at the single device of 69797d4, so the table below
still holds for the circuits as they are, but no whole CI run has been made of them since.
core.toml did not run in that CI, because make stopped at the failed allif.toml.

The whole-macro system transient does not reach ready within its 25-minute slot at any corner,
so its rows are not measured in the sign-off and stand open (signoff/pending). Full runs
outside the sign-off (`make standin-system`, design notes, stops in long transients):

| Run | ready after en | desired over image | fc | rej10 | idd | wake |
|---|---|---|---|---|---|---|
| fast, 0.1 ns windows, 82 min | 12.25 us | 31.6 dB | 4.019 MHz | 22.5 dB | 0.681 mA | 0.50 us |
| slow, 0.2 ns step, no windows, 43 min | 13.23 us | 32.7 dB | AC map failed | AC map failed | 0.588 mA | |
| tt, 0.5 ns windows, about 70 min | never (24 us) | 33.2 dB at the end | 3.61 MHz at the final vtune | 27.1 dB | 0.619 mA | |
| tt, ring before its last change, 57 min | 7.61 us | 32.3 dB | 4.069 MHz | 22.6 dB | 0.619 mA | 0.585 us |
| tt, 0.5 ns windows, to 9 us with the PFD saved, 24 min | never (9 us) | | | | | |
| tt, 0.5 ns windows, trtol 1, 20 min | stopped at 4.25 us | | | | | |

At tt with the final ring the tuning loop did not acquire in the run that went through, and the
run to 9 us showed why: the PFD's down flip-flop set with no cco edge, a numerical flip of the
kit-cell latch at ngspice's trtol of 7 (design notes, flip-flops that set with no clock edge).
The system deck now runs at trtol 1, where the small deck of that flip runs clean, and the tt
run at trtol 1 stopped at 4.25 us. That stands open as function_tt.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Centre frequency (system) | 3.969 to 4.215 MHz | not measured | not measured | not measured | open |
| Image rejection, worst of 10 samples (imrr) | at least 25 dB | 27.22 | 27.39 | 26.46 | met |
| Rejection at 10.092 MHz (system) | at least 22 dB | not measured | not measured | not measured | open |
| OTA gm flatness over +-150 mV (ota_gm) | at most 3 % | | 0.42 % | | met |
| OTA gm flatness at range 11 (ota_gm) | at most 3 % | | 1.62 % | | met |
| Image rejection at range 11, worst of 4 samples (imrr11) | at least 25 dB | 27.05 | 27.26 | 26.40 | met |
| Enabled supply current (system) | at most 0.9 mA | not measured | | | open |
| Power-down current (pd) | at most 1 uA | | | 0.804 uA | met |
| Wake-up (system) | at most 20 us | not measured | not measured | not measured | open |
| Whole macro, desired over image (system) | at least 25 dB | not measured | not measured | not measured | open |
| Worst loop phase margin (stability) | at least 45 deg | 56.83 | 55.68 | 56.88 | met |
| Tuning loop margin fitted to a charge packet (pllstep) | at least 45 deg | 58.00 | 59.83 | 56.59 | met |
| Bias settling after pd (startup) | at most 2 us | 1.101 us | 1.169 us | 1.027 us | met |
| Ring at full swing after pd (startup) | at most 2 us | 1.097 us | 1.639 us | 0.713 us | met |
| Filter centre over ring frequency (tracking) | at most 1 % | 0.172 % | 0.273 % | 0.403 % | met |
| Ring dead above its first running vtune (ringcheck) | 0 points | 0 | 0 | 0 | met |
| Sequencer testbench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | | met |
| Image rejection at 4.092 MHz, stretch (imrr) | at least 30 dB | 30.32 | 30.03 | 29.86 | missed at fast (stretch) |
| Sequencer enabled current on its rail, stretch (seqidd) | beside idd | 3.78 uA | 3.00 uA | 6.79 uA | printed |

Other figures of the same run: vtune at lock 0.756 V (tt), 0.691 V (slow), 0.834 V (fast);
ring gain 16.2, 22.9 and 12.7 MHz/V; ring amplitude 110, 71 and 140 mV; tuning loop
crossover 153 to 223 kHz over corners and both ranges; cmfb margins 55.7 to 62.1 degrees.
The model, the sequencer's flow and the core's extracted fc are not built yet (signoff/pending).

The core is drawn (`make layout`, doc/core_layout.png) and clean in the kit's DRC deck in
`signoff run signoff/core.toml`. It matched a copy of its schematic with unit B's triode as
three series devices and without the wire estimates. The schematic has neither change (design
notes, layout of the core), so in the sign-off the match fails. It is 0.154 mm2 against the
0.03 mm2 budget. On its extracted netlist the ring stops before it reaches 4.092 MHz at every
corner, so the row fc_core has no value and stands open (design notes, the extracted core's
ring).

![core layout](doc/core_layout.png)

## Running it

The project needs the chip machine's tools: ngspice 45 with the IHP models under `PDK_ROOT`,
Yosys with read_slang, Icarus Verilog, Magic and KLayout, and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`.

Main job, the whole macro from power-down at the typical corner (about 25 minutes):

    make system

Tests, as CI runs them (pytest on the measurement code, `signoff run signoff/allif.toml`, then
`make layout` and `signoff run signoff/core.toml` on the drawn core):

    make test

One testbench at one corner while designing: `make bench-imrr CORNER=slow`. The range
crossings, once, outside CI: `make -j 2 crossings` (doc/crossings.rst). The core's layout alone
(Magic and KLayout from the kit): `make layout`, and `make layout-png` for its picture in doc/.

## Testbenches

| Bench | What it runs | Loop logic |
|---|---|---|
| system | the macro from power-down to one window after ready, then the filter's AC in test mode at five vtunes around the settled one, from a settled operating point | model in Icarus through d_cosim |
| startup | the macro released from power-down with en high, until the ring is at full swing | model in Icarus through d_cosim |
| pfdrtl | the transistor PFD and its model form driven by the same edges: cco 1 % and 5 % off, lead and lag across the clean threshold, a stopped reference | both, in two runs |
| pd | power-down current with the reference running, then the gated rail's power-up | kit cells, with the header |
| seqidd | the sequencer's enabled current on its gated rail | kit cells, with the header |
| imrr | 10 mismatch samples: the ring's lock point, then the filter's AC with I and Q at opposite common modes; also prints rej10 | none |
| imrr11 | the same at range 11, 4 samples a corner | none |
| tracking | filter centre over the settled ring frequency at three vtunes | none |
| stability | every cmfb at ranges 01 and 11, and the tuning loop's margin by AC | none |
| pllstep | a charge packet on the locked loop, fitted by the linear loop model | kit cells |
| ringcheck | the ring over vtune from 0 to vdd, bare and with 100 fF on every triode end, and its negative cells' reserve | none |
| ota_gm, bias, pfd | one cell's gm, bias start-up, the clean bit | pfd: kit cells |
| core_fc (core.toml) | the extracted core's ring timed for its lock point, then the filter's AC in test mode there, with poles 2 and 3 as schematics | none |
| logic | the sequencer's testbench, reset test and the d_cosim bridge checks in Icarus | RTL |

The loop model (rtl/loop_rtl.sv) holds the divider's and the PFD's flip-flops and the
sequencer, with the kit flip-flops' delays at each corner from benches/ffdelay.sp; every gate
with an analog time constant around it stays transistors (design notes, loop model for the long
transients). Every lock search times the ring alone from power-down, at least 20 cycles after
the release, in three runs. Every AC deck that holds the ring first runs a 3 us transient from
power-down, and the first of its six snapshots that leads to a converged operating point with
the ring balanced gives the deck's nodesets. A deck whose operating point falls back to
ngspice's transient one fails (design notes, operating points at slow).

{BENCHTIMES}

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | the sequencer, and the loop model for the long transients |
| flow/ | Yosys script that maps the sequencer to kit cells (build/sequencer.spice) |
| benches/ | ngspice testbenches, their Python parts, the loop model's bridges and pin drivers |
| scripts/ | measurement code shared by the testbenches, and the stand-in runner for long decks |
| signoff/ | the configurations, the copy of the locked limits, and the pending list |
| tests/ | pytest tests of the measurement code, Icarus tests of the sequencer, test inputs in tests/cases/ |
| layout/ | the Magic script that draws the core |
| doc/ | design review, design notes, crossings, the layout picture (written by `make layout-png`) |
