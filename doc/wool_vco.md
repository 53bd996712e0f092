# wool_vco: the converter at transistor level

The whole converter is one schematic, typed out by `xschem/wool_vco.py`:
wool_ref, wool_dac6, wool_comp_n, wool_comp_p, wool_v2i and the timing array
wool_mim_array (24 units, top plate on `vcap`) behind Rz, with the latch and
the output buffer in sky130_fd_sc_hd cells. Ports are `vdd vss vin trim5 ..
trim0 fout`. The trim code comes in on ports until the trim register exists;
six inv_1 cells make the DAC's `bb` inputs. Nets `vc`, `vcap`, `vr`, `vref1`,
`vref2`, `q` and `qb` are labelled. There is no ideal element. wool_vco has no layout yet, so
the sign-off judges every row on this schematic (the items `ROW/schematic`).

| part | what it is |
|---|---|
| latch | two nor2_1: q = NOR(cp_out, qb), qb = NOR(cn_out, q). Vc at Vref1 sets q (discharge, s2 = q); Vc at Vref2 resets it (charge, s1 = qb) |
| fout | buf_2 on q |
| Rz | one res_high_po_1p41, l 8.3 um (2.19 kOhm at tt), from `vc` (switches and both comparator inputs) to `vcap` (the timing plate) |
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
  capacitor line with a terminal on `vcap` or `vc` (the two ends of Rz, which
  ramp together) is copied with its other end on ground: C from AC at
  100 kHz. On the schematic that is the 24 MiM units; on an extraction it
  holds every wiring capacitance on both nets too (DR13).
