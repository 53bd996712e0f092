v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_diffpair_cc, default instance: a common-centroid pair of sky130_fd_pr__nfet_01v8_lvt,
W = 4 um, L = 1 um a unit. A (da, ga) and B (db, gb) are 4 units each (m=4), their sources
joined on the tail s. The layout has two rows, A B B A over B A A B, with a dummy at each row
end: 4 dummies of the same size with gate, drain, source and body on b (the p+ ring).} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MA
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MB
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MD
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=b}
T {A: 4 units} 60 60 0 0 0.3 0.3 {}
T {B: 4 units} 260 60 0 0 0.3 0.3 {}
T {dummies (one at each row end)} 440 60 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -90 0 1 {name=p1 lab=da}
C {devices/iopin.sym} -100 -60 0 1 {name=p2 lab=db}
C {devices/iopin.sym} -100 -30 0 1 {name=p3 lab=ga}
C {devices/iopin.sym} -100 0 0 1 {name=p4 lab=gb}
C {devices/iopin.sym} -100 30 0 1 {name=p5 lab=s}
C {devices/iopin.sym} -100 60 0 1 {name=p6 lab=b}
