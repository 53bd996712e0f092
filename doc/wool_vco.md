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
- **transfer.** A first code comes from the DC taps and eq. (6), lifted by
  3 % for the comparators' delay and the capacitance on `vc` that no line
  carries. The pair f(0.5 V), f(1.0 V) at that code gives T(Vin) = A / Vin
  + td. With A in proportion to the window V(tap) - Vref2, the code of 0 to 63
  that minimises the larger of |f(0.5) / 100 kHz - 1| and |f(1.0) / 200 kHz - 1|
  is picked (DR1), and the five points 0.1, 0.3, 0.5, 0.75 and 1.0 V run at
  it; the runs at 0.5 and 1.0 V are the confirmation (the pair's own runs when
  the search keeps the pair's code). f is 1 / (time between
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
  nodeset, Vin 1.0 V, code 32 (untrimmed); 1 when f over eight periods from
  100 us after the ramp (wool_ref's window settles within 100 us, row
  ref_start) lies within 1 % of f over eight periods from 150 us after it,
  the two ramps' settled f within 1 % of each other, and both above 100 kHz.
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

## Figures on the schematic

Runs of 2026-12-25 on this machine, each `signoff sim signoff/wool.toml BENCH
--schematic` at the seven corners (the sign-off's own parallel runs, other
jobs beside them); the CI run at commit 2aeec7b gave the same figures to
their printed digits:
run T1 (transfer), U1 (supply; ss_hot again as U2 after the bench stopped
treating an overflow inside one Newton step as a failure), D1 (drift), A1
(dac) and S1 (vco_start).

### Transfer (run T1)

| corner | code | Vref1 (V) | Vref2 (V) | R (MOhm) | C (pF) | f(0.1 V) kHz | f(0.5 V) kHz | fs_khz | f05_err_pct | lin_pct_fs | eq6_err_pct | twoway_pct | idd_ua |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 35 | 0.8942 | 0.3987 | 0.9939 | 4.9451 | 20.266 | 100.36 | 199.13 | +0.36 | 0.160 | -0.94 | 0.0022 | 11.53 |
| ss_cold | 23 | 0.7789 | 0.3986 | 1.1427 | 5.6175 | 20.218 | 99.88 | 197.80 | -0.12 | 0.204 | -0.86 | 0.0031 | 8.46 |
| ss_hot | 7 | 0.7760 | 0.3954 | 1.1420 | 5.6175 | 20.232 | 100.00 | 197.91 | -0.00 | 0.212 | -0.96 | 0.0030 | 11.80 |
| ff_cold | 63 | 1.0589 | 0.3984 | 0.8448 | 4.3191 | 20.470 | 101.43 | 201.20 | +1.43 | 0.166 | -0.96 | 0.0038 | 12.03 |
| ff_hot | 47 | 1.0647 | 0.3988 | 0.8443 | 4.3191 | 20.328 | 100.72 | 200.16 | +0.72 | 0.132 | -1.04 | 0.0032 | 16.98 |
| sf_cold | 63 | 1.0560 | 0.3972 | 0.8448 | 4.3191 | 20.524 | 101.52 | 201.21 | +1.52 | 0.183 | -1.01 | 0.0031 | 11.28 |
| fs_hot | 5 | 0.7862 | 0.4081 | 1.1420 | 5.6175 | 20.384 | 100.88 | 199.63 | +0.88 | 0.214 | -0.89 | 0.0019 | 12.83 |

The pair ran at the code that the DC taps and eq. (6) point to, and the trim
search kept that code at all seven corners, so the pair's own runs are the
confirmation, and the other three points ran at the same code.

- **full_scale** fails at ss_cold (197.80 kHz) and ss_hot (197.91 kHz). At
  those corners f(1.0 V) reads 1.0 % lower than f(0.5 V) against their
  targets: the comparators' delay is a larger share of the period at 1.0 V
  (DR1, DR12), and the code step of 1.39 % leaves the minimax between
  -0.12 / -1.10 % (code 23) and about +1.27 / +0.29 % (code 24). This is
  comp_share_diff_n and _p (pending) seen at the top.
- **trimmed_accuracy** fails at ff_cold (+1.43 %) and sf_cold (+1.52 %):
  both want a window above that of code 63. With R low, the top of the string
  gives 0.660 V against the 0.7317 V of `sizing/design.json`, which held Iw
  and R at their typical values; the dac bench, with Iw held, shows the same
  shortfall (0.622 V at code 63 at ff and sf).
- **eq6_agreement** reads -0.86 to -1.04 %: C is the 24 MiM units alone
  (4.945 pF at tt), and the comparators' inputs and the switches add about
  1 % on `vc` that no line of the schematic carries (DR13; rows comp_cin and
  v2i_cvc).

### Supply (runs U1, U2)

| corner | code | f(0.5 V) at 1.62 / 1.80 / 1.98 V (kHz) | sens_pct |
|---|---:|---|---:|
| tt | 35 | 100.32 / 100.36 / 100.28 | 0.036 |
| ss_cold | 23 | 99.92 / 99.93 / 99.81 | 0.111 |
| ss_hot (U2) | 6 | 101.39 / 100.96 / 100.90 | 0.483 |
| ff_cold | 63 | 101.51 / 101.48 / 101.47 | 0.039 |
| ff_hot | 47 | 101.38 / 100.88 / 100.79 | 0.590 |
| sf_cold | 63 | 101.57 / 101.54 / 101.54 | 0.028 |
| fs_hot | 5 | 101.58 / 100.97 / 100.84 | 0.732 |

ff_hot and fs_hot fail the 0.5 % row: at 125 C f at 1.62 V is 0.5 to 0.6 %
above f at 1.80 V (ss_hot reads 0.483 % and holds). The cold corners move by
0.04 to 0.11 %. Which block loses its headroom at 1.62 V and 125 C is not
found yet.

### Drift (run D1) and make drift-applied (run DA1)

| corner | code | f(0.5 V) at -40 / -10 / 27 / 60 / 90 / 125 C (kHz) | err_pct | abs_err_pct |
|---|---:|---|---:|---:|
| tt | 35 | 110.66 / 105.77 / 100.36 / 96.03 / 92.45 / 88.65 | 11.67 | 11.35 |
| ss_cold | 15 | 111.32 / 106.47 / 101.06 / 96.77 / 93.15 / 89.37 | 11.56 | 11.32 |
| ss_hot | 15 | 111.32 / 106.47 / 101.06 / 96.77 / 93.15 / 89.37 | 11.56 | 11.32 |
| ff_cold | 57 | 110.17 / 105.21 / 99.86 / 95.43 / 91.88 / 87.96 | 11.91 | 12.04 |
| ff_hot | 57 | 110.17 / 105.21 / 99.86 / 95.43 / 91.88 / 87.96 | 11.91 | 12.04 |
| sf_cold | 57 | 110.21 / 105.33 / 99.93 / 95.61 / 92.08 / 88.26 | 11.68 | 11.74 |
| fs_hot | 15 | 111.25 / 106.45 / 101.02 / 96.62 / 92.82 / 88.14 | 12.75 | 11.86 |

In the sign-off's model set (libs.tech/combined) res_xhigh_po is flat with
temperature, so the window's TC, made to cancel the applied resistor TC,
moves f by 11.6 to 12.7 %: the sizing study predicted 11.70 to 11.87 % for this
set. ss_cold and ss_hot share process, R and C, so their drift runs are the
same; so are ff_cold and ff_hot.

`make drift-applied` (the older set, which applies tc1 and tc2):

| corner | code | f(0.5 V) at -40 / -10 / 27 / 60 / 90 / 125 C (kHz) | err_pct | abs_err_pct |
|---|---:|---|---:|---:|
| tt | 37 | 99.81 / 100.06 / 100.32 / 100.41 / 100.32 / 100.02 | 0.508 | 0.410 |
| ss_cold | 26 | 100.43 / 100.55 / 100.79 / 100.85 / 100.87 / 100.50 | 0.357 | 0.867 |
| ss_hot | 26 | 100.43 / 100.55 / 100.79 / 100.85 / 100.87 / 100.50 | 0.357 | 0.867 |
| ff_cold | 49 | 99.45 / 99.70 / 99.96 / 100.08 / 99.98 / 99.52 | 0.507 | 0.549 |
| ff_hot | 49 | 99.45 / 99.70 / 99.96 / 100.08 / 99.98 / 99.52 | 0.507 | 0.549 |
| sf_cold | 48 | 100.48 / 100.75 / 101.11 / 101.25 / 101.26 / 100.91 | 0.617 | 1.262 |
| fs_hot | 26 | 100.55 / 100.73 / 100.88 / 100.96 / 100.71 / 99.79 | 1.081 | 0.961 |

Run DA1 (`make drift-applied`, 2026-12-25, 21 min 52 s of wall time with
other jobs beside it, 32 min of CPU; the fs_hot run alone took 224 CPU s)
meets the 1.5 % row at all seven corners: 0.36 to 0.62 % at six, 1.08 % at
fs_hot, where wool_ref's window TC is 1.74 % (ref_window_tc, pending). The
sizing study predicted 0.34 to 0.42 % for the window alone in this set.
one_trim_accuracy reads 0.41 to 1.26 % (sf_cold the most; the row is a
stretch row, and its limit is 1 %).

### DAC (run A1) and power-up (run S1)

| corner | window at code 0 / 32 / 63 (V) | min_step_lsb | dnl_lsb |
|---|---|---:|---:|
| tt | 0.3061 / 0.4764 / 0.7314 | 0.9992 | 0.0017 |
| ss_cold | 0.3519 / 0.5477 / 0.8407 | 0.9991 | 0.0022 |
| ss_hot | 0.3518 / 0.5473 / 0.8401 | 0.9988 | 0.0022 |
| ff_cold | 0.2602 / 0.4051 / 0.6218 | 0.9994 | 0.0013 |
| ff_hot | 0.2602 / 0.4048 / 0.6213 | 0.9993 | 0.0011 |
| sf_cold | 0.2602 / 0.4050 / 0.6217 | 0.9993 | 0.0014 |
| fs_hot | 0.3519 / 0.5474 / 0.8403 | 0.9989 | 0.0019 |

**vco_start (run S1).** 1 at tt and fs_hot; 0 at ff_hot; at ss_cold,
ss_hot, ff_cold and sf_cold one of the two ramps stops oscillating, so the
measures after it find no edge and the run gives no value. In the ss_hot run
of the 1 us ramp the last edge is at 107.7 us; at 200 us Vc sits at 0.589 V
between the thresholds, both comparator outputs are low, and q and qb both
sit at 0.737 and 0.745 V: the NOR latch holds its metastable point, with both
switches half on, so the charge and discharge copies cancel and nothing
moves Vc. A simulation without noise never leaves that point; on silicon
noise would, after a time that nothing here bounds. The latch that the
comparators drive has to be made so that it can't hang there (a set input
that stays on until q has moved, or a latch with a preferred state); until
then the row vco_start is pending. At tt the two ramps settle to 209.8 and
209.2 kHz (code 32), within 0.2 %.

