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
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d_in dir=inout}
T {d_in} -55 -55 0 0 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=d_out0 dir=inout}
T {d_out0} 55 -55 0 1 0.2 0.2 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=d_out1 dir=inout}
T {d_out1} 55 -25 0 1 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=s dir=inout}
T {s} -10 60 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=b dir=inout}
T {b} -55 45 0 0 0.2 0.2 {}
T {@symname} -55 -115 0 0 0.2 0.2 {}
T {@name} -55 -98 0 0 0.2 0.2 {}
T {pfet lvt 1:1:2} -40 0 0 0 0.15 0.15 {}
