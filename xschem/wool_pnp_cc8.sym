v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=e1 dir=inout}
T {e1} -55 -45 0 0 0.2 0.2 {}
L 7 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=e8 dir=inout}
T {e8} 55 -45 0 1 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=inout}
T {b} -55 15 0 0 0.2 0.2 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=c dir=inout}
T {c} 5 45 0 0 0.2 0.2 {}
T {@symname} -55 -75 0 0 0.2 0.2 {}
T {@name} -55 65 0 0 0.2 0.2 {}
T {1:8 cc} -20 -5 0 0 0.25 0.25 {}
