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
it from `benches/conditions.inc`. In the converter we plan to take the floor
from one PTAT unit of wool_ref (40 nA) and the tracking part from a half copy
of the charge current in wool_v2i, summed on the ib node; wiring them is the
converter's issue. Until then `xschem/wool_vco.py` feeds each comparator
wool_ref's 160 nA PTAT output alone, so the converter's comparators run at
about a third of their full-scale bias.

## Topology

| stage | N cell | P cell |
|---|---|---|
| bias | ib into an nfet_01v8_lvt diode (1/2); tails of 2 units each | ib into the same diode pair, half of it mirrored into a pfet_01v8_lvt diode pb; PMOS tails of 4 half units each |
| preamplifier | nfet_01v8 pair (`wool_diffpair_cc -vt std`, 4 units of 1/1 a side) on pfet_01v8 loads: two diode units (0.6/0.15) and one cross-coupled unit (0.42/0.15) a side | pfet_01v8 pair of the same size on nfet_01v8_lvt loads: two diodes (0.84/0.3) and one cross unit (0.42/0.3) a side |
| second stage | nfet_01v8_lvt pair (1/0.5) on a pfet_01v8 mirror (0.84/0.15, diode x, output o1) | pfet_01v8_lvt pair (1/0.5) on an nfet_01v8 mirror (0.42/0.15) |
| replica | M5 (pfet_01v8 0.84/0.15, gate o1) against MS (one bias unit) | M5 (nfet_01v8 0.42/0.15) against MSA and MSB (two pb half units) |
| output | skewed inverter (1.68/0.15 over 0.42/1), inverter with the same PMOS over 0.42/1 | three inverters (0.84/0.15 over 0.84/0.15, then 0.84 over 0.42) |

We chose these points by measurement on the extraction:

- **MOS loads, not resistors.** A diode load in weak inversion has the same
  gm/I as the pair, so its gain is near one. One weaker cross-coupled unit
  (a share of 0.35 in N and 0.25 in P of the diodes' current) raises it to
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
- **The P cell's loads** are low-Vt at L 0.3. Standard-Vt NMOS loads at L 0.3
  left the P pair without headroom at sf_cold with Vref2 = 0.45 V (td 79 ns),
  and at L 0.15 the P cell's offset was about 80 mV sigma (20 seeds).

### Device table

| devices | N cell | P cell |
|---|---|---|
| MB, MT1, MT2, MS | nfet_01v8_lvt 1/2: 1 diode, 2 + 2 tails, 1 MS | MB1, MB2, MBP nfet_01v8_lvt 1/2; MPB, MT1 x 4, MT2 x 4, MSA, MSB pfet_01v8_lvt 1/2 |
| MPAIRA, MPAIRB | nfet_01v8 1/1, 4 a side | pfet_01v8 1/1, 4 a side |
| MLA, MLB (diodes) | pfet_01v8 0.6/0.15, 2 a side | nfet_01v8_lvt 0.84/0.3, 2 a side |
| MXA, MXB (cross) | pfet_01v8 0.42/0.15 | nfet_01v8_lvt 0.42/0.3 |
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
Every signal stays on met1 and met2; the cell uses no met3 at all. The
track order in the core and the shift of its upper row come from a search
that keeps every strap of one row clear of the other row's and places o1,
the slowest node, next to the row that holds most of it. Each strap of a
gate stands in the gap on the side of the device's rail source, so that its
neighbour is another device's drain, ordered to move the same way.

| cell | size inside the outer ring | area (sign-off) | budget |
|---|---|---|---|
| wool_comp_n | AREA_N_DIM | 1,433 um2 | 1,500 um2 |
| wool_comp_p | AREA_P_DIM | 2,363 um2 | 1,500 um2 |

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

RESULTS_PLACEHOLDER

## Rows still open

OPEN_PLACEHOLDER
