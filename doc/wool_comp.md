# wool_comp_n and wool_comp_p: the threshold comparators

Two continuous-time comparators compare the timing node Vc with the window's
thresholds and drive the charge/discharge latch. `wool_comp_n` has an N input
pair and sits at Vref1 (0.71 to 1.12 V), `wool_comp_p` has a P input pair and
sits at Vref2 (0.35 to 0.45 V). Both come from one device table in
`cells/wool_comp.tcl`; the layout script draws from it and
`xschem/wool_comp.py` types the two schematics out of it.

## Ports

| port | direction | N cell | P cell |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | same |
| vc | input | timing node, ramps up through ref | timing node, ramps down through ref |
| ref | input | Vref1 | Vref2 |
| ib | bias, current into the cell | k Vin/R + floor, k = 0.5, floor 40 nA PTAT | same |
| out | output | high while vc is above ref | high while vc is below ref |

The bias is the cell's design current: 0.543 uA at Vin = 1.0 V and 0.291 uA
at 0.5 V (27 C), with R = 994.17 kOhm the converter's own. The benches set
it from `benches/conditions.inc`. In the converter the floor is one PTAT
unit of wool_ref (40 nA) and the tracking part a half copy of the charge
current from wool_v2i (ports ib_comp_n and ib_comp_p of both blocks), summed
on the comparator's ib net in `xschem/wool_vco.py` (run T5, doc/wool_vco.md).

## Topology

| stage | N cell | P cell |
|---|---|---|
| bias | ib into an nfet_01v8_lvt diode (1/2); tails of 2 units each | ib into the same diode pair, half of it mirrored into a pfet_01v8_lvt diode pb; PMOS tails of 4 half units each |
| preamplifier | nfet_01v8 pair (`wool_diffpair_cc -vt std`, 4 units of 1/1 a side) on pfet_01v8 loads: two diode units (0.6/0.15) and one cross-coupled unit (0.42/0.15) a side | pfet_01v8 pair of the same size on nfet_01v8 loads: two diodes and one cross unit, all 0.84/0.15, a side |
| second stage | nfet_01v8_lvt pair (1/0.5) on a pfet_01v8 mirror (0.84/0.15, diode x, output o1) | pfet_01v8_lvt pair (1/0.5) on an nfet_01v8 mirror (0.42/0.15) |
| replica | M5 (pfet_01v8 0.84/0.15, gate o1) against MS (one bias unit) | M5 (nfet_01v8 0.42/0.15) against MSA and MSB (two pb half units) |
| output | skewed inverter (1.68/0.15 over 0.42/1), inverter with the same PMOS over 0.42/1 | three inverters (0.84/0.15 over 0.84/0.15, then 0.84 over 0.42 twice) |

We chose these points by measurement on the extraction:

