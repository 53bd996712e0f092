* wool_v2i whose driver never drives, so vr stays at 0 V
.subckt wool_v2i vdd vss vin vc s1 s2 ib ib_comp_n ib_comp_p vr
rstr vr vss 1meg
rleak vc vss 1e11
rdd vdd vss 1meg
rib ib vss 1meg
.ends
