wool_comp_n bench: delay shares on Vc ramps, threshold, supply current, charge at Vc
* Vc ramps up through the threshold at the converter's own slopes.  td runs from
* Vc crossing the DC threshold to out crossing VDD/2, and a share is 4 td f x 100
* in %.  Each ramp has the comparator bias of its own Vin, and its threshold is
* found at that bias, supply and temperature.
.include $ROOT/benches/conditions.inc
.param vref = 0.9
vdd vdd 0 {vdd}
vr ref 0 {vref}
vc vc 0 {vref}
iib 0 ib {ib_ratio * vin_fs / ib_r + ib_floor}
xdut vdd 0 vc ref ib out wool_comp_n
cl out 0 {c_load}
* the simulator's temperature as a voltage
btemp tk 0 v=temper
.option method=gear

.control
* Every number the loops keep lives in the const plot, made here first: a
* vector of another plot can be set there only if it exists already.
setplot const
foreach name dir vnom tcorner vref k r vs ts vin ibt ibfs ibhalf vh lo hi vth vthfs s t0 tstop v0 v1 idd_idle idd_on ttop tend qup qdown bad tc
  let $name = 0
end
foreach name vsup tsup vthv td1v td2v
  let $name = vector(9) * 0
end
* 1: Vc rises through the threshold (N input); the P bench has -1
op
let const.dir = 1
let const.vnom = v(vdd)
let const.tcorner = v(tk)
let const.vref = v(ref)
* passes 0 to 8: the corner; 1.62 and 1.98 V at the corner's temperature; -40,
* -10, 27, 60, 90 and 125 C at the corner's supply
let const.vsup = const.vsup + const.vnom
let const.vsup[1] = 1.62
let const.vsup[2] = 1.98
let const.tsup = const.tsup + const.tcorner
let const.tsup[3] = -40
let const.tsup[4] = -10
let const.tsup[5] = 27
let const.tsup[6] = 60
let const.tsup[7] = 90
let const.tsup[8] = 125
let const.k = 0
repeat 9
  let const.vs = const.vsup[const.k]
  let const.ts = const.tsup[const.k]
  alter vdd dc = $&const.vs
  option temp = $&const.ts
  let const.vh = const.vs / 2

  * ramp 1 at Vin = 1.0 V in pass 0 only, ramp 2 at Vin = 0.5 V in every pass
  let const.r = 1
  repeat 2
    if (const.k eq 0) | (const.r eq 2)
      let const.vin = const.vin_fs
      let const.s = const.slope_fs
      if const.r eq 2
        let const.vin = const.vin_half
        let const.s = const.slope_half
      end
      let const.ibt = const.ib_ratio * const.vin / const.ib_r + const.ib_floor * (const.ts + 273.15) / const.ib_tnom
      alter iib dc = $&const.ibt

      * threshold at this ramp's bias
      let const.lo = const.vref - 0.06
      let const.hi = const.vref + 0.06
      * The supply and temperature passes moved the threshold by 0.64 mV at
      * most in run C1 (doc/ci.md, 160 nA bias), so their first sweep keeps to
      * +-10 mV of pass 0's at the same Vin.
      if const.k > 0
        let const.lo = const.vthv[0] - 0.01
        let const.hi = const.vthv[0] + 0.01
      end
      * The threshold comes from three sweeps of 2 mV, 100 uV and 10 uV steps,
      * each over two steps of the one before round its crossing.  The DC points
      * are most of the bench's CPU, and a search takes 117 of them (67 in the
      * supply and temperature passes) where one sweep of 1 mV and one of 10 uV
      * over +-1 mV took 322.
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
      * a measure that fails leaves its sentinel, and the figures unprinted
      let const.vth = -1
      let const.vth = vthm
      if const.vth < 0
        let const.bad = 1
      end
      if const.r eq 2
        let const.vthv[const.k] = const.vth
      end

      * supply current at the corner and Vin = 1.0 V
      if (const.k eq 0) & (const.r eq 1)
        let const.vthfs = const.vth
        let const.ibfs = const.ibt
        * idle: 50 mV on the side where Vc spends the period; on: 50 mV past
        let const.lo = const.vth - const.dir * 0.05
        let const.hi = const.vth + const.dir * 0.05
        alter vc dc = $&const.lo
        op
        let const.idd_idle = -i(vdd)
        alter vc dc = $&const.hi
        op
        let const.idd_on = -i(vdd)
      end
      if (const.k eq 0) & (const.r eq 2)
        let const.ibhalf = const.ibt
      end

      * the ramp starts 30 mV before the threshold and crosses it at t0
      let const.t0 = 0.03 / const.s
      let const.tstop = const.t0 + 300e-9
      let const.v0 = const.vth - const.dir * 0.03
      let const.v1 = const.vth + const.dir * const.s * 300e-9
      alter vc dc = $&const.v0
      alter @vc[pwl] = [ 0 $&const.v0 $&const.tstop $&const.v1 ]
      tran 0.5n $&const.tstop 0 0.5n
      meas tran tcross when v(out)=$&const.vh rise=1
      let const.tc = -1
      let const.tc = tcross
      if const.tc <= const.t0
        let const.bad = 1
      end
      if const.r eq 1
        let const.td1v[const.k] = const.tc - const.t0
      else
        let const.td2v[const.k] = const.tc - const.t0
      end
    end
    let const.r = const.r + 1
  end
  let const.k = const.k + 1