| corner | 1 us ramp: f from 100 / 150 us (kHz) | 20 us ramp: f from 100 / 150 us (kHz) |
|---|---|---|
| tt | 209.39 / 209.78 | 209.23 / 209.23 |
| ss_cold | 177.21 / 178.56 | stops |
| ss_hot | stops after 107.7 us | 143.21 / 140.39 |
| ff_cold | 318.08 / 317.52 | 316.87 / stops |
| ff_hot | 88.57 / 285.30 | 248.46 / 249.56 |
| sf_cold | 315.42 / 418.53 | stops |
| fs_hot | 140.51 / 139.39 | 139.56 / 139.42 |

## Rows beside the sizing study

The sizing study's figures come from `sizing/design.json` (`make sizing`,
doc/sizing.md): its behavioural loop and its budget sums, at the limit's
worst case where it gives one.

| row | limit | sizing study | schematic, seven corners | met on the schematic |
|---|---|---|---|---|
| full_scale | 198 to 202 kHz | 200.48 kHz at code 32, tt (f_vin_tt); trim budget 0.871 % | 197.80 (ss_cold) to 201.21 kHz (sf_cold), T1 | no: ss_cold, ss_hot |
| trimmed_accuracy | -1 to 1 % | at most 0.871 % (budget: half the step 0.696, delay share 0.125, copy ratio 0.05) | -0.12 to +1.52 %, T1 | no: ff_cold, sf_cold |
| linearity | 1 % of FS | 0 (behavioural loop) | 0.13 to 0.21 %, T1 | yes |
| eq6_agreement | -3 to 3 % | -0.00007 % (loop against its own eq. (6)); -6.05 % from device lines alone on an extraction (DR13) | -0.86 to -1.04 %, T1 | yes |
| two_ways | 0.5 % | 0.00002 % (loop) | at most 0.0038 %, T1 | yes |
| supply_current | 20 uA | 13.88 uA tt, 15.00 uA ff_hot, 13.08 uA ss_cold (budget table) | 8.46 (ss_cold) to 16.98 uA (ff_hot), T1 | yes |
| supply_sensitivity | 0.5 % | at most 0.393 % (budget at the 0.3223 V window) | 0.028 to 0.732 %, U1, U2 | no: ff_hot, fs_hot |
| drift | 1.5 % | 0.34 to 0.42 % residual in the older set, 1.187 % budget; 11.70 to 11.87 % in the sign-off's set | 11.56 to 12.75 % in the sign-off's set (D1); older set in DA1 below | no (tool: row; make drift-applied stands in) |
| dac_monotonic | at least 0.01 LSB | 1 LSB by construction (steps 1.3918 to 1.3930 %) | 0.9988 to 0.9994 LSB, A1 | yes |
| dac_dnl (stretch) | 0.5 LSB | 0 | at most 0.0022 LSB, A1 | yes |
| one_trim_accuracy (stretch) | 1 % | not predicted | 11.32 to 12.04 %, D1 | no |
| drift_stretch (stretch) | 0.5 % | as drift | as drift | no |
| vco_start (own) | 1 | not predicted | see above, S1 | no: five corners (latch) |