- **transfer.** A first code comes from the DC taps and eq. (6), lifted by
  3 % for the comparators' delay and the capacitance on `vc` that no line
  carries. The pair f(0.5 V), f(1.0 V) at that code gives T(Vin) = A / Vin
  + td. With A in proportion to the window V(tap) - Vref2, the code of 0 to 63
  that minimises the larger of |f(0.5) / 100 kHz - 1| and |f(1.0) / 200 kHz - 1|
  is picked (DR1), and the five points 0.1, 0.3, 0.5, 0.75 and 1.0 V run at
  it; the runs at 0.5 and 1.0 V are the confirmation (the pair's own runs when
  the search keeps the pair's code). f is 1 / (time between
  fout's rising edges); the switch-edge frequency is 1 / (q high + qb high)
  (DR3). Eq. (6) takes R at that Vin, C, and Vref1 and Vref2 averaged over
  the period that f counts (between fout's two rising edges). The timing
  plate's peak and valley are printed beside them, and `overshoot_mv` is the
  plate's mean run past the two, what Rz leaves of the comparators' overshoot
  (`vc` itself carries the switches' kicks of up to about 15 mV). idd is the mean VDD current over the whole period at 1.0 V. Vin
  comes through 10 kOhm with 1 pF on `vin`, and fout carries 20 fF.
  `make transfer-full` runs ten points.
- **transfer_blocks.** The transfer bench on the schematic top with the
  extractions of wool_ref, wool_comp_n, wool_comp_p, wool_v2i and
  wool_mim_array (`build/extracted/`, from `make figures`) in place of their
  schematics. Each extraction must have its schematic's ports in the same
  order. Its eq. (6) figure is the row vco_eq6_blocks, and C holds the
  blocks' wiring on the plate too.
- **drift.** The code trimmed at 27 C and 1.80 V, f(0.5 V) at -40, -10, 27,
  60, 90 and 125 C at the corner's process, R and C, VDD 1.80 V. Each point's
  period is first guessed from the sizing study's drift at that corner.
- **supply.** The code trimmed at the corner's temperature, process, R and C
  at 1.80 V, held for f(0.5 V) at 1.62, 1.80 and 1.98 V (C3).
- **vco_start.** VDD and trim5 from 0 V in 1 us and in 20 us, no `.ic` or
  nodeset, Vin 1.0 V, code 32 (untrimmed); 1 when f over eight periods from
  80 us after the 1 us ramp (65 us after the 20 us ramp) lies within 1 % of f
  over eight periods from 50 us later, the two ramps' settled f within 1 % of
  each other, and both above 100 kHz. The windows start 13 us after wool_ref
  settles at its slowest corner (run P1, below). The 1 us ramp's run then
  cuts VDD and trim5 (1 us down, 20 us at 0 V, 1 us up), and vco_restart is 1
  when f over eight periods from 80 us after the return lies within 1 % of
  the second window's f before the cut.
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
wool_comp_p sits at its trip point, and the operating point fell on the
false root above at ff, -40 C) and the latch set to charge, and runs one and
a half periods. Each point is one deck; a point whose edges fall outside
their windows is run again with the windows on the edges it found, or, when
the q edges found are not 0.6 to 1.6 predicted periods apart, on the
predicted edges with windows twice as wide (at least 15 %). That second case
is a latch edge taken in one step of about a nanosecond, where the
trapezoidal rule overshoots and q falls back within a nanosecond with
neither comparator output high (the older set at ff, 90 C, where DA3 ran a
point four times, and sf_cold at 1.98 V in U4, twice before a clean run).
Windows on such edges made a 3 ns period and a deck of 668 000 lines in run
DA2 before the change.

## Delay compensation

The comparators and the latch take td to act, so Vc runs past each threshold
by td times its slope before it turns, and the comparators' inputs, the
switches and the charge copy's cascode drains add device capacitance on `vc`
that no capacitor line holds. Both lengthen the period against eq. (6) with
the thresholds as they stand on `vref1` and `vref2`.

Rz lies between `vc` and the timing plate `vcap`. The current through it
keeps `vc` I Rz ahead of the plate, so each comparator trips Rz C early.
With the tracking bias the overshoot has a part that grows with Vin and a
part that does not. Rz takes back the growing part, because I Rz grows with
Vin too, and it is sized so that f(1.0 V) stays twice f(0.5 V), which the
trim needs. The part that does not grow, and the device capacitance, is a
gain error that the trim takes out and eq. (6) still sees.

Rz is res_high_po, a plain resistor in the kit's model. The architecture
names res_xhigh_po, like R, so that I Rz / Vin follows 1 / R at every
corner, but that model's body resistance falls with the voltage across it
and turns negative past 13 V for a 1.41 um unit of 2.2 kOhm and past 45 V
for a 5.73 um one. With either, the power-up transient of vco_start at
sf_cold fell onto that branch (`vcap` at -13 kV at 61 us with the narrow
unit, -25 kV at 191 us with the wide one), and the converter stopped. Both
poly types move by about 14 % at the resistor corners, in the same
direction. res_high_po's TC (0.51e-3 per K) is applied in the sign-off's
set, so Rz moves by -3.4 to +5.0 % from -40 to 125 C, about 0.02 % of f at
0.5 V.

Runs T8, B3 and V2 are one call of `signoff sim signoff/wool.toml
transfer_blocks transfer vco_start supply drift --schematic` at the seven
corners, at the commit that adds Rz (2026-12-27). B3 is transfer_blocks, with
the blocks' extractions in the top, T8 the transfer bench on their
schematics. eq6 in % at each Vin, B3:

| corner | code | C (pF) | fs_khz | f05_err_pct | 0.1 V | 0.3 V | 0.5 V | 0.75 V | 1.0 V |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 31 | 5.295 | 199.27 | -0.37 | -1.21 | -1.56 | -1.68 | -1.70 | -1.68 |
| ss_cold | 19 | 5.967 | 199.49 | -0.31 | -1.57 | -2.03 | -2.17 | -2.17 | -2.14 |
| ss_hot | 3 | 5.967 | 199.00 | -0.54 | -1.23 | -1.87 | -2.06 | -2.10 | -2.05 |
| ff_cold | 59 | 4.669 | 199.94 | +0.09 | -1.02 | -1.27 | -1.29 | -1.36 | -1.39 |
| ff_hot | 43 | 4.669 | 198.65 | -0.59 | -0.69 | -1.12 | -1.23 | -1.34 | -1.31 |
| sf_cold | 59 | 4.669 | 199.23 | -0.17 | -1.26 | -1.64 | -1.84 | -1.92 | -2.04 |
| fs_hot | 2 | 5.967 | 198.95 | -0.52 | -0.42 | -1.14 | -1.33 | -1.39 | -1.37 |

vco_eq6_blocks is met at every corner, -1.34 to -2.17 %. In B3 the plate runs
1.4 to 4.5 mV past the thresholds at 1.0 V (`overshoot_mv`), and f(1.0 V)
lies within -0.21 to +0.05 % of twice f(0.5 V). T8 and V2 on the schematic:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|---|---|
| full_scale (kHz) | 201.55 | 200.19 | 200.26 | 206.30 | 200.00 | 205.76 | 200.35 | 198 to 202 |
| trimmed_accuracy (%) | +0.56 | -0.09 | -0.09 | +3.14 | -0.13 | +2.91 | +0.05 | +-1 |
| linearity (% of FS) | 0.105 | 0.049 | 0.061 | 0.008 | 0.043 | 0.010 | 0.065 | 1 |
| supply_current (uA) | 13.48 | 10.47 | 12.46 | 15.44 | 18.60 | 13.91 | 13.96 | 20 |
| eq6_agreement (%) | -0.74 | -1.16 | -0.78 | -0.55 | -0.27 | -1.10 | +0.43 | +-3 |
| two_ways (%) | 0.0071 | 0.0092 | 0.0081 | 0.0069 | 0.0064 | 0.0102 | 0.0065 | 0.5 |
| supply_sensitivity (%) | 0.096 | 0.095 | 0.050 | 0.115 | 0.0005 | 0.157 | 0.337 | 0.5 |
| drift, sign-off's set (%) | 11.70 | 11.62 | 11.62 | 11.93 | 11.93 | 11.70 | 12.83 | 1.5 |
| vco_start | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vco_restart | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

In V2 the vco_start runs at ff_cold, ff_hot and sf_cold passed the sign-off's
30 minutes a run beside other jobs (since then the bench may take 60), so
their two figures come from CI run C14 (doc/ci.md), whose 1 us ramp read
the same f as V2's to the Hz at all three. In C14 vco_start took 698 to 985
CPU s a corner.

`make drift-applied` (run DA6, the same commit) reads 0.519 to 0.609 % at
six corners and 1.122 % at fs_hot, against 1.5 %.

Rz shortens the period, so ff_cold and sf_cold, already at the top code,
read higher than in run T6, the same bench without Rz (205.26 and
204.53 kHz, +2.80 and +2.58 %; trim range, issue 20). With the blocks'
slower extractions both trim within range.

A larger Rz moves eq. (6) nearer zero at the upper Vin but breaks the
ratio. With 8.9 kOhm (C then on the plate alone) eq6 read -1.6 to +1.7 %
on the blocks, but f(1.0 V) ran 1.4 % ahead of twice f(0.5 V), and
trimmed_accuracy on the schematic missed at five corners (-1.18 to
-1.49 %).

## Figures on the schematic

Runs of 2026-12-25 on this machine, `signoff sim signoff/wool.toml BENCH
... --schematic` at the seven corners (the sign-off's own parallel runs,
other jobs beside them): runs T2 (transfer), U3 (supply) and D2 (drift) in
one call at commit 6d5d7cc; S2 (vco_start) at commit b97dfdd, whose deck is
the one in use; A1 (dac) at commit 2aeec7b (the dac bench has no transient).
The runs before the tolerance change (T1, U1, U2, D1, S1, at 2aeec7b) gave
figures within 0.15 % of f of these, apart from vco_start. All of these ran
with the old comparators. The figures with the rebuilt comparators on their
tracking bias are those of run T5 below, which `signoff/pending` quotes.

### With the tracking bias (run T5)

Run T5 (`signoff sim signoff/wool.toml transfer drift supply vco_start` on the
schematic at commit 4d09177, 2026-12-26, with other jobs beside it) feeds each
comparator the bias it was designed for: wool_v2i's copy of 0.5 Vin / R on
wool_ref's 40 nA PTAT floor, both on the comparator's ib net in
`xschem/wool_vco.py`.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|---|---|
| full_scale (kHz) | 199.97 | 200.99 | 200.73 | 205.03 | 198.60 | 204.58 | 200.84 | 198 to 202 |
| trimmed_accuracy (%) | +0.11 | +0.74 | +0.72 | +2.79 | -0.44 | +2.60 | +0.81 | +-1 |
| supply_sensitivity (%) | 0.043 | 0.165 | 0.018 | 0.266 | 0.099 | 0.161 | 0.289 | 0.5 |
| linearity (% of FS) | 0.019 | 0.043 | 0.067 | 0.064 | 0.049 | 0.075 | 0.065 | 1 |
| supply_current (uA) | 13.47 | 10.42 | 12.42 | 15.43 | 18.70 | 13.86 | 14.12 | 20 |
| eq6_agreement (%) | -0.502 | -0.487 | -0.453 | -0.557 | -0.543 | -0.511 | -0.436 | +-3 |
| vco_start | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

supply_sensitivity is now met at every corner (0.810 % at fs_hot in C5), and
linearity fell from 0.12 to 0.20 % to at most 0.075 %, because the
comparators' delay now scales with 1/f. The comparators draw their design
current, so supply_current rose by 3.4 to 4.6 uA; ff_hot is at 18.70 uA
against 20. full_scale and trimmed_accuracy still miss at ff_cold and
sf_cold, by more than before: the faster comparators raise f, and the trim
already runs to its top code there (Trim range in the architecture, issue
20).

### With wool_ref's CH at 10 x 10 um (runs C8 and S10)

Issue 19 grew wool_ref's start-up capacitor CH from 7 x 7 to 10 x 10 um,
which the compact layout needs (doc/wool_ref.md); nothing else changed in
the schematic top. CI run C8 (a clean clone at commit 64d83d6, 2026-12-26)
reads the same extremes as T5 for full_scale (198.60 to 205.03 kHz),
trimmed_accuracy (-0.45 to +2.79 %), linearity (at most 0.075 %),
supply_current (10.42 to 18.70 uA), eq6_agreement (-0.557 to -0.436 %) and
two_ways (at most 0.0112 %). Two rows changed:

- vco_start was 0 at ss_cold in C8. After the 1 us ramp f read 179.85 kHz
  in the first window and 177.95 kHz in the second, 1.07 % apart, and run
  S10 (the same deck to 300 us) held f at 182.05 kHz up to 80 us. With the
  start-up of issue 27 (doc/wool_ref.md) run S13 reads 177.70 and 177.95
  kHz there, and vco_start is 1 at every corner.
- supply_sensitivity had no value at sf_cold in C8. At one supply point the
  latch fell and rose again within 1 ns at the bottom turn in each of the
  four runs of the point, so its edges never sat a period apart (the double
  toggle under Open). In run C11, with the start-up of issue 27, it reads
  0.168 % there and 0.043 to 0.266 % over the seven corners, met.

### Power-up and supply cut (run S13)

Run S13 is `signoff sim signoff/wool.toml vco_start --schematic` at the
commit that gives wool_ref its present start-up (2026-12-27). f is in kHz,
fa and fb over the two windows after the 1 us ramp and fc over eight periods
from 80 us after VDD returns from the cut.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---:|---:|---:|---:|---:|---:|---:|
| fa | 211.19 | 177.70 | 142.91 | 314.43 | 251.36 | 312.28 | 140.82 |
| fb | 211.21 | 177.95 | 142.94 | 314.41 | 251.20 | 312.28 | 140.83 |
| fc | 211.17 | 177.75 | 142.84 | 314.40 | 251.46 | 312.28 | 140.82 |
| vco_start | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vco_restart | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The seven runs took 1,015, 815, 911, 1,377, 1,309, 1,248 and 1,085 CPU s
(the deck's `cpu_s`) on a loaded machine.

Run S14 ran the same deck at ss_cold and sf_cold on the schematic top with the
extractions of wool_ref, both comparators and wool_v2i in place of their
schematics (a scratch netlist outside the repository). fc equals fb within
0.001 % at both, 174.79 and 305.76 kHz.

### With the rebuilt comparators on 160 nA (run C5)

CI run C5 (commit 85ab3b5, doc/ci.md) ran the converter's benches on the
schematic with the rebuilt comparators, which `xschem/wool_vco.py` still
feeds wool_ref's 160 nA alone, a third of their full-scale design bias:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|---|---|
| full_scale (kHz) | 198.27 | 198.64 | 199.9 | 203.8 | 200.5 | 203.2 | 200.0 | 198 to 202 |
| trimmed_accuracy (%) | -0.16 | +0.32 | +0.85 | +2.53 | +0.83 | +2.30 | +0.95 | +-1 |
| supply_sensitivity (%) | 0.072 | 0.140 | 0.290 | 0.171 | 0.367 | 0.138 | 0.810 | 0.5 |
| linearity (% of FS) | 0.144 | 0.197 | 0.176 | 0.122 | 0.120 | 0.144 | 0.193 | 1 |
| supply_current (uA) | 9.26 | 6.92 | 9.20 | 10.01 | 14.13 | 9.24 | 10.80 | 20 |
| eq6_agreement (%) | -0.455 | -0.470 | -0.436 | -0.515 | -0.516 | -0.513 | -0.371 | +-3 |

full_scale now holds at ss_cold and ss_hot and misses at ff_cold and
sf_cold, where, as trimmed_accuracy, the trim runs to the top code. The
tables below are runs T2, U3, U5 and D2 with the old comparators.

### Transfer (run T2)

| corner | code | Vref1 (V) | Vref2 (V) | R (MOhm) | C (pF) | f(0.1 V) kHz | f(0.5 V) kHz | fs_khz | f05_err_pct | lin_pct_fs | eq6_err_pct | twoway_pct | idd_ua |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 35 | 0.8942 | 0.3987 | 0.9939 | 4.9451 | 20.267 | 100.35 | 199.12 | +0.35 | 0.161 | -0.92 | 0.0027 | 11.54 |
| ss_cold | 23 | 0.7789 | 0.3986 | 1.1427 | 5.6175 | 20.225 | 99.90 | 197.84 | -0.10 | 0.202 | -0.86 | 0.0054 | 8.46 |
| ss_hot | 7 | 0.7760 | 0.3954 | 1.1420 | 5.6175 | 20.232 | 100.02 | 197.98 | +0.02 | 0.212 | -0.88 | 0.0033 | 11.80 |
| ff_cold | 63 | 1.0589 | 0.3984 | 0.8448 | 4.3191 | 20.473 | 101.46 | 201.40 | +1.46 | 0.156 | -0.94 | 0.0026 | 12.04 |
| ff_hot | 47 | 1.0647 | 0.3988 | 0.8443 | 4.3191 | 20.332 | 100.81 | 200.16 | +0.81 | 0.148 | -1.02 | 0.0018 | 16.99 |
| sf_cold | 63 | 1.0560 | 0.3972 | 0.8448 | 4.3191 | 20.527 | 101.57 | 201.22 | +1.57 | 0.191 | -0.96 | 0.0069 | 11.28 |
| fs_hot | 5 | 0.7862 | 0.4081 | 1.1420 | 5.6175 | 20.387 | 100.85 | 199.84 | +0.85 | 0.196 | -0.82 | 0.0018 | 12.83 |

The pair ran at the code that the DC taps and eq. (6) point to, and the trim
search kept that code at all seven corners, so the pair's own runs are the
confirmation, and the other three points ran at the same code.

- **full_scale** fails at ss_cold (197.84 kHz) and ss_hot (197.98 kHz). At
  those corners f(1.0 V) reads 1.0 % lower than f(0.5 V) against their
  targets: the comparators' delay is a larger share of the period at 1.0 V
  (DR1, DR12), and the code step of 1.39 % leaves the minimax between
  -0.10 / -1.08 % (code 23 at ss_cold) and about +1.29 / +0.31 % at code
  24 (one step more).
  This is comp_share_diff_n and _p (pending) seen at the top.
- **trimmed_accuracy** fails at ff_cold (+1.46 %) and sf_cold (+1.57 %):
  both want a window above that of code 63. With R low, the top of the string
  gives 0.660 V against the 0.7317 V of `sizing/design.json`, which held Iw
  and R at their typical values; the dac bench, with Iw held, shows the same
  shortfall (0.622 V at code 63 at ff and sf).
- **eq6_agreement** reads -0.82 to -1.02 %: C is the 24 MiM units alone
  (4.945 pF at tt), and the comparators' inputs and the switches add about
  1 % on `vc` that no line of the schematic carries (DR13; rows comp_cin and
  v2i_cvc).

### Supply (runs U3, U5)

| corner | code | f(0.5 V) at 1.62 / 1.80 / 1.98 V (kHz) | sens_pct |
|---|---:|---|---:|
| tt | 35 | 100.39 / 100.35 / 100.39 | 0.009 |
| ss_cold | 23 | 99.95 / 99.89 / 99.92 | 0.033 |
| ss_hot | 6 | 101.45 / 100.97 / 101.00 | 0.441 |
| ff_cold | 63 | 101.50 / 101.47 / 101.46 | 0.039 |
| ff_hot | 47 | 101.40 / 101.00 / 100.81 | 0.582 |
| sf_cold (U5) | 63 | 101.58 / 101.56 / 101.60 | 0.017 |
| fs_hot | 5 | 101.60 / 101.08 / 100.89 | 0.701 |

sf_cold ran again as U4 and U5 (2026-12-25, commits d76e1c1 and 69fd543)
after the bench's changes for a point whose q edges are not a period apart
(the benches, above): its 1.98 V point ran on other grids, and the figure
read 0.007 % (U3), 0.044 % (U4) and 0.017 % (U5). ff_hot and fs_hot fail the
0.5 % row: at 125 C f at 1.62 V is 0.40 and 0.51 % above f at 1.80 V (ss_hot
reads 0.441 % and holds). The cold corners and tt move by at most 0.04 %.
The period follows Vc's swing (peak less valley, same runs): at fs_hot 380.2
/ 382.2 / 383.0 mV at 1.62 / 1.80 / 1.98 V, -0.51 % at 1.62 V where the
period moves -0.51 %; at ff_hot 669.0 / 671.9 / 673.2 mV, -0.44 % against a
period -0.39 %; at tt 501.9 / 502.1 / 502.4 mV. So the current into `vc`
holds within 0.05 %, and what moves at 125 C is where Vc turns: Vref1 and
Vref2 as the comparators see them, plus their overshoot (delay times slope).
wool_ref's window alone moves 0.19 % at fs_hot (row ref_window_supply, on
its extraction); the rest is left to the comparators (rows
comp_vth_supply_n, comp_share_supply_n and _p), not split here.

### Drift (run D2) and make drift-applied (runs DA2, DA3)

| corner | code | f(0.5 V) at -40 / -10 / 27 / 60 / 90 / 125 C (kHz) | err_pct | abs_err_pct |
|---|---:|---|---:|---:|
| tt | 35 | 110.70 / 105.79 / 100.35 / 96.01 / 92.47 / 88.65 | 11.66 | 11.35 |
| ss_cold | 15 | 111.34 / 106.48 / 101.07 / 96.73 / 93.22 / 89.37 | 11.58 | 11.34 |
| ss_hot | 15 | 111.34 / 106.48 / 101.07 / 96.73 / 93.22 / 89.37 | 11.58 | 11.34 |
| ff_cold | 57 | 110.14 / 105.25 / 99.83 / 95.51 / 91.88 / 88.01 | 11.84 | 11.99 |
| ff_hot | 57 | 110.14 / 105.25 / 99.83 / 95.51 / 91.88 / 88.01 | 11.84 | 11.99 |
| sf_cold | 57 | 110.25 / 105.36 / 99.94 / 95.65 / 92.05 / 88.34 | 11.61 | 11.66 |
| fs_hot | 15 | 111.32 / 106.46 / 101.03 / 96.63 / 92.86 / 88.13 | 12.77 | 11.87 |

In the sign-off's model set (libs.tech/combined) res_xhigh_po is flat with
temperature, so the window's TC, made to cancel the applied resistor TC,
moves f by 11.6 to 12.8 %: the sizing study predicted 11.70 to 11.87 % for
this set. ss_cold and ss_hot share process, R and C, so their drift runs are
the same; so are ff_cold and ff_hot.

`make drift-applied` (the older set, which applies tc1 and tc2), run DA2
(2026-12-25, commit 6d5d7cc, the seven corners five at a time), with
ff_cold, ff_hot and sf_cold run again as DA3 (commit 69fd543) after the
bench's changes for edges that are not a period apart:

| corner | code | f(0.5 V) at -40 / -10 / 27 / 60 / 90 / 125 C (kHz) | err_pct | abs_err_pct |
|---|---:|---|---:|---:|
| tt | 37 | 99.85 / 100.09 / 100.31 / 100.41 / 100.38 / 100.04 | 0.460 | 0.414 |
| ss_cold | 26 | 100.38 / 100.58 / 100.79 / 100.91 / 100.81 / 100.52 | 0.410 | 0.911 |
| ss_hot | 26 | 100.38 / 100.58 / 100.79 / 100.91 / 100.81 / 100.52 | 0.410 | 0.911 |
| ff_cold (DA3) | 49 | 99.47 / 99.72 / 100.03 / 100.05 / 99.95 / 99.53 | 0.566 | 0.535 |
| ff_hot (DA3) | 49 | 99.47 / 99.72 / 100.03 / 100.05 / 99.95 / 99.53 | 0.566 | 0.535 |
| sf_cold (DA3) | 48 | 100.48 / 100.83 / 101.08 / 101.34 / 101.23 / 100.93 | 0.592 | 1.336 |
| fs_hot | 26 | 100.56 / 100.83 / 100.95 / 100.94 / 100.75 / 99.76 | 1.183 | 0.953 |

DA2 and DA3 meet the 1.5 % row at all seven corners: 0.41 to 0.59 % at
six, and 1.18 % at fs_hot, where wool_ref's window TC is 1.74 %
(ref_window_tc, pending). The sizing study predicted 0.34 to 0.42 % for the
window alone in this set. one_trim_accuracy reads 0.41 to 1.34 % (sf_cold
the most; a stretch row, limit 1 %). In DA2 the 90 C point at ff_cold and
ff_hot took a q edge back within a step; the bench then put its windows on
those edges, 3 ns apart, and the rerun's deck (668 000 lines) passed the
900 s limit, so both corners failed. DA3 kept the predicted edges and ran
the point four times, the fourth clean. The same deck with `trtol=1`
added is clean at the first run (q edges at 4.830, 9.832 and 14.834 us): the
glitch is the truncation bound, not the latch.

Run DA1 (the bench before the tolerance change, 21 min 52 s of wall time
with other jobs beside it) met the row at all seven corners: 0.36 to 0.62 %
at six and 1.08 % at fs_hot, with ff_cold and ff_hot at 0.507 %.

### DAC (run A1) and power-up (run S2)

| corner | window at code 0 / 32 / 63 (V) | min_step_lsb | dnl_lsb |
|---|---|---:|---:|
| tt | 0.3061 / 0.4764 / 0.7314 | 0.9992 | 0.0017 |
| ss_cold | 0.3519 / 0.5477 / 0.8407 | 0.9991 | 0.0022 |
| ss_hot | 0.3518 / 0.5473 / 0.8401 | 0.9988 | 0.0022 |
| ff_cold | 0.2602 / 0.4051 / 0.6218 | 0.9994 | 0.0013 |
| ff_hot | 0.2602 / 0.4048 / 0.6213 | 0.9993 | 0.0011 |
| sf_cold | 0.2602 / 0.4050 / 0.6217 | 0.9993 | 0.0014 |
| fs_hot | 0.3519 / 0.5474 / 0.8403 | 0.9989 | 0.0019 |

**wool_ref's settling in the converter (run P1).** `make vco-settle` runs
`benches/vco_settle.sp`, the vco_start circuit, and reads how long after each
ramp Iw (the voltage across the DAC string, v(iw) - v(vref2)), Vref2 and the
window take to stay within 0.1 % of their final values. Vref2 ripples about
0.5 % and Iw about 0.3 % at the oscillator's period, so each is first
averaged over one settled period. Run P1 (2026-12-26, commit c5126e4,
schematic, seven corners; `make vco-settle` reproduced every figure), times
in us after the ramp:

| corner | 1 us ramp: Iw / Vref2 / first edge | 20 us ramp: Iw / Vref2 / first edge | f from +40 us (kHz), 1 us / 20 us |
|---|---|---|---|
| tt | 16.9 / 13.2 / 0.57 | 15.2 / 14.7 / 0.84 | 213.2 / 213.3 |
| ss_cold | 38.2 / 38.2 / 34.9 | 28.2 / 28.2 / 24.0 | 178.0 / 177.4 |
| ss_hot | 36.6 / 34.1 / 7.8 | 22.3 / 22.9 / 3.5 | 143.5 / 143.1 |
| ff_cold | 17.9 / 18.1 / 0.24 | 11.3 / 10.9 / 5.1 | 312.0 / 313.8 |
| ff_hot | 64.0 / 66.6 / 2.3 | 48.5 / 51.6 / 13.4 | 247.3 / 255.1 |
| sf_cold | 27.5 / 24.7 / 23.8 | 17.1 / 16.5 / 11.5 | 310.2 / 310.3 |
| fs_hot | 31.9 / 35.5 / 4.9 | 44.1 / 48.0 / 12.2 | 139.9 / 139.7 |

ff_hot is the slowest. After the 1 us ramp its core reaches Iw at 1 us, falls
back to the floor string's trickle by 8 us and restarts at 35 to 40 us, and
then Iw overshoots by 1.2 % and decays with about 6 us. `method=gear` gives
the same settling within 0.05 %. So the vco_start windows start at 80 us
(1 us ramp) and 65 us (20 us ramp), 13 us after ff_hot's Vref2. At ff_cold
the 1 us ramp falls onto a false root of the resistor model at 103.75 us
after the ramp, in wool_comp_n's load string (rn4 at -1.9 MV), long after
wool_ref has settled. Over the first 6 us at ff_cold and ff_hot the nodes
of wool_ref's floor string swing from about -7 to +7.4 V, with both
integration methods.

**vco_start (run S2).** 1 at tt, ss_cold, ss_hot, ff_hot and sf_cold; 0 at
ff_cold and no value at fs_hot, where one ramp's run stops on a false root of
the kit's resistor model inside wool_comp_p (below). At tt the two ramps
settle to 211.3 and 212.1 kHz (code 32), within 0.4 %.

| corner | 1 us ramp: f from 100 / 150 us (kHz) | 20 us ramp: f from 100 / 150 us (kHz) |
|---|---|---|
| tt | 212.51 / 211.34 | 211.67 / 212.14 |
| ss_cold | 177.91 / 178.00 | 177.22 / 178.48 |
| ss_hot | 143.46 / 143.65 | 143.73 / 143.17 |
| ff_cold | run stopped at 141.8 us | 309.64 / 312.11 |
| ff_hot | 253.54 / 252.09 | 254.44 / 253.31 |
| sf_cold | 311.29 / 310.76 | 310.27 / 310.97 |
| fs_hot | 139.89 / 139.88 | stops after 137.9 us |

**vco_start (run S3).** The windows placed after run P1, 80 and 130 us
after the 1 us ramp and 65 and 115 us after the 20 us ramp (`signoff sim
signoff/wool.toml vco_start --schematic`, 2026-12-26, commit 53c4c3d; run C2
at commit f40a2e9 gave the same figures). 1 at the same five corners as S2.
At ff_cold the 1 us ramp stops at 141.8 us on "timestep too small", and at
fs_hot fout stops after 91 us on the 20 us ramp, with a singular matrix at
wool_comp_p's rn16.

| corner | 1 us ramp: f over the two windows (kHz) | 20 us ramp (kHz) | CPU s |
|---|---|---|---:|
| tt | 213.05 / 211.42 | 211.25 / 211.92 | 431.5 |
| ss_cold | 177.15 / 178.12 | 177.23 / 177.95 | 382.0 |
| ss_hot | 143.33 / 143.55 | 143.32 / 143.79 | 320.1 |
| ff_cold | run stopped at 141.8 us | 311.59 / 309.93 | 657.1 |
| ff_hot | 252.94 / 252.29 | 253.98 / 252.06 | 410.3 |
| sf_cold | 311.21 / 310.48 | 310.98 / 311.21 | 697.6 |
| fs_hot | 139.90 / 139.91 | fout stops after 91 us | 600.4 |

The two windows agree within 0.77 % wherever the run goes on (tt, 1 us
ramp; 0.76 % at ff_hot, 20 us ramp) and the ramps within
0.5 %. The larger gap at tt than in S2 (0.55 %) fits the slow fall of f
from 61 us on that run P1 saw at tt (Open, below).

**vco_start (run S8).** With the rebuilt comparators (issue 18) fed
wool_ref's 160 nA alone, a third of their full-scale design bias, the 50 ns
step left Vc's turning points moving by up to 8 mV from one period to the
next at ss_cold, and f over the two spans 1.25 % apart (run S7, 0 at
ss_cold). A 400 us run of that deck's 1 us ramp showed f jumping between
176.5 and 181.3 kHz in 20 us spans while Vref1, Vref2 and ib stood still,
so the spread is the time step's and not a settling. The deck now steps at
20 ns (`signoff sim signoff/wool.toml vco_start --schematic`, 2026-12-26,
commit 85ab3b5):

| corner | 1 us ramp: f over the two windows (kHz) | 20 us ramp (kHz) | CPU s |
|---|---|---|---:|
| tt | 209.69 / 209.61 | 209.69 / 209.68 | 717.1 |
| ss_cold | 176.26 / 176.33 | 176.32 / 176.34 | 593.1 |
| ss_hot | 142.46 / 142.50 | 142.52 / 142.49 | 722.7 |
| ff_cold | 311.13 / 311.19 | 311.38 / 311.38 | 977.4 |
| ff_hot | 250.31 / 250.22 | 250.31 / 250.31 | 696.2 |
| sf_cold | 308.79 / 308.79 | 308.79 / 308.79 | 929.8 |
| fs_hot | 140.69 / 140.77 | 140.75 / 140.58 | 622.1 |

vco_start is 1 at all seven corners; the windows agree within 0.12 % and
the ramps within 0.11 %. The false roots of S3 at ff_cold and fs_hot were
in the old comparators' resistor loads, which are gone. The seven runs take
5,258 CPU s against about 3,300 s in S3.

Run S1 (the deck before commit b97dfdd, ngspice's default tolerances) gave
1 only at tt and fs_hot. In its ss_hot run of the 1 us ramp the latch sat
with q and qb at 0.74 V and both comparator outputs low. A rerun of that
deck's 1 us ramp alone that kept the waveforms (its last edge at 121.7 us
against S1's 107.7 us) shows why: from 120.5 us the trapezoidal rule
rings at the 50 ns step (qb alternates 1.627 and 1.613 V step by step), and
at 125.2 us a latch edge taken within one step lands q and qb at 0.72 and
0.75 V. At a step h far above the latch's regeneration time tau, the rule
grows the difference by only about 1 + 4 tau / h a step (with its sign
turning each step), so the latch took microseconds to move where it takes a
nanosecond. The two nor2_1 alone at
ss, 125 C, 1.62 V, started at q 0.737 V and qb 0.745 V with both inputs
low, resolve in 0.50 ns at maximum steps of 50, 10, 2 and 0.2 ns: the latch
itself has no hold point. That deck, run by hand under the sign-off's
ss_hot model lines, is:

```
xnq a qb 0 0 vdd vdd q sky130_fd_sc_hd__nor2_1
xnqb b q 0 0 vdd vdd qb sky130_fd_sc_hd__nor2_1
vdd vdd 0 1.62
va a 0 0
vb b 0 0
cq q 0 5f
cqb qb 0 5f
.ic v(q)=0.737 v(qb)=0.745
.control
tran 0.1n 5u 0 50n uic
meas tran t_res when v(qb)=1.2 rise=1
.endc
```

The deck now sets `trtol=1 reltol=1e-4`, which takes each latch edge in
steps short enough, and the same ss_hot ramp then runs to the end at
143.5 kHz.

The two misses are of another kind. At fs_hot (20 us ramp) from about 138 us
and at ff_cold (1 us ramp, run again with `rshunt=1e13` to get past the
stop) from about 60 us, the transient falls onto a false root of the
res_xhigh_po model inside wool_comp_p: its load string's inner nodes sit at
-425 to +254 V (ff_cold) and node b at -21.8 kV (fs_hot), the comparator's
output stays put, and Vc runs to a rail. The same model gave the -29.6 kV
root that the transfer bench's init run avoids. A string of real resistors
can't hold those voltages, so these are failures of the simulation, but the
row can't pass on them; wool_comp's load strings with fewer, longer segments
or another resistor type would take the converter off that model path. The
row stays pending.

## Rows beside the sizing study

The sizing study's figures come from `sizing/design.json` (`make sizing`,
doc/sizing.md): its behavioural loop and its budget sums, at the limit's
worst case where it gives one.

| row | limit | sizing study | schematic, seven corners | met on the schematic |
|---|---|---|---|---|
| full_scale | 198 to 202 kHz | 200.48 kHz at code 32, tt (f_vin_tt); trim budget 0.871 % | 197.84 (ss_cold) to 201.40 kHz (ff_cold), T2 | no: ss_cold, ss_hot |
| trimmed_accuracy | -1 to 1 % | at most 0.871 % (budget: half the step 0.696, delay share 0.125, copy ratio 0.05) | -0.10 to +1.57 %, T2 | no: ff_cold, sf_cold |
| linearity | 1 % of FS | 0 (behavioural loop) | 0.15 to 0.21 %, T2 | yes |
| eq6_agreement | -3 to 3 % | -0.00007 % (loop against its own eq. (6)); -6.05 % from device lines alone on an extraction (DR13) | -1.16 to +0.43 %, T8; -1.34 to -2.17 % with the blocks' extractions, B3 | yes |
| two_ways | 0.5 % | 0.00002 % (loop) | at most 0.0069 %, T2 | yes |
| supply_current | 20 uA | 13.88 uA tt, 15.00 uA ff_hot, 13.08 uA ss_cold (budget table) | 8.46 (ss_cold) to 16.99 uA (ff_hot), T2 | yes |
| supply_sensitivity | 0.5 % | at most 0.393 % (budget at the 0.3223 V window) | 0.009 to 0.701 %, U3, U5 | no: ff_hot, fs_hot |
| drift | 1.5 % | 0.34 to 0.42 % residual in the older set, 1.187 % budget; 11.70 to 11.87 % in the sign-off's set | 11.58 to 12.77 % in the sign-off's set (D2); older set in DA2 and DA3 above | no (tool: row; make drift-applied stands in) |
| dac_monotonic | at least 0.01 LSB | 1 LSB by construction (steps 1.3918 to 1.3930 %) | 0.9988 to 0.9994 LSB, A1 | yes |
| dac_dnl (stretch) | 0.5 LSB | 0 | at most 0.0022 LSB, A1 | yes |
| one_trim_accuracy (stretch) | 1 % | not predicted | 11.34 to 11.99 %, D2 | no |
| drift_stretch (stretch) | 0.5 % | as drift | as drift | no |
| vco_start (own) | 1 | not predicted | see above, S8 | yes, at seven corners (run S8) |

## Faults

Runs F1 and F2: the transfer bench at seven corners on a copy of the project
with each patch applied (`signoff sim signoff/wool.toml transfer
--schematic`, 2026-12-25, commit 2aeec7b, before the tolerance change; the
clean design's figures moved by at most 0.15 % with it).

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
sign-off's check runs it clean (0.46 % at tt, run DA2) and planted. All
seven corners, clean and planted, would take about 64 CPU minutes, more than
CI's hour holds beside the rest. Run by hand on a patched copy on
2026-12-25 (before the tolerance change), the whole `make drift-applied`
fails, printing err_pct of 4.29 to 4.91 % above the row's 1.5 % at tt,
ss_cold, ss_hot, ff_cold, ff_hot and fs_hot, against the clean design's
0.36 to 1.08 % then; at sf_cold one point's ngspice run passed the bench's
900 s limit, which fails that corner too.

## Crossings

`make vco-crossings` runs the transfer bench at the four crossings of
`benches/crossings.py` (slow and cold, slow and hot, fast and hot at 1.62 V,
fast and cold at 1.62 V, all with R and C low), on the schematic (run K8)
and with the blocks' extractions (run K9), both on run T8's tt netlist,
2026-12-27, with Rz.

| crossing | K8 code | K8 fs_khz | K8 f05_err_pct | K8 eq6_err_pct | K9 code | K9 fs_khz | K9 f05_err_pct | K9 eq6_err_pct |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss, -40 C, 1.62 V | 63 | 205.16 | +2.61 | -1.19 | 59 | 198.55 | -0.55 | -2.17 |
| ss, 125 C, 1.62 V | 49 | 199.29 | -0.32 | -0.96 | 42 | 200.53 | +0.42 | -2.20 |
| ff, 125 C, 1.62 V | 49 | 199.74 | -0.18 | -0.47 | 42 | 201.30 | +0.74 | -1.49 |
| ff, -40 C, 1.62 V | 63 | 205.98 | +3.04 | -0.80 | 59 | 199.51 | -0.15 | -1.72 |

linearity reads at most 0.034 % and two_ways at most 0.063 % in both runs.
eq6 holds at all four crossings in both. On the schematic both cold crossings
with R low trim to code 63 and miss full_scale and trimmed_accuracy as
ff_cold and sf_cold do; the cases are kept in `make vco-crossings` and listed
with the rows. With the blocks' slower extractions every crossing trims
within range.

The same target runs wool_dac6's dac bench at the four crossings (on run
A1's tt netlist): min_step_lsb 0.9989 to 0.9993 and dnl_lsb at most 0.0014,
with Iw held the window at code 63 is 0.6212 to 0.6217 V (R low at all four).
wool_vco's shortest bench is supply; transfer ran at the crossings in its
place, as it holds the trim and five of the rows.

Run K5 ran the power-up deck (`benches/vco_start.sp`) at the same four
crossings, on run S13's ss_cold netlist with the decks of `make crossings`
(2026-12-27, four at once). f is in kHz, as in the table of run S13.

| crossing | fa | fb | fc | vco_start | vco_restart | CPU s |
|---|---:|---:|---:|---:|---:|---:|
| ss, -40 C, 1.62 V, R and C low | 311.18 | 311.18 | 311.18 | 1 | 1 | 1,683 |
| ss, 125 C, 1.62 V, R and C low | 249.91 | 250.02 | 249.91 | 1 | 1 | 4,057 |
| ff, 125 C, 1.62 V, R and C low | 251.11 | 251.54 | 251.10 | 1 | 1 | 1,286 |
| ff, -40 C, 1.62 V, R and C low | 313.34 | 314.05 | 313.22 | 1 | 1 | 1,571 |

At ss, 125 C with R and C low the 1 us ramp's run took about 3,500 CPU s,
against 468 s for the same run without the cut. A copy stopped 30 us after
the cut starts shows where: in the last 5 us of the 20 us at 0 V, with pg
at -0.19 V, ngspice took steps of about 0.3 ns, against 20 ns in the rest of
the cut. The cause is not traced.

## Time step

The point's time step is T/800, at most 10 ns, inside windows round each
latch edge and at most T/100 elsewhere, with `reltol=3e-4` (ngspice's default
is 1e-3). `make vco-study` runs each of Vin 1.0, 0.5 and 0.1 V at that step
and at a tenth of it (T/8000, at most 1 ns; T/1000 elsewhere), both with the
same tolerance. Run Y4 (2026-12-25, commit 6d5d7cc, tt, code 35):

| Vin (V) | f at the step (Hz) | f at a tenth (Hz) | difference | CPU s (step / tenth) |
|---:|---:|---:|---:|---|
| 1.0 | 198971.1 | 198968.2 | +0.0015 % | 13.5 / 119.2 |
| 0.5 | 100332.7 | 100307.0 | +0.026 % | 18.1 / 133.7 |
| 0.1 | 20267.4 | 20263.1 | +0.021 % | 53.6 / 388.5 |

The 0.05 % of the issue is met at all three. Run Y2 (the bench before
commit b97dfdd, default tolerance) read +0.107 % at 1.0 V, -0.016 % at 0.5 V
and +0.021 % at 0.1 V, and its runs at the step moved with where the windows
fell (+0.028 to +0.107 % at 1.0 V over four runs); its runs at a tenth agree
with Y4's within 0.005 % (198965.5 Hz at 1.0 V). The step mattered at the
latch edges, where the default tolerance let the truncation error pass: at
1.0 V, steps of T/2000 and T/4000 in the windows gave +0.048 and +0.014 % at
the default tolerance. Single runs of the study's 1.0 V point with other
settings (2026-12-25, tt, code 35, on this machine with other jobs beside
them; against 198959.1 Hz at a tenth of the step with `trtol=1 reltol=1e-4`):

| setting | f at the step (Hz) | difference | CPU s |
|---|---:|---:|---:|
| defaults | 199177.6 | +0.110 % | 20.5 |
| `trtol=1` | 199046.0 | +0.044 % | 18.7 |
| `reltol=1e-4` | 199047.2 | +0.044 % | 20.9 |
| `reltol=3e-4` (chosen) | 198971.1 | +0.006 % | 22.8 |
| `trtol=1 reltol=3e-4` | 198976.6 | +0.009 % | 28.5 |
| `trtol=1 reltol=1e-4` | 198968.3 | +0.005 % | 35.1 |
| `trtol=1 reltol=1e-4`, steps T/400, 20 ns | 198973.9 | +0.007 % | 30.7 |
| `method=gear` | 199143.0 | +0.092 % | 20.4 |

`trtol=1` alone read +0.090 % at 0.5 V (100398.9 Hz), so it was not taken.
`reltol=3e-4` costs about 1.14 times the CPU of the defaults in the table's
paired runs (22.8 against 20.5 s at 1.0 V, 23.4 against 19.9 s at 0.5 V).

### Longer steps and other corners (run Y5)

Run Y5 (2026-12-26, commits c5126e4 and 6ee4f14, which leave the bench and
netlists alike) held five step sets against one run a Vin at a tenth of the
CI set, at tt (code 35), ss_cold (code 23) and ff_hot (code 47). The last
set, at a tenth of (400, 50, 20 ns), checks that run and agrees with it
within 0.0045 % everywhere. Differences in %:

| set (T/step in the windows, T/step elsewhere, cap) | tt 1.0 | tt 0.5 | tt 0.1 | ss_cold 1.0 | ss_cold 0.5 | ss_cold 0.1 | ff_hot 1.0 | ff_hot 0.5 | ff_hot 0.1 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 800, 100, 10 ns (CI) | +0.0015 | +0.026 | +0.021 | +0.038 | +0.130 | +0.027 | +0.074 | +0.046 | +0.026 |
| 400, 50, 20 ns | +0.076 | +0.104 | +0.020 | +0.236 | +0.169 | +0.051 | +0.091 | +0.242 | +0.031 |
| 800, 50, 10 ns | +0.0018 | +0.026 | +0.021 | +0.038 | +0.130 | +0.027 | +0.074 | +0.046 | +0.026 |
| 400, 100, 10 ns | +0.172 | as CI | as CI | +0.251 | as CI | as CI | +0.122 | as CI | as CI |
| 800, 100, 20 ns | as CI | +0.117 | +0.020 | as CI | +0.112 | +0.051 | as CI | +0.071 | +0.031 |
| 4000, 500, 2 ns | +0.003 | +0.005 | -0.004 | -0.002 | +0.003 | +0.001 | +0.001 | +0.002 | +0.002 |

No longer step holds 0.05 %, and the CI set itself misses at ss_cold 0.5 V
(+0.130 %) and ff_hot 1.0 V (+0.074 %). Y4's +0.0015 % at tt was a lucky
grid. With the predicted period shifted by -0.2 to +0.2 % (run Y6, tt), the
CI set read +0.047 to +0.103 % at 1.0 V, +0.056 to +0.074 % at 0.5 V and
+0.010 to +0.036 % at 0.1 V, while the reference moved by 0.004 %. The error
always makes f high, by about one window step a period. T/1600 with a 5 ns
cap read -0.001 to +0.048 % at 1.0 V and +0.002 to +0.050 % at 0.5 V at tt,
and at most +0.030 % at ss_cold, at about 1.6 times the CPU of the CI set.
It is not taken while CI is over its CPU budget, and the miss is listed
(`brief:bench:vco_timestep`).

The CPU of a point follows its count of breakpoints, not the truncation
error. At 0.1 V, 2411 of 2594 time points fall in the windows, about 4.5 a
breakpoint interval, because ngspice restarts at a tenth of the interval
after each one. Outside the windows the step sits at its maximum, and a
maximum of T/50 there left f within 0.0003 % of the CI set at every corner
and Vin, for 2 to 9 % fewer points. It was not taken either, because the
study does not pass it at ss_cold and ff_hot.

## CPU

In runs T2, U3 and D2 (commit 6d5d7cc, seven corners in parallel with
other jobs beside them) a transfer run took 149.0 to 214.2 CPU s, a drift
run 226.5 to 274.6 s and a supply run 109.2 to 136.0 s (sf_cold 492.4 s,
where a point ran again); their transient points cost 0.97 to 2.46 CPU s
per simulated us on one core (`tran_cpu_s_per_us`), against 0.98 to 2.14
before the tolerance change (CI at commit 2aeec7b). vco_start takes 494
CPU s at tt (run alone, after the change; 294 s before it). Against the
plan's ceilings (transfer and drift 40 s, supply 30 s a run; DR6) each is
four to seven times over: the top holds about 1900 devices, and each point
needs steps of 10 ns or less at the latch edges.

## Open

- full_scale and trimmed_accuracy on the schematic at ff_cold and sf_cold
  (the trim runs to its top code, whose window is short with R low; runs T5
  and C8); drift reads the window's TC against a flat R in the sign-off's
  set (a `tool:` row; `make drift-applied` meets it).
- The latch's double toggle, which voided supply_sensitivity at sf_cold in
  run C8 (above), is not understood; C11 did not meet it.
- Every row still wants wool_vco's layout and its extraction; eq. (6) then
  takes the extraction's lines on `vc` and `vcap`, and Rz and `vc` must be
  drawn short beside the timing array.
- The faults timing_array_half and v2i_resistor_half run against the own row
  vco_full_scale_tt and are caught (doc/ci.md).
- The time step of the transient points misses 0.05 % at ss_cold and ff_hot
  (run Y5, above).
- In the power-up runs of P1 the latch (q, qb) often changes state within one
  step of 3 to 6 ns while both comparator outputs are low and Vc is still up
  to 8 mV short of the threshold, and q and qb then ring by 0.01 V from step
  to step. At tt from 10 to 216 us only 16 of 44 top turns and 1 of 44
  bottom turns went through a comparator output. With both inputs low both
  latch states hold, and no circuit path flips it, so this looks like the
  integration. It may set the period jitter of about 1 % seen there and the
  1 % fall of f from 61 to 140 us at tt while Iw, Vref2, the window and the
  bias outputs hold within 0.003 %. It is not yet understood, and it bears
  on every f figure of the converter's benches. The supply point at sf_cold
  in C8 (a fall and a rise within 1 ns at the bottom turn) is the same kind
  of event.
