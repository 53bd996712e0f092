wool_v2i bench: copy ratios, match, leakage, supply current, switch charge
* Vc is held by vcs at vhold (0.38 or 1.13 V, the ends of its swing).  A ratio
* is I R / Vin, where R is the extracted string as seen from vr: 0.5 uA forced
* into vr with Vin = 0, so that the op-amp shuts the driver off.
* ib: a bench source stands in for wool_ref's ib_v2i, PTAT as that port is.
* Switch charge: C dV is the timing array's 5.264 pF (the extraction included)
* times the nominal window of 0.478 V (sizing/design.json, full_scale).
* The comparators' bias copies sink into 0.6 V, about a comparator's NMOS diode.
.include $ROOT/benches/conditions.inc
.param vhold = 0.75
vdd vdd 0 {vdd}
vin vin 0 0.5
vcs vc 0 {vhold}
vs1 s1 0 {vdd}
* breakpoints every 0.2 ns over each switch edge of the switch-charge run, so
* that meas integ sees the edge's current on equal steps
vgrid grid 0 pwl(0 0 1.9998u 0 2.0000u 0 2.0002u 0 2.0004u 0 2.0006u 0 2.0008u 0 2.0010u
+ 0 2.0012u 0 2.0014u 0 2.0016u 0 2.0018u 0 2.0020u 0 2.0022u 0 2.0024u 0 2.0026u 0
+ 2.0028u 0 2.0030u 0 2.0032u 0 2.0034u 0 2.0036u 0 2.0038u 0 2.0040u 0 2.0042u 0
+ 2.0044u 0 6.9998u 0 7.0000u 0 7.0002u 0 7.0004u 0 7.0006u 0 7.0008u 0 7.0010u 0
+ 7.0012u 0 7.0014u 0 7.0016u 0 7.0018u 0 7.0020u 0 7.0022u 0 7.0024u 0 7.0026u 0
+ 7.0028u 0 7.0030u 0 7.0032u 0 7.0034u 0 7.0036u 0 7.0038u 0 7.0040u 0 7.0042u 0
+ 7.0044u 0 10u 0)
vs2 s2 0 0
iib 0 ib {ib_v2i}
ifr 0 vr 0
vbcn ibcn 0 0.6
vbcp ibcp 0 0.6
xdut vdd 0 vin vc s1 s2 ib ibcn ibcp vr wool_v2i
* the simulator's temperature as a voltage
btemp tk 0 v=temper
* rshunt (1e13 Ohm on every node) keeps the sweeps off a false root of the
* resistor model that a sweep at fs_hot ran into
.option method=gear rshunt=1e13

.control
* Every number the loops keep lives in the const plot, made here first: a
* vector of another plot can be set there only if it exists already.
setplot const
foreach name vnom tcorner vhold ibt rstring m vs bad leak idd1 idd2 q1 q2 vrleak vridd1 vridd2 headroom hbad hia hib hva hvb
  let $name = 0
end
foreach name ich idis vrch vrdis icn icp
  let $name = vector(10) * 0
end
foreach name ich05 idis05 vrch05 vrdis05
  let $name = vector(3) * 0
end
op
let const.vnom = v(vdd)
let const.tcorner = v(tk)
let const.vhold = v(vc)
let const.ibt = const.ib_v2i * (const.tcorner + 273.15) / const.ib_tnom
alter iib dc = $&const.ibt

* R: 0.5 uA into vr, Vin at 0 so the driver is off
alter vin dc = 0
alter ifr dc = 0.5u
op
let const.rstring = v(vr) / 0.5e-6
alter ifr dc = 0
alter vin dc = 0.5

