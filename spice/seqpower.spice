* seqpower: the sequencer's supply header, reset and output isolation
.subckt seqpower pd en pre_g ready_g rst_g vddg pre prech ready vdd vss
XPDB pdb pd vdd vss sg13g2_inv_1

* Power-up in two steps. The weak header charges vddg and its MIM as a ramp, so the inrush
* is a few microamps, and the strong one turns on only once the rail has passed the detector.
XHW vddg pd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1                 $ ramp of 0.2 to 0.4 us
XHS vddg gs vdd vdd sg13_lv_pmos w=5u l=0.25u ng=8                $ 40 um, drop and leakage
XCG vddg vss cap_cmim w=60u l=60u                                 $ 5.4 pF, holds the rail at clock edges

* rail detector
* gs stays high until vddg is within about a PMOS threshold of vdd. Once the strong header
* starts to conduct, the rising rail turns XDP off harder, so gs falls without hesitating.
XDP gs vddg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ high trip point
XDPB gs pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1              $ holds gs in power-down
XDN gs vddg dn vss sg13_lv_nmos w=0.15u l=2u ng=1                 $ weak, sets the trip point
XDNB dn pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              $ no path in power-down

* Reset, held until the strong header is on
* rstb rises through a weak pull-up into a small MIM, so the reset is released a few
* nanoseconds after the strong header turns on, with the rail at 0.79 to 0.92 of vdd.
XRBP rstb gs vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1               $ slow release
XRBN rstb gs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             $ fast assert
XRBC rstb vss cap_cmim w=5u l=5u                                  $ 37 fF
XRST rst_g rstb vdd vss sg13g2_inv_1

* Isolation on the always-on side
* Each gate is forced by the reset, which covers pd and the rail's rise, and its forcing
* input cuts the series stack, so a gated output between the rails draws no current.
XPRE pre_b pre_g rst_g vdd vss sg13g2_nor2_1
XPREI pre pre_b vdd vss sg13g2_inv_1
XENB en_b en vdd vss sg13g2_inv_1
XPRECH prech pre_b en_b vdd vss sg13g2_nor2_1
XRDY ready_b ready_g rstb vdd vss sg13g2_nand2_1
XRDYI ready ready_b vdd vss sg13g2_inv_1
.ends seqpower
