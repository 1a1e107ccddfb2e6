* allif: the macro
.subckt allif iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x ready vdd vss
XAON iip iin iqp iqn oip oin oqp oqn ref en pd range1 range0 tovr vtune_x refdiv cco clean pre prech vdd vss allif_aon
XPWR pd en pre_g ready_g rst_g vddg pre prech ready vdd vss seqpower
XSEQ refdiv rst_g en cco clean pre_g ready_g vddg vss sequencer
.ends allif