## Faults

Runs F1 and F2: the transfer bench at seven corners on a copy of the project
with each patch applied (`signoff sim signoff/wool.toml transfer
--schematic`, 2026-12-25).

| corner | timing_array_half: code, fs_khz, f05_err_pct | v2i_resistor_half: code, fs_khz, f05_err_pct |
|---|---|---|
| tt | 63, 266.37, +34.71 | 63, 268.33, +35.65 |
| ss_cold | 63, 225.40, +14.00 | 63, 226.73, +14.74 |
| ss_hot | 56, 200.32, +1.07 | 57, 199.01, +0.36 |
| ff_cold | 63, 393.03, +99.05 | 63, 396.61, +100.74 |
| ff_hot | 63, 314.89, +59.16 | 63, 317.67, +60.71 |
| sf_cold | 63, 391.92, +99.18 | 63, 394.64, +100.57 |
| fs_hot | 55, 198.91, +0.40 | 56, 197.59, -0.24 |

Both faults fail full_scale at tt, ss_cold, ff_cold, ff_hot and sf_cold, and
the trim pulls them back at ss_hot and fs_hot, as DR15 said (fs_hot's
197.59 kHz under the resistor fault is the clean design's delay shortfall,
not a catch). In the sign-off's fault check neither can catch anything yet:
full_scale already fails on the clean schematic at ss_cold and ss_hot, and
the check counts only an item that goes from pass to fail. Both stay listed
until full_scale is met.

