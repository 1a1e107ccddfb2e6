* core: pole 1 of both rails and the tuning ring, matched
.subckt core xip xin xqp xqn v2ip v2in v2qp v2qn v1ip v1in v1qp v1qn vtf vtc ringp ringn bp bn nba nbb pba pbb nbc vcm pd pdb vdd vss
* I rail: input +2g, termination less the node's loss, -g V2, gyrator -2 g_u VQ
XI0A xip xin v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XI0B xip xin v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIT v1in v1ip v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=0.635u
XI2 v2in v2ip v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell wt=1.083u
XIG1 v1qn v1qp v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell
XIG2 v1qn v1qp v1ip v1in vtf nba nbb pba pbb cmci vdd vss gm_cell
XICM v1ip v1in vcm cmci nbc pdb vdd vss cmfb kt=3
* C1 less the devices' share and the drawn wiring's, with a grounded part for the common-mode
* loop. The wiring, 320 to 400 fF on each node as extracted, is set against the grounded part,
* node by node, so each ring node and the pole 1 node it stands for carry the same total.
XICA v1ip v1in cap_cmim w=8.12u l=8.12u
XICB v1in v1ip cap_cmim w=8.12u l=8.12u
XIGP v1ip vss cap_cmim w=14.67u l=14.67u
XIGN v1in vss cap_cmim w=14.67u l=14.67u

* Q rail
XQ0A xqp xqn v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQ0B xqp xqn v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQT v1qn v1qp v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=0.635u
XQ2 v2qn v2qp v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell wt=1.083u
XQG1 v1ip v1in v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell
XQG2 v1ip v1in v1qp v1qn vtf nba nbb pba pbb cmcq vdd vss gm_cell
XQCM v1qp v1qn vcm cmcq nbc pdb vdd vss cmfb kt=3
XQCA v1qp v1qn cap_cmim w=8.12u l=8.12u
XQCB v1qn v1qp cap_cmim w=8.12u l=8.12u
XQGP v1qp vss cap_cmim w=14.35u l=14.35u
XQGN v1qn vss cap_cmim w=14.35u l=14.35u

* Dummy cells, every device off: in each tile where the ring has its dummy input for the
* termination, and at the outer end where the ring has its dummy inputs for pole 2's cells
XIDS vss vss vss vss vss vss vss vdd vdd vdd vdd vss gm_cell wt=0.635u
XQDS vss vss vss vss vss vss vss vdd vdd vdd vdd vss gm_cell wt=0.635u
XEND1 vss vss vss vss vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u
XEND2 vss vss vss vss vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u

* tuning ring, a copy of this node pair
XRING ringp ringn bp bn vtc nba nbb pba pbb nbc vcm pd pdb vdd vss ring

* Squarer and detector input replicas, as the ring nodes carry them. The divider's replica
* has both ends on the node, for its capacitance without its loss.
XIS1 isx v1ip ist vss sg13_lv_nmos w=2u l=0.5u ng=1
XIS2 isx v1in ist vss sg13_lv_nmos w=2u l=0.5u ng=1
XIST ist nbc vss vss sg13_lv_nmos w=4u l=2u ng=1 $ as the squarer's tail
XISX isx isx vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XIRM1 v1ip v1ip vss rhigh w=0.5u l=368u $ as the ring's divider
XIRM2 v1in v1in vss rhigh w=0.5u l=368u
XID1 vdd v1ip idt vss sg13_lv_nmos w=2u l=2u ng=1 $ as the detector's node devices
XID2 vdd v1in idt vss sg13_lv_nmos w=2u l=2u ng=1
XID3 vdd vcm idt vss sg13_lv_nmos w=2.5u l=2u ng=1 $ as its reference devices
XID4 vdd vcm idt vss sg13_lv_nmos w=2.5u l=2u ng=1
XIDT idt nbc vss vss sg13_lv_nmos w=4u l=2u ng=1 $ as the detector's tail
XQS1 qsx v1qp qst vss sg13_lv_nmos w=2u l=0.5u ng=1
XQS2 qsx v1qn qst vss sg13_lv_nmos w=2u l=0.5u ng=1
XQST qst nbc vss vss sg13_lv_nmos w=4u l=2u ng=1
XQSX qsx qsx vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XQRM1 v1qp v1qp vss rhigh w=0.5u l=368u
XQRM2 v1qn v1qn vss rhigh w=0.5u l=368u
XQD1 vdd v1qp qdt vss sg13_lv_nmos w=2u l=2u ng=1
XQD2 vdd v1qn qdt vss sg13_lv_nmos w=2u l=2u ng=1
XQD3 vdd vcm qdt vss sg13_lv_nmos w=2.5u l=2u ng=1
XQD4 vdd vcm qdt vss sg13_lv_nmos w=2.5u l=2u ng=1
XQDT qdt nbc vss vss sg13_lv_nmos w=4u l=2u ng=1
.ends core
