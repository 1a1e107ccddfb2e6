* seqpower: the sequencer's supply header, reset and output isolation
.subckt seqpower pd en pre_g ready_g rst_g vddg pre prech ready vdd vss
* header, open in power-down
XH vddg pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* reset
XRST rst_g pd vdd vss sg13g2_buf_1

* Isolation on the always-on side. Each gate's pd input cuts its series stack, so a gated
* output left between the rails draws no crowbar current in power-down.
XPRE pre_b pre_g pd vdd vss sg13g2_nor2_1
XPREI pre pre_b vdd vss sg13g2_inv_1
XENB en_b en vdd vss sg13g2_inv_1
XPRECH prech pre_b en_b vdd vss sg13g2_nor2_1
XPDB pdb pd vdd vss sg13g2_inv_1
XRDY ready_b ready_g pdb vdd vss sg13g2_nand2_1
XRDYI ready ready_b vdd vss sg13g2_inv_1
.ends seqpower
