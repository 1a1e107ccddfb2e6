* corewire: the drawn core's node wiring, as extracted, for the schematic-level benches
* Written by scripts/corewire.py (make corewire) from the core's extraction; do not edit.
* Wiring to every net but the node's partner is taken to vss.
.subckt ringwire ringp ringn bp bn vss
CWRINGP ringp vss 214.6f
CWRINGN ringn vss 252.5f
CWBP bp vss 254.7f
CWBN bn vss 269.3f
CXRINGP ringp ringn 62.3f
CXBP bp bn 69.7f
.ends ringwire

.subckt polewire v1ip v1in v1qp v1qn vss
CWV1IP v1ip vss 197.4f
CWV1IN v1in vss 213.8f
CWV1QP v1qp vss 228.3f
CWV1QN v1qn vss 215.0f
CXV1IP v1ip v1in 55.2f
CXV1QP v1qp v1qn 54.5f
.ends polewire
