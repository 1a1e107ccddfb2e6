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

Figures come from one `signoff run signoff/allif.toml` on the commit that added this table
(22 December 2026), on the schematic: transistors with junction areas and estimated wire
loads. Nothing is extracted and there is no model yet. The whole-macro transient of the system
testbench stops in ngspice at tt (3.2 us) and slow (1.0 us) before its figures are made, and
runs through at fast, so the rows that it feeds are open; the design notes say what was tried.
Seven of the ten image-rejection samples at slow did not finish within the testbench's 30
minutes under the full parallel run, and the start-up transient stops at tt and slow as the
system one does. The fast corner's system figures were taken from that run's files by
benches/system_post.py after a fix to its reading of the lock file.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Centre frequency (system) | 3.969 to 4.215 MHz | not measured | not measured | 3.858 MHz | open |
| Image rejection, worst of 10 samples (imrr) | at least 25 dB | 25.8 | 27.0 (3 of 10 samples) | 25.9 | open |
| Rejection at 10.092 MHz (system) | at least 22 dB | not measured | not measured | 23.4 dB | open |
| OTA gm flatness over +-150 mV (ota_gm) | at most 3 % | | 0.42 % | | met |
| OTA gm flatness at range 11 (ota_gm) | at most 3 % | | 1.62 % | | met |
| Enabled supply current (system) | at most 0.9 mA | not measured | | | open |
| Power-down current (pd) | at most 1 uA | | | 1.55 uA | open |
| Wake-up (system) | at most 20 us | not measured | not measured | outside the window | open |
| Whole macro, desired over image (system) | at least 25 dB | not measured | not measured | 31.9 dB, ready low | open |
| Worst loop phase margin (stability) | at least 45 deg | 55.5 | 50.5 | 55.8 | met |
| Bias settling after pd (startup) | at most 2 us | not measured | not measured | 1.02 us | open |
| Ring at full swing after pd (startup) | at most 2 us | not measured | not measured | 0.12 us | open |
| Sequencer testbench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | | met |
| Ring dead above its first running vtune (ringcheck) | 0 points | 1 | 0 | 3 | open |
| Image rejection at 4.092 MHz, stretch (imrr) | at least 30 dB | 28.0 | 30.1 (3 of 10 samples) | 29.1 | printed |

Other figures of the same run: output conductance of a cell 0.58 uS (slow); tuning loop
crossover 198 to 350 kHz; vtune at lock 0.69 to 0.86 V over corners and samples; at fast,
0.79 mA locked, ring tone at the outputs below 0.1 uV and vtune ripple 8 uV.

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

Wall times in that run, on 8 cores with every run in parallel: system 25 min at tt and 8 min
at slow before they stopped, about 60 min at fast; imrr 1 to 27 min a sample, over 30 min for 7 samples at slow; startup about
25 min a corner; stability and ringcheck 2 to 4 min a corner; pd, ota_gm, bias and logic a
minute or less; pfd 5 min a corner. The whole run took 65 minutes, twice the 30 minutes aimed
at.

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
