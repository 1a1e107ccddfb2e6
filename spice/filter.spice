* filter: the three complex poles
.subckt filter xip xin xqp xqn oip oin oqp oqn vtf vtc ringp ringn nba nbb pba pbb nbc vcm pd pdb vdd vss
* the drawn core's node wiring
XRW ringp ringn bp bn vss ringwire
XPW v1ip v1in v1qp v1qn vss polewire
XNW v2ip v2in v2qp v2qn vss node2wire
XCORE xip xin xqp xqn v2ip v2in v2qp v2qn v1ip v1in v1qp v1qn vtf vtc ringp ringn bp bn nba nbb pba pbb nbc vcm pd pdb vdd vss core
XP2 v1ip v1in v1qp v1qn oip oin oqp oqn v2ip v2in v2qp v2qn vtf nba nbb pba pbb nbc vcm pdb vdd vss pole2
XP3 v2ip v2in v2qp v2qn oip oin oqp oqn vtf nba nbb pba pbb nbc vcm pdb vdd vss pole3
* wire estimate, 30 fF on each long node net
CW1IP v1ip vss 30f
CW1IN v1in vss 30f
CW1QP v1qp vss 30f
CW1QN v1qn vss 30f
CW2IP v2ip vss 30f
CW2IN v2in vss 30f
CW2QP v2qp vss 30f
CW2QN v2qn vss 30f
CW3IP oip vss 30f
CW3IN oin vss 30f
CW3QP oqp vss 30f
CW3QN oqn vss 30f
.ends filter
