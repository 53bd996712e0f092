wool_comp_p offset bench: the DC threshold less ref, for the mismatch samples
* The sweeps of benches/comp_p.sp at the corner and at the bias of its Vin = 1.0 V
* ramp.  A sample's offset can be tens of mV, so the sweeps reach further than
* the corner bench's: 4 mV steps over +-200 mV, then 200 uV steps over +-5 mV and
* 10 uV steps over +-300 uV of the first crossing of out through VDD/2.
.include $ROOT/benches/conditions.inc
.param vref = 0.4
vdd vdd 0 {vdd}
vr ref 0 {vref}
vc vc 0 {vref}
iib 0 ib {ib_ratio * vin_fs / ib_r + ib_floor}
xdut vdd 0 vc ref ib out wool_comp_p
cl out 0 {c_load}
btemp tk 0 v=temper
.option method=gear

.control
setplot const
foreach name vh vref ibt lo hi vth
  let $name = 0
end
op
let const.vh = v(vdd) / 2
let const.vref = v(ref)
let const.ibt = const.ib_ratio * const.vin_fs / const.ib_r + const.ib_floor * (v(tk) + 273.15) / const.ib_tnom
alter iib dc = $&const.ibt
let const.lo = const.vref - 0.2
let const.hi = const.vref + 0.2
dc vc $&const.lo $&const.hi 0.004
meas dc vth0 when v(out)=$&const.vh cross=1
let const.lo = vth0 - 0.005
let const.hi = vth0 + 0.005
dc vc $&const.lo $&const.hi 0.0002
meas dc vth1 when v(out)=$&const.vh cross=1
let const.lo = vth1 - 0.0003
let const.hi = vth1 + 0.0003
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
