v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 7 -40 -100 -40 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=da dir=inout}
T {da} -35 -75 0 0 0.2 0.2 {}
L 7 40 -100 40 -80 {}
B 5 37.5 -102.5 42.5 -97.5 {name=db dir=inout}
T {db} 25 -75 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ga dir=inout}
T {ga} -55 -45 0 0 0.2 0.2 {}
L 7 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=gb dir=inout}
T {gb} 55 -45 0 1 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=s dir=inout}
T {s} 5 60 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=inout}
T {b} -55 35 0 0 0.2 0.2 {}
T {@symname} -55 -115 0 0 0.2 0.2 {}
T {@name} -55 -130 0 0 0.2 0.2 {}
T {ABBA/BAAB cc pair} -50 -5 0 0 0.15 0.15 {}
