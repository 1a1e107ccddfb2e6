* a made-up extracted netlist: two node pairs with wiring to ground, across and to other nets
.subckt core ringp ringn bp bn v1ip v1in v1qp v1qn vss
C0 ringp vss 100f
C1 ringp ringn 20f
C2 ringn vss 0.15p
C3 bp vss 50f
C4 bp bn 5f
C5 bn vdd 60f
C6 ringp bp 4f
C7 v1ip vss 30f
C8 v1in vss 40f
C9 v1qp vss 70f
C10 v1qn vss 80f
C11 v1qp v1qn 9f
.ends
