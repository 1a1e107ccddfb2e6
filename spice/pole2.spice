* pole2: ladder node 2 of the I and Q rails
.subckt pole2 v1ip v1in v1qp v1qn v3ip v3in v3qp v3qn v2ip v2in v2qp v2qn vtune nba nbb pba pbb nbc vcm pdb vdd vss
* I rail: +g V1, -g V3, gyrator -4 g_u VQ
XI1 v1ip v1in v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XI3 v3in v3ip v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIG1 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG2 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG3 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XIG4 v2qn v2qp v2ip v2in vtune nba nbb pba pbb cmci vdd vss gm_cell
XICM v2ip v2in vcm cmci nbc pdb vdd vss cmfb kt=3
* C2 less the devices' share, with a grounded part for the common-mode loop
XICA v2ip v2in cap_cmim w=17.27u l=17.27u
XICB v2in v2ip cap_cmim w=17.27u l=17.27u
XIGP v2ip vss cap_cmim w=17.3u l=17.3u
XIGN v2in vss cap_cmim w=17.3u l=17.3u

* Q rail: +g V1, -g V3, gyrator +4 g_u VI
XQ1 v1qp v1qn v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQ3 v3qn v3qp v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQG1 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG2 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG3 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQG4 v2ip v2in v2qp v2qn vtune nba nbb pba pbb cmcq vdd vss gm_cell
XQCM v2qp v2qn vcm cmcq nbc pdb vdd vss cmfb kt=3
XQCA v2qp v2qn cap_cmim w=17.27u l=17.27u
XQCB v2qn v2qp cap_cmim w=17.27u l=17.27u
XQGP v2qp vss cap_cmim w=17.3u l=17.3u
XQGN v2qn vss cap_cmim w=17.3u l=17.3u
.ends pole2
