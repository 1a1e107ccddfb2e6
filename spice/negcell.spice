* negcell: negative conductance of one ring node, with its share of the amplitude loop
.subckt negcell inp inn ctl nba nbc pba pdb vdd vss
* cross-coupled pair, small so its capacitance barely moves with ctl
XN1 inn inp s1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ gm well above the degeneration's
XN2 inp inn s2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* degeneration on ctl, takes -g from zero to several uS and keeps it linear at 100 mV
XNT s1 ctl s2 vss sg13_lv_nmos w=0.5u l=6u ng=1 $ enough -g at vtune = vdd with ctl 0.75 V
* Tails and loads from the unit A lines. The ring node's cmfb steers only two cells, so a
* net current here moves the node by a different amount at each corner. The loads are sized
* so the node's common mode follows pole 1's by the same offset at every corner, and the ring
* takes that offset out at its cmfb reference.
XNS1 s1 nba vss vss sg13_lv_nmos w=1u l=2u ng=1 $ 1 uA
XNS2 s2 nba vss vss sg13_lv_nmos w=1u l=2u ng=1
XNL1 inn pba vdd vdd sg13_lv_pmos w=0.73u l=2u ng=1 $ narrow, balances the tail
XNL2 inp pba vdd vdd sg13_lv_pmos w=0.73u l=2u ng=1

* The node's common mode, and a fixed loss of 0.5 uS that lets the loop damp the ring.
* Without a loss the amplitude falls only through the node's own, below 0.1 uS at the slow corner.
XRM1 inp cm vss rhigh w=0.5u l=368u $ 1 MOhm, a loss below the -g at full ctl
XRM2 inn cm vss rhigh w=0.5u l=368u

* Detector and error amplifier in one. In weak inversion the two devices on the node
* sides draw cosh(v/2nVt) times their rest current, against 1.1 times as much width at the
* common mode. The drains' unequal voltages move that ratio with vdd and ctl, so the peak held
* is 70 mV at the slow corner and 140 mV at the fast one. Keep the ratio: at 1.08 the ring
* dies away at the slow corner with vtune at vdd, where ctl is high.
XOT ot nbc vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 2 uA
XO1 ctl inp ot vss sg13_lv_nmos w=2u l=2u ng=1 $ long, so the balance barely moves with ctl
XO2 ctl inn ot vss sg13_lv_nmos w=2u l=2u ng=1
XO3 ob cm ot vss sg13_lv_nmos w=2.2u l=2u ng=1 $ 1.1 times, sets the amplitude
XO4 ob cm ot vss sg13_lv_nmos w=2.2u l=2u ng=1
XOPB ob ob vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ weak inversion, so ctl reaches vdd - 0.1 V
XOPC ctl ob vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* loop filter, zero for the amplitude loop's phase margin
XRZ ctl cz vss rhigh w=0.5u l=176u $ 480 kOhm
XCZ cz vss cap_cmim w=26u l=26u $ 1 pF, zero near 330 kHz
XCP ctl vss cap_cmim w=10u l=10u $ 0.15 pF against the ripple at twice the ring frequency

* power-down, full -g at release
XPU ctl pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends negcell