end

* charge drawn from Vc over its range, 0.38 to 1.13 V and back, on the full
* scale ramp and its bias
alter vdd dc = $&const.vnom
option temp = $&const.tcorner
alter iib dc = $&const.ibfs
let const.ttop = 0.75 / const.slope_fs
let const.tend = 2 * const.ttop
alter vc dc = 0.38
alter @vc[pwl] = [ 0 0.38 $&const.ttop 1.13 $&const.tend 0.38 ]
tran 1n $&const.tend 0 1n
meas tran qupm integ i(vc) from=0 to=$&const.ttop
meas tran qdownm integ i(vc) from=$&const.ttop to=$&const.tend
let const.qup = -1
let const.qdown = -1
let const.qup = abs(qupm)
let const.qdown = abs(qdownm)
if (const.qup < 0) | (const.qdown < 0)
  let const.bad = 1
end

setplot const
let comp_share_fs = 4 * td1v[0] * f_fs * 100
let share_half = 4 * td2v * f_half * 100
let comp_share_diff = abs(comp_share_fs - share_half[0])
let comp_share_supply = abs(share_half[2] - share_half[1])
let tshare = share_half[3,8]
let comp_share_temp = vecmax(tshare) - vecmin(tshare)
let comp_vth_supply = abs(vthv[2] - vthv[1]) * 1000
let comp_vos = (vthfs - vref) * 1000
* mean over a period at Vin = 1.0 V: Vc is past the threshold for 2 td, the
* overshoot and its return
let comp_idd = (idd_idle + (idd_on - idd_idle) * 2 * td1v[0] * f_fs) * 1e6
let comp_idd_on = idd_on * 1e6
let comp_cin = qup / 0.75 * 1e15
if qdown > qup
  let comp_cin = qdown / 0.75 * 1e15
end
let comp_td_fs = td1v[0] * 1e9
let comp_td_half = td2v[0] * 1e9
let comp_ib_fs = ibfs * 1e6
let comp_ib_half = ibhalf * 1e6
if bad eq 0
  print comp_td_fs comp_td_half comp_share_fs comp_share_diff comp_share_supply comp_share_temp
  print comp_vth_supply comp_vos comp_idd comp_idd_on comp_cin comp_ib_fs comp_ib_half
  print share_half vthv
else
  echo comp bench: a threshold, crossing or charge was not found, so no figure is printed
end
.endc
.end
