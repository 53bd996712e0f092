# wool_comp_n and wool_comp_p: the threshold comparators

Two continuous-time comparators compare Vc with the thresholds and drive the
charge/discharge latch: `wool_comp_n` (N input) at Vref1, 0.71 to 1.12 V, and
`wool_comp_p` (P input) at Vref2, 0.35 to 0.45 V. Both come from one table in
`cells/wool_comp.tcl`. The layout script draws from that table, and
`xschem/wool_comp.py` types the two schematics out of it, so the two views
share one set of sizes.

## Topology

| stage | N cell | P cell |
|---|---|---|
| bias | ib (wool_ref's ib_comp_n, 160 nA at 27 C, PTAT) into an nfet_01v8_lvt diode; tails of 6 and 6 units (about 0.96 uA each) | ib into an nfet_01v8_lvt diode, copied 1:1 into a pfet_01v8_lvt diode pb; PMOS tails of 5 and 6 units |
| 1 | nfet_01v8 pair (`wool_diffpair_cc -vt std`, 4 units of w 2, l 1 a side), gates vc and ref, drains a and b on res_xhigh_po loads of 3 units (w 0.35, l 35 um) to vdd | pfet_01v8 pair of the same size, loads to vss |
| 2 | nfet_01v8_lvt pair (4 units of w 0.42, l 0.5 a side) on a pfet_01v8_lvt mirror 1:1 (x, o1) | pfet_01v8_lvt pair on an nfet_01v8_lvt mirror 2:2 |
| 3 | pfet_01v8_lvt common source on o1 (w 0.42, l 0.5) against 3 single bias units (o2) | nfet_01v8_lvt common source against 2 single PMOS bias units |
| 4 | inverter of kit devices (pfet_01v8 0.84/0.15, nfet_01v8 0.42/0.15) | the same |

Sense: the N cell drives `out` high while vc is above ref; the P cell drives it
high while vc is below ref. Ports are `vdd vss vc ref ib out`, and the inner
nets `a b x o1 o2 s1 s2` are labelled for the benches.

Stage 1 is a low-gain preamplifier (gain about 10) with resistor loads. The
resistors match better than a mirror would, and the preamplifier divides the
small second stage's offset. The standard-Vt input pair has 0.62 times the
low-Vt pair's threshold mismatch per root area (n), or 0.54 times (p), in the
kit's models (sw_mm_vth0 of 3.36 against 5.46 mV um, and 5.86 against
10.89 mV um). For it, `wool_diffpair_cc` gained `-vt std`.

### Device table (N cell; from `cells/wool_comp.tcl`)

| devices | model | w x l (um) | count | nets (d g s) |
|---|---|---|---|---|
| MBIAS1 | nfet_01v8_lvt | 2 x 4 | 1 | ib ib vss |
| MBIAS2-7, 8-13 | nfet_01v8_lvt | 2 x 4 | 6 + 6 | s1, s2 ib vss |
| MPAIR1A, B | nfet_01v8 | 2 x 1 | 4 + 4 | a vc s1, b ref s1 |
| R1-R6 | res_xhigh_po_0p35 | l 35 | 3 + 3 | a to vdd, vdd to b |
| MPAIR2A, B | nfet_01v8_lvt | 0.42 x 0.5 | 4 + 4 | x b s2, o1 a s2 |
| MLOAD1, 2 | pfet_01v8_lvt | 0.42 x 0.5 | 1 + 1 | x x vdd, o1 x vdd |
| M5 | pfet_01v8_lvt | 0.42 x 0.5 | 1 | o2 o1 vdd |
| MS1-3 | nfet_01v8_lvt | 2 x 4 | 3 | o2 ib vss |
| MIP, MIN | pfet_01v8, nfet_01v8 | 0.84, 0.42 x 0.15 | 1 + 1 | out o2 vdd/vss |

Layout: `wool_block` (the placer and router that wool_ref used, moved to `lib/`).
The change left wool_ref's GDS unchanged under a KLayout XOR of every layer and
label. The mirrors form the main column, and the pairs, the resistor string and
the single devices sit on shelves. Every net reached in two places gets a met4
trunk. For the comparators the trunks run at 2 um pitch, in an order that puts
a rail, ref, ib or a tail between a and b, and between o1, o2 and out. The N cell is
133.7 x 96.9 um inside its ring, and the P cell 125.7 x 122.3 um. Both pass
drc, lvs and pex in the sign-off and `checks/structures.py` (`make test`).

