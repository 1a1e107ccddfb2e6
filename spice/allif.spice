* allif: the macro
.subckt allif iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x ready vdd vss
XPDB pdb pd vdd vss sg13g2_inv_1
XBIAS pd range1 range0 nba nbb pba pbb nbc vcm vdd vss bias
XIN iip iin iqp iqn xip xin xqp xqn vcm pre tovr vdd vss incouple
XF xip xin xqp xqn oip oin oqp oqn vtf vtc ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd vss filter

* tuning loop
XSQ ringp ringn cco nbc pdb vdd vss squarer
XREF ref pd pdb refdiv vdd vss refbuf
XPFD refdiv cco pd up upb dn dnb clean vdd vss pfd
XCP up dn pre tovr vtc nbc vdd vss chargepump
XLF vtc vtf pre tovr vtune_x pd vdd vss loopfilter
XSEQ refdiv pd en cco clean pre ready vdd vss sequencer
.ends allif
