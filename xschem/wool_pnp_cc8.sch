v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_pnp_cc8: default instance, ratio 1:8 in common centroid of sky130_fd_pr__pnp_05v5_W3p40L3p40
units (3.4 x 3.4 um emitters) on a 5 x 5 grid: the centre unit is the 1x device (Q1, e1), the ring
of eight around it the 8x device (Q8, e8); bases on b, collectors on the substrate c (p+ guard ring).
A ring of 16 dummy units (QD) with emitter, base and collector on c.
Ratio 4: Q8 m=4 and QD m=20 (the four corners of the 3 x 3 join the dummies).} -120 -300 0 0 0.3 0.3 {}
T {1x} 60 -60 0 0 0.3 0.3 {}
T {8x} 240 -60 0 0 0.3 0.3 {}
T {dummies} 420 -60 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -160 0 1 {name=p1 lab=e1}
C {devices/iopin.sym} -100 -120 0 1 {name=p2 lab=e8}
C {devices/iopin.sym} -100 -80 0 1 {name=p3 lab=b}
C {devices/iopin.sym} -100 -40 0 1 {name=p4 lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 60 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l1e sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1b sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 80 30 0 1 {name=l1c sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 240 0 0 0 {name=Q8
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l8e sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8b sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 260 30 0 1 {name=l8c sig_type=std_logic lab=c}
C {sky130_fd_pr/pnp_05v5.sym} 420 0 0 0 {name=QD
model=pnp_05v5_W3p40L3p40
m=16
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=lde sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 0 0 0 {name=ldb sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 440 30 0 1 {name=ldc sig_type=std_logic lab=c}
