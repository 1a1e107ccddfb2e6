* cmfb: common-mode feedback of one differential node
.subckt cmfb inp inn vcm cmc nbc pdb vdd vss kt=1
* tails, 1 uA each per two cells on the node
XMT1 t1 nbc foot vss sg13_lv_nmos w={2u*kt} l=2u ng=1
XMT2 t2 nbc foot vss sg13_lv_nmos w={2u*kt} l=2u ng=1
* Footer, off in power-down. The node outputs float high there and would leave the tails
* alone across the supply, leaking 40 nA each at the fast corner.
XMF foot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* sense pairs, 8 um2 each for about 1 mV of offset
XM1 vdd inp t1 vss sg13_lv_nmos w=4u l=2u ng=1
XM2 cmc vcm t1 vss sg13_lv_nmos w=4u l=2u ng=1
XM3 vdd inn t2 vss sg13_lv_nmos w=4u l=2u ng=1
XM4 cmc vcm t2 vss sg13_lv_nmos w=4u l=2u ng=1
* Diode output, mirrored by the quarter loads of the node's cells. A high-impedance output here
* puts two slow poles in the loop, so the node's grounded capacitors take the dominant pole instead.
XMPX cmc cmc vdd vdd sg13_lv_pmos w={0.667u*kt} l=2u ng=1
* power-down, output to vdd
XMPD cmc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends cmfb
