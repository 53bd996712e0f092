wool_ref bench: window on a string load, Vref2, supply and temperature
* Iw runs through the load into Vref2, as it will through the DAC string.
* Bias outputs sink into 0.6 V, about a comparator's NMOS diode.
vdd vdd 0 {vdd}
xref vdd 0 iwp vref2 ibp ibn ibv wool_ref
viw iwp iw 0
xload iw t1 t2 t3 t4 t5 t6 t7 vref2 0 wool_res_array
vbp ibp 0 0.6
vbn ibn 0 0.6
vbv ibv 0 0.6

* The start-up latch and the core's zero-current state give the DC solution more than one
* root, so every op starts from the running core, by gmin stepping (a Newton start
* overflowed in one mismatch sample).  rshunt (1e13 Ohm on every node, under 0.2 pA)
* rules out false roots in which a node ran to -1e8 V through the resistor model.
.option noopiter rshunt=1e13
.nodeset v(xref.h)={vdd} v(xref.g)=0 v(xref.pg)={vdd-0.45} v(xref.pc)={vdd-0.45}
+ v(xref.ea)=0.65 v(xref.eb)=0.65 v(xref.ec)=0.65

.control
* older model set's resistor TC (sizing/design.json, tc.older)
set tc1 = -1.45862e-3
set tc2 = 2.67911e-6

* AT THE CORNER
op
let window = v(iw) - v(vref2)
let idd = -i(vdd) - i(viw) - i(vbp) - i(vbn) - i(vbv)
set ref_window = $&window
let vref2 = v(vref2)
set ref_vref2 = $&vref2
set ref_idd = $&idd
let iw = i(viw)
set ref_iw = $&iw
let ib = i(vbp)
set ref_ib = $&ib

* SUPPLY
* A sweep, not three ops: an op at 1.98 V after one at 1.62 V converged to a
* false root in one mismatch sample (a node at -3e8 V).  The sweep can land
* on one too (ff, 125 C, 1.62 V, at 1.80 V), so a sweep with a point off
* 0 to 1 V is run again from 1.98 V down, and a second miss leaves the
* figure unprinted, which voids the run.
dc vdd 1.62 1.98 0.06
let window = v(iw) - v(vref2)
let bad = (vecmin(window) lt 0) + (vecmax(window) gt 1)
let vlow = window[0]
let vmid = window[3]
let vhigh = window[6]
if bad > 0
  dc vdd 1.98 1.62 -0.06
  let window = v(iw) - v(vref2)
  let bad = (vecmin(window) lt 0) + (vecmax(window) gt 1)
  let vlow = window[6]
  let vmid = window[3]
  let vhigh = window[0]
end
set vlow = $&vlow
set vmid = $&vmid
set vhigh = $&vhigh
set supply_bad = $&bad
echo supply $vlow $vmid $vhigh

* TEMPERATURE
* separate ops: a dc sweep of temp would gmin-step at each of its points
option temp = 27
op
let window = v(iw) - v(vref2)
set v27 = $&window
set worst = 0
set temp_bad = 0
if window lt 0 | window gt 1
  set temp_bad = 1
end
foreach t -40 -10 60 90 125
  option temp = $t
  op
  let dt = $t - 27
  let serr = ((v(iw) - v(vref2)) * (1 + $tc1 * dt + $tc2 * dt * dt) / $v27 - 1) * 100
  let err = abs(serr)
  if (v(iw) - v(vref2)) lt 0 | (v(iw) - v(vref2)) gt 1
    let err = 1e6
    set temp_bad = 1
  end
  echo T $t err $&serr
  if err > $worst
    set worst = $&err
  end
end

setplot const
let ref_window = $ref_window
let ref_vref2 = $ref_vref2
let ref_idd = $ref_idd * 1e6
let ref_iw = $ref_iw * 1e9
let ref_ib = $ref_ib * 1e9
let ref_window_tc = $worst
print ref_window ref_vref2 ref_idd ref_iw ref_ib ref_window_tc
if $supply_bad eq 0
  let ref_window_supply = abs($vhigh - $vlow) / $vmid * 100
  print ref_window_supply
else
  echo ref: both supply sweeps left 0 to 1 V, so ref_window_supply is not printed
end
.endc
.end
