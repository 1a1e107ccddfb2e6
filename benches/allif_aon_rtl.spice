* allif_aon_rtl: allif_aon with the loop's flip-flops and the sequencer in loop_rtl
.subckt allif_aon_rtl iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x refdiv cco clean pre prech rst_g pre_g ready_g vdd vss
XPDB pdb pd vdd vss sg13g2_inv_1
XBIAS pd range1 range0 nba nbb pba pbb nbc vcm vdd vss bias
XIN iip iin iqp iqn xip xin xqp xqn vcm prech tovr vdd vss incouple
XF xip xin xqp xqn oip oin oqp oqn vtf vtc ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd vss filter

* tuning loop
XSQ ringp ringn cco nbc pdb vdd vss squarer
XCP up dn pre tovr vtc nbc vdd vss chargepump
XLF vtc vtf prech tovr vtune_x pd vdd vss loopfilter

* reference divider's gates, as in refbuf
XREFG refn ref pd vdd vss sg13g2_nor2_1
XREFB refdiv div vdd vss sg13g2_buf_1
* divider pin loads: one CLK on refn, two RESET_B on pdb
XREFCLK ref_clk refn vdd vss sg13g2_inv_1
XDIVRESET1 div_reset1 pdb vdd vss sg13g2_inv_2
XDIVRESET2 div_reset2 pdb vdd vss sg13g2_inv_2

* PFD
XPFD refdiv cco pd up dn late early reset_b pd_b ref_sample cco_sample clean vdd vss pfd_gates

* flip-flops and sequencer
XLOGIC refn pdb reset_b refdiv cco ref_sample cco_sample pd_b rst_g en clean div up dn late early pre_g ready_g loop_rtl
.ends allif_aon_rtl
