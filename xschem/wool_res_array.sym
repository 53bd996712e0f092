v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 140 60 140 {}
L 4 -60 -120 -60 140 {}
L 4 60 -120 60 140 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=t0 dir=inout}
T {t0} -55 -105 0 0 0.2 0.2 {}
L 7 -80 -75 -60 -75 {}
B 5 -82.5 -77.5 -77.5 -72.5 {name=t1 dir=inout}
T {t1} -55 -80 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=t2 dir=inout}
T {t2} -55 -55 0 0 0.2 0.2 {}
L 7 -80 -25 -60 -25 {}
B 5 -82.5 -27.5 -77.5 -22.5 {name=t3 dir=inout}
T {t3} -55 -30 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t4 dir=inout}
T {t4} -55 -5 0 0 0.2 0.2 {}
L 7 -80 25 -60 25 {}
B 5 -82.5 22.5 -77.5 27.5 {name=t5 dir=inout}
T {t5} -55 20 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=t6 dir=inout}
T {t6} -55 45 0 0 0.2 0.2 {}
L 7 -80 75 -60 75 {}
B 5 -82.5 72.5 -77.5 77.5 {name=t7 dir=inout}
T {t7} -55 70 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t8 dir=inout}
T {t8} -55 95 0 0 0.2 0.2 {}
L 7 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=sub dir=inout}
T {sub} -10 120 0 0 0.2 0.2 {}
T {@symname} -55 -155 0 0 0.2 0.2 {}
T {@name} -55 -138 0 0 0.2 0.2 {}
T {32 x 31.07k xhigh_po} 0 -20 0 0 0.15 0.15 {}
