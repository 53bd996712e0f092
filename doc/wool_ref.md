# wool_ref

wool_ref holds the references of the VCO core. A PTAT core on `wool_pnp_cc8`
sets Iptat = dVBE / R1, a CTAT loop sets Ictat = VBE / R2, and cascoded copies
of both add up to the window current Iw, which the DAC string will carry on top
of Vref2. Vref2 is a CTAT copy into a resistor of the same units, and three
PTAT copies bias the comparators and the V-to-I op-amp. The sizes come from
`sizing/design.json` (R1 2 units of 41.835 um, 123.6 kOhm; 1:8 PNP pair;
PTAT share x = 0.688 at 27 C). The schematic is typed out by
`xschem/wool_ref.py`, and the layout is `cells/wool_ref.tcl`, placed and
wired from the primitives.

## Operation

The PTAT op-amp holds eb (R1 over the 8x emitter) at ea (the 1x emitter) and
drives the gate `pg` of the PTAT mirror. The CTAT op-amp holds `ec`, the top of
R2, at ea through the lvt follower MF2, whose drain current is the reference
branch `pc` of the CTAT mirror. That branch is a diode taken through its
cascode. Ten MiM units on the follower's gate `f2` set the dominant pole of the
CTAT loop. Both mirrors are lvt PMOS units behind a common cascode gate `vcp`,
and the op-amps compare the emitter nodes directly, so their nfet pairs see an
input common mode of 0.41 to 0.80 V over the corners.

Iw takes 6 PTAT units and 5 CTAT units, about 240 nA and 110 nA at tt, 27 C.
The CTAT share is set by the unit counts (5 of 20 units) and by R2. R2 is
21 units of 48.70 um, 0.66 % longer than the sizing study's sum, which tilts
the window's temperature slope towards its cold end.

Start-up works as follows. While node `h` is low, MIP pulls `g` high, and MST,
MS2 and MS1 pull pg and vcp low and feed ea, so the PTAT core leaves its
zero-current state. One PTAT unit then charges CH on h, MIN pulls g to ground,
and the start-up devices turn off. The h branch then sits at VDD and carries
no current. A string of 20 long PMOS from VDD to `nb` gives the op-amp tails a
floor current while the core is off. It keeps drawing a few nA once the core
runs, so the start-up does not draw exactly nothing.

Note that on a 1 us ramp the floor string, not the h and g path, starts the
core. With the string switched off by h, the core stayed at zero current
after the 1 us ramp at tt, ff_cold and sf_cold (window under 0.4 mV). The
likely cause is that the fast ramp lifts h with VDD through its junctions, so
the start-up devices never turn on; the waveforms of h were not traced. The
string must stay until the start-up path is mended.

## Ports

| port | direction | at tt, 27 C |
|---|---|---|
| vdd, vss | supply | 2.72 uA (ref_idd, load not counted) |
| iw | current out, into the DAC string | 350 nA |
| vref2 | output | 0.40 V |
| ib_comp_p, ib_comp_n, ib_v2i | current out (4 PTAT units each) | 160 nA each |

## Devices

