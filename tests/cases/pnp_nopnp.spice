* An extracted-looking netlist of wool_pnp_cc8 with no PNP device line.
.subckt wool_pnp_cc8 e1 e8 b c
C0 e1 c 1.5f
R0 e8 b 1k
.ends wool_pnp_cc8
