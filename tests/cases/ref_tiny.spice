* a wool_ref stand-in: R1 of two devices, R2 of one
.subckt wool_ref vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i
XR1a r1_n1 eb vss sky130_fd_pr__res_xhigh_po_1p41 L=41.835 mult=1 m=1
XR1b e8 r1_n1 vss sky130_fd_pr__res_xhigh_po_1p41
+ L=41.835 mult=1 m=1
XR2 ec vss vss sky130_fd_pr__res_xhigh_po_1p41 L=48.38 mult=1 m=1
XM1 pg vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 m=1
.ends