| group | device | W / L (um) | units |
|---|---|---|---|
| PTAT mirror, cascoded | pfet_01v8_lvt | 4 / 8 | eb 11, ea 11, iw 6, ib_comp_p 4, ib_comp_n 4, ib_v2i 4 |
| PTAT copies, plain | pfet_01v8_lvt | 4 / 8 | nb 4, h 1, vn1 1, vn2 1 |
| CTAT mirror, cascoded | pfet_01v8_lvt | 1 / 8 | pc 20 (diode), iw 5, vref2 8 |
| bias mirror | nfet_01v8_lvt | 1 / 8 | nb 4 (diode), t1 10, t2 10, vcp 2 |
| cascode gate diode MCP1 | pfet_01v8_lvt | 0.42 / 20 | 1 |
| op-amp pairs (2) | nfet_01v8_lvt | 8 / 8 | 4 a side, common centroid |
| pair cascodes MK | nfet_01v8_lvt | 4 / 4 | 2 per op-amp |
| cascode gate diodes MD | nfet_01v8_lvt | 0.42 / 20 | 1 per op-amp |
| op-amp loads | pfet_01v8_lvt | 20 / 8 | 2 per op-amp |
| CTAT follower MF2 | nfet_01v8_lvt | 10 / 0.5 | 1 |
| compensation CF, on f2 | cap_mim_m3_1 | 10 / 10 | 10 |
| start-up MST, MIP | nfet / pfet_01v8_lvt | 0.42 / 20 | 1 each |
| start-up MS1, MS2 | nfet_01v8_lvt | 0.42 / 4 | 1 each |
| start-up MIN | nfet_01v8_lvt | 4 / 0.5 | 1 |
| start-up CH | cap_mim_m3_1 | 7 / 7 | 1 |
| tail floor MLK | pfet_01v8 | 0.42 / 20 | 20 in series |
| R1, R2, RV | res_xhigh_po_1p41 | 41.835, 48.70, 46.85 um | 2, 21, 11 |
| PNP pair | pnp_05v5_W3p40L3p40 (wool_pnp_cc8) | | 1 : 8 |

## Layout

The block is 251.6 x 179.5 um (45,166 um2) over its vss ring, against
130,190 um2 for the single column it replaced (100,435 um2 before the
resistors became few long devices) and a budget of 14,000 um2. It is placed
by `wool_block::tiers` from shelves that the cell script picks itself. The
script tries shelf widths in steps of 4 um and the order of the shelves, and
keeps the plan of least area, a high-impedance node on a trunk counted as
200 um2. The floorplan therefore follows the unit counts and lengths in the
tables of `cells/wool_ref.tcl` without numbers of its own.

- The resistors stand on the right as one bank: R2, RV and R1 side by side,
  bodies vertical, with CF over them, one column of ten 10 x 10 um units in
  its dummy ring. Its bottom plates (met3, vss) face the resistors' poly and
  their met1 and met2. Every tap runs on met2 to the bank's top edge, so
  nothing else runs under CF. CH, which does not fit over the bank too,
  stands on a shelf and keeps 1.4 um from the buses (capm.11).
- The PTAT and CTAT mirrors are drawn in two bands each (`-rows 2`,
  `-join 0`) and take the two lowest shelves. Being the first block on
  their shelf, they run every band's met3 tracks straight to the trunks,
  which join the bands, and need no channel.
- The pairs, the loads, the PNP array, the bias mirror (two bands), the
  copies and the single devices fill the shelves above. Single devices of
  10 um or more stand upright (`wool_block::uprow`), so the leak chain is one
  row of 20 units 33 x 27 um, its inner nodes joined on met2 between
  neighbours.

Inside a block the wiring is the primitive's own: met1 gate buses, met2
straps and met3 tracks. Between blocks a net takes a met4 drop to a met3
bus in the channel over its shelf, and a met4 trunk on the left joins the
channels, pins the ports at its top and carries the probes' labels. The
two shelves of a channel share a net's bus where their drops allow. Drops
and trunks are 0.8 um apart and buses 0.7 um, and trunks whose spans keep
apart share a column. `x1` and `x2` stay on one bus of their channel, and
`pg`, `f2`, `h` and `g` take trunks.

| | area (um2) |
|---|---:|
| one column of single-row mirrors, resistors of today | 130,190 |
| now | 45,166 |
| the blocks' boxes, summed | 30,122 |
| budget | 14,000 |

The wiring capacitance of the high-impedance nodes in Magic's extraction
(the `pex` check, devices not counted) fell with the area:

| node | single column (fF) | now (fF) |
|---|---:|---:|
| pg | 316 | 288 |
| f2 | 281 | 254 |
| x1, x2 | 69, 76 | 50, 55 |
| h | 170 | 116 |
| g | 118 | 81 |