## Benches

`benches/comp_n.sp` and `benches/comp_p.sp` each run nine passes:
- the corner;
- 1.62 and 1.98 V at the corner's temperature;
- -40, -10, 27, 60, 90 and 125 C at the corner's supply.

Each pass first finds the DC threshold with a 1 mV sweep over +-60 mV, then a
10 uV sweep over +-1 mV of the first crossing of VDD/2 at out. It then ramps Vc
from 30 mV before that threshold at the converter's slope: 191 mV/us at
Vin = 1.0 V, and 95 mV/us at Vin = 0.5 V. td runs from Vc crossing the threshold
to out crossing VDD/2. A share is 4 td f x 100 in %, with f at 200 and 100 kHz.

The bias is a bench current source of 160 nA x T / 300.15 K, which is
wool_ref's design value and its PTAT slope. The output load is 2.373 fF, the A
input of sky130_fd_sc_hd__nor2_1 in the tt_025C_1v80 Liberty.

`comp_cin` is the charge drawn from Vc as it ramps from 0.38 to 1.13 V and back
at 191 mV/us, divided by 0.75 V. It takes the larger of the two ways. This is
the capacitance that adds to C in eq. (6). The small-signal capacitance near
the threshold is higher, because the Miller effect of the first stage's gain
adds to it.

`benches/comp_n_vos.sp` and `comp_p_vos.sp` repeat the DC threshold alone, for
the 30 mismatch samples of the offset row. The rows sit at both ends of each
threshold range (`at = {vref = [...]}`).

## Results

Run X1 is `signoff run signoff/wool.toml` of 2026-12-25 on the extraction, at
the seven corners and both ends of the range. Run S1 is `signoff sim ... --schematic` at
tt on the schematic, at Vref1 = 0.71 V (N) and Vref2 = 0.35 V (P, ss_cold).

| row | limit | N, schematic (S1) | N, extraction (X1) | P, extraction (X1) |
|---|---|---|---|---|
| comp_share_fs | 2 % | 1.87 | 9.58 to 13.41 | 7.15 to 8.92 |
| comp_share_diff | 0.25 % | 0.83 | 4.24 to 6.22 | 2.91 to 3.60 |
| comp_share_supply | 0.1 % | 0.039 | 0.44 to 0.84 | 0.012 to 0.55 |
| comp_share_temp | 0.2 % | 0.085 | 0.69 to 1.49 | 0.34 to 0.98 |
| comp_vth_supply | 0.15 mV | 0.040 | 0.001 to 0.166 | 0.027 to 0.093 (met) |
| comp_cin | 20 fF | 20.6 | 27.3 to 35.0 | 23.9 to 27.3 |
| comp_idd | 3 uA | 2.48 | 1.87 to 3.58 | 1.75 to 3.55 |
| comp_offset (30 samples, sigma) | 2 mV | 2.8 to 3.1 (pre-layout study) | 3.0 | 3.7 |

td of the N cell at Vin = 1.0 V, tt, is 23.4 ns on the schematic (S1) and
140 ns on the extraction (X1). The two simulations use the same deck and the
same ramp.

### Why the extraction is six times slower

The probe run is a 600 ns ramp on X1's tt, 0.71 V deck, printing a, b, o1, o2
and out:
- a and b cross about 20 ns after Vc crosses the threshold;
- o1 then takes about 70 ns to rise;
- o2 falls in about 80 ns.

The extraction puts about 20 fF on each of a and b, including 3.9 fF between
them, and about 30 fF on o2. The schematic has a few fF on each, with no
wiring.

A hand estimate from the output node's capacitance and current agrees in
size. o2 swings 0.9 V, to VDD/2. It is discharged by the 3 bias units, 0.48 uA
at tt. With 30 fF, that is 0.9 x 30e-15 / 0.48e-6 = 56 ns for that node alone.
The stage 1 lag of about 20 ns and o1's 70 ns come on top. The sum of about
145 ns is close to the 140 ns simulated.