* ratios: Vin 0.1 to 1.0 V, charging and then discharging, at the corner's
* supply and at 1.62 and 1.98 V
let const.m = 0
repeat 3
  let const.vs = const.vnom
  if const.m eq 1
    let const.vs = 1.62
  end
  if const.m eq 2
    let const.vs = 1.98
  end
  alter vdd dc = $&const.vs
  alter vs1 dc = $&const.vs
  alter vs2 dc = 0
  dc vin 0.1 1.0 0.1
  let const.ich05[const.m] = -i(vcs)[4]
  let const.vrch05[const.m] = v(vr)[4]
  if const.m eq 0
    let const.ich = -i(vcs)
    let const.vrch = v(vr)
    let const.icn = i(vbcn)
    let const.icp = i(vbcp)
  end
  alter vs1 dc = 0
  alter vs2 dc = $&const.vs
  dc vin 0.1 1.0 0.1
  let const.idis05[const.m] = i(vcs)[4]
  let const.vrdis05[const.m] = v(vr)[4]
  if const.m eq 0
    let const.idis = i(vcs)
    let const.vrdis = v(vr)
  end
  let const.m = const.m + 1
end
alter vdd dc = $&const.vnom

* both switches off at Vin = 0.1 V
alter vin dc = 0.1
alter vs1 dc = 0
alter vs2 dc = 0
op
let const.leak = abs(i(vcs))
let const.vrleak = v(vr)

* supply current at Vin = 1.0 V in either state, the comparators' bias copies
* included; ib comes from the bench.  Each point at 1.0 V is reached by a
* sweep from 0.1 V, because a lone op there found a false root of the
* resistor model (vr at 2.89 V, fs_hot)
alter vs1 dc = $&const.vnom
dc vin 0.1 1.0 0.1
let const.idd1 = -i(vdd)[9]
let const.vridd1 = v(vr)[9]
alter vs1 dc = 0
alter vs2 dc = $&const.vnom
dc vin 0.1 1.0 0.1
let const.idd2 = -i(vdd)[9]
let const.vridd2 = v(vr)[9]

alter vin dc = 0.5
alter vs1 dc = $&const.vnom
alter vs2 dc = 0

* switch charge: s1 and s2 swap at 2 us (charge to discharge) and 7 us
* (back), the 100 kHz half period cut short to 5 us; each edge's charge is
* what flows into Vc over 0.2 us before to 3 us after it, less the DC
* currents of the sweep at Vin = 0.5 V
alter @vs1[pwl] = [ 0 $&const.vnom 2u $&const.vnom 2.002u 0 7u 0 7.002u $&const.vnom 10u $&const.vnom ]
alter @vs2[pwl] = [ 0 0 2u 0 2.002u $&const.vnom 7u $&const.vnom 7.002u 0 10u 0 ]
tran 2n 10u 0 2n
meas tran qa integ i(vcs) from=1.8u to=5u
meas tran qb integ i(vcs) from=6.8u to=10u
let const.q1 = qa
let const.q2 = qb

* HEADROOM
* the charge source at 1.62 V and Vin = 1.0 V, Vc held at 0.75 V and then at
* vc_top, at both temperature ends; the temperature is the corner's again after
alter @vs1[pwl] = [ 0 1.62 1u 1.62 ]
alter @vs2[pwl] = [ 0 0 1u 0 ]
alter vdd dc = 1.62
foreach t -40 125
  option temp = $t
  let ibt = const.ib_v2i * ($t + 273.15) / const.ib_tnom
  alter iib dc = $&ibt
  alter vcs dc = 0.75
  dc vin 0.1 1.0 0.1
  let const.hia = -i(vcs)[9]
  let const.hva = v(vr)[9]
  alter vcs dc = $&const.vc_top
  dc vin 0.1 1.0 0.1
  let const.hib = -i(vcs)[9]
  let const.hvb = v(vr)[9]
  if (abs(const.hva - 1.0) > 5e-3) | (abs(const.hvb - 1.0) > 5e-3)
    let const.hbad = 1
  end
  let loss = abs(const.hib / const.hia - 1) * 100
  echo headroom T $t Ich $&const.hia at vc_top $&const.hib loss $&loss % vr $&const.hva $&const.hvb
  if loss > const.headroom
    let const.headroom = loss
  end
end
let tnow = const.tcorner
option temp = $&tnow
alter iib dc = $&const.ibt
alter vdd dc = $&const.vnom

