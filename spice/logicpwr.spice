* logicpwr: switched supply and reset of the loop logic
.subckt logicpwr pd pdl vddl vdd vss
* Header, off in power-down. The sequencer's 40 flip-flops alone leak about 1 uA at 1.32 V and 85 C.
XMH vddl pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* decoupling, 20 mV of droop for a 1 mA, 100 ps clock edge
XCD vddl vss cap_cmim w=58u l=58u

* Reset held about 15 ns past the end of pd, so every flip-flop sees it once vddl is up
XIN pdb pd vdd vss sg13g2_inv_1
XR pdb s vss rhigh w=0.5u l=73.5u
XC s vss cap_cmim w=8.2u l=8.2u
XMD s pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOUT pdl s vdd vss sg13g2_inv_1
.ends logicpwr
