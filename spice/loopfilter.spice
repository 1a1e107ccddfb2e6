* loopfilter: second-order filter of the ring's vtune, the filter's extra RC, precharge, clamp and test access
.subckt loopfilter cp vtf pre tovr vtune_x pd vdd vss
* zero at 44 kHz, 120 kOhm and 30 pF
XR cp z vss rppd w=0.5u l=230u
XC1 z vss cap_cmim w=141u l=141u
* 0.6 pF, the pole stays above 2 MHz with the ring's triode gates beside it
XC2 cp vss cap_cmim w=20u l=20u

* Filter side, 500 kOhm into the 2.3 pF of triode gates, a pole at 140 kHz. A MIM here or a
* smaller resistor loads cp near the crossover and cost 10 degrees of the loop's margin.
XR3 cp vtf vss rhigh w=0.5u l=184u

* precharge of C1 to 0.65 vdd, near lock at every corner, through a 10 kOhm divider while pre is high outside power-down and test mode
XPRI prei pre vdd vss sg13g2_inv_1
XPRE pron pd tovr prei vdd vss sg13g2_nor3_1
XINV preb pron vdd vss sg13g2_inv_1
XMPT dtop preb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XRT dtop dmid vss rppd w=1u l=13.4u
XRB dmid dbot vss rppd w=1u l=25u
XMNB dbot pron vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSWPN z pron dmid vss sg13_lv_nmos w=4u l=0.13u ng=1
XSWPP z preb dmid vdd sg13_lv_pmos w=8u l=0.13u ng=1
* cp and vtf too, because the 100 kOhm sections would otherwise take microseconds to follow
XSWCN cp pron dmid vss sg13_lv_nmos w=1u l=0.13u ng=1
XSWCP cp preb dmid vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSWFN vtf pron dmid vss sg13_lv_nmos w=1u l=0.13u ng=1
XSWFP vtf preb dmid vdd sg13_lv_pmos w=2u l=0.13u ng=1

* test mode, vtune_x onto C1, the ring's vtune follows within 0.2 us
XTINV tovrb tovr vdd vss sg13g2_inv_1
XTN z tovr vtune_x vss sg13_lv_nmos w=2u l=0.13u ng=1
XTP z tovrb vtune_x vdd sg13_lv_pmos w=4u l=0.13u ng=1

* power-down clamp
XCLC cp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCLF vtf pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends loopfilter
