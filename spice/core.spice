* core: pole 1 of both rails and the tuning ring, matched
.subckt core xip xin xqp xqn v2ip v2in v2qp v2qn v1ip v1in v1qp v1qn vtf vtc ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd vss
* I rail: input +2g, termination less the node's loss, -g V2, gyrator -2 g_u VQ
XI0A xip xin v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XI0B xip xin v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIT v1in v1ip v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=0.635u
XI2 v2in v2ip v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIG1 v1qn v1qp v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell
XIG2 v1qn v1qp v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell
XICM v1ip v1in vcm cmci nbc pdb vdd vss cmfb kt=3
* C1 less the devices' share, with a grounded part for the common-mode loop
XICA v1ip v1in cap_cmim w=9.7u l=9.7u
XICB v1in v1ip cap_cmim w=9.7u l=9.7u
XIGP v1ip vss cap_cmim w=17.3u l=17.3u
XIGN v1in vss cap_cmim w=17.3u l=17.3u

* Q rail
XQ0A xqp xqn v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQ0B xqp xqn v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQT v1qn v1qp v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=0.635u
XQ2 v2qn v2qp v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQG1 v1ip v1in v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell
XQG2 v1ip v1in v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell
XQCM v1qp v1qn vcm cmcq nbc pdb vdd vss cmfb kt=3
XQCA v1qp v1qn cap_cmim w=9.7u l=9.7u
XQCB v1qn v1qp cap_cmim w=9.7u l=9.7u
XQGP v1qp vss cap_cmim w=17.3u l=17.3u
XQGN v1qn vss cap_cmim w=17.3u l=17.3u

* tuning ring, one inversion in the wiring from stage 4 to stage 1
XR1 ringn ringp r1p r1n vtc nba nbb pba pbb nbc vcm pdb vdd vss cco_stage
XR2 r1p r1n r2p r2n vtc nba nbb pba pbb nbc vcm pdb vdd vss cco_stage
XR3 r2p r2n r3p r3n vtc nba nbb pba pbb nbc vcm pdb vdd vss cco_stage
XR4 r3p r3n ringp ringn vtc nba nbb pba pbb nbc vcm pdb vdd vss cco_stage

* start imbalance, stage 1 pulled apart in power-down
XSP r1p pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XSN r1n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* squarer input replicas on stages 1 to 3, so every stage is loaded alike
XD1P vss r1p vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD1N vss r1n vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD2P vss r2p vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD2N vss r2n vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD3P vss r3p vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XD3N vss r3n vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends core
