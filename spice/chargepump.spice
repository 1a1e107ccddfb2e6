* chargepump: 0.5 uA up and down into the loop filter
.subckt chargepump up dn pre tovr cp nbc vdd vss
* pump runs only outside precharge and test mode
XRUN run pre tovr vdd vss sg13g2_nor2_1
XUP upr up run vdd vss sg13g2_nand2_1
XDN dnx dn run vdd vss sg13g2_nand2_1
XDNI dnr dnx vdd vss sg13g2_inv_1

* Sources, half the nbc line, 2 um long to hold the current over the vtune range. Half the
* current keeps the crossover below 300 kHz at the slow corner, where the ring's gain is highest.
XMNR pr nbc vss vss sg13_lv_nmos w=1u l=2u ng=1
XMPR pr pr vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMPS ps pr vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMNS ns nbc vss vss sg13_lv_nmos w=1u l=2u ng=1

* drain switches, small for little charge injection
XSWP cp upr ps vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSWN cp dnr ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends chargepump
