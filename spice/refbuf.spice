* refbuf: reference squaring and divide by four
.subckt refbuf ref pd pdb refdiv vdd vss
* first gate takes pd, so the reference stops at the pin in power-down
XG refn ref pd vdd vss sg13g2_nor2_1
XF1 q1 q1b refn q1b pdb vdd vss sg13g2_dfrbp_1
XF2 q2 q2b q1b q2b pdb vdd vss sg13g2_dfrbp_1
XB refdiv q2 vdd vss sg13g2_buf_1
.ends refbuf
