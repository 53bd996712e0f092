v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_res_array, default instance: 32 units of sky130_fd_pr__res_xhigh_po_1p41 (w 1.41 um, L 21 um,
about 31.07 kOhm each) in series from t0 to t8, a tap every 4 units (tK = boundary 4K).
The layout has 4 rows of 8 active units with a dummy at each end of every row:
8 dummies, both ends and body on sub (the p+ ring). Every body pin is on sub.} -40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 0 0 0 {name=R0[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lp0 sig_type=std_logic lab=n3,n2,n1,t0}
C {devices/lab_pin.sym} 100 30 0 0 {name=lm0 sig_type=std_logic lab=t1,n3,n2,n1}
C {devices/lab_pin.sym} 80 0 0 0 {name=lb0 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 0 0 0 {name=R1[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=lp1 sig_type=std_logic lab=n7,n6,n5,t1}
C {devices/lab_pin.sym} 240 30 0 0 {name=lm1 sig_type=std_logic lab=t2,n7,n6,n5}
C {devices/lab_pin.sym} 220 0 0 0 {name=lb1 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 380 0 0 0 {name=R2[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lp2 sig_type=std_logic lab=n11,n10,n9,t2}
C {devices/lab_pin.sym} 380 30 0 0 {name=lm2 sig_type=std_logic lab=t3,n11,n10,n9}
C {devices/lab_pin.sym} 360 0 0 0 {name=lb2 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 520 0 0 0 {name=R3[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=lp3 sig_type=std_logic lab=n15,n14,n13,t3}
C {devices/lab_pin.sym} 520 30 0 0 {name=lm3 sig_type=std_logic lab=t4,n15,n14,n13}
C {devices/lab_pin.sym} 500 0 0 0 {name=lb3 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 660 0 0 0 {name=R4[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=lp4 sig_type=std_logic lab=n19,n18,n17,t4}
C {devices/lab_pin.sym} 660 30 0 0 {name=lm4 sig_type=std_logic lab=t5,n19,n18,n17}
C {devices/lab_pin.sym} 640 0 0 0 {name=lb4 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 0 0 {name=R5[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=lp5 sig_type=std_logic lab=n23,n22,n21,t5}
C {devices/lab_pin.sym} 800 30 0 0 {name=lm5 sig_type=std_logic lab=t6,n23,n22,n21}
C {devices/lab_pin.sym} 780 0 0 0 {name=lb5 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 940 0 0 0 {name=R6[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -30 0 0 {name=lp6 sig_type=std_logic lab=n27,n26,n25,t6}
C {devices/lab_pin.sym} 940 30 0 0 {name=lm6 sig_type=std_logic lab=t7,n27,n26,n25}
C {devices/lab_pin.sym} 920 0 0 0 {name=lb6 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 0 0 0 {name=R7[3:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=lp7 sig_type=std_logic lab=n31,n30,n29,t7}
C {devices/lab_pin.sym} 1080 30 0 0 {name=lm7 sig_type=std_logic lab=t8,n31,n30,n29}
C {devices/lab_pin.sym} 1060 0 0 0 {name=lb7 sig_type=std_logic lab=sub}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 160 0 0 {name=RD[7:0]
L=21
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 130 0 0 {name=ldp sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 100 190 0 0 {name=ldm sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 80 160 0 0 {name=ldb sig_type=std_logic lab=sub}
T {dummies (2 a row)} 130 200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=t0}
C {devices/iopin.sym} -100 -90 0 0 {name=p2 lab=t1}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} -100 -30 0 0 {name=p4 lab=t3}
C {devices/iopin.sym} -100 0 0 0 {name=p5 lab=t4}
C {devices/iopin.sym} -100 30 0 0 {name=p6 lab=t5}
C {devices/iopin.sym} -100 60 0 0 {name=p7 lab=t6}
C {devices/iopin.sym} -100 90 0 0 {name=p8 lab=t7}
C {devices/iopin.sym} -100 120 0 0 {name=p9 lab=t8}
C {devices/iopin.sym} -100 170 0 0 {name=p10 lab=sub}
