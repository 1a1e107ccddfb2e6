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

RESULTS

## Running it

The project needs the chip machine's tools: ngspice 45 with the IHP models under `PDK_ROOT`,
Yosys with read_slang, Icarus Verilog, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

Main job, the whole macro from power-down at the typical corner:

    make system

Tests, as CI runs them (pytest on the measurement code, then `signoff run signoff/allif.toml`):

    make test

One testbench at one corner while designing: `make bench-imrr CORNER=slow`. A whole-macro
bench at the 0.1 ns step limit that keeps ngspice off its stops, outside the sign-off and far
too long for CI (design notes, stops in long transients): `make standin-system CORNER=tt`.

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

TIMES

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
