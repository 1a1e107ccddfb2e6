* ALLIF tri-state phase-frequency detector with lock-quality bit

.subckt pfd ref cco pd up upb dn dnb clean vdd vss

* tri-state core
* dfrbp_1 with D tied high. Q and Q_N give the pump both switch polarities, and the _1 drive
* is enough for the 10 fF switch gates.
xup up upb ref vdd reset_b vdd vss sg13g2_dfrbp_1
xdn dn dnb cco vdd reset_b vdd vss sg13g2_dfrbp_1

* reset on up and dn, or on pd
* a21oi_1 folds the AND and the power-down into one stage, which keeps the reset pulse short
xreset reset_b up dn pd vdd vss sg13g2_a21oi_1
* wire estimate
creset reset_b vss 2f

* sampling delays
* Eight stages of nand4_1 and nor4_1 with tied inputs delay the rising edge, the only one the
* samples use, by 2.7 ns at tt (2.0 to 4.1 ns over the corners). We avoid dlygate4sd3_1 because
* it gives only 0.36 ns and leaks 13 nA at ff and 85 C. These gates rest with every series stack
* off and leak about 1 nA each.
* pd_b on the first stage holds each chain in that resting state whatever ref and cco do in
* power-down.
xrefdelay1 ref_delay1 ref ref ref pd_b vdd vss sg13g2_nand4_1
xrefdelay2 ref_delay2 ref_delay1 ref_delay1 ref_delay1 ref_delay1 vdd vss sg13g2_nor4_1
xrefdelay3 ref_delay3 ref_delay2 ref_delay2 ref_delay2 ref_delay2 vdd vss sg13g2_nand4_1
xrefdelay4 ref_delay4 ref_delay3 ref_delay3 ref_delay3 ref_delay3 vdd vss sg13g2_nor4_1
xrefdelay5 ref_delay5 ref_delay4 ref_delay4 ref_delay4 ref_delay4 vdd vss sg13g2_nand4_1
xrefdelay6 ref_delay6 ref_delay5 ref_delay5 ref_delay5 ref_delay5 vdd vss sg13g2_nor4_1
xrefdelay7 ref_delay7 ref_delay6 ref_delay6 ref_delay6 ref_delay6 vdd vss sg13g2_nand4_1
xrefdelay8 ref_sample ref_delay7 ref_delay7 ref_delay7 ref_delay7 vdd vss sg13g2_nor4_1

* matching chain for cco
xccodelay1 cco_delay1 cco cco cco pd_b vdd vss sg13g2_nand4_1
xccodelay2 cco_delay2 cco_delay1 cco_delay1 cco_delay1 cco_delay1 vdd vss sg13g2_nor4_1
xccodelay3 cco_delay3 cco_delay2 cco_delay2 cco_delay2 cco_delay2 vdd vss sg13g2_nand4_1
xccodelay4 cco_delay4 cco_delay3 cco_delay3 cco_delay3 cco_delay3 vdd vss sg13g2_nor4_1
xccodelay5 cco_delay5 cco_delay4 cco_delay4 cco_delay4 cco_delay4 vdd vss sg13g2_nand4_1
xccodelay6 cco_delay6 cco_delay5 cco_delay5 cco_delay5 cco_delay5 vdd vss sg13g2_nor4_1
xccodelay7 cco_delay7 cco_delay6 cco_delay6 cco_delay6 cco_delay6 vdd vss sg13g2_nand4_1
xccodelay8 cco_sample cco_delay7 cco_delay7 cco_delay7 cco_delay7 vdd vss sg13g2_nor4_1

* pulse-width samples
* A CCO that leads shows only as a long dn pulse, which the ref edge ends, so dn is sampled
* after its own cco edge. Each sample holds for a whole cycle until the next edge.
* dfrbpq_1 has no Q_N and leaks less than dfrbp_1 in power-down.
xlate late ref_sample up pd_b vdd vss sg13g2_dfrbpq_1
xearly early cco_sample dn pd_b vdd vss sg13g2_dfrbpq_1
xpdinv pd_b pd vdd vss sg13g2_inv_1
* wire estimate
cpd pd_b vss 2f

* clean bit
* reads 1 in power-down because pd clears both samples
xclean clean late early vdd vss sg13g2_nor2_1

.ends pfd
