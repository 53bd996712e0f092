v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -255 80 -255 {}
L 4 -80 255 80 255 {}
L 4 -80 -255 -80 255 {}
L 4 80 -255 80 255 {}
L 7 -100 -225 -80 -225 {}
B 5 -102.5 -227.5 -97.5 -222.5 {name=vdd dir=inout}
T {vdd} -75 -230 0 0 0.2 0.2 {}
L 7 -100 -195 -80 -195 {}
B 5 -102.5 -197.5 -97.5 -192.5 {name=vss dir=inout}
T {vss} -75 -200 0 0 0.2 0.2 {}
L 7 -100 -165 -80 -165 {}
B 5 -102.5 -167.5 -97.5 -162.5 {name=iw dir=inout}
T {iw} -75 -170 0 0 0.2 0.2 {}
L 7 -100 -135 -80 -135 {}
B 5 -102.5 -137.5 -97.5 -132.5 {name=vref2 dir=inout}
T {vref2} -75 -140 0 0 0.2 0.2 {}
L 7 -100 -105 -80 -105 {}
B 5 -102.5 -107.5 -97.5 -102.5 {name=b5 dir=inout}
T {b5} -75 -110 0 0 0.2 0.2 {}
L 7 -100 -75 -80 -75 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=b4 dir=inout}
T {b4} -75 -80 0 0 0.2 0.2 {}
L 7 -100 -45 -80 -45 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=b3 dir=inout}
T {b3} -75 -50 0 0 0.2 0.2 {}
L 7 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=b2 dir=inout}
T {b2} -75 -20 0 0 0.2 0.2 {}
L 7 -100 15 -80 15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=b1 dir=inout}
T {b1} -75 10 0 0 0.2 0.2 {}
L 7 -100 45 -80 45 {}
B 5 -102.5 42.5 -97.5 47.5 {name=b0 dir=inout}
T {b0} -75 40 0 0 0.2 0.2 {}
L 7 -100 75 -80 75 {}
B 5 -102.5 72.5 -97.5 77.5 {name=bb5 dir=inout}
T {bb5} -75 70 0 0 0.2 0.2 {}
L 7 -100 105 -80 105 {}
B 5 -102.5 102.5 -97.5 107.5 {name=bb4 dir=inout}
T {bb4} -75 100 0 0 0.2 0.2 {}
L 7 -100 135 -80 135 {}
B 5 -102.5 132.5 -97.5 137.5 {name=bb3 dir=inout}
T {bb3} -75 130 0 0 0.2 0.2 {}
L 7 -100 165 -80 165 {}
B 5 -102.5 162.5 -97.5 167.5 {name=bb2 dir=inout}
T {bb2} -75 160 0 0 0.2 0.2 {}
L 7 -100 195 -80 195 {}
B 5 -102.5 192.5 -97.5 197.5 {name=bb1 dir=inout}
T {bb1} -75 190 0 0 0.2 0.2 {}
L 7 -100 225 -80 225 {}
B 5 -102.5 222.5 -97.5 227.5 {name=bb0 dir=inout}
T {bb0} -75 220 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vref1 dir=inout}
T {vref1} 75 -5 0 1 0.2 0.2 {}
T {@symname} -75 -290 0 0 0.2 0.2 {}
T {@name} -75 -273 0 0 0.2 0.2 {}
