* wool_pnp_cc8 with a PNP line of two terminals on line 3.
.subckt wool_pnp_cc8 e1 e8 b c
X0 b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends wool_pnp_cc8
