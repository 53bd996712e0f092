* A tiny hand-made netlist in the form of Magic's extraction of wool_pnp_cc8:
* one unit on e1, eight on e8 (one line of m=4, one with a continuation and
* m=2, two plain), two shorted dummies, and a wiring capacitor.
.subckt wool_pnp_cc8 e1 e8 b c
X0 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4
X1 c c c sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 c b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 c b e8
+ sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2
X4 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 c c c sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 e1 c 1.5f
.ends wool_pnp_cc8
