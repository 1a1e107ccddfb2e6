* allif_aon: the macro's always-on domain, filter, bias and tuning loop
.subckt allif_aon iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x refdiv cco clean pre prech vdd vss
XPDB pdb pd vdd vss sg13g2_inv_1
XBIAS pd range1 range0 nba nbb pba pbb nbc vcm vdd vss bias
XIN iip iin iqp iqn xip xin xqp xqn vcm prech tovr vdd vss incouple
XF xip xin xqp xqn oip oin oqp oqn vtf vtc ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd vss filter

* tuning loop
XSQ ringp ringn cco nbc pdb vdd vss squarer
XREF ref pd pdb refdiv vdd vss refbuf
XPFD refdiv cco pd up upb dn dnb clean vdd vss pfd
XCP up dn pre tovr vtc nbc vdd vss chargepump
XLF vtc vtf prech tovr vtune_x pd vdd vss loopfilter
.ends allif_aon
