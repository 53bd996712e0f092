* A tiny hand-made netlist in the form of Magic's extraction of wool_v2i:
* wiring capacitors on vc (4.1 + 3 + 1.5 + 0.4 = 9 fF), two more to the
* followers pc and nc, one off vc, and a device of 10 fF that grows by 20 fF
* while s2 is on.
.subckt wool_v2i vdd vss vin vc s1 s2 ib ib_comp_n ib_comp_p vr
X0 vc vss s2 v2i_device
Epc pc vss vc vss 1
Enc nc vss vc vss 1
Rvr vr vss 1meg
Rib ib vss 1meg
C0 vc vss 4.1e-15
C1 vdd vc 3f
C2 vc pc 7f
C3 nc vc 2f
C4 vin vss 5f
C5 vr vc
+ 1.5f
c6 vc ib 0.4f
.ends wool_v2i
.subckt v2i_device a b g
C0 a b 10f
C1 a m 20f
* the 20 fF reach b through 1 Ohm with g high, 1 TOhm with it low
B0 m b i = v(m, b) * (v(g, b) > 0.9 ? 1 : 1e-12)
.ends v2i_device
