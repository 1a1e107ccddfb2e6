* The extracted core carries its own node wiring, so the schematic's estimate of it is left out.
.subckt ringwire ringp ringn bp bn vss
.ends ringwire

.subckt polewire v1ip v1in v1qp v1qn vss
.ends polewire

.subckt node2wire v2ip v2in v2qp v2qn vss
.ends node2wire
