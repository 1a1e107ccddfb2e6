* squarer, reference divider and PFD at tt: the down flip-flop sets with no cco edge
* Needs the corner header and the kit cells that signoff writes (signoff sim ... pfd_flip).
* With ngspice's default trtol of 7 the down flip-flop set 1.5 ns before a cco edge, at 3.52
* and 15.83 us, each after a 2 ns step. With trtol 1, or reltol 1e-5, it ran 20 us clean.
.option method=gear reltol=1e-4 rshunt=1e12 klu
.subckt refsteps
V0 s0 0 pulse(0 1u 9.50n 0.5n 0.5n 30.05n 61.095n)
R0 s0 0 1g
V1 s1 0 pulse(0 1u 10.50n 0.5n 0.5n 30.05n 61.095n)
R1 s1 0 1g
V2 s2 0 pulse(0 1u 11.50n 0.5n 0.5n 30.05n 61.095n)
R2 s2 0 1g
V3 s3 0 pulse(0 1u 12.50n 0.5n 0.5n 30.05n 61.095n)
R3 s3 0 1g
V4 s4 0 pulse(0 1u 13.50n 0.5n 0.5n 30.05n 61.095n)
R4 s4 0 1g
V5 s5 0 pulse(0 1u 14.50n 0.5n 0.5n 30.05n 61.095n)
R5 s5 0 1g
V6 s6 0 pulse(0 1u 15.50n 0.5n 0.5n 30.05n 61.095n)
R6 s6 0 1g
V7 s7 0 pulse(0 1u 16.50n 0.5n 0.5n 30.05n 61.095n)
R7 s7 0 1g
.ends refsteps
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vr1 range1 0 0
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
* ring stand-in, 3.98 MHz so the phase sweeps through every offset
VRP ringp vcm sin(0 0.11 3.98e6 0 0 0)
VRN ringn vcm sin(0 -0.11 3.98e6 0 0 0)
XSQ ringp ringn cco nbc pdb vdd 0 squarer
Vref refs 0 pulse(0 {vdd} 10n 1n 1n 29.55n 61.095n)
XSTEPS refsteps
XDREF ref refs vdd 0 sg13g2_buf_1
XREF ref pd pdb refdiv vdd 0 refbuf
XPFD refdiv cco pd up upb dn dnb clean vdd 0 pfd
.tran 0.5n 20u 0 2n
.control
run
wrdata pfd.txt v(refdiv) v(cco) v(up) v(dn)
quit
.endc
.end
