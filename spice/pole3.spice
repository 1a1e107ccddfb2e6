* pole3: ladder node 3, the outputs
.subckt pole3 v2ip v2in v2qp v2qn v3ip v3in v3qp v3qn vtune nba nbb pba pbb nbc vcm pdb vdd vss
* I rail: +g V2, termination less the node's loss, gyrator -2 g_u VQ
XI2 v2ip v2in v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIT v3in v3ip v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=0.774u
XIG1 v3qn v3qp v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG2 v3qn v3qp v3ip v3in vtune nba nbb pba pbb cmci vdd vss gm_cell
XICM v3ip v3in vcm cmci nbc pdb vdd vss cmfb kt=2
* C3 less the pins' 0.15 pF, the devices' share and the wire estimate below; the pins' 0.3 pF a
* side and the estimate's grounded part hold the common-mode loop
XICA v3ip v3in cap_cmim w=10.03u l=10.03u
XICB v3in v3ip cap_cmim w=10.03u l=10.03u

* Q rail: +g V2, termination, gyrator +2 g_u VI
XQ2 v2qp v2qn v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQT v3qn v3qp v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=0.774u
XQG1 v3ip v3in v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG2 v3ip v3in v3qp v3qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQCM v3qp v3qn vcm cmcq nbc pdb vdd vss cmfb kt=2
XQCA v3qp v3qn cap_cmim w=10.03u l=10.03u
XQCB v3qn v3qp cap_cmim w=10.03u l=10.03u

* Wire estimate: the node drawn in a tile of the core's kind, with pole 1's wiring for each of
* its four cell outputs, four sixths of pole 2's estimate
CWIP v3ip vss 141f
CWIN v3in vss 141f
CWQP v3qp vss 141f
CWQN v3qn vss 141f
CXI v3ip v3in 40f
CXQ v3qp v3qn 40f
.ends pole3
