* negcell: negative conductance of one ring node, with its share of the amplitude loop
.subckt negcell inp inn ctl nbc pba pdb vdd vss
* cross-coupled pair, small so its capacitance barely moves with ctl
XN1 inn inp s1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XN2 inp inn s2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* degeneration on ctl, sets -g from zero to about 3 uS and keeps it linear at 100 mV
XNT s1 ctl s2 vss sg13_lv_nmos w=0.5u l=12u ng=1
* tails, 1 uA each, as the nbc replica
XNS1 s1 nbc vss vss sg13_lv_nmos w=2u l=2u ng=1
XNS2 s2 nbc vss vss sg13_lv_nmos w=2u l=2u ng=1
* loads, 1 uA each from the unit A load line
XNL1 inn pba vdd vdd sg13_lv_pmos w=0.667u l=2u ng=1
XNL2 inp pba vdd vdd sg13_lv_pmos w=0.667u l=2u ng=1

* detector, the larger of the two sides less one Vgs
XD1 vdd inp pk vss sg13_lv_nmos w=1u l=0.5u ng=1
XD2 vdd inn pk vss sg13_lv_nmos w=1u l=0.5u ng=1
XDS pk nbc vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 0.5 uA a side at rest
* Reference, the node's own common mode less one Vgs. Taken from the node rather than
* vcm, because the node sits up to 30 mV off vcm with the cmfb's finite gain.
XR1 vdd inp rp vss sg13_lv_nmos w=1.2u l=0.5u ng=1 $ 1.2 times wider, sets about 100 mV peak
XR2 vdd inn rn vss sg13_lv_nmos w=1.2u l=0.5u ng=1
XRS1 rp nbc vss vss sg13_lv_nmos w=1u l=2u ng=1
XRS2 rn nbc vss vss sg13_lv_nmos w=1u l=2u ng=1
XRR1 rp rf vss rhigh w=0.5u l=368u $ 1 MOhm, keeps the followers linear
XRR2 rn rf vss rhigh w=0.5u l=368u

* error amplifier, pk above rf pulls ctl down
XOT ot nbc vss vss sg13_lv_nmos w=4u l=2u ng=1
XOA oa rf ot vss sg13_lv_nmos w=4u l=1u ng=1
XOB ctl pk ot vss sg13_lv_nmos w=4u l=1u ng=1
XOPA oa oa vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XOPB ctl oa vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* loop filter, zero for the amplitude loop's phase margin
XRZ ctl cz vss rhigh w=0.5u l=88u
XCZ cz vss cap_cmim w=26u l=26u
XCP ctl vss cap_cmim w=10u l=10u

* power-down, full -g at release
XPU ctl pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends negcell
