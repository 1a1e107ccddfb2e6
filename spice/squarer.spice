* squarer: ring output to CMOS
.subckt squarer inp inn out nbc pdb vdd vss
* comparator, input pair as the replicas on the other ring stages
XMT t nbc vss vss sg13_lv_nmos w=4u l=2u ng=1
XM1 x inp t vss sg13_lv_nmos w=2u l=0.5u ng=1
XM2 y inn t vss sg13_lv_nmos w=2u l=0.5u ng=1
XMPX x x vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMPY y x vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* power-down, y high so the inverters see a defined level
XMPD y pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XI1 yb y vdd vss sg13g2_inv_1
XI2 out yb vdd vss sg13g2_inv_1
.ends squarer
