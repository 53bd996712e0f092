* Resistor lines in the form Magic extracts them: three units from vr to vss
* and one from vr to cz, as the Rz string hangs off vr.
.subckt wool_v2i vdd vss vin vc s1 s2 ib ib_comp_n ib_comp_p vr
X1 vr a vss sky130_fd_pr__res_xhigh_po_1p41 l=21
X2 b a vss sky130_fd_pr__res_xhigh_po_1p41 l=21
X3 b vss vss sky130_fd_pr__res_xhigh_po_1p41 l=10.5
X4 vr cz vss sky130_fd_pr__res_xhigh_po_0p35 l=11.665
X5 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=21
.ends
