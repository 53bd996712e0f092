wool_v2i offset bench: vr less Vin, for the mismatch samples
* The operating point of benches/v2i.sp at Vin = 0.5 V, s1 on.
.include $ROOT/benches/conditions.inc
.param vhold = 0.75
vdd vdd 0 {vdd}
vin vin 0 0.5
vcs vc 0 {vhold}
vs1 s1 0 {vdd}
vs2 s2 0 0
iib 0 ib {ib_v2i}
vbcn ibcn 0 0.6
vbcp ibcp 0 0.6
xdut vdd 0 vin vc s1 s2 ib ibcn ibcp vr wool_v2i
btemp tk 0 v=temper

.control
op
let ibt = const.ib_v2i * (v(tk) + 273.15) / const.ib_tnom
alter iib dc = $&ibt
op
let v2i_vos = (v(vr) - v(vin)) * 1000
* a solution with vr far off Vin is a failed one, not a figure
if abs(v2i_vos) < 50
  print v2i_vos
else
  echo v2i offset bench: vr is off Vin by more than 50 mV, so no figure is printed
end
.endc
.end
