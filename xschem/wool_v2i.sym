v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
T {vdd} -75 -125 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
T {vss} -75 -95 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
T {vin} -75 -65 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vc dir=inout}
T {vc} -75 -35 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s1 dir=inout}
T {s1} -75 -5 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=s2 dir=inout}
T {s2} -75 25 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=inout}
T {ib} -75 55 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ib_comp_n dir=inout}
T {ib_comp_n} -75 85 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib_comp_p dir=inout}
T {ib_comp_p} -75 115 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vr dir=inout}
T {vr} 75 -5 0 1 0.2 0.2 {}
T {@symname} -75 -185 0 0 0.2 0.2 {}
T {@name} -75 -168 0 0 0.2 0.2 {}
