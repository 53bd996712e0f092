* a wool_ref stand-in whose R1 ends on vss, not on e8
.subckt wool_ref vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i
XR1a r1_n1 eb vss sky130_fd_pr__res_xhigh_po_1p41 L=41.835 mult=1 m=1
XR1b vss r1_n1 vss sky130_fd_pr__res_xhigh_po_1p41 L=41.835 mult=1 m=1
.ends
