* A garbled wool_res_array netlist: a unit's length is no number.
.subckt wool_res_array t0 t1 sub
X0 t0 t1 sub sky130_fd_pr__res_xhigh_po_1p41 l=2x
.ends wool_res_array
