# wool_vco: the converter at transistor level

The whole converter is one schematic, typed out by `xschem/wool_vco.py`:
wool_ref, wool_dac6, wool_comp_n, wool_comp_p, wool_v2i and the timing array
wool_mim_array (24 units, top plate on `vc`), with the latch and the output
buffer in sky130_fd_sc_hd cells. Ports are `vdd vss vin trim5 .. trim0 fout`.
The trim code comes in on ports until the trim register exists; six inv_1
cells make the DAC's `bb` inputs. Nets `vc`, `vr`, `vref1`, `vref2`, `q` and
`qb` are labelled. There is no ideal element. wool_vco has no layout yet, so
the sign-off judges every row on this schematic (the items `ROW/schematic`).

| part | what it is |
|---|---|
| latch | two nor2_1: q = NOR(cp_out, qb), qb = NOR(cn_out, q). Vc at Vref1 sets q (discharge, s2 = q); Vc at Vref2 resets it (charge, s1 = qb) |
| fout | buf_2 on q |
| wool_dac6 | the string of `sizing/design.json` fed by Iw on top of Vref2: 12 devices of 49.32 um below code 0, then one device a tap segment of its solved length (DR11); a binary tree of 126 lvt transmission gates, w 1, l 0.5, to `vref1`. Typed out by `xschem/wool_dac6.py`. Code 63 is the top of the string, where Iw comes in |

## The benches

All are `command` benches with `cell = "wool_vco"` in `benches/vco.py`
(DR8), apart from `dac` (wool_dac6, `benches/dac.py`) and the power-up deck
`benches/vco_start.sp`.

- **init.** A power-up run (VDD and the high trim bits from 0 V in 1 us, 10 us
  in all) gives every node a voltage on a path the circuit can take. From
  those as nodesets, a short run with Vc held at 0.45 V and the latch set to
  charge gives the nodesets of every later deck, the 64 DC tap voltages and
  Vref2. An operating point solved from nothing fell on a false root of the
  resistor model at ff, -40 C (node b of wool_comp_p at -29.6 kV), so each
  node of both runs must lie within the rails, or the bench fails.
- **R and C for eq. (6).** The netlist is flattened from wool_vco down to the
  kit devices. The resistor lines that reach `vr` through resistors (the 32
  units to vss, and the compensation string that ends on MiM plates) are
  copied into a deck of their own, `vr` driven at each Vin: R = Vin / I. Every
  capacitor line with a terminal on `vc` is copied with its other end on
  ground: C from AC at 100 kHz. On the schematic that is the 24 MiM units;
  on an extraction it will hold every wiring capacitance too (DR13).
- **transfer.** The pair f(0.5 V), f(1.0 V) at code 32 gives T(Vin) = A / Vin
  + td. With A in proportion to the window V(tap) - Vref2, the code of 0 to 63
  that minimises the larger of |f(0.5) / 100 kHz - 1| and |f(1.0) / 200 kHz - 1|
  is picked (DR1), and the five points 0.1, 0.3, 0.5, 0.75 and 1.0 V run at
  it; the runs at 0.5 and 1.0 V are the confirmation. f is 1 / (time between
  fout's rising edges); the switch-edge frequency is 1 / (q high + qb high)
  (DR3). Eq. (6) takes R at that Vin, C, and Vc's peak and valley of the same
  run. idd is the mean VDD current over the whole period at 1.0 V.
  `make transfer-full` runs ten points.
- **drift.** The code trimmed at 27 C and 1.80 V, f(0.5 V) at -40, -10, 27,
  60, 90 and 125 C at the corner's process, R and C, VDD 1.80 V. Each point's
  period is first guessed from the sizing study's drift at that corner.
- **supply.** The code trimmed at the corner's temperature, process, R and C
  at 1.80 V, held for f(0.5 V) at 1.62, 1.80 and 1.98 V (C3).
- **vco_start.** VDD and trim5 from 0 V in 1 us and in 20 us, no `.ic` or
  nodeset; 1 when f over three periods from 25 us after the ramp and from
  45 us after it agree within 1 % and lie above 100 kHz (Vin 1.0 V, code 32).
- **dac.** wool_dac6 alone, Iw of the design into the top, Vref2 at its design
  value, Vref1 at all 64 codes. Each step is held against the designed tap
  table, both over their whole range, so Iw and the sheet resistance drop out.
- **make drift-applied.** The drift bench with the kit's older model set
  (`libs.tech/ngspice`, composed per corner as that set's own `.lib` sections
  are), which applies the resistor TC; on `build/netlist/wool_vco.spice` with
  the kit's standard-cell netlists. It fails when a corner's figure is above
  the drift row's 1.5 %. This is the own check under the drift row's `tool:`
  row (C1).

Every transient starts with Vc 20 mV above Vref2 (with Vc on Vref2 exactly,
wool_comp_p sits at its trip point, and the operating point fell on the false
root above at ff, -40 C) and the latch set to charge, and runs one and a half
periods. Each point is one deck; a point whose edges fall outside their
windows is run again with the windows on the edges it found.

FIGURES
