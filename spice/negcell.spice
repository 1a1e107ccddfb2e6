* negcell: negative conductance of one ring node, with its share of the amplitude loop
.subckt negcell inp inn ctl nba nbc pba pdb vdd vss
* cross-coupled pair
XN1 inn inp s1 vss sg13_lv_nmos w=2u l=0.5u ng=1 $ wide, near weak inversion for gm at 1 uA
XN2 inp inn s2 vss sg13_lv_nmos w=2u l=0.5u ng=1
* Degeneration on ctl. Wiring on the gm cells' triode ends adds a loss at every corner, so
* the cell must reach well beyond its settled -g at a ctl the loop can always drive to.
XNT s1 ctl s2 vss sg13_lv_nmos w=0.5u l=1u ng=1 $ 6.8 to 7.8 uS at full ctl, about 2 uS at lock
* Tails and loads from the unit A lines. The ring node's cmfb steers only two cells, so a
* net current here moves the node by a different amount at each corner. The loads are sized
* so the node's common mode follows pole 1's by the same offset at every corner, and the ring
* takes that offset out at its cmfb reference. Keep the 1 uA: tails of 3 uA with loads scaled
* to match at tt and fast left the node 1.5 mV high at slow, and the ring 1 % slow there.
XNS1 s1 nba vss vss sg13_lv_nmos w=1u l=2u ng=1 $ 1 uA
XNS2 s2 nba vss vss sg13_lv_nmos w=1u l=2u ng=1
XNL1 inn pba vdd vdd sg13_lv_pmos w=0.73u l=2u ng=1 $ narrow, balances the tail
XNL2 inp pba vdd vdd sg13_lv_pmos w=0.73u l=2u ng=1

* The node's common mode, and a fixed loss of 0.5 uS that lets the loop damp the ring.
* Without a loss the amplitude falls only through the node's own, below 0.1 uS at the slow corner.
XRM1 inp cm vss rhigh w=0.5u l=368u $ 1 MOhm, a loss below the -g at full ctl
XRM2 inn cm vss rhigh w=0.5u l=368u

* Detector and error amplifier. Near weak inversion the two devices on the node sides draw
* about cosh(v/2nVt) times their rest current, against 1.25 times as much width at the
* common mode, which holds 80 to 86 mV of differential peak. Each side has its own diode,
* so the balance does not move with ctl, and a mirror pair drives ctl. With ctl on the
* detector's drains the pull-up at small swing was under 0.1 uA and ctl crept up by a few
* mV a microsecond, so a loaded ring died at the slow corner before ctl reached its -g.
XOT ot nbc vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 2 uA
XO1 da inp ot vss sg13_lv_nmos w=2u l=2u ng=1
XO2 da inn ot vss sg13_lv_nmos w=2u l=2u ng=1
XO3 ob cm ot vss sg13_lv_nmos w=2.5u l=2u ng=1 $ 1.25 times, sets the amplitude
XO4 ob cm ot vss sg13_lv_nmos w=2.5u l=2u ng=1
XOPA da da vdd vdd sg13_lv_pmos w=8u l=4u ng=1 $ long mirrors, so ctl reaches 0.9 V and more at no swing
XOPB ob ob vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XOPC ctl ob vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XOPD dm da vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XOND dm dm vss vss sg13_lv_nmos w=4u l=4u ng=1
XONC ctl dm vss vss sg13_lv_nmos w=4u l=4u ng=1

* loop filter, zero for the amplitude loop's phase margin
XRZ ctl cz vss rhigh w=0.5u l=176u $ 480 kOhm
XCZ cz vss cap_cmim w=26u l=26u $ 1 pF, zero near 330 kHz
XCP ctl vss cap_cmim w=10u l=10u $ 0.15 pF against the ripple at twice the ring frequency

* power-down, full -g at release
XPU ctl pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends negcell
