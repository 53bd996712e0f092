v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_mirror, default instance: sky130_fd_pr__pfet_01v8_lvt units of W 2 um, L 4 um, nf 1,
ratio 1:1:2: d_in (diode-connected, 1 unit), d_out0 (1 unit), d_out1 (2 units), all gates on d_in,
all sources on s, all bodies on b (the n-well, tied by the n+ guard ring). s and b are separate ports.
The layout's row is D C A B C D (A = d_in, B = d_out0, C = d_out1, D = dummy):
the 2 dummies have gate, drain, source and body on b.} -40 -300 0 0 0.3 0.3 {}
T {dummies} 620 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=d_in}
C {devices/iopin.sym} -100 -90 0 0 {name=p2 lab=d_out0}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=d_out1}
C {devices/iopin.sym} -100 -30 0 0 {name=p4 lab=s}
C {devices/iopin.sym} -100 0 0 0 {name=p5 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MIN
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 30 0 1 {name=ld0 sig_type=std_logic lab=d_in}
C {devices/lab_pin.sym} 80 0 0 0 {name=lg0 sig_type=std_logic lab=d_in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=ls0 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 120 0 0 1 {name=lb0 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MO0
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 30 0 1 {name=ld1 sig_type=std_logic lab=d_out0}
C {devices/lab_pin.sym} 220 0 0 0 {name=lg1 sig_type=std_logic lab=d_in}
C {devices/lab_pin.sym} 260 -30 0 1 {name=ls1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 260 0 0 1 {name=lb1 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 0 0 0 {name=MO1A
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 400 30 0 1 {name=ld2 sig_type=std_logic lab=d_out1}
C {devices/lab_pin.sym} 360 0 0 0 {name=lg2 sig_type=std_logic lab=d_in}
C {devices/lab_pin.sym} 400 -30 0 1 {name=ls2 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 400 0 0 1 {name=lb2 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MO1B
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 1 {name=ld3 sig_type=std_logic lab=d_out1}
C {devices/lab_pin.sym} 500 0 0 0 {name=lg3 sig_type=std_logic lab=d_in}
C {devices/lab_pin.sym} 540 -30 0 1 {name=ls3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 540 0 0 1 {name=lb3 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MD0
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 30 0 1 {name=ld4 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 640 0 0 0 {name=lg4 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 680 -30 0 1 {name=ls4 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 680 0 0 1 {name=lb4 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MD1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=ld5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 0 0 0 {name=lg5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=ls5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 0 0 1 {name=lb5 sig_type=std_logic lab=b}
