* pole2: ladder node 2 of the I and Q rails
.subckt pole2 v1ip v1in v1qp v1qn v3ip v3in v3qp v3qn v2ip v2in v2qp v2qn vtune nba nbb pba pbb nbc vcm pdb vdd vss
* I rail: +g V1, -g V3, gyrator -4 g_u VQ
XI1 v1ip v1in v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XI3 v3in v3ip v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIG1 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG2 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG3 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG4 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
* Negative conductance for the cells' losses. The rhigh degeneration falls with temperature
* and at the fast corner, as the cells' output conductance rises, where a cell on vtune would
* stay at a fixed share of g_u. Tails and loads are unit A's, so the cmfb keeps its balance.
XIN1 v2in v2ip ins1 vss sg13_lv_nmos w=8u l=0.5u ng=1 $ gm well above 2/R, half a cell's gate load
XIN2 v2ip v2in ins2 vss sg13_lv_nmos w=8u l=0.5u ng=1
XINR ins1 ins2 vss rhigh w=0.5u l=70u $ about 0.19 MOhm, for rej10 of 23.5 dB or more at every corner
XINS1 ins1 nba vss vss sg13_lv_nmos w=6u l=2u ng=1 $ unit A tail
XINS2 ins2 nba vss vss sg13_lv_nmos w=6u l=2u ng=1
* 3.2 um, not unit A's 3 um, which put node 2's common mode 1.2 to 2.3 mV lower. Each mV there
* moves the filter's centre about 0.35 % at the slow corner, through the cells that read node 2.
XINL1 v2in pba vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1
XINL2 v2ip pba vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1
XINC1 v2in cmci vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ quarter load on the cmfb line
XINC2 v2ip cmci vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XICM v2ip v2in vcm cmci nbc pdb vdd vss cmfb kt=3
* C2 less the devices' share and the wire estimate below, with a grounded part for the
* common-mode loop. The grounded part is also less the wiring that each rail's node 2 nets carry
* inside the drawn core (to the inputs of pole 1's node 2 cells), 56 fF on the I rail and 100 fF
* on the Q rail as extracted.
XICA v2ip v2in cap_cmim w=16.67u l=16.67u
XICB v2in v2ip cap_cmim w=16.67u l=16.67u
XIGP v2ip vss cap_cmim w=11.55u l=11.55u
XIGN v2in vss cap_cmim w=11.55u l=11.55u

* Q rail: +g V1, -g V3, gyrator +4 g_u VI
XQ1 v1qp v1qn v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQ3 v3qn v3qp v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQG1 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG2 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG3 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG4 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQN1 v2qn v2qp qns1 vss sg13_lv_nmos w=8u l=0.5u ng=1
XQN2 v2qp v2qn qns2 vss sg13_lv_nmos w=8u l=0.5u ng=1
XQNR qns1 qns2 vss rhigh w=0.5u l=70u
XQNS1 qns1 nba vss vss sg13_lv_nmos w=6u l=2u ng=1
XQNS2 qns2 nba vss vss sg13_lv_nmos w=6u l=2u ng=1
XQNL1 v2qn pba vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1
XQNL2 v2qp pba vdd vdd sg13_lv_pmos w=3.2u l=2u ng=1
XQNC1 v2qn cmcq vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XQNC2 v2qp cmcq vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XQCM v2qp v2qn vcm cmcq nbc pdb vdd vss cmfb kt=3
XQCA v2qp v2qn cap_cmim w=16.67u l=16.67u
XQCB v2qn v2qp cap_cmim w=16.67u l=16.67u
XQGP v2qp vss cap_cmim w=10.21u l=10.21u
XQGN v2qn vss cap_cmim w=10.21u l=10.21u

* Wire estimate: the node drawn in a tile of the core's kind, with pole 1's wiring for each of
* its six cell outputs. Pole 1's nodes carry 212 fF to other nets on each side and 61 fF to their
* partner in the extraction (means of the I and Q nodes). Its non-MIM share is still about half
* of pole 1's, as the node holds twice pole 1's capacitance, but the tuned centre moves less
* with the MIM corners than with 3 fF an output.
CWIP v2ip vss 212f
CWIN v2in vss 212f
CWQP v2qp vss 212f
CWQN v2qn vss 212f
CXI v2ip v2in 61f
CXQ v2qp v2qn 61f
.ends pole2
