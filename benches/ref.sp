wool_ref bench: window on the DAC string, Vref2, supply, temperature and headroom
* Iw runs through wool_dac6's whole string into Vref2.  Iw enters the string at
* code 63 whatever the code, so the code set here only picks the tap.  vs lifts
* Iw's output above the string top for the headroom check.
* Bias outputs sink into 0.6 V, about a comparator's NMOS diode.
vdd vdd 0 {vdd}
xref vdd 0 iwp vref2 ibp ibn ibv wool_ref
viw iwp iw 0
vs iw top 0
xdac vdd 0 top vref2 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vref1 wool_dac6
vbp ibp 0 0.6
vbn ibn 0 0.6
vbv ibv 0 0.6
* the sign-off sets MC_MM_SWITCH to 1 in a mismatch sample
.param MC_MM_SWITCH=0
vmc mc 0 {MC_MM_SWITCH}

* The start-up latch and the core's zero-current state give the DC solution more than one
* root, so every point starts from the running core, by gmin stepping (a Newton start
* overflowed in one mismatch sample).  rshunt (1e13 Ohm on every node, under 0.2 pA)
* rules out some false roots in which a node ran to -1e8 V through the resistor model.
.option noopiter rshunt=1e13
.nodeset v(xref.h)={vdd} v(xref.g)=0 v(xref.pg)={vdd-0.45} v(xref.pc)={vdd-0.45}
+ v(xref.ea)=0.65 v(xref.eb)=0.65 v(xref.ec)=0.65 v(xref.f2)=1.15

.control
* older model set's resistor TC (sizing/design.json, tc.older)
set tc1 = -1.45862e-3
set tc2 = 2.67911e-6
let vnom = @vdd[dc]
set vnom = $&vnom

* Every figure comes from a sweep of VDD over 1.62, 1.80 and 1.98 V.  Single ops
* still found false roots in some mismatch samples (a window of -0.14 V, or a node
* at -3e8 V), and a sweep through the same point mostly did not.  A sweep with a
* point off 0 to 1 V is run again from 1.98 V down, then in 20 mV steps; a third
* miss leaves the figures of that point unprinted, which voids the run.

* AT THE CORNER
dc vdd 1.62 1.98 0.18
let window = v(iw) - v(vref2)
if (vecmin(window) lt 0) | (vecmax(window) gt 1)
  dc vdd 1.98 1.62 -0.18
  let window = v(iw) - v(vref2)
end
if (vecmin(window) lt 0) | (vecmax(window) gt 1)
  dc vdd 1.62 1.98 0.02
  let window = v(iw) - v(vref2)
end
let bad = (vecmin(window) lt 0) | (vecmax(window) gt 1)
set corner_bad = $&bad
let idd = -i(vdd) - i(viw) - i(vbp) - i(vbn) - i(vbv)
let iw = i(viw)
let ib = i(vbp)
let vr2 = v(vref2)
meas dc w_corner find window at=$vnom
meas dc vr2_corner find vr2 at=$vnom
meas dc idd_corner find idd at=$vnom
meas dc iw_corner find iw at=$vnom
meas dc ib_corner find ib at=$vnom
meas dc vlow find window at=1.62
meas dc vmid find window at=1.8
meas dc vhigh find window at=1.98
set ref_window = $&w_corner
set ref_vref2 = $&vr2_corner
set ref_idd = $&idd_corner
set ref_iw = $&iw_corner
set ref_ib = $&ib_corner
set vlow = $&vlow
set vmid = $&vmid
set vhigh = $&vhigh
echo supply $vlow $vmid $vhigh

* TEMPERATURE
* at the corner's supply; 27 C first, as the reference.  A mismatch sample is
* judged on ref_window alone, so it skips this part.
let sample = v(mc)[0]
set sample = $&sample
set worst = 0
set temp_bad = 0
if $sample eq 0
  foreach t 27 -40 -10 60 90 125
    option temp = $t
    dc vdd 1.62 1.98 0.18
    let window = v(iw) - v(vref2)
    if (vecmin(window) lt 0) | (vecmax(window) gt 1)
      dc vdd 1.98 1.62 -0.18
      let window = v(iw) - v(vref2)
    end
    if (vecmin(window) lt 0) | (vecmax(window) gt 1)
      dc vdd 1.62 1.98 0.02
      let window = v(iw) - v(vref2)
    end
    if (vecmin(window) lt 0) | (vecmax(window) gt 1)
      set temp_bad = 1
    end
    meas dc wt find window at=$vnom
    if $t eq 27
      set v27 = $&wt
    else
      let dt = $t - 27
      let serr = (wt * (1 + $tc1 * dt + $tc2 * dt * dt) / $v27 - 1) * 100
      let err = abs(serr)
      echo T $t err $&serr
      if err > $worst
        set worst = $&err
      end
    end
  end
end

* HEADROOM
* Iw at 1.62 V with its output at the string top and 50 mV above it, at both
* temperature ends; a sweep whose 1.62 V point is off 0 to 1 V is run again
* from 1.98 V down once, and a second miss leaves the figure unprinted
setplot const
let headroom = 0
let iw0 = 0
set headroom_bad = 0
if $sample eq 0
  foreach t -40 125
    option temp = $t
    foreach lift 0 0.05
      alter vs dc = $lift
      dc vdd 1.62 1.98 0.18
      let window = v(iw) - v(vref2)
      if (window[0] lt 0) | (window[0] gt 1)
        dc vdd 1.98 1.62 -0.18
        let window = v(iw) - v(vref2)
      end
      if (window[0] lt 0) | (window[0] gt 1)
        set headroom_bad = 1
      end
      let iwv = i(viw)
      meas dc iwl find iwv at=1.62
      if $lift eq 0
        let const.iw0 = iwl
      else
        let loss = abs(iwl / const.iw0 - 1) * 100
        echo headroom T $t Iw $&const.iw0 lifted $&iwl loss $&loss %
        if loss > const.headroom
          let const.headroom = loss
        end
      end
    end
  end
  alter vs dc = 0
end

setplot const
if $corner_bad eq 0
  let ref_window = $ref_window
  let ref_vref2 = $ref_vref2
  let ref_idd = $ref_idd * 1e6
  let ref_iw = $ref_iw * 1e9
  let ref_ib = $ref_ib * 1e9
  let ref_window_supply = abs($vhigh - $vlow) / $vmid * 100
  print ref_window ref_vref2 ref_idd ref_iw ref_ib ref_window_supply
else
  echo ref: three sweeps at the corner left 0 to 1 V, so its figures are not printed
end
if $sample ne 0
  echo ref: a mismatch sample, so ref_window_tc is not measured
end
if ($temp_bad eq 0) & ($sample eq 0)
  let ref_window_tc = $worst
  print ref_window_tc
end
if $temp_bad ne 0
  echo ref: three sweeps at a temperature left 0 to 1 V, so ref_window_tc is not printed
end
if ($headroom_bad eq 0) & ($sample eq 0)
  let ref_iw_compliance = headroom
  print ref_iw_compliance
end
if $headroom_bad ne 0
  echo ref: a headroom sweep left 0 to 1 V, so ref_iw_compliance is not printed
end
.endc
.end
