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

Figures come from one `signoff run signoff/allif.toml` on 23 December 2026, on the commit
before the one that added this table, on the schematic: transistors with junction areas and
estimated wire loads. Nothing is extracted and there is no model yet. The step margins are from the
step files of the same run, refitted by the bench's present fit.

The whole-macro transients of the system and start-up benches stop in ngspice with
'timestep too small' on a NaN from a device model at a resting logic node (design notes,
stops in long transients). The system rows are therefore not measured at any corner, and
stand open with a reason that starts with 'tool:'. At a 0.1 ns step limit, outside the
sign-off (`make standin-system`), the tt run went through in 78 minutes: ready 8.34 us after
en, desired over image 32.5 dB, fc 4.068 MHz, rej10 22.6 dB, idd 0.619 mA, wake 0.58 us, vtune
ripple 0.84 mV, and the ring's tone at the outputs 2.4 mV.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Centre frequency (system) | 3.969 to 4.215 MHz | not measured | not measured | not measured | open, tool |
| Image rejection, worst of 10 samples (imrr) | at least 25 dB | 27.32 | 27.61 | 26.46 | met |
| Rejection at 10.092 MHz (system) | at least 22 dB | not measured | not measured | not measured | open, tool |
| OTA gm flatness over +-150 mV (ota_gm) | at most 3 % | | 0.42 % | | met |
| OTA gm flatness at range 11 (ota_gm) | at most 3 % | | 1.62 % | | met |
| Enabled supply current (system) | at most 0.9 mA | not measured | | | open, tool |
| Power-down current (pd) | at most 1 uA | | | 0.804 uA | met |
| Wake-up (system) | at most 20 us | not measured | not measured | not measured | open, tool |
| Whole macro, desired over image (system) | at least 25 dB | not measured | not measured | not measured | open, tool |
| Worst loop phase margin (stability) | at least 45 deg | 56.83 | 55.68 | 56.86 | met |
| Tuning loop margin fitted to a charge packet (pllstep) | at least 45 deg | 58.97 | 61.31 | 55.10 | met |
| Bias settling after pd (startup) | at most 2 us | 1.110 us | stopped at 0.98 us | 1.026 us | open, tool |
| Ring at full swing after pd (startup) | at most 2 us | 0.523 us | stopped at 0.98 us | 0.731 us | open, tool |
| Filter centre over ring frequency (tracking) | at most 1 % | 0.171 % | 0.249 % | 0.399 % | met |
| Ring dead above its first running vtune (ringcheck) | 0 points | 0 | 0 | 0 | met |
| Sequencer testbench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | | met |
| Image rejection at 4.092 MHz, stretch (imrr) | at least 30 dB | 30.33 | 30.11 | 29.87 | printed |

Other figures of the same run: vtune at lock 0.756 V (tt), 0.691 V (slow), 0.834 V (fast);
ring gain 16.2, 22.9 and 12.7 MHz/V; ring amplitude 110, 70 and 140 mV; tuning loop
crossover 152 to 241 kHz over corners and both ranges; cmfb margins 55.7 to 62.1 degrees.
The sequencer's enabled current on its gated rail, beside idd, is 3.76 uA at tt and 6.77 uA at
fast from its transistor netlist (seqidd, run before this table's run; slow not run yet).

## Running it

The project needs the chip machine's tools: ngspice 45 with the IHP models under `PDK_ROOT`,
Yosys with read_slang, Icarus Verilog, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

Main job, the whole macro from power-down at the typical corner, run through outside the
sign-off (about an hour):

    make system

Tests, as CI runs them (pytest on the measurement code, then `signoff run signoff/allif.toml`):

    make test

One testbench at one corner while designing: `make bench-imrr CORNER=slow`. A bench's deck
run through outside the sign-off and without its time-out: `make standin-system CORNER=fast`.
The range crossings, once, outside CI: `make -j 2 crossings` (doc/crossings.rst).

## Testbenches

| Bench | What it runs | Sequencer |
|---|---|---|
| system | the macro from power-down to one window after ready, then the AC map in test mode | RTL through d_cosim, behind the kit cells it drives |
| startup | the macro released from power-down with en high, until the ring is at full swing | RTL through d_cosim |
| pd | power-down current with the reference running, then the gated rail's power-up | transistors, with the header |
| seqidd | the sequencer's enabled current on its gated rail | transistors, with the header |
| imrr | 10 mismatch samples: the ring's lock point, then the filter's AC with I and Q at opposite common modes | none |
| tracking | filter centre over the settled ring frequency at three vtunes | none |
| stability | every cmfb at ranges 01 and 11, and the tuning loop's margin by AC | none |
| pllstep | a charge packet on the locked loop, fitted by the linear loop model | none |
| ota_gm, ringcheck, bias, pfd | one cell's gm, the ring over vtune, bias start-up, the clean bit | none |
| logic | the sequencer's testbench, reset test and d_cosim bridge check in Icarus | RTL |

Wall times of the benches in that run, on 8 cores with every run in parallel: pd 14 min
(fast only, at a 0.1 ns step), pllstep 13 min a corner (0.1 ns step), imrr about 2 min a
sample, system 2 to 10 min and startup up to 12 min a corner before they stop (the system
run then hangs on exit at tt and fast until its 25-minute limit), ringcheck, stability,
tracking about 4 min a corner, pfd 3 min, ota_gm, bias and logic under a minute. seqidd,
which runs at every corner for its printed row, took about 6 min a corner on its own. The
whole run took 31 minutes and 199 minutes of CPU, above the 180 core-minutes aimed at (about
100 minutes on a 2-core machine), and seqidd adds about 18 more.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | the sequencer |
| flow/ | Yosys script that maps the sequencer to kit cells (build/sequencer.spice) |
| benches/ | ngspice testbenches, their Python post-processing, the d_cosim wrapper and pin drivers |
| scripts/ | measurement code shared by the testbenches, and the stand-in runner |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests of the measurement code, Icarus tests of the sequencer, test inputs in tests/cases/ |
| doc/ | design review, design notes |
