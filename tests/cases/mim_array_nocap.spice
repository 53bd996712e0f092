* An extracted netlist that lost its devices: wiring only.
.subckt wool_mim_array top bot
Cw0 bot top 3.1851e-13
.ends wool_mim_array
