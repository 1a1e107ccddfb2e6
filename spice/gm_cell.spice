* gm_cell: triode-degenerated transconductor, units A and B
.subckt gm_cell inp inn outp outn vtune nba nbb pba pbb cmc vdd vss wp=16u wt=1u k=1
* unit A pair, weak inversion for gm per uA, short for low node capacitance
XMA1 outn inp sa1 vss sg13_lv_nmos w={wp} l=0.5u ng=2
XMA2 outp inn sa2 vss sg13_lv_nmos w={wp} l=0.5u ng=2
* unit A degeneration, 8 um2 for matching, V_ov 0.2 V or more at lock
XMAT sa1 vtune sa2 vss sg13_lv_nmos w={wt} l=8u ng=1
* unit A tails, 6 uA each, W/L 3 for 0.2 V headroom at ss -40 C
XMAN1 sa1 nba vss vss sg13_lv_nmos w={6u*k} l=2u ng=1
XMAN2 sa2 nba vss vss sg13_lv_nmos w={6u*k} l=2u ng=1
* unit A loads, 4.5 uA fixed plus 1.5 uA steered by the cmfb
XMAP1 outn pba vdd vdd sg13_lv_pmos w={3u*k} l=2u ng=1
XMAP2 outp pba vdd vdd sg13_lv_pmos w={3u*k} l=2u ng=1
XMAC1 outn cmc vdd vdd sg13_lv_pmos w={1u*k} l=2u ng=1
XMAC2 outp cmc vdd vdd sg13_lv_pmos w={1u*k} l=2u ng=1

* unit B, one fifth of unit A
XMB1 outn inp sb1 vss sg13_lv_nmos w={wp/5} l=0.5u ng=1
XMB2 outp inn sb2 vss sg13_lv_nmos w={wp/5} l=0.5u ng=1
* Triode as one narrow device of unit A's W/L over five, at least 0.15 um wide and on the
* 10 nm grid. A stack of wider devices had nine times the gate area, which put a pole near
* 2 MHz into unit B and cost the range-11 cmfb its margin.
XMBT sb1 vtune sb2 vss sg13_lv_nmos w={max(0.15u, floor(wt/50n + 0.5)*10n)}
+ l={floor(40u*max(0.15u, floor(wt/50n + 0.5)*10n)/wt/10n + 0.5)*10n} ng=1
XMBN1 sb1 nbb vss vss sg13_lv_nmos w=1.2u l=2u ng=1
XMBN2 sb2 nbb vss vss sg13_lv_nmos w=1.2u l=2u ng=1
* unit B loads, 0.9 uA fixed and 0.3 uA steered, so the cmfb keeps its balance at range 11
XMBP1 outn pbb vdd vdd sg13_lv_pmos w=0.6u l=2u ng=1
XMBP2 outp pbb vdd vdd sg13_lv_pmos w=0.6u l=2u ng=1
XMBC1 outn cmc vdd vdd sg13_lv_pmos w=0.2u l=2u ng=1
XMBC2 outp cmc vdd vdd sg13_lv_pmos w=0.2u l=2u ng=1
.ends gm_cell
