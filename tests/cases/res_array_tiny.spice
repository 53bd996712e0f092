* A tiny hand-made netlist in the form of Magic's extraction of wool_res_array:
* three 1.41 x 21 um units from t0 to t1 (one line continued), a shorted
* dummy, a 0.69 x 4 um unit from t1 to t2, and
* wiring capacitors.
.subckt wool_res_array t0 t1 t2 sub
X0 t0 n1 sub sky130_fd_pr__res_xhigh_po_1p41 l=21
X1 n1 n2 sub sky130_fd_pr__res_xhigh_po_1p41
+ l=21
X2 sub sub sub sky130_fd_pr__res_xhigh_po_1p41 l=21
X3 t1 n2 sub sky130_fd_pr__res_xhigh_po_1p41 l=21
X4 t1 t2 sub sky130_fd_pr__res_xhigh_po_0p69 l=4
Cw0 t0 sub 1.2e-15
Cw1 n1 n2 3e-17
.ends wool_res_array
