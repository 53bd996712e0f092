wool_ref power-up: VDD from 0 V in 1 us and in 1 ms, no .ic or nodeset, and a supply cut after the 1 us ramp
* Iw is read as the window voltage on the load, because the current of a 0 V source
* shows time-step glitches of a few percent.
.param tr = 1u
* the cut: VDD falls in 1 us from tc, stays at 0 V for 20 us and returns in 1 us
.param tc = 1
* Gear integration: the trapezoidal rule rings on the high-impedance output nodes.
* rshunt (1e13 Ohm on every node) against the resistor model's runaway roots.
* VDD is 0 V at t = 0, so every node is too: uic starts the transient there.
* An operating point at t = 0 put e8 at -3.8e8 V in one mismatch sample, a
* root of the resistor model's body at a field no device can see.
.option method=gear rshunt=1e13
vdd vdd 0 pwl(0 0 {tr} {vdd} {tc} {vdd} {tc + 1u} 0 {tc + 21u} 0 {tc + 22u} {vdd})
xref vdd 0 iwp vref2 ibp ibn ibv wool_ref
viw iwp iw 0
xload iw t1 t2 t3 t4 t5 t6 t7 vref2 0 wool_res_array
vbp ibp 0 0.6
vbn ibn 0 0.6
vbv ibv 0 0.6

.control
set ok = 1
set again = 0
foreach ramp 1u 1m
  alterparam tr = $ramp
  let tend = $ramp + 200u
  alterparam tc = 1
  if $ramp = 1u
    alterparam tc = $&tend
  end
  reset
  let tstop = tend
  if $ramp = 1u
    let tstop = tend + 222u
  end
  tran 0.2u $&tstop 0 1u uic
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

  * after the cut: from 100 us after VDD is back, within 1 % of the window
  * before it
  if $ramp = 1u
    let tback = tend + 122u
    meas tran wmax max window from=$&tback to=$&tstop
    meas tran wmin min window from=$&tback to=$&tstop
    echo cut max $&wmax min $&wmin
    let good = 0
    let good = vfinal ge 0.1 and wmax le vfinal * 1.01 and wmin ge vfinal * 0.99
    if good
      set again = 1
    end
  end
end
setplot const
let ref_start = $ok
let ref_restart = $again
print ref_start
print ref_restart
.endc
.end