pnp_ratio_4_drift is a `command` fault on `make drift-applied-tt`; the
sign-off's check runs it clean (0.51 % at tt, run DA1) and planted. All
seven corners, clean and planted, would take about 64 CPU minutes, more than
CI's hour holds beside the rest. Run by hand on a patched copy on
2026-12-25, the whole `make drift-applied` fails, printing err_pct of 4.29 to
4.91 % above the row's 1.5 % at tt, ss_cold, ss_hot, ff_cold, ff_hot and
fs_hot, against the clean design's 0.36 to 1.08 %; at sf_cold one point's
ngspice run passed the bench's 900 s limit, which fails that corner too.

## Crossings

`make vco-crossings` (2026-12-25, on run T1's tt netlist): the transfer
bench at the four crossings of `benches/crossings.py` (slow and cold, slow
and hot, fast and hot at 1.62 V, fast and cold at 1.62 V, all with R and C
low).

| crossing | code | fs_khz | f05_err_pct | lin_pct_fs | twoway_pct | eq6_err_pct | idd_ua |
|---|---:|---:|---:|---:|---:|---:|---:|
| ss, -40 C, 1.62 V, R and C low | 63 | 200.92 | +1.38 | 0.183 | 0.0063 | -1.04 | 11.36 |
| ss, 125 C, 1.62 V, R and C low | 48 | 198.91 | +0.25 | 0.158 | 0.0041 | -1.09 | 15.85 |
| ff, 125 C, 1.62 V, R and C low | 48 | 198.48 | -0.02 | 0.148 | 0.0022 | -1.05 | 16.35 |
| ff, -40 C, 1.62 V, R and C low | 63 | 201.19 | +1.49 | 0.177 | 0.0082 | -1.02 | 11.51 |

Both cold crossings with R low trim to code 63 and miss trimmed_accuracy as
ff_cold and sf_cold do; the cases are kept in `make vco-crossings` and listed
with the row. The hot ones hold every row.

The same target runs wool_dac6's dac bench at the four crossings (on run
A1's tt netlist): min_step_lsb 0.9989 to 0.9993 and dnl_lsb at most 0.0014,
with Iw held the window at code 63 is 0.6212 to 0.6217 V (R low at all four).
wool_vco's shortest bench is supply; transfer ran at the crossings in its
place, as it holds the trim and five of the rows.

## Time step

The point's time step is T/800, at most 10 ns, inside windows round each
latch edge and at most T/100 elsewhere. `make vco-study` (run Y2,
2026-12-25, tt, code 35) runs each of Vin 1.0, 0.5 and 0.1 V at that step and
at a tenth of it (T/8000, at most 1 ns; T/1000 elsewhere):

| Vin (V) | f at the step (Hz) | f at a tenth (Hz) | difference | CPU s (step / tenth) |
|---:|---:|---:|---:|---|
| 1.0 | 199177.6 | 198965.5 | +0.107 % | 18.8 / 132.2 |
| 0.5 | 100300.4 | 100316.7 | -0.016 % | 18.2 / 139.9 |
| 0.1 | 20266.4 | 20262.1 | +0.021 % | 48.5 / 369.1 |

The 0.05 % of the issue is met at 0.5 and 0.1 V and missed at 1.0 V in this
run. The runs at a tenth of the step agree with each other within 0.013 %
over four runs with different windows (198963 to 198988 Hz at 1.0 V), but
the runs at the step move with where the windows fall: +0.028 to +0.107 % at
1.0 V and -0.016 to +0.039 % at 0.5 V over four runs (two of them with
earlier versions of the bench, which started Vc on Vref2). The q and fout edges
are a fraction of a ns long, so their crossing times are read between
points up to a step apart; steps of T/2000 (2.5 ns) and T/4000 (1.25 ns) gave
+0.048 and +0.014 % at 1.0 V for two to four times the CPU. The miss stays
open here (the lock allows no row of its own in `signoff/pending`); every
row's limit is ten or more times this error.

## CPU

In the CI run at commit 2aeec7b (doc/ci.md, wool_vco) a transfer run took
142.6 to 207.5 CPU s, a drift run 196.9 to 219.3 s and a supply run 99.6 to
131.2 s; their transient points cost 0.98 to 2.14 CPU s per simulated us on
one core (`tran_cpu_s_per_us`). vco_start takes 294 CPU s at tt (0.65 s per
us at its 50 ns step). Against the plan's ceilings (transfer and drift 40 s,
supply 30 s a run; DR6) each is four to six times over: the top holds about
1900 devices, and each point needs steps of 10 ns or less at the latch edges.

## Open

- full_scale on the schematic at ss_cold and ss_hot (the comparators' delay
  share differs between 0.5 and 1.0 V), trimmed_accuracy at ff_cold and
  sf_cold (the top code's window is short with R low), supply_sensitivity at
  ff_hot and fs_hot, vco_start (the latch hangs at its metastable point);
  drift reads the window's TC against a flat R in the sign-off's set (a
  `tool:` row; `make drift-applied` meets it).
- The time step misses 0.05 % at 1.0 V in one study run.
- Every row still wants wool_vco's layout and its extraction; eq. (6) then
  takes the extraction's lines on `vc`.
- The faults timing_array_half and v2i_resistor_half can catch nothing in
  the sign-off's check until full_scale is met on the clean design.
