* wool_pnp_cc8 with a garbled PNP line (a bad m) on line 4.
.subckt wool_pnp_cc8 e1 e8 b c
X0 c b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8x
.ends wool_pnp_cc8
