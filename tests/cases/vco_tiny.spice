* A small hand-made stand-in of wool_vco's netlist for tests/test_vco_bench.py:
* the resistor from vr to vss in a V-to-I cell (two lines in series, a third
* to a compensation node that leads nowhere else), capacitors on vc in an array
* cell (one with both ends on vc), a wiring capacitor to another net and a
* line continued with '+'.  Plain R and C elements stand in for the kit's.
.subckt tiny_v2i vdd vss vin vc vr
r1 vr rn1 400k
r2 rn1 vss 600k
rz vr cz 50k
cz cz vss 1p
m1 vc vin vr vss nmos_stub w=1 l=1
.ends tiny_v2i

.subckt tiny_cap top bot
c1 top bot 2p
c2 top top 5p
c3 bot bot 5p
.ends tiny_cap

.subckt wool_vco vdd vss vin trim5 trim4 trim3 trim2 trim1 trim0 fout
xvi vdd vss vin vc vr tiny_v2i
xcap vc vss tiny_cap
cw vc fout
+ 0.5p
cx vr vss 3p
.ends wool_vco
