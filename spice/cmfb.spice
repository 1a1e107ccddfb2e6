* cmfb: common-mode feedback of one differential node
.subckt cmfb inp inn vcm cmc nbc pdb vdd vss kt=1
* Tails, 3 uA each per two cells on the node, three fingers of a 1 uA tail. The diode output
* is three fingers too, so against the same quarter loads it carries three times the current,
* and its gm is three times higher against the cells' cmc gates on the line. With one finger
* that gate load puts a pole near the loop's crossover and the margin falls to about 31 degrees.
XMT1 t1 nbc foot vss sg13_lv_nmos w={6u*kt} l=2u ng=3
XMT2 t2 nbc foot vss sg13_lv_nmos w={6u*kt} l=2u ng=3
* Footer, off in power-down. The node outputs float high there and would leave the tails
* alone across the supply, leaking 40 nA each at the fast corner.
XMF foot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* Sense pairs, 9 um2 each for about 1 mV of offset. W/L 3.5 puts them at the inversion level
* that leaves each filter node's common mode where a 1 uA tail left it (within 1 mV).
XM1 vdd inp t1 vss sg13_lv_nmos w=5.6u l=1.6u ng=1
XM2 cmc vcm t1 vss sg13_lv_nmos w=5.6u l=1.6u ng=1
XM3 vdd inn t2 vss sg13_lv_nmos w=5.6u l=1.6u ng=1
XM4 cmc vcm t2 vss sg13_lv_nmos w=5.6u l=1.6u ng=1
* Diode output, mirrored by the quarter loads of the node's cells, at their length. A
* high-impedance output here puts two slow poles in the loop, so the node's grounded
* capacitors take the dominant pole instead.
XMPX cmc cmc vdd vdd sg13_lv_pmos w={2u*kt} l=2u ng=3
* power-down, output to vdd
XMPD cmc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends cmfb
