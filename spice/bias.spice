* ALLIF bias: beta-multiplier reference, unit bias lines, vcm
.subckt bias pd range1 range0 nba nbb pba pbb nbc vcm vdd vss

* range decode and power-down
* Minimum-length NMOS leak the least per micron at 1.32 V and 85 C, and 0.5 um
* PMOS about a tenth of minimum-length ones. Speed does not matter here.
xpd_inv_p pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xpd_inv_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xzero_p1 zero_mid range1 vdd vdd sg13_lv_pmos w=1u l=0.5u $ series pair, twice the inverter width
xzero_p2 zero range0 zero_mid vdd sg13_lv_pmos w=1u l=0.5u
xzero_n1 zero range1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xzero_n2 zero range0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xboth_p1 notboth range1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xboth_p2 notboth range0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xboth_n1 notboth range1 both_mid vss sg13_lv_nmos w=0.3u l=0.13u
xboth_n2 both_mid range0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa_on_p1 a_mid pd vdd vdd sg13_lv_pmos w=1u l=0.5u
xa_on_p2 a_on zero a_mid vdd sg13_lv_pmos w=1u l=0.5u
xa_on_n1 a_on pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xa_on_n2 a_on zero vss vss sg13_lv_nmos w=0.3u l=0.13u
xb_on_p1 b_mid pd vdd vdd sg13_lv_pmos w=1u l=0.5u
xb_on_p2 b_on notboth b_mid vdd sg13_lv_pmos w=1u l=0.5u
xb_on_n1 b_on pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xb_on_n2 b_on notboth vss vss sg13_lv_nmos w=0.3u l=0.13u
xa_off_p a_off a_on vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xa_off_n a_off a_on vss vss sg13_lv_nmos w=0.3u l=0.13u
xb_off_p b_off b_on vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xb_off_n b_off b_on vss vss sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier, 1.6 uA per branch
xref_p pref pref vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ 6 unit fingers of 2/4 um, every pref mirror uses the same finger
xref_pm nref pref vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ 1:1 with xref_p
xref_n nref nref vss vss sg13_lv_nmos w=4u l=4u ng=2 $ weak inversion, 0.4 uA/um
xref_off pref pdb ref_cut vss sg13_lv_nmos w=1u l=0.13u $ minimum length leaks least while the stack is off
xref_cas ref_cut ncas degen_drain vss sg13_lv_nmos w=2u l=1u $ holds the xref_k drain near 0.28 V against supply
xref_k degen_drain nref degen vss sg13_lv_nmos w=16u l=4u ng=8 $ K = 4 against xref_n
xref_r degen vss vss rppd w=1u l=150u $ 39 kOhm sets 1.6 uA at tt

* cascode gate, about two Vgs independent of the core
xcas_sw cas_res pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xcas_r cas_res ncas vss rhigh w=0.5u l=368u $ 1 MOhm, 0.5 uA at tt
xcas_d1 ncas ncas cas_mid vss sg13_lv_nmos w=1u l=2u
xcas_d2 cas_mid cas_mid vss vss sg13_lv_nmos w=1u l=2u
xcas_clamp ncas pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* start-up
* The kick node is charged in power-down, or follows vdd through the
* capacitor on a supply ramp, and pulls pref low once pd falls. It is
* discharged when vcm_gate rises and is not charged again until the next
* power-down, so the branch draws no current after start-up.
xkick_arm kick pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xkick_c kick vdd cap_cmim w=8u l=8u $ 96 fF, well above the kick node parasitics
xkick_n pref kick kick_src vss sg13_lv_nmos w=0.3u l=4u $ weak on purpose, limits the vcm overshoot at release
xkick_en kick_src pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xkick_dis kick vcm_gate vss vss sg13_lv_nmos w=0.5u l=0.13u

* power-down clamps of the core
xref_p_up pref pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xref_n_dn nref pd vss vss sg13_lv_nmos w=0.5u l=0.13u
cref_wire pref vss 10f $ wire estimate
cnref_wire nref vss 5f $ wire estimate

* Vgs over R current, flat over the corners
* The unit currents come from here rather than from the beta multiplier
* because its current moves by about -35 % and +45 % at the slow and fast
* corners, while Vgs/R on rppd stays within a few percent.
xstack_p stack_top pref vdd vdd sg13_lv_pmos w=8u l=4u ng=4 $ 4 fingers, 1.1 uA into the stack
xstack_n1 stack_top stack_top stack_mid vss sg13_lv_nmos w=2u l=2u
xstack_n2 stack_mid stack_mid vss vss sg13_lv_nmos w=2u l=2u
xvgs_cas pvgs vcm_gate vgs_drain vss sg13_lv_nmos w=4u l=1u $ keeps the follower drain off the supply
xvgs_fol vgs_drain stack_top vgs_node vss sg13_lv_nmos w=4u l=2u $ two Vgs minus one puts one Vgs on xvgs_r
xvgs_r vgs_node vgs_foot vss rppd w=0.5u l=386u $ 200 kOhm, 1.6 uA at tt
xvgs_off vgs_foot pdb vss vss sg13_lv_nmos w=2u l=0.13u $ cuts the follower leakage in power-down
xstack_dn stack_top pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xvgs_p pvgs pvgs vdd vdd sg13_lv_pmos w=16u l=4u ng=8 $ 8 unit fingers, 0.19 uA each
xvgs_up pvgs pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
cpvgs_wire pvgs vss 10f $ wire estimate