The shelf placer spreads a microamp circuit over 134 x 97 um. Its trunks and
buses run the length of the block, and it cannot hold these nodes to a few fF.

### Trade taken

- Before layout the choice was speed over offset. The offset is a fixed shift
  of each part's threshold, and the per-part trim at 27 C removes it. The
  delay's change with Vin, supply and temperature cannot be trimmed.
- On the schematic the N cell met comp_share_fs, comp_share_supply,
  comp_share_temp, comp_vth_supply and comp_idd (S1).
- comp_share_diff cannot be met with a fixed bias at 3 uA (below), and
  comp_offset and comp_cin were just over.

## Pre-layout study (outside CI, not committed)

These are scratch decks of the same topology on the kit's combined models. They
used ideal wiring, one unit per instance, a bias of 160 nA, and 30 mismatch
seeds at tt.

| variant | td at 191 mV/us, tt / ss_cold / ff_hot (ns) | offset sigma | note |
|---|---|---|---|
| 5T op-amp, CS, inverter, 2 uA tail | 27 to 38 | - | o1 swings 1 V in the integrator's linear regime |
| res-loaded preamp, 5T, inverter | 10 to 17 | - | 7 to 18 uA crowbar: o1 rests at 1.2 V in the inverter's range |
| res-loaded preamp, 5T, CS, inverter, lvt stage 2 of 0.42/0.5, single loads | 22 to 24 | 3.15 mV | chosen for the N cell |
| the same, loads of 2 units | 28 to 29 | 2.52 mV | |
| stage 2 of 1/1 | 35 | 2.09 mV | |
| P cell as drawn (pair w 2, k1 5) | 16 to 18 | 5.4 mV | chosen |
| P cell, pair w 4, std-Vt stage 2 | 24 to 27 | 3.7 mV | 3.03 uA at ff_hot |
| positive-feedback load (alpha 0.8 to 1.2) | 25 to 38 | - | slower as alpha rose |

Stage 2's offset, divided by the preamplifier's gain, and the input pair's own
offset set the offset. Speed needs small stage-2 devices, and the row's 20 fF
caps the input pair's area. At 3 uA no variant met 2 mV and 25 ns together.

### comp_share_diff with a fixed bias

A share that is constant in td gives a difference of half the full-scale share.
An integrator-limited delay goes as the slope to the -1/2, which gives 0.29
times the full-scale share. Either way, 0.25 % needs td under about 6 to 11 ns
at full scale. DR2 put that at 8 uA per comparator. The way left is the one DR2
and DR12 name: a bias that tracks Vin/R above a floor, so that td goes as
1/Vin and the share is constant. That bias has to come from wool_v2i (issue
11). wool_ref's PTAT port can't give it.

## Crossings

`make crossings` runs the N bench at Vref1 = 1.12 V and the P bench at
Vref2 = 0.45 V from the ss_cold run of the last sign-off:
- ss with low R and C at -40 and 125 C;
- ff at 1.62 V at -40 and 125 C.

It was not run for this note, for lack of time. It stays open in
`signoff/pending` (`wool:crossings:comp`).

## CPU cost

Vc runs as a triangle from 0.38 to 1.13 V at 191 mV/us for two periods
(15.7 us), on the extracted N cell of an earlier layout with the same devices
(tt, one thread):
- 1.19 CPU s per simulated us at a 0.5 ns maximum step;
- 0.107 s per us at a 5 ns step.

A comp_n run of the bench (ten transients of 0.3 to 0.5 us, one of 7.9 us, and
the DC sweeps) takes about 15 s of ngspice on the extraction.

## Open

- Every comp_ row that X1 misses is in `signoff/pending` with its figure.
- A compact layout is needed, with the nodes a, b, o1 and o2 held to a few fF:
  - the pairs, loads, M5, the o2 bias and the inverter side by side;
  - short local wiring in place of shelf buses and trunks.
- A Vin-tracking bias port is needed for comp_share_diff.
- The crossing runs were not made.
- The sizes of the P cell were not studied as far as the N cell's.
