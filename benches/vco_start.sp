wool_vco power-up: VDD from 0 V in 1 us and in 20 us, no .ic or nodeset
* Vin 1.0 V and code 32 (trim5 follows VDD, the other bits low).  fout's
* frequency over three periods from 25 us after the ramp is held against the
* same from 45 us after it; vco_start is 1 when both ramps give a pair
* within 1 % and a frequency above 100 kHz.  Both spans run at the same
* step, so the step's error is common to them.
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
  let ta = $ramp + 25u
  let tb = $ramp + 45u
  let tend = $ramp + 62u
  tran 10n $&tend 0 50n
  meas tran a1 when v(fout)=0.8 rise=1 td=$&ta
  meas tran a4 when v(fout)=0.8 rise=4 td=$&ta
  meas tran b1 when v(fout)=0.8 rise=1 td=$&tb
  meas tran b4 when v(fout)=0.8 rise=4 td=$&tb
  let fa = 3 / (a4 - a1)
  let fb = 3 / (b4 - b1)
  echo ramp $ramp f25us $&fa f45us $&fb
  if abs(fa / fb - 1) > 0.01
    set ok = 0
  end
  if fb < 100k
    set ok = 0
  end
end
setplot const
let vco_start = $ok
print vco_start
.endc
.end
