* A garbled device line: the width is no number.
.subckt wool_mim_array top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=1x0
.ends wool_mim_array
