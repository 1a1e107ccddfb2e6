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
* A gate, an RC of rppd and MIM, and a second gate delay the rising edge, the only one the
* samples use, by about 3 ns. Two gate edges a chain instead of eight keep the whole-macro
* transients short, and the kit's delay cells give only 0.3 to 0.7 ns.
* pd_b on the first gate holds each chain at rest whatever ref and cco do in power-down.
xrefgate ref_gate ref ref ref pd_b vdd vss sg13g2_nand4_1
* 14 kOhm and 200 fF, a 2.9 ns time constant
xrefres ref_gate ref_rc vss rppd w=0.5u l=27.5u
xrefcap ref_rc vss cap_cmim w=11.5u l=11.5u
xrefinv ref_sample ref_rc vdd vss sg13g2_inv_1

* matching chain for cco
xccogate cco_gate cco cco cco pd_b vdd vss sg13g2_nand4_1
* as on ref
xccores cco_gate cco_rc vss rppd w=0.5u l=27.5u
xccocap cco_rc vss cap_cmim w=11.5u l=11.5u
xccoinv cco_sample cco_rc vdd vss sg13g2_inv_1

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
