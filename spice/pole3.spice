* pole3: ladder node 3, the outputs
.subckt pole3 v2ip v2in v2qp v2qn v3ip v3in v3qp v3qn vtune nba nbb pba pbb nbc vcm pdb vdd vss
* I rail: +g V2, termination less the node's loss, gyrator -2 g_u VQ
XI2 v2ip v2in v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIT v3in v3ip v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=0.774u
XIG1 v3qn v3qp v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG2 v3qn v3qp v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell
XICM v3ip v3in vcm cmci nbc pdb vdd vss cmfb kt=2
* C3 less the pins' 0.15 pF and the devices' share, the pins' 0.3 pF a side holds the common-mode loop
XICA v3ip v3in cap_cmim w=11.64u l=11.64u
XICB v3in v3ip cap_cmim w=11.64u l=11.64u

* Q rail: +g V2, termination, gyrator +2 g_u VI
XQ2 v2qp v2qn v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQT v3qn v3qp v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=0.774u
XQG1 v3ip v3in v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG2 v3ip v3in v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQCM v3qp v3qn vcm cmcq nbc pdb vdd vss cmfb kt=2
XQCA v3qp v3qn cap_cmim w=11.64u l=11.64u
XQCB v3qn v3qp cap_cmim w=11.64u l=11.64u

* wire estimate, 3 fF on each side for each of the node's four cell outputs
CWIP v3ip vss 12f
CWIN v3in vss 12f
CWQP v3qp vss 12f
CWQN v3qn vss 12f
.ends pole3
