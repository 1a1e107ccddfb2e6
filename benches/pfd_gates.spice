* pfd_gates: the PFD's gates and sampling chains, around its flip-flops in loop_rtl
.subckt pfd_gates ref cco pd up dn late early reset_b pd_b ref_sample cco_sample clean vdd vss

* reset on up and dn, or on pd, as in pfd
xreset reset_b up dn pd vdd vss sg13g2_a21oi_1
* wire estimate
creset reset_b vss 2f

* sampling delays, as in pfd
xrefgate ref_gate ref ref ref pd_b vdd vss sg13g2_nand4_1
xrefres ref_gate ref_rc vss rppd w=0.5u l=27.5u
xrefcap ref_rc vss cap_cmim w=11.5u l=11.5u
xrefinv ref_sample ref_rc vdd vss sg13g2_inv_1
xccogate cco_gate cco cco cco pd_b vdd vss sg13g2_nand4_1
xccores cco_gate cco_rc vss rppd w=0.5u l=27.5u
xccocap cco_rc vss cap_cmim w=11.5u l=11.5u
xccoinv cco_sample cco_rc vdd vss sg13g2_inv_1
xpdinv pd_b pd vdd vss sg13g2_inv_1
* wire estimate
cpd pd_b vss 2f

* clean bit
xclean clean late early vdd vss sg13g2_nor2_1

* Pin loads of the flip-flops in loop_rtl
* Each flip-flop pin that left a kit gate's output is replaced by a gate of about its Liberty
* capacitance: inv_1 (2.9 fF) for CLK (2.8 fF), inv_2 (5.7 fF) for RESET_B (5.1 fF).
xrefclk ref_clk ref vdd vss sg13g2_inv_1
xccoclk cco_clk cco vdd vss sg13g2_inv_1
xlateclk late_clk ref_sample vdd vss sg13g2_inv_1
xearlyclk early_clk cco_sample vdd vss sg13g2_inv_1
xupreset up_reset reset_b vdd vss sg13g2_inv_2
xdnreset dn_reset reset_b vdd vss sg13g2_inv_2
xlatereset late_reset pd_b vdd vss sg13g2_inv_2
xearlyreset early_reset pd_b vdd vss sg13g2_inv_2
.ends pfd_gates
