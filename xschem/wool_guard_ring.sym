v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ring dir=inout}
T {ring} -35 -5 0 0 0.2 0.2 {}
T {@symname} -35 -35 0 0 0.2 0.2 {}
T {@name} -35 25 0 0 0.2 0.2 {}
