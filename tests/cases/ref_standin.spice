* Ideal stand-ins for wool_ref and wool_dac6 in the tests of benches/ref.sp.
* Iw = i0 (1 - kout (1 + kt (T - 27)) V(iw)), into a string of rstr on a
* Vref2 held at 0.4 V; the nodes the deck sets a nodeset on are tied down.
* kbad raises Iw by that fraction below VDD = 1.7 V only, a point off at the
* sweep's low end; veb sets eb, a false root's wild node.
.param i0 = 350n kout = 0 kt = 0 rstr = 2.09meg kbad = 0 veb = 0
.subckt wool_ref vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i
biw vdd iw i = {i0} * (1 - {kout} * (1 + {kt} * (temper - 27)) * v(iw, vss))
+ * (1 + {kbad} * (v(vdd, vss) < 1.7 ? 1 : 0))
vr2 vref2 vss 0.4
rdd vdd vss 1meg
rbp vdd ib_comp_p 10meg
rbn vdd ib_comp_n 10meg
rbv vdd ib_v2i 10meg
rh h vss 1meg
rg g vss 1meg
rpg pg vss 1meg
rpc pc vss 1meg
rea ea vss 1meg
veb eb vss {veb}
rec ec vss 1meg
rf2 f2 vss 1meg
.ends
.subckt wool_dac6 vdd vss iw vref2 b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vref1
rstring iw vref2 {rstr}
rtap vref1 vss 1g
.ends