The budget is out of reach with these primitives: the blocks' boxes alone
add up to 30,122 um2, and the bank (7,138 um2), the PTAT mirror (6,748 um2)
and the CTAT mirror (3,549 um2) take most of it. The high-impedance nodes
do not stay on met1 and met2 either. Each leaves its block on a met3 track
(the mirrors' and rows' own) and runs on met4 drops and met3 buses. Keeping
them on met1 and met2 needs mirrors with met2 tracks and each op-amp drawn
as one cell with its pair, loads and cascodes.

## Results

The figures below are from `signoff run signoff/wool.toml --only spec` of
2026-12-25 (started 04:29 UTC) on the extraction of commit "back to the CTAT
follower", with the ref bench before its measure names were changed. That
bench printed ref_window twice a run, so the sign-off refused the sigma row;
its figure here is sigma/mean of the 30 printed windows, worked out from the
run logs. The CI run of the closing commit prints the sign-off's own figures.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ref_window_tc (%) | 0.5 | 0.492 | 0.507 | 0.507 | 0.536 | 0.536 | 0.422 | 1.743 |
| ref_window_supply (%) | 0.1 | 0.043 | 0.065 | 0.045 | 0.056 | 0.066 | 0.059 | 0.190 |
| ref_vref2 (V) | 0.35 to 0.45 | 0.399 | 0.399 | 0.397 | 0.398 | 0.399 | 0.397 | 0.408 |
| ref_idd (uA) | 4 | 2.72 | 2.04 | 2.67 | 2.94 | 3.77 | 2.72 | 2.85 |
| ref_start | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| window (V) | | 0.347 | 0.314 | 0.394 | 0.314 | 0.395 | 0.313 | 0.401 |
| Iw (nA) | | 349 | 275 | 345 | 372 | 468 | 371 | 351 |

Over 30 mismatch samples at tt, ref_window_sigma is 0.0188 against 0.005, and
ref_start_mc is 1 in every sample. A mismatch sample of the ref bench sweeps
VDD at the corner's temperature only, because ref_window is the one figure
judged on it. The deck reads the sample from `MC_MM_SWITCH`, which the
sign-off sets to 1 there. The temperature rows are the same at the
cold and hot corner of one process, because the sweep runs inside the deck.

The error of the window against r(T) at tt runs +0.49 % at -40 C, +0.28 % at
-10 C, -0.15 % at 60 C, -0.10 % at 90 C and +0.26 % at 125 C. The residue is a
parabola of about 5e-7 per K squared, the part of the older set's tc2
(2.68e-6) that the VBE curvature does not cancel, so no choice of slope brings
it under about 0.35 %. At fs_hot the CTAT reference unit is the odd one out.
Its gate sits 0.14 V below VDD at 125 C, and since the diode is taken through
the cascode, the unit has under 0.14 V across it and leaves saturation. The
copies into iw then carry 6.5 % more than the reference (13.60 nA against
14.47 nA a unit, read from the extraction at 125 C), which adds about 1.2 % to
the window at 125 C.

The supply row fails only at fs_hot. There the PTAT op-amp's input difference
moves from 0.29 to 0.46 mV between 1.62 and 1.98 V (extraction, 125 C),
which is 0.15 % of the window. The floor string from VDD to nb feeds the tails
and its current grows with VDD. Without the string, or with it turned off once
the core runs, the row is met at every corner, but then the core does not
start reliably (see the attempts below).

The hand check of `make figures` (benches/ref_iptat.py) gives Iptat =
(V(eb) - V(e8)) / R1 = 440.49 nA on the extraction, against dVBE / R1 =
440.09 nA from the wool_pnp_cc8 figure (+0.09 %, R1 = 123.67 kOhm,
dVBE = 54.42 mV).

A power-up transient of the extraction on one core (ngspice, tt) costs
0.157 CPU s per simulated us at a 20 ns step (20 us, less the load time),
and 0.0034 s per us at the ref_start bench's 1 us step.

## Crossings

The ref and ref_start benches were run once more outside CI on the
ss_cold extraction with the process, R, C, temperature and supply changed by
`benches/crossings.py` (`make crossings` after a sign-off run). Slow and cold
at 1.62 V with high R and C is the ss_cold corner itself (above).

