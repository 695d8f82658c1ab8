* buf50 stand-in (behavioural): a follower of tankp minus 0.6 V into 50 Ohm through 10 Ohm.
.subckt buf50 vdd vss ib_buf tankp tankn out
Rib ib_buf vss 1k
Bf o1 vss V = v(tankp, vss) - 0.6
Ro o1 out 10
.ends buf50
