* three transistors as the sign-off's extraction writes them, a capacitor and a wiring capacitor
.subckt marks a b c vss
X0 a b c vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X2 a c vdd vdd sg13_lv_pmos ad=0.6p pd=3.2u as=0.6p ps=3.2u w=1u l=2u pre_layout=0
X3 a vss cap_cmim l=8.12u w=8.12u
Cw0 a b 2.5e-15
.ends marks
