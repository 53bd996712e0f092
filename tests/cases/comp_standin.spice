* Stand-ins for wool_comp_n and wool_comp_p in the tests of benches/comp_*.sp:
* ideal elements only, with figures known by hand.
* - threshold: ref + 1 mV + KV x (VDD - 1.8 V) + VIB x I(ib), KV 0.1 mV/V and
*   VIB 0 unless set (N); ref - the same (P)
* - out: VDD/2 exactly at the threshold, through a matched 20 ns line, and with
*   LAG = 1 through a further lag of 10 fC / I(ib) (1 pF charged at I(ib) per
*   10 mV), which crosses VDD/2 after ln 2 x 10 fC / I(ib)
* - Vc: 15 fF to a node m that follows Vc by MUP on the bench's up ramp (0 to
*   3.927 us) and by MDOWN on its way down (to 7.854 us), so the charge per
*   volt is 15 fF x (1 - M/0.75) that way and 15 fF the other
* - supply: 1 MOhm from vdd to vss, and 1 uA more while out is high
* - ib: 1 MOhm to vss, its current sensed by vsense
.param td0 = 20n mup = 0 mdown = 0 kv = 0.1m vib = 0 lag = 0
.subckt wool_comp_n vdd vss vc ref ib out
bcmp n1 vss v = v(vdd, vss) * (1 + tanh((v(vc) - v(ref) - 1m - kv * (v(vdd, vss) - 1.8) - vib * i(vsense)) / 10u))
rs n1 n2 50
tl n2 vss n3 vss z0=50 td={td0}
rl n3 vss 50
.if (lag == 1)
* rd holds d while the first iterations have no current in vsense
cd d vss 1p
rd d n3 1g
bd vss d i = (v(n3, vss) - v(d, vss)) * i(vsense) / 10m
bout out vss v = v(d, vss)
.else
bout out vss v = v(n3, vss)
.endif
cvc vc m 15f
vm m vss pwl(0 0 3.927u {mup} 7.854u {mup - mdown})
rdd vdd vss 1meg
bon vdd vss i = 1u * v(out, vss) / v(vdd, vss)
vsense ib ibs 0
rib ibs vss 1meg
.ends
.subckt wool_comp_p vdd vss vc ref ib out
bcmp n1 vss v = v(vdd, vss) * (1 + tanh((v(ref) - v(vc) - 1m - kv * (v(vdd, vss) - 1.8) - vib * i(vsense)) / 10u))
rs n1 n2 50
tl n2 vss n3 vss z0=50 td={td0}
rl n3 vss 50
.if (lag == 1)
* rd holds d while the first iterations have no current in vsense
cd d vss 1p
rd d n3 1g
bd vss d i = (v(n3, vss) - v(d, vss)) * i(vsense) / 10m
bout out vss v = v(d, vss)
.else
bout out vss v = v(n3, vss)
.endif
cvc vc m 15f
vm m vss pwl(0 0 3.927u {mup} 7.854u {mup - mdown})
rdd vdd vss 1meg
bon vdd vss i = 1u * v(out, vss) / v(vdd, vss)
vsense ib ibs 0
rib ibs vss 1meg
.ends
