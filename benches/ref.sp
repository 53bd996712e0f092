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
* the sum of a vector's elements
define vsum(x) (mean(x) * length(x))
* counts of good points, in the const plot
let tgood = 0
let hgood = 0
* older model set's resistor TC (sizing/design.json, tc.older)
set tc1 = -1.45862e-3
set tc2 = 2.67911e-6
let vnom = @vdd[dc]
set vnom = $&vnom

* Every figure comes from a sweep of VDD over 1.62, 1.80 and 1.98 V.  Single ops
* still found false roots in some mismatch samples (a window of -0.14 V, or a node
* at -3e8 V), and a sweep through the same point mostly did not.  A point is good
* when the window is within 0 to 1 V and ea, eb, ec and vref2 within 2.5 V of
* ground: one false root put eb at -2.6e8 V with Iw 60 % high and the window at
* 1.06 V.  A figure reads the points it uses by their VDD, so a sweep run
* downwards reads the same points.  Where a point used is not good, the sweep is
* run again from 1.98 V down, then in 20 mV steps; a third miss leaves the
* figures of that point unprinted, which voids the run.

* AT THE CORNER
dc vdd 1.62 1.98 0.18
let window = v(iw) - v(vref2)
let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
let used = (abs(v(vdd) - 1.62) lt 1e-4) | (abs(v(vdd) - 1.8) lt 1e-4) | (abs(v(vdd) - 1.98) lt 1e-4)
let miss = vsum(used * (1 - good))
if miss gt 0
  dc vdd 1.98 1.62 -0.18
  let window = v(iw) - v(vref2)
  let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
  let used = (abs(v(vdd) - 1.62) lt 1e-4) | (abs(v(vdd) - 1.8) lt 1e-4) | (abs(v(vdd) - 1.98) lt 1e-4)
  let miss = vsum(used * (1 - good))
end
if miss gt 0
  dc vdd 1.62 1.98 0.02
  let window = v(iw) - v(vref2)
  let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
  let used = (abs(v(vdd) - 1.62) lt 1e-4) | (abs(v(vdd) - 1.8) lt 1e-4) | (abs(v(vdd) - 1.98) lt 1e-4)
  let miss = vsum(used * (1 - good))
end
let bad = miss gt 0
set corner_bad = $&bad
let idd = -i(vdd) - i(viw) - i(vbp) - i(vbn) - i(vbv)
let iw = i(viw)
let ib = i(vbp)
let vr2 = v(vref2)
let atnom = abs(v(vdd) - $vnom) lt 1e-4
let w_corner = vsum(window * atnom)
let vr2_corner = vsum(vr2 * atnom)
let idd_corner = vsum(idd * atnom)
let iw_corner = vsum(iw * atnom)
let ib_corner = vsum(ib * atnom)
let vlow = vsum(window * (abs(v(vdd) - 1.62) lt 1e-4))
let vmid = vsum(window * (abs(v(vdd) - 1.8) lt 1e-4))
let vhigh = vsum(window * (abs(v(vdd) - 1.98) lt 1e-4))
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
* A flag clears only when every point was counted good, so a control line
* that fails (a node the netlist lacks) leaves the figure unprinted.
set worst = 0
set temp_bad = 1
if $sample eq 0
  foreach t 27 -40 -10 60 90 125
    option temp = $t
    dc vdd 1.62 1.98 0.18
    let window = v(iw) - v(vref2)
    let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
    let atnom = abs(v(vdd) - $vnom) lt 1e-4
    let miss = vsum(atnom * (1 - good))
    if miss gt 0
      dc vdd 1.98 1.62 -0.18
      let window = v(iw) - v(vref2)
      let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
      let atnom = abs(v(vdd) - $vnom) lt 1e-4
      let miss = vsum(atnom * (1 - good))
    end
    if miss gt 0
      dc vdd 1.62 1.98 0.02
      let window = v(iw) - v(vref2)
      let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
      let atnom = abs(v(vdd) - $vnom) lt 1e-4
      let miss = vsum(atnom * (1 - good))
    end
    let const.tgood = const.tgood + (miss eq 0)
    let wt = vsum(window * atnom)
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
* temperature ends; a sweep whose 1.62 V point is not good is run again from
* 1.98 V down, then down in 20 mV steps, and a third miss leaves the figure
* unprinted
setplot const
let headroom = 0
let iw0 = 0
set headroom_bad = 1
if $sample eq 0
  foreach t -40 125
    option temp = $t
    foreach lift 0 0.05
      alter vs dc = $lift
      dc vdd 1.62 1.98 0.18
      let window = v(iw) - v(vref2)
      let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
      let atlow = abs(v(vdd) - 1.62) lt 1e-4
      let miss = vsum(atlow * (1 - good))
      if miss gt 0
        dc vdd 1.98 1.62 -0.18
        let window = v(iw) - v(vref2)
        let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
        let atlow = abs(v(vdd) - 1.62) lt 1e-4
        let miss = vsum(atlow * (1 - good))
      end
      if miss gt 0
        dc vdd 1.98 1.62 -0.02
        let window = v(iw) - v(vref2)
        let good = (window ge 0) & (window le 1) & (abs(v(xref.ea)) lt 2.5) & (abs(v(xref.eb)) lt 2.5) & (abs(v(xref.ec)) lt 2.5) & (abs(v(vref2)) lt 2.5)
        let atlow = abs(v(vdd) - 1.62) lt 1e-4
        let miss = vsum(atlow * (1 - good))
      end
      let const.hgood = const.hgood + (miss eq 0)
      let iwl = vsum(i(viw) * atlow)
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
if tgood eq 6
  set temp_bad = 0
end
if hgood eq 4
  set headroom_bad = 0
end
if $corner_bad eq 0
  let ref_window = $ref_window
  let ref_vref2 = $ref_vref2
  let ref_idd = $ref_idd * 1e6
  let ref_iw = $ref_iw * 1e9
  let ref_ib = $ref_ib * 1e9
  let ref_window_supply = abs($vhigh - $vlow) / $vmid * 100
  print ref_window ref_vref2 ref_idd ref_iw ref_ib ref_window_supply
else
  echo ref: three sweeps at the corner missed a good point, so its figures are not printed
end
if $sample ne 0
  echo ref: a mismatch sample, so ref_window_tc is not measured
end
if ($temp_bad eq 0) & ($sample eq 0)
  let ref_window_tc = $worst
  print ref_window_tc
end
if ($temp_bad ne 0) & ($sample eq 0)
  echo ref: three sweeps at a temperature missed a good point, so ref_window_tc is not printed
end
if ($headroom_bad eq 0) & ($sample eq 0)
  let ref_iw_compliance = headroom
  print ref_iw_compliance
end
if ($headroom_bad ne 0) & ($sample eq 0)
  echo ref: three headroom sweeps missed a good point, so ref_iw_compliance is not printed
end
.endc
.end