setplot const
* a point whose vr is off Vin by more than 5 mV, in a sweep at any of the
* three supplies or in the operating points of leak and idd, is a failed
* solution, not a figure
let vin_pts = vector(10) * 0.1 + 0.1
let okch = abs(vrch - vin_pts)
let okdis = abs(vrdis - vin_pts)
let okch05 = abs(vrch05 - 0.5)
let okdis05 = abs(vrdis05 - 0.5)
if (vecmax(okch) > 5e-3) | (vecmax(okdis) > 5e-3) | (vecmax(okch05) > 5e-3) | (vecmax(okdis05) > 5e-3) | (rstring < 1e3)
  let bad = 1
end
if (abs(vrleak - 0.1) > 5e-3) | (abs(vridd1 - 1.0) > 5e-3) | (abs(vridd2 - 1.0) > 5e-3)
  let bad = 1
end
let rch = abs(ich) * rstring / vin_pts
let rdis = abs(idis) * rstring / vin_pts
let meanch = mean(rch)
let meandis = mean(rdis)
let spreadch = (vecmax(rch) - vecmin(rch)) / meanch * 100
let spreaddis = (vecmax(rdis) - vecmin(rdis)) / meandis * 100
let v2i_ratio_lin = spreadch
if spreaddis > spreadch
  let v2i_ratio_lin = spreaddis
end
let v2i_ratio = abs((meanch + meandis) / 2 - 1) * 100
let diffch = abs(rch[9] - rch[4]) / meanch * 100
let diffdis = abs(rdis[9] - rdis[4]) / meandis * 100
let v2i_ratio_diff = diffch
if diffdis > diffch
  let v2i_ratio_diff = diffdis
end
let supch = abs(ich05[2] - ich05[1]) / abs(ich05[0]) * 100
let supdis = abs(idis05[2] - idis05[1]) / abs(idis05[0]) * 100
let v2i_ratio_supply = supch
if supdis > supch
  let v2i_ratio_supply = supdis
end
let v2i_match = abs(abs(ich[4]) - abs(idis[4])) / abs(ich[4]) * 100
let v2i_leak = leak / abs(ich[0]) * 100
* at Vin = 1.0 V the converter charges and discharges for equal times
let v2i_idd = (idd1 + idd2) / 2 * 1e6
let v2i_idd_peak = idd1 * 1e6
if idd2 > idd1
  let v2i_idd_peak = idd2 * 1e6
end
let cdv = 5.264e-12 * 0.478
let v2i_q_fall = (q1 - (abs(ich[4]) * 0.2e-6 - abs(idis[4]) * 3e-6)) / cdv * 100
let v2i_q_rise = (q2 - (-abs(idis[4]) * 0.2e-6 + abs(ich[4]) * 3e-6)) / cdv * 100
let v2i_r_kohm = rstring / 1e3
let v2i_ich05_na = abs(ich[4]) * 1e9
* the comparators' bias against its design, ib_ratio Vin / R
let rcn = icn * rstring / vin_pts / ib_ratio
let rcp = icp * rstring / vin_pts / ib_ratio
let errcn = abs(rcn - 1)
let errcp = abs(rcp - 1)
let v2i_bias_ratio = vecmax(errcn) * 100
if vecmax(errcp) > vecmax(errcn)
  let v2i_bias_ratio = vecmax(errcp) * 100
end
let v2i_ich_compliance = headroom
if bad eq 0
  print v2i_ratio_lin v2i_ratio v2i_ratio_diff v2i_ratio_supply v2i_match v2i_leak
  print v2i_idd v2i_idd_peak v2i_q_fall v2i_q_rise v2i_r_kohm v2i_ich05_na
  print v2i_bias_ratio
  print rch rdis
else
  echo v2i bench: the string R or a sweep point's vr was not found, so no figure is printed
end
if (bad eq 0) & (hbad eq 0)
  print v2i_ich_compliance
end
if hbad ne 0
  echo v2i bench: vr left Vin in a headroom point, so v2i_ich_compliance is not printed
end
.endc
.end
