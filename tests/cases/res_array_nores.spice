* A wool_res_array netlist with no resistor line, only wiring capacitors.
.subckt wool_res_array t0 t1 sub
Cw0 t0 sub 1.2e-15
Cw1 t1 sub 1.1e-15
.ends wool_res_array