- **MOS loads, not resistors.** A diode load in weak inversion has the same
  gm/I as the pair, so its gain is near one. One weaker cross-coupled unit
  (a share of 0.35 in N and 0.5 in P of the diodes' current) raises it to
  1/(1 - share) without hysteresis. The preamplifier nodes a and b then swing
  tens of mV and settle in a few ns, where the old 772 kOhm loads lagged the
  ramp by 27 ns. No res_xhigh_po device is left in either cell.
- **A replica stage in place of the common source with a fixed bias.** M5 is
  a copy of the mirror diode x, and its load MS carries the mirror's current
  at balance, so o1 trips at x's level and both halves of the mirror see the
  same drain voltage. M5 is off while Vc waits, so MS draws nothing then.
- **Vin-tracking bias.** In weak inversion every stage's current, and the
  ramp, scale with Vin, so td scales as 1/Vin and 4 td f stays nearly
  constant. The floor and the moderate inversion of the short loads leave
  part of the difference (comp_share_diff, below).
- **Short devices on the fast nodes.** o1 costs about 2 ns for each fF at
  ss_hot (the extraction with one net's wiring deleted at a time, below). The
  mirror, M5 and the N loads are L 0.15 devices, which makes them fast and
  their mismatch large.
- **The P cell's loads** are standard-Vt at L 0.15. At L 0.3 they left the
  P pair without headroom at sf_cold with Vref2 = 0.45 V (td 79 ns), low-Vt
  loads at L 0.3 stalled the DC sweeps at fs, -40 C, and a cross-coupled
  share of 0.25 in place of 0.5 raised the offset from about 48 to 83 mV
  sigma (20 seeds of the schematic, scratch decks outside the repository).

### Device table

| devices | N cell | P cell |
|---|---|---|
| MB, MT1, MT2, MS | nfet_01v8_lvt 1/2: 1 diode, 2 + 2 tails, 1 MS | MB1, MB2, MBP nfet_01v8_lvt 1/2; MPB, MT1 x 4, MT2 x 4, MSA, MSB pfet_01v8_lvt 1/2 |
| MPAIRA, MPAIRB | nfet_01v8 1/1, 4 a side | pfet_01v8 1/1, 4 a side |
| MLA, MLB (diodes) | pfet_01v8 0.6/0.15, 2 a side | nfet_01v8 0.84/0.15, 2 a side |
| MXA, MXB (cross) | pfet_01v8 0.42/0.15 | nfet_01v8 0.84/0.15 |
| M2A, M2B | nfet_01v8_lvt 1/0.5 | pfet_01v8_lvt 1/0.5 |
| MX, MY, M5 | pfet_01v8 0.84/0.15 | nfet_01v8 0.42/0.15 |
| inverters | MIP0 1.68/0.15, MIN0 0.42/1; MIP1 1.68/0.15, MIN1 0.42/1 | MIN0 0.84/0.15, MIP0 0.84/0.15; then 0.42/0.15 and 0.84/0.15 twice |

## Layout

Each cell is a column of blocks on one ring, built by `wool_block::column`:

1. the bias row (`wool_block::devrow`, tracks on met1);
2. the input pair on `wool_diffpair_cc`, common-centroid, with its da and
   db tracks 1.6 um apart (`-dpitch`) so that a and b couple less;
3. the core, `wool_block::cmos`: an NMOS row and a PMOS row facing one
   channel. The upper row is turned by a half turn, so both rows' gate
   contacts face the channel, and every terminal off the rail reaches its
   net's met1 track in the channel on a short met2 strap. A source on the
   rail runs on met1 straight into its ring.

Nets between blocks run left to met2 trunks in a band beside the column.
Every signal stays on met1 and met2. The only met3 is the input pair's
own four columns over its end dummies, which join its two ga, gb and tail
tracks (4 to 8 um each, inside the pair). The
track order in the core and the shift of its upper row come from a search
run outside the repository, which kept every strap of one row clear of the
other row's and placed o1, the slowest node, next to the row that holds most
of it; `wool_block::cmos` checks every strap pair again and stops on a clash,
so a change of device size needs that search again. Each strap of a
gate stands in the gap on the side of the device's rail source, so that its
neighbour is another device's drain, ordered to move the same way.

| cell | size inside the outer ring | area (sign-off) | budget |
|---|---|---|---|
| wool_comp_n | 35.2 x 38.2 um | 1,433 um2 | 1,500 um2 |
| wool_comp_p | 48.1 x 46.8 um | 2,363 um2 | 1,500 um2 |

Both cells pass drc, lvs and pex in the sign-off, and `checks/structures.py`.
The P cell is over its budget because its PMOS bias row holds nine 1/2
units in one line.

## Benches

`benches/comp_n.sp` and `benches/comp_p.sp` run nine passes: the corner,
1.62 and 1.98 V, and -40, -10, 27, 60, 90 and 125 C. Each ramp runs with the
bias of its own Vin, and its threshold is the DC threshold found at the same
supply, temperature and bias (three sweeps of 2 mV, 100 uV and 10 uV). td
runs from Vc crossing that threshold to out crossing VDD/2; a share is
4 td f x 100 in %. comp_idd, comp_cin and comp_vos are at the full-scale bias.
The offset decks sweep +-200 mV before they close in, since a sample's offset
is tens of mV. The tests on ideal stand-ins are in `tests/test_comp_bench.py`.

## Results

Each figure names its run, all of 2026-12-26 at commit 66ab80a:

- **X7**: `signoff sim signoff/wool.toml comp_n comp_p comp_n_vos comp_p_vos`
  on the extraction, seven corners, both ends of each threshold range, 30
  fixed-seed samples for the offsets;
- **H1**: `signoff sim signoff/wool.toml comp_n comp_p --schematic --corner tt`
  at Vref1 = 0.71 V and Vref2 = 0.35 V;
- **K1**: `benches/crossings.py` on X7's ss_cold folders (Vref1 = 1.12 V,
  Vref2 = 0.45 V), outside CI.

| row | limit | N, H1 (tt) | N, X7 | P, H1 (tt) | P, X7 |
|---|---|---|---|---|---|
| comp_share_fs | 2 % | 0.76 (td 9.5 ns) | 0.99 to 1.88 (td 12.4 to 23.6 ns), met | 0.78 (td 9.7 ns) | 1.14 to 1.82 (td 14.3 to 22.8 ns), met |
| comp_share_diff | 0.25 % | 0.11 | 0.17 to 0.32 | 0.12 | 0.22 to 0.35 |
| comp_share_supply | 0.1 % | 0.030 | 0.093 to 0.29 | 0.001 | 0.080 to 0.22 |
| comp_share_temp | 0.2 % | 0.18 | 0.15 to 0.40 | 0.075 | 0.14 to 0.47 |
| comp_vth_supply | 0.15 mV | 0.51 | 0.27 to 1.20 | 0.35 | 0.22 to 0.39 |
| comp_offset, sigma of 30 | 2 mV | - | 10.6 (-30 to +19 mV) | - | 56.3 (-125 to +148 mV) |
| comp_cin | 20 fF | 10.5 | 17.2 to 18.9, met | 9.4 | 16.3 to 17.6, met |
| comp_idd | 3 uA | 2.06 | 1.73 to 2.82, met | 2.49 | 1.94 to 3.46 |
| comp_area (stretch) | 1,500 um2 | | 1,433, met | | 2,363 |

Every comp_ row that X7 misses is in `signoff/pending` with its figure.

### What sets the delay

Deleting the extracted wiring capacitance of one net at a time (copies of
X7's netlists, outside the repository) shows where the delay goes at the
slowest corner of each cell:

| wiring deleted | N, ss_hot, Vref1 0.71 V | P, fs_hot, Vref2 0.45 V |
|---|---|---|
| none | 23.7 ns | 22.8 ns |
| o1 | 17.6 | 24.5 |
| o2 | 22.5 | 14.4 |
| a and b | 24.3 | 17.7 |
| x | 22.6 | 26.2 |
| all nets | 14.8 | 12.7 |

In N, o1 (3.1 fF of wiring) carries a quarter of the delay, in P o2. Both
are high-impedance nodes that a fraction of a uA charges, so each fF there
costs about 1 to 2 ns.

### Second simulation and hand estimate (N, tt, Vref1 = 0.71 V, 191 mV/us)

The extraction takes 16.2 ns (X7) against 9.5 ns on the schematic (H1), 1.7
times as long. The transient of X7's netlist, with Vc crossing the
threshold at t = 0, puts a = b at -1.4 ns, o1 at x's level at 5.3 ns, o2 at
VDD/2 at 9.1 ns and out at 13.1 ns; the bench measures from its own 10 uV
threshold, which is 2 to 3 ns later on the ramp. A hand estimate of the two
slow phases:

- **o1.** At t = 0, o1 stands 32 mV above x. The second stage feeds it a
  current that grows as Gm s t, with Gm = gm2 A1 = 15 uS x 2 = 30 uS (gm2 =
  0.54 uA / (1.4 x 25.9 mV), A1 the preamplifier's gain of about 2). With
  C_o1 = 3.1 fF of wiring plus about 4.5 fF of devices and M5's Miller
  charge, t = sqrt(2 C dV / (Gm s)) = 9.2 ns, against 6.7 ns simulated (from
  a = b to o1 at x).
- **o2.** o2 must rise 0.39 V on about 10 fF (5.2 fF of wiring and the
  inverter's gates). M5 overdrives MS by about one bias current on average,
  so t = 10 fF x 0.39 V / 0.54 uA = 7.2 ns, and with twice that current
  3.6 ns, against 3.8 ns simulated.

The sum, about 13 to 17 ns with the inverters' 1 ns, lies within 1.3 times
the simulated 13.1 ns (16.2 ns from the bench's threshold).

### Crossings (K1)

| crossing | N td_fs | N share_diff | N vth_supply | N idd | P td_fs | P share_diff | P vth_supply | P idd |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, R and C low | 19.9 ns | 0.29 % | 0.53 mV | 2.00 uA | 20.4 ns | 0.33 % | 0.38 mV | 2.08 uA |
| ss, 125 C, 1.62 V, R and C low | 23.3 | 0.32 | 0.27 | 2.25 | 22.4 | 0.34 | 0.37 | 2.76 |
| ff, 125 C, 1.62 V, R and C low | 17.1 | 0.24 | 0.69 | 2.55 | 20.2 | 0.30 | 0.22 | 3.10 |
| ff, -40 C, 1.62 V, R and C low | 14.8 | 0.20 | 1.21 | 2.07 | 16.7 | 0.28 | 0.34 | 2.34 |

Both cells switch at every crossing and comp_share_fs holds at each (at most
1.87 %). The P cell's idd of 3.10 uA at ff, 125 C, 1.62 V misses as at its
fast hot corners; every other miss here also misses at a corner and is
listed there.

### CPU

Rerun alone from X7's folders at tt, a comp_n run takes 4.7 CPU s, a
comp_p run 6.6 s and an offset sample 0.7 s, against about 46 s for a
comp_n run in run C2 with the resistor loads. The CI table in `doc/ci.md`
has the totals.

## Rows still open

- **comp_share_diff** (0.17 to 0.35 % against 0.25 %). The floor and the
  moderate inversion of the short devices keep td from scaling quite as
  1/Vin; the difference is a tenth to a fifth of the share. The converter
  can take the rest with a small Rz beside the tracking bias (architecture,
  Delay); that choice belongs to the converter's issue and its
  vco_delay_diff row.
- **comp_share_supply and comp_share_temp.** The tracking part of the bias
  does not follow temperature, so weak-inversion gm falls by a third from
  -40 to 125 C; the supply moves the thresholds of the output stages.
- **comp_vth_supply** (0.22 to 1.20 mV against 0.15 mV). The short devices
  that make the cells fast give the second stage little output resistance,
  and the N cell's largest shifts (ff_cold, sf_cold) come from its short
  second-stage pair and low preamplifier gain. With L 0.5 in that pair and
  the old loads the N cell reached 0.27 to 0.75 mV on the schematic, at 4 ns
  more delay at ss_hot. The N and P shifts have opposite signs, so the
  window narrows with VDD by their sum.
- **comp_offset** (10.6 mV N, 56.3 mV P against 2 mV). The preamplifier
  loads and the second stage's mirror are L 0.15 devices. On 20 seeds of the
  P schematic (scratch decks outside the repository), the mirror at 0.84
  wide and the loads at 1.68 wide bring the sigma to 27 mV at about 4 ns
  more delay at fs_hot, which would miss comp_share_fs; longer P loads lose headroom at sf_cold with Vref2 =
  0.45 V, and low-Vt ones at l 0.3 stall the DC sweeps at fs, -40 C. An
  offset of this size also takes part of the trim range, which already
  ends at the top code at ff_cold and sf_cold (trimmed_accuracy, pending).
- **comp_idd_p** (3.46 uA at ff_hot against 3 uA; 3.10 uA at the ff, 125 C,
  1.62 V crossing). The PMOS bias mirror
  (l 2) gives its tails about 15 % more than their share at 125 C, and the
  pb branch adds half a bias current.
- **comp_area_p** (2,363 um2 against 1,500 um2, stretch). The nine 1/2 units
  of the P cell's PMOS bias stand in one row.
- **The converter's time step.** vco_start went to a 20 ns step while the
  comparators ran on wool_ref's 160 nA alone. With the tracking bias wired
  (run T5) it passes at 20 ns; whether 50 ns serves again was not measured.
