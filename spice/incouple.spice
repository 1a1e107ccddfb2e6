* incouple: AC coupling of the four inputs onto vcm
.subckt incouple iip iin iqp iqn xip xin xqp xqn vcm pre tovr vdd vss
* 2 pF and 1.6 MOhm, corner 50 kHz
XCIP iip xip cap_cmim w=36.5u l=36.5u
XCIN iin xin cap_cmim w=36.5u l=36.5u
XCQP iqp xqp cap_cmim w=36.5u l=36.5u
XCQN iqn xqn cap_cmim w=36.5u l=36.5u
XRIP xip vcm vss rhigh w=0.5u l=600u
XRIN xin vcm vss rhigh w=0.5u l=600u
XRQP xqp vcm vss rhigh w=0.5u l=600u
XRQN xqn vcm vss rhigh w=0.5u l=600u
* bypass while pre is high, so the inputs settle within the precharge, never in test mode
XBY bypass tovr pre vdd vss sg13g2_nor2b_1
XSIP xip bypass vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
XSIN xin bypass vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
XSQP xqp bypass vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
XSQN xqn bypass vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends incouple
