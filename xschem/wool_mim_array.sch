v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_mim_array: default instance, 4 x 6 active MiM units of 10 x 10 um between top and bot
(about 24 x 2 fF/um2 x (10.15 um)^2 = 4.95 pF), in a ring of 24 dummy units of the same size
whose plates are both on bot.  The top plate (met4) is the symbol's c0 and comes first.} -120 -260 0 0 0.3 0.3 {}
T {active} 130 -60 0 0 0.3 0.3 {}
T {dummies} 330 -60 0 0 0.3 0.3 {}
N -100 -120 100 -120 {lab=top}
N 100 -120 100 -30 {lab=top}
N -100 120 100 120 {lab=bot}
N 100 30 100 120 {lab=bot}
N 100 120 300 120 {lab=bot}
N 300 30 300 120 {lab=bot}
N 300 -30 300 -80 {lab=bot}
N 300 -80 420 -80 {lab=bot}
N 420 -80 420 120 {lab=bot}
N 300 120 420 120 {lab=bot}
C {devices/iopin.sym} -100 -120 0 1 {name=p1 lab=top}
C {devices/iopin.sym} -100 120 0 1 {name=p2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1
model=cap_mim_m3_1
W=10
L=10
MF=24
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2
model=cap_mim_m3_1
W=10
L=10
MF=24
spiceprefix=X}
