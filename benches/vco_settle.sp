wool_vco power-up: wool_ref's settling inside the converter, VDD from 0 V in 1 us and in 20 us
* Sources, code, options and time steps are those of vco_start.sp.
* Iw is read as the voltage across the DAC string, v(iw) - v(vref2).
* Iw, Vref2 and the window ripple by up to 0.5 % at the oscillator's period, so
* each is averaged over one settled period before it is held to the 0.1 % band.
* A settling time is the centre of the last period outside the band less the
* ramp, and 0 when the average is already inside the band at the ramp's end.
.option trtol=1 reltol=1e-4
.param tr = 1u
vdd vdd 0 pwl(0 0 {tr} {vdd})
vt5 t5 0 pwl(0 0 {tr} {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vin vin 0 1.0
xdut vdd 0 vin t5 t4 t3 t2 t1 t0 fout wool_vco

.control
set ok = 1
foreach ramp 1u 20u
  alterparam tr = $ramp
  reset
  let tstop = $ramp + 110u
  tran 10n $&tstop 0 50n
  let tramp = $ramp
  let tend = time[length(time) - 1]
  if tend < tramp + 109.9u
    let t_stop = 1e6 * (tend - tramp)
    echo "t_stop_$ramp = $&t_stop"
    set ok = 0
  end

  * FALSE ROOTS IN THE COMPARATORS
  * A node of either load string beyond the rails marks the resistor model's
  * false root.  The averages then end 1 us before it, and the run fails.
  let load_peak = 0
  let beyond = 0 * time
  foreach node xcn.rn1 xcn.rn4 xcn.rn7 xcn.rn11 xcn.rn14 xcn.rn17 xcp.rn1 xcp.rn4 xcp.rn7 xcp.rn11 xcp.rn14 xcp.rn17
    let node_peak = vecmax(abs(v(xdut.$node)))
    if node_peak > load_peak
      let load_peak = node_peak
    end
    let beyond = beyond + (abs(v(xdut.$node)) gt 3)
  end
  echo "load_peak_$ramp = $&load_peak"
  let t_false = tend
  if load_peak > 3
    let bad = beyond gt 0
    let t_false = vecmin(time * bad + 2 * tend * (1 - bad))
    let false_root = 1e6 * (t_false - tramp)
    echo "false_root_$ramp = $&false_root"
    set ok = 0
  end
  let t_used = t_false
  if t_false < tend
    let t_used = t_false - 1u
  end
  set t_used = "$&t_used"

  * EDGES AND F
  meas tran vtop max v(vdd)
  let half = vtop / 2
  let ta = tramp + 10u
  let tb = tramp + 20u
  let tc = tramp + 40u
  let tlate = t_used - 25u
  let edge = 0
  let r0a = 0
  let r0b = 0
  let r1a = 0
  let r1b = 0
  let r2a = 0
  let r2b = 0
  let rla = 0
  let rlb = 0
  meas tran edge when v(fout)=$&half rise=1 td=$&tramp
  meas tran r0a when v(fout)=$&half rise=1 td=$&ta
  meas tran r0b when v(fout)=$&half rise=9 td=$&ta
  meas tran r1a when v(fout)=$&half rise=1 td=$&tb
  meas tran r1b when v(fout)=$&half rise=9 td=$&tb
  meas tran r2a when v(fout)=$&half rise=1 td=$&tc
  meas tran r2b when v(fout)=$&half rise=9 td=$&tc
  meas tran rla when v(fout)=$&half rise=1 td=$&tlate
  meas tran rlb when v(fout)=$&half rise=3 td=$&tlate
  let first_edge = 1e6 * (edge - tramp) * (edge gt 0) - (edge le 0)
  let f10 = 8e-3 / (r0b - r0a + (r0b le r0a)) * (r0b gt r0a)
  let f20 = 8e-3 / (r1b - r1a + (r1b le r1a)) * (r1b gt r1a)
  let f40 = 8e-3 / (r2b - r2a + (r2b le r2a)) * (r2b gt r2a)
  echo "first_edge_$ramp = $&first_edge"
  echo "f10_$ramp = $&f10"
  echo "f20_$ramp = $&f20"
  echo "f40_$ramp = $&f40"
  if edge le 0
    set ok = 0
  end
  if f40 < 100
    set ok = 0
  end

  * AVERAGES OVER ONE PERIOD
  let span = floor((rlb - rla) / 20n) * (rlb gt rla) + (rlb le rla)
  set span = "$&span"
  linearize v(xdut.iw) v(xdut.vref2) v(xdut.vref1)
  let last = length(time) - 1
  if $t_used < time[last] - 10n
    let last = floor($t_used / 10n)
  end
  let span = $span
  let top = last - span
  let check = top - 1000
  let tramp = $ramp
  let int_iw = integ(v(xdut.iw) - v(xdut.vref2))
  let int_vref2 = integ(v(xdut.vref2))
  let int_window = integ(v(xdut.vref1) - v(xdut.vref2))
  let width = time[$&span,$&last] - time[0,$&top]
  let centre = (time[$&span,$&last] + time[0,$&top]) / 2
  let iw = (int_iw[$&span,$&last] - int_iw[0,$&top]) / width
  let vref2 = (int_vref2[$&span,$&last] - int_vref2[0,$&top]) / width
  let window = (int_window[$&span,$&last] - int_window[0,$&top]) / width

  foreach sig iw vref2 window
    * DRIFT OVER THE LAST 10 US
    let final = {$sig}[$&top]
    let drift = 100 * abs({$sig}[$&check] / final - 1)
    echo "drift_{$sig}_$ramp = $&drift"
    if drift > 0.005
      set ok = 0
    end

    * SETTLING INTO 0.1 %
    let tout = vecmax(centre * (abs({$sig} / final - 1) gt 1e-3))
    if tout < tramp
      let tout = tramp
    end
    let settle = 1e6 * (tout - tramp)
    echo "settle_{$sig}_$ramp = $&settle"
    if tout > centre[$&top] - 20u
      set ok = 0
    end
  end
end

setplot const
let vco_settle = $ok
print vco_settle
.endc
.end
