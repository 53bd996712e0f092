* Ideal stand-ins for wool_ref, its load and wool_vco in the tests of
* benches/ref_start.sp and vco_start.sp.  Each works while VDD is above 1 V.
* From VDD's return after the cut at tc (the decks' parameter) the output is
* off by kcut, and off by klate more until tlate after the return.
.param kcut = 0 klate = 0 tlate = 0 i0 = 350n f0 = 200k

.subckt wool_ref vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i
biw vdd iw i = {i0} * (v(vdd, vss) > 1 ? 1 : 0) * (1 + (time > {tc} + 22u ? {kcut} : 0)
+ + (time > {tc} + 22u && time < {tc} + 22u + {tlate} ? {klate} : 0))
vr2 vref2 vss 0.4
rdd vdd vss 1meg
rbp vdd ib_comp_p 10meg
rbn vdd ib_comp_n 10meg
rbv vdd ib_v2i 10meg
.ends

.subckt wool_res_array top t1 t2 t3 t4 t5 t6 t7 bottom sub
rstring top bottom 1meg
.ends

* fout crosses 0.8 V rising once a period; the phase is integrated, so that
* f steps without a jump in phase
.subckt wool_vco vdd vss vin b5 b4 b3 b2 b1 b0 fout
bf fout vss v = (v(vdd, vss) > 1 ? 1 : 0) * (0.8 + 0.9 * sin(2 * pi * {f0} * (time
+ + {kcut} * max(time - {tc} - 22u, 0) + {klate} * min(max(time - {tc} - 22u, 0), {tlate}))))
rdd vdd vss 1meg
.ends