| crossing | window (V) | ref_window_tc (%) | ref_window_supply (%) | ref_idd (uA) | ref_start |
|---|---:|---:|---:|---:|---:|
| ss, -40 C, 1.62 V, R and C low | 0.314 | 0.464 | 0.059 | 2.71 | 1 |
| ss, 125 C, 1.62 V, R and C low | 0.394 | 0.464 | 0.039 | 3.55 | 1 |
| ff, 125 C, 1.62 V, R and C low | 0.395 | 0.521 | 0.066 | 3.63 | 1 |
| ff, -40 C, 1.62 V, R and C low | 0.314 | 0.521 | 0.056 | 2.75 | 1 |

Every crossing starts up on both ramps. The temperature row misses at the
fast crossings as it does at ff_cold and ff_hot, and is listed under the same
pending row.

## Attempts on the open rows

Each attempt below was measured with the sign-off's own benches, on the
schematic (`signoff sim --schematic`) or on the extraction.

- ref_window_sigma. With the pairs at 8/8, four units a side, 0.0166 on the
  extraction (spec run of 2026-12-25, 02:40 UTC, R2 at 48.38 um) and 0.0188
  with R2 at 48.70 um (the run above). The 30 samples of the first run split
  as the PTAT op-amp's input difference (0.61 mV sigma, 0.83 % of the window
  through 1.264 % per mV of Iptat) and the copy ratios of the weak-inversion
  units (about 1.4 %). On the direct-drive variant below, pairs of 16/8, eight
  units a side, with loads of 10/20 found no DC solution at fs_hot (gmin and
  source stepping failed), so that attempt stopped there.
- ref_window_tc at fs_hot. The CTAT op-amp driving the CTAT mirror's gate
  directly, with no diode, brought fs_hot to 0.55 % and the other corners to
  0.46 to 0.55 %. That loop has two high-impedance nodes (pc, and ec with
  R2 at 1.5 MOhm), and it rang after the 1 us ramp at every corner. A Miller
  capacitor of 25 MiM units from ec to pc settled it at tt, ss_cold and
  ff_cold, but it still rang at ss_hot, ff_hot and fs_hot and in one of 30
  samples, so the follower stays.
- ref_window_supply at fs_hot. Without the floor string the row was met at
  all seven corners on the extraction, but at ss_cold the window after the
  1 us ramp had not settled 100 us later (0.29 to 0.35 V). With the string's
  top unit gated by h, so that it turns off once the core runs, the row was
  met as well, but the core stayed at zero current after the 1 us ramp at
  tt, ff_cold and sf_cold, and in all 30 samples. Both runs were
  `signoff run --only spec` of a scratch copy on 2026-12-25 (05:10 and
  05:20 UTC), and the string stays as it was.
- ref_window_tc slope. R2 at 49.17 um gave 0.40 % at tt and 0.41 % at ss
  but 0.63 % at ff on the schematic. R2 at 48.70 um is the compromise kept.

## Open

- The three rows above stay in `signoff/pending` with these figures.
- The floor string causes the fs_hot supply miss, and it is also what starts
  the core on a fast ramp. A floor current that does not grow with VDD would
  serve both, and the h and g start-up path needs a node that a fast ramp
  cannot lift.
- The fs_hot TC miss needs a CTAT reference that keeps its unit in
  saturation, for example a lower W/L for the CTAT units or a separate
  cascode bias for the reference branch.
- The DC solution of this block has false roots in the kit's resistor model
  (a node at -3e8 V, or a window of -0.14 V at 4 mA). The ref bench sweeps
  VDD through every point, tries three sweeps, and leaves a figure unprinted
  when all three land on one, which voids the run. ref_start uses rshunt for
  the same reason.
- ref_start_mc runs at tt only, as the sign-off's mismatch samples do. With
  the Miller variant, one of 13 ss_cold samples settled slowly, so the
  follower design's ss_cold samples are worth a run before the core is laid
  out.
