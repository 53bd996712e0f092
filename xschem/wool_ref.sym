v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
T {vdd} -75 -95 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
T {vss} -75 -35 0 0 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=iw dir=inout}
T {iw} 75 -95 0 1 0.2 0.2 {}
L 7 80 -54 100 -54 {}
B 5 97.5 -56.5 102.5 -51.5 {name=vref2 dir=inout}
T {vref2} 75 -59 0 1 0.2 0.2 {}
L 7 80 -18 100 -18 {}
B 5 97.5 -20.5 102.5 -15.5 {name=ib_comp_p dir=inout}
T {ib_comp_p} 75 -23 0 1 0.2 0.2 {}
L 7 80 18 100 18 {}
B 5 97.5 15.5 102.5 20.5 {name=ib_comp_n dir=inout}
T {ib_comp_n} 75 13 0 1 0.2 0.2 {}
L 7 80 54 100 54 {}
B 5 97.5 51.5 102.5 56.5 {name=ib_v2i dir=inout}
T {ib_v2i} 75 49 0 1 0.2 0.2 {}
T {@symname} -75 -155 0 0 0.2 0.2 {}
T {@name} -75 -138 0 0 0.2 0.2 {}
