* a wool_ref stand-in with a resistor line of one terminal
.subckt wool_ref vdd vss iw vref2 ib_comp_p ib_comp_n ib_v2i
XR1a eb sky130_fd_pr__res_xhigh_po_1p41 L=41.835 mult=1 m=1
.ends
