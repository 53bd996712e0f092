* Stand-ins whose out never leaves 0 V: the benches must not print their figures.
.subckt wool_comp_n vdd vss vc ref ib out
rout out vss 1k
rdd vdd vss 1meg
.ends
.subckt wool_comp_p vdd vss vc ref ib out
rout out vss 1k
rdd vdd vss 1meg
.ends
