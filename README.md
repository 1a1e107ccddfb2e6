# ALLIF

ALLIF is a hard-macro complex band-pass filter for the low-IF GPS L1 receiver of a wearable
chip. It is a third-order Butterworth OTA-C filter centred at 4.092 MHz with 4.4 MHz of
bandwidth, made by shifting a 2.2 MHz low-pass ladder up in frequency, on IHP SG13G2 sg13_lv
devices at 1.08 to 1.32 V and -40 to 85 C. A two-stage ring oscillator, a copy of the
filter's first complex pole with its gyrator cells, is phase-locked to the 16.368 MHz
reference divided by four, and the tuning voltage that locks it sets the triode degeneration
of every filter transconductor. A SystemVerilog sequencer on its own gated supply runs the
wake-up from power-down. Each output pin (oip, oin, oqp, oqn) is sized for 0.3 pF to ground,
which is part of pole 3's capacitance, so a larger load lowers the centre frequency.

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

Figures come from `.ci/run` on a clean clone of commit 376be72 with an empty HOME, on 25
December 2026: `signoff run signoff/allif.toml` ended in SIGNOFF OPEN, and the core rows come
from `signoff run signoff/core.toml` in the same run. They are schematic figures (transistors
with junction areas, estimated wire loads, and the drawn core's extracted node wiring), except
where a row names the extracted core. There is no model yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Centre frequency (system) | 3.969 to 4.215 MHz | 4.107 | 4.094 | 4.096 | met |
| Centre frequency, extracted core (core_fc) | 3.969 to 4.215 MHz | 4.008 | 3.995 | 3.997 | open (3.965 at ss_hot_high), extracted |
| The same at the kit's gate capacitance (fc_core_gatecap, stands in) | 3.969 to 4.215 MHz | 4.098 | 4.075 | 4.100 | met (4.047 at ss_hot_high), extracted |
| Image rejection, worst of 10 samples (imrr) | at least 25 dB | 29.44 | 29.21 | 29.49 | met |
| Rejection at 10.092 MHz (system) | at least 22 dB | 24.15 | 23.88 | 24.94 | met |
| OTA gm flatness over +-150 mV (ota_gm) | at most 3 % | | 0.42 | | met |
| Enabled supply current (system) | at most 0.9 mA | 0.755 | 0.724 | 0.825 | met |
| Power-down current (pd) | at most 1 uA | | | 0.889 | met |
| Wake-up (system) | at most 20 us | 0.766 | 5.207 | 0.700 | met, schematic core |
| Whole macro, desired over image (system) | at least 25 dB | 34.36 | 34.21 | 34.60 | met |
| Worst loop phase margin (stability) | at least 45 deg | 54.46 | 53.26 | 55.16 | met |
| Pole 2's I-node cmfb margin, range 01 (stability) | at least 45 deg | 54.46 | | 55.16 | met |
| Bias settling after pd (startup) | at most 2 us | 1.132 | 1.185 | 1.064 | met |
| Ring at full swing after pd (startup) | at most 2 us | 1.085 | 1.632 | 0.728 | met |
| OTA gm flatness at range 11 (ota_gm) | at most 3 % | | 1.62 | | met |
| Image rejection at range 11, worst of 4 samples (imrr11) | at least 25 dB | 29.31 | 29.09 | 29.67 | met |
| Tuning loop margin fitted to a charge packet (pllstep) | at least 45 deg | 57.87 | 59.59 | 55.80 | met |
| Ready after en (system) | at most 20 us | 14.21 | 14.45 | 15.18 | met |
| Filter centre over ring frequency (tracking) | at most 1 % | 0.61 | 0.19 | 1.03 | open |
| Ring dead above its first running vtune (ringcheck) | 0 points | 0 | 0 | 0 | met |
| The same with 100 fF on every triode end (ringcheck) | 0 points | 0 | 0 | 0 | met |
| Negative cells' reserve at the lock (ringcheck) | at least 4 uS | 5.31 | 5.79 | 4.54 | met |
| Clean bit alike, transistor PFD and loop model (pfdrtl) | 0 cycles | 0 | 2 | 0 | open |
| Pulse widths alike (pfdrtl) | at most 50 ps | 10.9 | 30.7 | 13.5 | met |
| PFD clean bit, four cases, and bias start from a ramp (pfd, bias) | | met | met | met | met |
| Sequencer testbench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | | met |
| Image rejection at 4.092 MHz, stretch (imrr) | at least 30 dB | 32.36 | 31.76 | 32.79 | met (stretch) |
| Wake-up within 5 us, stretch (system) | at most 5 us | 0.766 | 5.207 | 0.700 | missed at slow (stretch), schematic core |
| Ready within 5 us, stretch (system) | at most 5 us | 14.21 | 14.45 | 15.18 | missed (stretch) |
| Sequencer enabled current on its rail (seqidd) | beside idd | 3.78 uA | 3.00 uA | 6.79 uA | printed |

The system bench runs the whole macro from power-down with the loop's flip-flops as a model in
Icarus, and it is clean at every corner now that the model puts breakpoints on its input edges
(design notes, loop model for the long transients). imrr also prints the rejection at
10.092 MHz for each sample. The tracking row misses at fast by 0.03 %: the drawn core's wiring,
about a quarter of each pole 1 and ring node, does not follow the MIM corners, and nodes 2 and
3, estimated as nodes drawn in the same tiles, still hold a smaller non-MIM share. fc_core
misses at ss_hot_high (tt and ss at 1.32 V and 85 C are corners of core.toml too), because the
sign-off's extraction leaves out part of every gate's capacitance; fc_core_gatecap, the same row
on the extraction with the kit's gate capacitance, stands in and is met at all five corners
and at the eight other supply and temperature crossings (doc/crossings.rst; design notes, centre
after tuning at the supply and temperature crossings).

The wake-up rows hold for the schematic core, whose tuned centre lies within 0.4 % of
4.092 MHz (system). With the drawn core the tuned centre lies about 2.4 % lower at the same corner
(fc_core gives 3.995 MHz at slow and 4.008 MHz at tt), near the window's lower edge, so the
settled tuning voltage lies near the wake-up window's edge. The system bench does not run the
drawn core, so its wake-up has no figure here.

The core is drawn (`make layout`, doc/core_layout.png) as two mirrored halves of node tiles,
the ring's and pole 1's, with every triode device between its own pair's sources, and is clean
in the kit's DRC deck and matched to its schematic in `signoff run signoff/core.toml`. The
extraction puts at most 5.63 fF on a triode end and 330 to 405 fF of wiring on each node, which
the node capacitors are sized against; the schematic-level benches carry that wiring from
spice/corewire.spice, written from the extraction by `make corewire`. The core is 0.111 mm2
against the 0.03 mm2 budget (design notes, layout of the core).

![core layout](doc/core_layout.png)

## Running it

The project needs the chip machine's tools: ngspice 45 with the IHP models under `PDK_ROOT`,
Yosys with read_slang, Icarus Verilog, Magic and KLayout, and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`.

Main job, the whole macro from power-down at the typical corner (29 to 45 CPU minutes, as the
run times give):

    make system

Tests, as CI runs them (pytest on the measurement code, `signoff run signoff/allif.toml`, then
`make layout` and `signoff run signoff/core.toml` on the drawn core):

    make test

One testbench at one corner while designing: `make bench-imrr CORNER=slow`. The range
crossings, once, outside CI: `make -j 2 crossings` and, for the drawn core, `make -j 4
core-crossings` (doc/crossings.rst). The core's layout alone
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
| stability | every cmfb line opened inside the whole filter and measured by double injection at ranges 01 and 11, and the tuning loop's margin by AC | none |
| pllstep | a charge packet on the locked loop, fitted by the linear loop model | kit cells |
| ringcheck | the ring over vtune from 0 to vdd, bare and with 100 fF on every triode end, and its negative cells' reserve | none |
| ota_gm, bias, pfd | one cell's gm, bias start-up, the clean bit | pfd: kit cells |
| core_fc (core.toml) | the extracted core's ring timed for its lock point, then the filter's AC in test mode there, with poles 2 and 3 as schematics; then both again on a copy of the extraction with its transistors at pre_layout=1 | none |
| logic | the sequencer's testbench, reset test and the d_cosim bridge checks in Icarus | RTL |

The loop model (rtl/loop_rtl.sv) holds the divider's and the PFD's flip-flops and the
sequencer, with the kit flip-flops' delays at each corner from benches/ffdelay.sp; every gate
with an analog time constant around it stays transistors (design notes, loop model for the long
transients). Every lock search times the ring alone from power-down, at least 20 cycles after
the release, in three runs. Every AC deck that holds the ring first runs a 3 us transient from
power-down, and the first of its six snapshots that leads to a converged operating point with
the ring balanced gives the deck's nodesets. A deck whose operating point falls back to
ngspice's transient one fails (design notes, operating points at slow).

## Run times

The whole `.ci/run` of commit 376be72, on a clean clone with an empty HOME under
/usr/bin/time, took 93.5 minutes on 8 cores and 504 minutes of CPU (user and system), with the
drawn core's crossing runs (`make -j 4 core-crossings`) beside it on the same cores for its
first 45 minutes. The run of d4c369a, alone on the machine, gave the same figures in 82.2
minutes and 533 CPU minutes. The runs of bf03b6d, cdac0b3 and bc2c3aa took 77.5, 67.8 and 56.3 minutes and
492, 416 and 354 CPU minutes. core_fc now tunes the extracted core twice, at five corners
where it had one pass at three, which adds about 40 CPU minutes. All are far above the 180 CPU
minutes aimed at, so on a 2-core machine a run would not fit CI's 120 minutes. The table gives
the CPU minutes a corner of single-bench runs on this machine, and the wall minutes a corner
(a sample for imrr) in the CI runs named, where eight or more runs shared the eight cores. Each
time-out is at least three times the longest of those loaded wall times. The target is the plan's, and the cut is
what would bring
the bench in:

| Bench | CPU min a corner | Wall min in CI | Target | Time-out | Cut |
|---|---|---|---|---|---|
| system | 29 to 45 | 37.9 to 59.1 | 15 | 180 | ready comes 14 to 18 us after en, and the loop model's breakpoints add a quarter of the time points; a faster acquisition, and the second breakpoint on fewer inputs |
| startup | 4 to 5 | 7.0 to 12.0 | 4 | 40 | |
| pllstep | 13.5 | 19.7 to 24.8 | 5 | 80 | the locked loop runs 5 us at a 0.1 ns step with the kit flip-flops |
| stability | 11 to 12.5 | 11.1 to 16.1 | 3 | 50 | one lock search for both ranges, and one settled start shared by the cmfb and tuning-loop decks |
| tracking | 3.5 to 4.5 | 4.7 to 7.8 | 2 | 25 | the lock search's runs as the tracking points |
| ringcheck | 11 to 14 | 15.6 to 26.3 | 2 | 90 | a vtune staircase in one transient a pass |
| imrr, imrr11 | 0.8 to 1.1 a sample | 1.1 to 7.0 a sample | 1 | 30 | |
| pd (fast) | 13 | 18.3 to 25.1 | 6 | 80 | the 0.1 ns step only around the release |
| pfdrtl | 3.7 to 3.9 | 3.2 to 4.0 | 2 | 30 | fewer cycles in the transistor run |
| core_fc (core.toml) | 11 to 13 | 13.3 to 16.2 | 3 | 90 | the extracted ring's lock search in fewer runs, as imrr's, and one tuning of the two once the extraction holds the gate capacitance |
| seqidd, pfd | 2 to 5 | 2.5 to 9.7 | 3 | 35 and 30 | |
| ota_gm, bias, logic | under 1 | under 1 | | 30 | |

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
