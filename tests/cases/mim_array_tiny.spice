* A tiny hand-made netlist in the form of Magic's extraction of wool_mim_array:
* two active 10 x 10 um units (one of them m=2), a 5 x 8 um unit between top
* and bot, a shorted dummy, and wiring capacitors.
.subckt wool_mim_array top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 top bot sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10 m=2
X2 bot bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 bot top sky130_fd_pr__cap_mim_m3_1 w=5u l=8
Cw0 bot top 1.5e-14
Cw1 bot untied_substrate 2f
Rsubstrate untied_substrate 0 1m
.ends wool_mim_array
