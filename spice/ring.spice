* ring: two-stage CCO, a copy of pole 1's I and Q nodes with their gyrators
.subckt ring ringp ringn bp bn vtune nba nbb pba pbb nbc vcm pd pdb vdd vss
* node A (ringp, ringn) from node B, inverted
XGA1 bn bp ringp ringn vtune nba nbb pba pbb cma vdd vss gm_cell
XGA2 bn bp ringp ringn vtune nba nbb pba pbb cma vdd vss gm_cell
XCMA ringp ringn vcmr cma nbc pdb vdd vss cmfb kt=3
XNA ringp ringn ctl nba nbc pba pdb vdd vss negcell
* C1 as on pole 1, less this node's own extracted wiring
XACA ringp ringn cap_cmim w=8.12u l=8.12u
XACB ringn ringp cap_cmim w=8.12u l=8.12u
XAGP ringp vss cap_cmim w=14.35u l=14.35u
XAGN ringn vss cap_cmim w=14.35u l=14.35u

* node B from node A
XGB1 ringp ringn bp bn vtune nba nbb pba pbb cmb vdd vss gm_cell
XGB2 ringp ringn bp bn vtune nba nbb pba pbb cmb vdd vss gm_cell
XCMB bp bn vcmr cmb nbc pdb vdd vss cmfb kt=3
XNB bp bn ctl nba nbc pba pdb vdd vss negcell
XBCA bp bn cap_cmim w=8.12u l=8.12u
XBCB bn bp cap_cmim w=8.12u l=8.12u
XBGP bp vss cap_cmim w=13.53u l=13.53u
XBGN bn vss cap_cmim w=13.53u l=13.53u

* With vcm as their reference the ring's nodes sit about 13 mV above pole 1's at every
* corner, which is 5 % of gm. Their cmfb compares against vcm less 2.4 % instead, from a
* divider that draws 0.14 uA from vcm.
XRV1 vcm vcmr vss rhigh w=0.5u l=36.6u $ 2.4 % of the pair
XRV2 vcmr vss vss rhigh w=0.5u l=1472u $ 4 MOhm, a light load on vcm

* dummy inputs, termination and pole 2 readers of pole 1, outputs on a held load
XDIA1 ringp ringn ha1 ha1 vtune nba nbb pba pbb ha1 vdd vss gm_cell wt=0.635u
XDIA2 ringp ringn ha2 ha2 vtune nba nbb pba pbb ha2 vdd vss gm_cell wt=1.083u
XDIB1 bp bn hb1 hb1 vtune nba nbb pba pbb hb1 vdd vss gm_cell wt=0.635u
XDIB2 bp bn hb2 hb2 vtune nba nbb pba pbb hb2 vdd vss gm_cell wt=1.083u

* Dummy outputs: the cells of pole 1's input, termination and node 2 feedback, drawn and
* wired as those cells but unbiased, so each ring node carries their drains as a pole 1 node
* does. Inputs, triodes and tails sit on vss and the loads on vdd; the sources float, because
* with them on a rail the node leaked enough at the fast corner to pull it 26 mV down against a
* cmfb that steers only two cells.
XDOA1 vss vss ringp ringn vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u
XDOA2 vss vss ringp ringn vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u
XDOA3 vss vss ringp ringn vss vss vss vdd vdd vdd vdd vss gm_cell wt=0.635u
XDOA4 vss vss ringp ringn vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u
XDOB1 vss vss bp bn vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u
XDOB2 vss vss bp bn vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u
XDOB3 vss vss bp bn vss vss vss vdd vdd vdd vdd vss gm_cell wt=0.635u
XDOB4 vss vss bp bn vss vss vss vdd vdd vdd vdd vss gm_cell wt=1.083u

* squarer input replica on node B
XSRP sx bp st vss sg13_lv_nmos w=2u l=0.5u ng=1
XSRN sx bn st vss sg13_lv_nmos w=2u l=0.5u ng=1
XSRT st nbc vss vss sg13_lv_nmos w=4u l=2u ng=1 $ as the squarer's tail
XSRX sx sx vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ both halves of the squarer's diode

* Node B is pulled apart to the rails in a window after pd falls, a defined start once
* the bias is coming up. Held in power-down instead, node B's devices leaked 0.3 uA at the
* fast corner with bp at vdd, and its divider drew 0.6 uA more; released at once, both nodes
* start near vss and the ring took over 2 us to start at the fast corner. The window must
* outlast the bias start-up: with 1 MOhm it ended at about 0.35 us and the ring fell back to
* 1 mV at the fast corner.
XKR pdb kd vss rhigh w=0.5u l=736u $ 2 MOhm
XKC kd vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, 1 us: the window ends at vdd/2, with the bias settled
XKI1 kdb kd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter on the slow edge
XKI2 kdb kd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XKN1 kn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ kn = not(pdb and kdb), low in the window
XKN2 kn kdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XKN3 kn pdb kx vss sg13_lv_nmos w=1u l=0.13u ng=1
XKN4 kx kdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XKP1 kp kn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ kp, high in the window
XKP2 kp kn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP bp kn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, little load on the node
XSN bn kp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* The amplitude loop would see the pulled-apart node as a huge swing and turn the negative
* cells off, so they are held at full current through the window as in power-down.
XCW ctl kn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends ring
