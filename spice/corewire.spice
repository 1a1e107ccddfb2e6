* corewire: the drawn core's wiring of pole 1's and the ring's nodes, and of node 2's nets that
* run into it, as extracted, for the schematic-level benches
* Written by scripts/corewire.py (make corewire) from the core's extraction; do not edit.
* Wiring to every net but the node's partner is taken to vss.
.subckt ringwire ringp ringn bp bn vss
CWRINGP ringp vss 212.1f
CWRINGN ringn vss 256.0f
CWBP bp vss 246.3f
CWBN bn vss 266.5f
CXRINGP ringp ringn 71.0f
CXBP bp bn 75.1f
.ends ringwire

.subckt polewire v1ip v1in v1qp v1qn vss
CWV1IP v1ip vss 195.3f
CWV1IN v1in vss 217.1f
CWV1QP v1qp vss 221.7f
CWV1QN v1qn vss 214.1f
CXV1IP v1ip v1in 61.9f
CXV1QP v1qp v1qn 59.3f
.ends polewire

.subckt node2wire v2ip v2in v2qp v2qn vss
CWV2IP v2ip vss 42.6f
CWV2IN v2in vss 36.1f
CWV2QP v2qp vss 105.3f
CWV2QN v2qn vss 85.3f
CXV2IP v2ip v2in 8.2f
CXV2QP v2qp v2qn 2.6f
.ends node2wire