* NMOS reference for the PMOS lines
xsink_p nvgs pvgs vdd vdd sg13_lv_pmos w=9.3u l=4u ng=5 $ 0.9 uA, finger trimmed to 1.86 um
xsink_n nvgs nvgs vss vss sg13_lv_nmos w=2u l=4u ng=2 $ 1 um unit finger of every sink below
xsink_dn nvgs pd vss vss sg13_lv_nmos w=0.5u l=0.13u
cnvgs_wire nvgs vss 5f $ wire estimate

* unit A
xnba_p a_feed pvgs vdd vdd sg13_lv_pmos w=64u l=4u ng=32 $ 6.3 uA, which gives 6 uA in a tail at 0.2 V
xnba_sw a_feed a_on nba vss sg13_lv_nmos w=1u l=0.13u $ drain side, so its drop does not move the mirror
xnba_d nba nba vss vss sg13_lv_nmos w=6u l=2u $ replica of one tail
xnba_dn nba a_off vss vss sg13_lv_nmos w=1u l=0.13u
xpba_n a_sink nvgs vss vss sg13_lv_nmos w=10u l=4u ng=10 $ 4.5 uA, 10 unit fingers
xpba_cas a_cas vcm a_sink vss sg13_lv_nmos w=8u l=1u ng=4 $ sets the sink drain near the xsink_n drain
xpba_sw pba a_on a_cas vss sg13_lv_nmos w=1u l=0.13u
xpba_d pba pba vdd vdd sg13_lv_pmos w=3u l=2u $ replica of one load
xpba_up pba a_on vdd vdd sg13_lv_pmos w=1u l=0.5u

* unit B
* Separate replicas, because at a common gate voltage the narrow 1.2 um tail
* sinks 25 % less and the 0.6 um load sources 15 % more than scaled unit A
* devices.
xnbb_p b_feed pvgs vdd vdd sg13_lv_pmos w=12.96u l=4u ng=6 $ 1.28 uA, finger trimmed to 2.16 um
xnbb_sw b_feed b_on nbb vss sg13_lv_nmos w=1u l=0.13u
xnbb_d nbb nbb vss vss sg13_lv_nmos w=1.2u l=2u $ replica of one tail
xnbb_dn nbb b_off vss vss sg13_lv_nmos w=1u l=0.13u
xpbb_n b_sink nvgs vss vss sg13_lv_nmos w=2u l=4u ng=2 $ 0.9 uA, 2 unit fingers
xpbb_cas b_cas vcm b_sink vss sg13_lv_nmos w=2u l=1u
xpbb_sw pbb b_on b_cas vss sg13_lv_nmos w=1u l=0.13u
xpbb_d pbb pbb vdd vdd sg13_lv_pmos w=0.6u l=2u $ replica of one load
xpbb_up pbb b_on vdd vdd sg13_lv_pmos w=1u l=0.5u

* general NMOS bias
xnbc_p nbc pvgs vdd vdd sg13_lv_pmos w=10.65u l=4u ng=5 $ 1.05 uA, finger trimmed to 2.13 um
xnbc_d nbc nbc vss vss sg13_lv_nmos w=2u l=2u $ replica of one user
xnbc_dn nbc pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* vcm
* vcm = Vgs + I*R2 with I partly from the beta multiplier, so vcm rises about
* 0.3 mV/K. The slope is chosen so that it cancels the process shift at the
* slow (ss, -40 C) and fast (ff, 85 C) corners. The other pairings are not
* covered: ss at 85 C reads about +35 mV, ff at -40 C about -50 mV.
xvcm_pt vcm_gate pref vdd vdd sg13_lv_pmos w=16u l=4u ng=8 $ 2.2 uA, PTAT part
xvcm_fl vcm_gate pvgs vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ 1.2 uA, flat part, the ratio sets the slope
xvcm_shift vcm_gate vcm_gate vcm_set vss sg13_lv_nmos w=24u l=2u ng=6 $ same density and source voltage as xvcm_fol
xvcm_r vcm_set vcm_low vss rppd w=1u l=328u $ 85 kOhm, centres vcm over the corners and supply
xvcm_d vcm_low vcm_low vss vss sg13_lv_nmos w=12u l=2u ng=6 $ 0.28 uA/um, picked with the finger counts above
xvcm_gate_dn vcm_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u
cvcm_gate_wire vcm_gate vss 5f $ wire estimate
xvcm_head vcm_top pd vdd vdd sg13_lv_pmos w=2u l=0.5u $ cuts the follower leakage in power-down
xvcm_fol vcm_top vcm_gate vcm vss sg13_lv_nmos w=40u l=2u ng=10 $ 5.5 uA, 5 to 7 kOhm out, weak inversion for headroom at 1.08 V
xvcm_sink vcm nvgs vss vss sg13_lv_nmos w=11u l=4u ng=11 $ 5.5 uA, 11 unit fingers
xvcm_dn vcm pd vss vss sg13_lv_nmos w=1u l=0.13u
xvcm_c vcm vss cap_cmim w=14u l=14u $ 0.3 pF against coupling from the filter nodes

.ends bias
