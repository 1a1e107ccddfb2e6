# ALLIF

ALLIF is a hard-macro complex band-pass filter for the low-IF GPS L1 receiver of a wearable
chip. It is a third-order Butterworth OTA-C filter centred at 4.092 MHz with 4.4 MHz of
bandwidth, made by shifting a 2.2 MHz low-pass ladder up in frequency, on IHP SG13G2 sg13_lv
devices at 1.08 to 1.32 V and -40 to 85 C. A ring oscillator built from the filter's own
triode-degenerated transconductor is phase-locked to the 16.368 MHz reference divided by four,
and the tuning voltage that locks it sets the degeneration of every filter transconductor. A
SystemVerilog sequencer runs the wake-up from power-down.

```
 iip,iin ─┐     ┌──────────────── filter ────────────────┐
 iqp,iqn ─┴─cpl─►│ core: pole 1 (I,Q) │ pole2 │ pole3    ├──► oip,oin,oqp,oqn
                 │        + ring      │       │          │
                 └─────┬──────▲───────┴───▲───┴────▲─────┘
                       │ring  │ vtc       └─vtf────┘ (one more RC)
 ref ─► refbuf ÷4 ─► pfd ◄────┘ squarer
                       │ up,dn,clean
                       ▼
                 chargepump ─► loopfilter ◄─ tovr, vtune_x (test)
                                    ▲ pre
 en, pd ──► sequencer (kit cells) ──┴──► ready            bias ─► every block
 range[1:0] ─► bias: unit A (01, 10, 11) and unit B (11) of every gm cell
```

## Results

RESULTS_TABLE

## Running it

The project needs the chip machine's tools: ngspice 45 with the IHP models under `PDK_ROOT`,
Yosys with read_slang, Icarus Verilog, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

Main job, the whole macro from power-down at the typical corner:

    make system

Tests, as CI runs them (pytest on the measurement code, then `signoff run signoff/allif.toml`):

    make test

One testbench at one corner while designing: `make bench-imrr CORNER=slow`.

BENCH_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | the sequencer |
| flow/ | Yosys script that maps the sequencer to kit cells (build/sequencer.spice) |
| benches/ | ngspice testbenches and their Python post-processing |
| scripts/ | measurement code shared by the testbenches |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests of the measurement code, Icarus tests of the sequencer, test inputs in tests/cases/ |
| doc/ | design review, design notes |
