wool_ref power-up: VDD from 0 V in 1 us and in 1 ms, no .ic or nodeset
* Iw is read as the window voltage on the load, because the current of a 0 V source
* shows time-step glitches of a few percent.
.param tr = 1u
* Gear integration: the trapezoidal rule rings on the high-impedance output nodes.
* rshunt (1e13 Ohm on every node) against the resistor model's runaway roots.
* VDD is 0 V at t = 0, so every node is too: uic starts the transient there.
* An operating point at t = 0 put e8 at -3.8e8 V in one mismatch sample, a
* root of the resistor model's body at a field no device can see.
.option method=gear rshunt=1e13
vdd vdd 0 pwl(0 0 {tr} {vdd})
xref vdd 0 iwp vref2 ibp ibn ibv wool_ref
viw iwp iw 0
xload iw t1 t2 t3 t4 t5 t6 t7 vref2 0 wool_res_array
vbp ibp 0 0.6
vbn ibn 0 0.6
vbv ibv 0 0.6

.control
set ok = 1
foreach ramp 1u 1m
  alterparam tr = $ramp
  reset
  let tend = $ramp + 200u
  tran 0.2u $&tend 0 1u uic
  let t100 = $ramp + 100u
  let window = v(iw) - v(vref2)
  meas tran vfinal find window at=$&tend
  meas tran vmax max window from=$&t100 to=$&tend
  meas tran vmin min window from=$&t100 to=$&tend
  echo ramp $ramp window $&vfinal max $&vmax min $&vmin
  if vfinal < 0.1
    set ok = 0
  end
  if vfinal > 1
    set ok = 0
  end
  if vmax > vfinal * 1.01
    set ok = 0
  end
  if vmin < vfinal * 0.99
    set ok = 0
  end
end
setplot const
let ref_start = $ok
print ref_start
.endc
.end
