wool_comp_n offset bench: the DC threshold less ref, for the mismatch samples
* The same sweeps as benches/comp_n.sp at the corner: 2 mV steps over +-60 mV,
* then 100 uV steps over +-1.2 mV and 10 uV steps over +-150 uV of the first
* crossing of out through VDD/2.
.param vref = 0.9
vdd vdd 0 {vdd}
vr ref 0 {vref}
vc vc 0 {vref}
iib 0 ib 160n
xdut vdd 0 vc ref ib out wool_comp_n
cl out 0 2.373f
.option method=gear

.control
setplot const
foreach name vh vref lo hi vth
  let $name = 0
end
op
let const.vh = v(vdd) / 2
let const.vref = v(ref)
let const.lo = const.vref - 0.06
let const.hi = const.vref + 0.06
dc vc $&const.lo $&const.hi 0.002
meas dc vth0 when v(out)=$&const.vh cross=1
let const.lo = vth0 - 0.0012
let const.hi = vth0 + 0.0012
dc vc $&const.lo $&const.hi 0.0001
meas dc vth1 when v(out)=$&const.vh cross=1
let const.lo = vth1 - 0.00015
let const.hi = vth1 + 0.00015
dc vc $&const.lo $&const.hi 0.00001
meas dc vthm when v(out)=$&const.vh cross=1
* a measure that fails leaves the sentinel, and the figure unprinted
let const.vth = -1
let const.vth = vthm
setplot const
if vth > 0
  let comp_vos = (vth - vref) * 1000
  print comp_vos
else
  echo comp offset bench: no threshold found, so no figure is printed
end
.endc
.end
