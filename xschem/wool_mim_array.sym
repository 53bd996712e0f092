v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -20 -8 20 -8 {}
L 4 -20 8 20 8 {}
L 4 0 -40 0 -8 {}
L 4 0 8 0 40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=bot dir=inout}
T {top} 5 -55 0 0 0.2 0.2 {}
T {bot} 5 42 0 0 0.2 0.2 {}
T {@symname} 45 -35 0 0 0.2 0.2 {}
T {@name} 45 20 0 0 0.2 0.2 {}
