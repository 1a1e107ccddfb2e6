* drive: one logic pin of the macro, as the chip's digital core drives it
.subckt drive in out vdd vss
* smallest kit buffer, the weakest driver the core would place
XB out in vdd vss sg13g2_buf_1
.ends drive
