# wool_comp_n and wool_comp_p: the threshold comparators

Two continuous-time comparators compare Vc with the thresholds and drive the
charge/discharge latch:
- `wool_comp_n` (N input) at Vref1, 0.71 to 1.12 V;
- `wool_comp_p` (P input) at Vref2, 0.35 to 0.45 V.

Both come from one table in `cells/wool_comp.tcl`. The layout script draws
from it, and `xschem/wool_comp.py` types the two schematics out of the same
table, so the two views share one set of sizes.

## Topology

| stage | N cell | P cell |
|---|---|---|
| bias | ib (wool_ref's ib_comp_n, 160 nA at 27 C, PTAT) into an nfet_01v8_lvt diode (w 2, l 4); tails of 6 and 6 units | ib into the same diode, copied 1:1 into a pfet_01v8_lvt diode pb; PMOS tails of 5 and 5 units |
| 1 | nfet_01v8 pair (`wool_diffpair_cc -vt std`, 4 units of w 2, l 1 a side), gates vc and ref; drains a and b on res_xhigh_po loads to vdd, 9 units of w 0.35, l 11.665 um a side (about 772 kOhm) | pfet_01v8 pair of the same size; loads to vss |
| 2 | nfet_01v8_lvt pair (4 units of w 0.42, l 0.5 a side) on a pfet_01v8_lvt mirror 1:1 (x, o1); o1 falls as vc rises through ref | pfet_01v8_lvt pair on an nfet_01v8_lvt mirror 2:2; o1 rises as vc falls through ref |
| 3 | pfet_01v8_lvt common source M5 on o1 (w 0.42, l 0.5) against 3 single bias units (o2) | nfet_01v8_lvt M5 against 2 single PMOS bias units |
| 4 | two inverters of kit devices (pfet_01v8 0.84/0.15, nfet_01v8 0.42/0.15): o3, out | one inverter: out |

**Sense.** The N cell drives `out` high while vc is above ref. The P cell
drives `out` high while vc is below ref. Ports are `vdd vss vc ref ib out`.
The inner nets `a b x o1 o2 o3 s1 s2` are labelled for the benches.

**Design choices.**
- Stage 1 is a preamplifier with a gain of about 10, on resistor loads. They
  match better than a mirror would, and the gain divides the offset of the
  small, fast second stage.
- The standard-Vt input pair's threshold mismatch per root area is 0.62 times
  the low-Vt pair's for n, and 0.54 times for p. These are the kit's sw_mm_vth0:
  3.36 against 5.46 mV um, and 5.86 against 10.89 mV um. For this pair,
  `wool_diffpair_cc` gained `-vt std`.
- M5 turns on at the edge that counts, so it pulls o2 hard at that edge.
  While Vc is away from the threshold, which is nearly all of the period, M5 is
  off and its bias copy draws nothing.

### Device table (N cell; from `cells/wool_comp.tcl`)

| devices | model | w x l (um) | count | nets (d g s) |
|---|---|---|---|---|
| MBIAS1 | nfet_01v8_lvt | 2 x 4 | 1 | ib ib vss |
| MBIAS2-7, 8-13 | nfet_01v8_lvt | 2 x 4 | 6 + 6 | s1, s2 ib vss |
| MPAIR1A, B | nfet_01v8 | 2 x 1 | 4 + 4 | a vc s1, b ref s1 |
| R1-R18 | res_xhigh_po_0p35 | l 11.665 | 9 + 9 | a to vdd, vdd to b |
| MPAIR2A, B | nfet_01v8_lvt | 0.42 x 0.5 | 4 + 4 | x a s2, o1 b s2 |
| MLOAD1, 2 | pfet_01v8_lvt | 0.42 x 0.5 | 1 + 1 | x x vdd, o1 x vdd |
| M5 | pfet_01v8_lvt | 0.42 x 0.5 | 1 | o2 o1 vdd |
| MS1-3 | nfet_01v8_lvt | 2 x 4 | 3 | o2 ib vss |
| MIP, MIN; MOP, MON | pfet_01v8, nfet_01v8 | 0.84, 0.42 x 0.15 | 2 + 2 | o3 o2; out o3 |

### Layout

The layout uses `wool_block`, the placer and router that wool_ref used, moved
to `lib/`. After the move, wool_ref's GDS is unchanged: a KLayout XOR of every
layer and label is clean.

For the comparators, every block stands in one row, in signal order:
pair1, the resistor loads, pair2, the mirror, the single devices, the bias
mirror. Each net is one met3 bus over the blocks it joins. The port trunks are
at the pair1 end.

The buses run at 2 um pitch, in an order that puts a rail, ref, ib or a tail
between a and b, and between o1, o2 and out.

The N cell is 281.7 x 55.3 um inside its ring, and the P cell 292.5 x 55.3 um.
Both pass drc, lvs and pex in the sign-off, and `checks/structures.py`
(`make test`).

## Benches

`benches/comp_n.sp` and `benches/comp_p.sp` each run nine passes:
- the corner;
- 1.62 and 1.98 V at the corner's temperature;
- -40, -10, 27, 60, 90 and 125 C at the corner's supply.

Each pass first finds the DC threshold where out crosses VDD/2, in three
sweeps: 2 mV steps over +-60 mV (+-10 mV of the corner's threshold in the
eight supply and temperature passes), then 100 uV steps over +-1.2 mV and
10 uV steps over +-150 uV of the crossing before. It then ramps Vc
from 30 mV before that threshold at the converter's slope: 191 mV/us at
Vin = 1.0 V, and 95 mV/us at Vin = 0.5 V. td runs from Vc crossing the
threshold to out crossing VDD/2. A share is 4 td f x 100 in %, with f at 200
and 100 kHz.

The bias is a bench current source of 160 nA x T / 300.15 K, which is
wool_ref's design value and its PTAT slope. The load on out is 2.373 fF, the A
input of sky130_fd_sc_hd__nor2_1 in the tt_025C_1v80 Liberty.

**comp_cin** is the charge drawn from Vc as it ramps from 0.38 to 1.13 V and
back at 191 mV/us, divided by 0.75 V, taking the larger of the two ways. It is
the capacitance that adds to C in eq. (6).

**comp_idd** is the mean VDD current over a 5 us period at Vin = 1.0 V, the
measure of the supply_current budget it serves:
- the DC current 50 mV on the side of the threshold where Vc spends the
  period;
- the DC current 50 mV past the threshold, weighted by 2 td, the overshoot
  and its return.

The current past the threshold is printed as comp_idd_on, with no row: 2.49 uA
(N) at tt. An earlier version of the row took the larger of the two DC
currents. It missed by up to 0.58 uA at the 125 C corners, where the PTAT bias
is 1.33 times its 27 C value.

**Tests.** `tests/test_comp_bench.py` runs the four decks on stand-ins of
ideal elements (`tests/cases/comp_standin.spice`) with figures known by hand:
- a threshold 1 mV past ref that moves 0.1 mV a volt of VDD;
- out at VDD/2 20 ns after the crossing, through a matched line;
- 15 fF at Vc;
- 1.8 uA from the supply, and 1 uA more while out is high.

The decks give:
- td 19.9 ns against 20, shares 1.59 and 0.79 % against 1.6 and 0.8;
- vth_supply 0.0366 against 0.036 mV;
- comp_cin 15.0 fF, in both orders of the larger way;
- comp_idd_on 2.8 uA.

A 25.1 ns line takes comp_share_fs past 2 %. A comparator that never switches
leaves every figure unprinted. That last case found that a failed measure
still printed figures from initial values: the decks now carry a sentinel for
each threshold, crossing and charge.

`benches/comp_n_vos.sp` and `comp_p_vos.sp` repeat only the DC threshold, for
the 30 mismatch samples of the offset row. All rows sit at both ends of each
threshold range (`at = {vref = [...]}`).

## Results

Each figure names the run that made it:
- **X2:** `signoff run signoff/wool.toml` of 2026-12-25 (commit f46d4c9), on
  the extraction, at seven corners and both ends of the range. Its verdict
  was SIGNOFF OPEN.
- **S2:** `signoff sim signoff/wool.toml comp_n|comp_p --corner tt
  --schematic`, at Vref1 = 0.71 V and Vref2 = 0.35 V.

| row | limit | N schematic (S2, tt) | N extraction (X2) | P schematic (S2, tt) | P extraction (X2) |
|---|---|---|---|---|---|
| comp_share_fs | 2 % | 1.71 (td 21.3 ns) | 5.40 to 8.91 (td 67 to 111 ns) | 1.18 (td 14.7 ns) | 6.38 to 8.67 (td 80 to 108 ns) |
| comp_share_diff | 0.25 % | 0.71 | 2.25 to 3.74 | 0.50 | 2.61 to 3.50 |
| comp_share_supply | 0.1 % | 0.010 | 0.016 to 0.39 | 0.010 | 0.002 to 0.51 |
| comp_share_temp | 0.2 % | 0.14 | 0.58 to 1.50 | 0.033 | 0.32 to 0.93 |
| comp_vth_supply | 0.15 mV | 0.040 | 0 to 0.165 (over at fs_hot, 0.71 V) | 0.054 | 0.034 to 0.143, met |
| comp_offset, sigma of 30 | 2 mV | - | 2.48 and 2.55 | - | 4.38 and 4.41 |
| comp_cin | 20 fF | 20.6 | 27.3 to 34.5 | 16.4 | 23.6 to 27.3 |
| comp_idd | 3 uA | 1.95 | 1.47 to 2.93, met | 1.99 | 1.26 to 2.90, met |

Met in X2: comp_idd_n, comp_idd_p and comp_vth_supply_p. Every other row is
in `signoff/pending` with its figure.

### Second simulation and hand estimate (N cell, tt, Vref1 = 0.71 V, 191 mV/us)

| source | td |
|---|---|
| schematic (S2) | 21.3 ns |
| extraction (X2) | 83.2 ns |
| the same extraction with its wiring capacitors deleted (a private copy of X2's run folder) | 24.6 ns |
| hand estimate from X2's node capacitances, below | about 62 to 67 ns |

The hand estimate adds three stages:
1. **The preamplifier's lag.** A single pole lags a ramp by its time
   constant, R C_a.
   - R is 9 units of 85.8 kOhm from the card at 2 kOhm/sq: 772 kOhm.
   - C_a is 21.9 fF of wiring on a in X2, plus 5.1 fF for the a-b capacitor
     a second time (it sees both sides move), 2.5 fF of pair1 drain junction,
     2.4 fF of its gate-drain overlap and about 3.5 fF of pair2 gates: about
     35 fF.
   - That gives about 27 ns.
2. **The second stage's ramp.** o1 must move about 0.6 V before M5 carries
   its bias. Stage 2 works as an integrator fed by a - b = A1 s t:
   - gm1 and gm2 are 0.48 uA / (1.35 x 25.85 mV) = 13.8 uS, and A1 = gm1 R =
     10.6.
   - C_o1 is 17.8 fF of wiring in X2, plus about 2.7 fF of devices: about
     20.5 fF.
   - t = sqrt(2 C_o1 0.6 V / (gm2 A1 s)) = 30 ns.
3. **M5 and the inverters.** They take 5 to 10 ns in the probe run's
   waveforms, a 600 ns ramp on X2's tt deck.

The estimate is 20 to 25 % under the simulation, well inside a factor of 2.

The probe run ties the time to the wiring:
- Deleting the wiring capacitors of one net at a time (a private copy of an
  earlier extraction of the same devices) took td from 82 to 52 ns for o1, 67
  ns for a, 73 ns for o2 and 74 ns for x.
- The same extraction with all of them deleted gave 24.6 ns, as above.

### What the layout costs and what was tried

| layout step | N td at tt, 0.71 V, extraction |
|---|---|
| shelves under a main column, trunks at 1 um pitch, the o2 bias copy in the bias mirror (d356366) | 176 ns |
| trunks at 2 um pitch, quiet nets between | 168 ns |
| the o2 bias copy as single devices beside M5 (f77c4cd; its full run X1 gave 120 to 168 ns over the corners) | 140 ns |
| one row in signal order, ports at the bias mirror's end | 130 ns |
| the same, ports at the inverters' end | 110 ns |
| N stage 2 turned so that M5 switches on at the edge, a second inverter (8aa5f24) | 82 ns |
| resistor loads as 18 short units, the row 55 um high instead of 77 um (30b53c6) | 83 ns |
| pair1 at the ports' end, so vc is short and comp_cin falls from 47 to 29 fF (f46d4c9, X2) | 83 ns |
| stage 2 tail of 8 units (tried, not kept: +0.32 uA) | 78 ns |

Each row but the last is one `signoff sim ... comp_n --corner tt --at
vref=0.71` on the extraction of that layout.

These are routed nodes of 18 to 35 fF, where the schematic study assumed a few
fF. At about 1 uA a stage they set the delay. The primitives' own
close-pitched tracks carry part of it. For example, pair1's da and db tracks
sit 0.6 um apart in its middle channel: 5.1 fF between a and b. No
placement of whole primitives that was tried brought td under 67 ns.

## Trade taken

- **Speed over offset.** The offset is a fixed shift of each part's threshold,
  and the per-part trim at 27 C removes it. The delay's change with Vin,
  supply and temperature can't be trimmed. Every later step spent area and
  order on speed.
- **The current limit holds.** comp_idd is met at every corner. The stage 2
  tail of 8 units bought 5 ns for 0.32 uA, which the 125 C corners can't
  spare.
- **comp_share_diff can't be met with a fixed bias.**
  - A share that is constant in td differs by half the full-scale share
    between the two inputs. An integrator-limited td goes as the slope to the
    -1/2, which gives 0.29 times the full-scale share.
  - Either way, 0.25 % needs a td of about 6 to 11 ns at full scale. DR2 put
    that at 8 uA a comparator.
  - The way left is the one DR2 and DR12 name: a bias that tracks Vin/R above
    a floor, so that td goes as 1/Vin and the share is constant. The share
    then comes out as the node capacitance over C, times a constant.
  - That bias has to come from wool_v2i (issue 11). wool_ref's PTAT port can't
    give it.

## Pre-layout study (scratch decks outside the repository, not committed)

These decks ran the same topologies on the kit's combined models, with no
wiring, one unit per instance, a bias of 160 nA, and 30 mismatch seeds at tt.

| variant | td at 191 mV/us, tt, ss_cold and ff_hot (ns) | offset sigma | note |
|---|---|---|---|
| 5T op-amp, CS, inverter, 2 uA tail | 27 to 38 | - | o1 swings 1 V in the integrator's linear regime |
| preamplifier, 5T, inverter | 10 to 17 | - | 7 to 18 uA of crowbar: o1 rests at 1.2 V, inside the inverter's range |
| preamplifier, 5T, CS, inverter, low-Vt stage 2 of 0.42/0.5, single loads | 22 to 24 | 3.15 mV | the N cell's start |
| the same, loads of 2 units | 28 to 29 | 2.52 mV | |
| stage 2 of 1/1 | 35 | 2.09 mV | |
| P cell: pair w 4, standard-Vt stage 2 | 24 to 27 | 3.7 mV | 3.03 uA at ff_hot |
| positive-feedback load (alpha 0.8 to 1.2) | 25 to 38 | - | slower as alpha rose |

## Crossings

The benches were run from X2's ss_cold folders with `benches/crossings.py`
(`make crossings` holds the same commands):
- the N bench at Vref1 = 1.12 V;
- the P bench at Vref2 = 0.45 V.

| crossing | N td_fs (ns) | N share_supply | N vth_supply (mV) | N idd (uA) | P td_fs (ns) | P share_supply | P vth_supply (mV) | P idd (uA) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, R and C low | 98.5 | 0.198 | 0.030 | 1.54 | 106.3 | 0.463 | 0.102 | 1.33 |
| ss, 125 C, 1.62 V, R and C low | 79.0 | 0.031 | 0.030 | 2.63 | 89.6 | 0.070 | 0.064 | 2.53 |
| ff, 125 C, 1.62 V, R and C low | 67.4 | 0.015 | 0.151 | 2.81 | 80.6 | 0.006 | 0.113 | 2.70 |
| ff, -40 C, 1.62 V, R and C low | 82.4 | 0.071 | 0.070 | 1.57 | 92.4 | 0.230 | 0.142 | 1.43 |

Both cells switch at every crossing.
- The N cell's vth_supply is 0.151 mV at ff, 125 C, 1.62 V, against
  0.15 mV. That is the same miss as at fs_hot, and is listed under
  comp_vth_supply_n.
- Every figure that misses at a crossing also misses at a corner, and is
  listed there.

## CPU cost

The deck ran Vc as a triangle from 0.38 to 1.13 V at 191 mV/us, for two
periods (15.7 us), on X2's extraction at tt, with one thread:

| cell | at a 0.5 ns maximum step | at a 5 ns step |
|---|---|---|
| N | 1.25 CPU s per simulated us | 0.16 s per us |
| P | 1.29 s per us | 0.14 s per us |

A comp_n run has ten transients of 0.3 to 0.5 us, one of 7.9 us, and the DC
sweeps, whose points cost about 35 ms each on the extraction and were most of
its CPU. With one sweep of 1 mV steps and one of 10 uV steps the tt run at
Vref1 0.71 V took 124.4 CPU s, and with the three sweeps 43.8 s
(2026-12-26, the same machine at the same time). In run C2 (doc/ci.md) the
14 comp_n runs took 644 CPU s, the 14 comp_p runs 470 s and the 60 runs of
each offset deck 384 and 269 s. The thresholds moved by at most 10 uV, the
last sweep's step, against run C1 with the old sweeps, and no row changed
its verdict. comp_vth_supply moved by up to 9 uV (0.0297 to 0.0205 mV for
the N cell at ss_hot) and the shares by at most 0.005 percentage points.

## Open

- Every comp_ row that X2 misses is in `signoff/pending` with its figure.
- **A compact layout of the critical nets.** pair1, the loads, pair2, the
  mirror, M5 and the inverters would share one ring, with local straps in
  place of buses. The target is a, b, o1 and o2 at a few fF each. The
  primitives' tracks then need a wider pitch for a and b.
- **A Vin-tracking bias port** for comp_share_diff.
- **The P cell's sizes** were not studied as far as the N cell's. Its offset,
  4.4 mV, comes from its low-Vt PMOS second stage.
