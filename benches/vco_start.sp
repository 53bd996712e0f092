wool_vco power-up: VDD from 0 V in 1 us and in 20 us, no .ic or nodeset, and a supply cut after the 1 us ramp
* Code 32, untrimmed.  f is taken over eight periods, and a span without nine
* edges leaves f at 0.  The step is held to 20 ns: at 50 ns the comparators,
* on wool_ref's 160 nA until the tracking bias is wired, saw Vc's turning
* points move by up to 8 mV from one period to the next, and f by 1.25 %
* between the spans at ss_cold; 20 ns gave 0.04 % there (doc/wool_vco.md).
* The first span starts 13 us after wool_ref has settled at the slowest
* corner: Vref2 and Iw within 0.1 % by 67 us after the 1 us ramp and by 52 us
* after the 20 us ramp, both at ff_hot (run P1 of benches/vco_settle.sp,
* doc/wool_vco.md).  The second starts 50 us later, so the two overlap only
* below 160 kHz.
* With ngspice's default truncation bound the trapezoidal rule rang at 50 ns
* steps and left the latch half-way for microseconds (ss, 125 C); a tighter
* bound resolves each latch edge (doc/wool_vco.md, vco_start).
.option trtol=1 reltol=1e-4
.param tr = 1u
* the cut: VDD falls in 1 us from tc, stays at 0 V for 20 us and returns in 1 us
.param tc = 1
vdd vdd 0 pwl(0 0 {tr} {vdd} {tc} {vdd} {tc + 1u} 0 {tc + 21u} 0 {tc + 22u} {vdd})
vt5 t5 0 pwl(0 0 {tr} {vdd} {tc} {vdd} {tc + 1u} 0 {tc + 21u} 0 {tc + 22u} {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vin vin 0 1.0
xdut vdd 0 vin t5 t4 t3 t2 t1 t0 fout wool_vco

.control
set ok = 1
set again = 0
set fprev = 0
foreach ramp 1u 20u
  alterparam tr = $ramp
  let ta = $ramp + 80u
  if $ramp = 20u
    let ta = $ramp + 65u
  end
  let tb = ta + 50u
  let tend = ta + 115u
  alterparam tc = 1
  let tstop = tend
  if $ramp = 1u
    alterparam tc = $&tend
    let tstop = tend + 167u
  end
  reset
  tran 10n $&tstop 0 20n
  meas tran a1 when v(fout)=0.8 rise=1 td=$&ta
  meas tran a9 when v(fout)=0.8 rise=9 td=$&ta
  meas tran b1 when v(fout)=0.8 rise=1 td=$&tb
  meas tran b9 when v(fout)=0.8 rise=9 td=$&tb
  let fa = 0
  let fb = 0
  let fa = 8 / (a9 - a1)
  let fb = 8 / (b9 - b1)
  * the 1 us ramp's run goes on past tend, so an edge after it is not counted
  if b9 gt tend
    let fb = 0
  end
  echo ramp $ramp fa $&fa fb $&fb
  if abs(fa / fb - 1) > 0.01
    set ok = 0
  end
  if fb < 100k
    set ok = 0
  end
  if $fprev > 0
    if abs($fprev / fb - 1) > 0.01
      set ok = 0
    end
  end
  set fprev = "$&fb"

  * after the cut: f over eight periods from 80 us after VDD is back, within
  * 1 % of f before it
  if $ramp = 1u
    let tc1 = tend + 102u
    meas tran c1 when v(fout)=0.8 rise=1 td=$&tc1
    meas tran c9 when v(fout)=0.8 rise=9 td=$&tc1
    let fc = 0
    let fc = 8 / (c9 - c1)
    echo cut fc $&fc
    let good = 0
    let good = fb ge 100k and abs(fc / fb - 1) le 0.01
    if good
      set again = 1
    end
  end
end
setplot const
let vco_start = $ok
let vco_restart = $again
print vco_start
print vco_restart
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
