* cco_stage: one stage of the tuning ring, a filter node at half scale
.subckt cco_stage inp inn outp outn vtune nba nbb pba pbb nbc vcm pdb vdd vss
* gain cell, twice the triode at the unit's pair and tails, so it limits before the load
XG inp inn outp outn vtune nba nbb pba pbb cmc vdd vss gm_cell wt=2u
* load cell wired as a resistor, the filter's unit
XL outn outp outp outn vtune nba nbb pba pbb cmc vdd vss gm_cell
XCM outp outn vcm cmc nbc pdb vdd vss cmfb kt=1
* C1/2 less the devices' share, anti-parallel for equal bottom plates
XCA outp outn cap_cmim w=10.6u l=10.6u
XCB outn outp cap_cmim w=10.6u l=10.6u
* grounded part, the common-mode loop's dominant pole
XGP outp vss cap_cmim w=10u l=10u
XGN outn vss cap_cmim w=10u l=10u
.ends cco_stage
