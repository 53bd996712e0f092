# wool_ref

wool_ref holds the references of the VCO core. A PTAT core on `wool_pnp_cc8`
sets Iptat = dVBE / R1, a CTAT loop sets Ictat = VBE / R2, and cascoded copies
of both add up to the window current Iw, which the DAC string carries on top of
Vref2. Vref2 is a CTAT copy into a resistor of the same kind, and PTAT copies
bias the comparators' floor and the V-to-I op-amp. The sizes come from
`sizing/design.json` (R1 one device of 83.705 um, 123.7 kOhm; 1:8 PNP pair;
PTAT share x = 0.688 at 27 C). The schematic is typed out by
`xschem/wool_ref.py`, and the layout is `cells/wool_ref.tcl`, placed and
wired from the primitives.

## Ports

| port | direction | at tt, 27 C |
|---|---|---|
| vdd, vss | supply | 2.80 uA (ref_idd, outputs not counted, run X10) |
| iw | current out, into the top of the DAC string | 350 nA |
| vref2 | output, the bottom of the string | 0.40 V |
| ib_comp_p, ib_comp_n | current out, the comparators' floor (1 PTAT unit each) | 40 nA each |
| ib_v2i | current out, wool_v2i's bias (4 PTAT units) | 160 nA |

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
The CTAT share is set by the unit counts (5 of 20 units) and by R2. R2 is seven
devices of 146.165 um, 3.3 % more than the sizing study's R2, which tilts the
window's temperature slope towards its cold end.

Start-up works as follows. Node `h` compares two PTAT units, which charge
it and CH, with one unit of the nbias mirror, which discharges it. While the
core is off, the nbias mirror still carries the floor string's current (a
string of 20 long PMOS from VDD to `nb`), so h is pulled low, MIP pulls `g`
high, and MST, MS2 and MS1 pull pg and vcp low and feed ea. The PTAT core
then leaves its zero-current state. Once it runs, the PTAT units outweigh
the nbias unit about two to one, h rises to within 0.1 V of VDD, MIN pulls g
to ground and the start-up devices turn off. Because h follows the core's
current and not a stored charge, the start-up fires again whenever the core
falls back, whatever a supply interruption leaves on h. On a 1 us ramp the
floor string alone starts the core. It keeps drawing a few nA once the core
runs.

### The cascode gate and headroom

Iw enters the DAC string at code 63 whatever the code, so its source always
sits at the string top, Vref2 plus the whole string: 1.06 V at -40 C and 1.22 V
at 125 C at tt, up to 1.25 V at the hot corners. The cascode gate vcp comes
from the diode MCP1, fed with 80 nA by two nbias units. With MCP1 at w 0.42,
l 20 um, vcp sat 0.87 V below VDD at 125 C, the mirror units had 0.37 V and
the cascodes 27 mV, and Iw fell 0.21 % when its output rose 50 mV at 1.62 V.

MCP1 is now l 6 um. A shorter diode raises vcp, which gives the cascodes room
at the hot end, but the mirror units lose Vsd at the cold end, where the CTAT
units (w 1, l 8, the higher current density) drop towards triode and the
window's error at -40 C grows. Run P2 swept the length on the schematic (the
ref bench, `signoff sim --schematic`, with the DAC string as load):

| MCP1 l (um) | ref_iw_compliance, tt / ff_hot / fs_hot (%) | ref_window_tc at tt (%) | ref_window_supply at tt (%) |
|---:|---|---:|---:|
| 20 | 0.21 / - / - | 0.491 | 0.069 |
| 8 | 0.085 / 0.124 / 0.159 | 0.496 | 0.067 |
| 6 | 0.050 / 0.079 / 0.111 | 0.499 | 0.072 |
| 5 | 0.041 / 0.065 / 0.092 | 0.503 | 0.078 |
| 4 | 0.040 / 0.061 / 0.085 | 0.509 | 0.091 |

l 6 um is the longest that meets the compliance at tt, and the shortest that
keeps ref_window_tc at tt within its limit, which the pnp_ratio_4 fault's row
needs. No length meets both rows at every corner. The remaining levers lower
the string top (a lower Vref2, or a smaller window with a larger timing
capacitor), and both go back through the sizing study.

## Devices

| group | device | W / L (um) | units |
|---|---|---|---|
| PTAT mirror, cascoded | pfet_01v8_lvt | 4 / 8 | eb 11, ea 11, iw 6, ib_comp_p 1, ib_comp_n 1, ib_v2i 4 |
| PTAT copies, plain | pfet_01v8_lvt | 4 / 8 | nb 4, h 2, vn1 1, vn2 1 |
| CTAT mirror, cascoded | pfet_01v8_lvt | 1 / 8 | pc 20 (diode), iw 5, vref2 8 |
| bias mirror | nfet_01v8_lvt | 1 / 8 | nb 4 (diode), t1 10, t2 10, vcp 2, h 1 |
| cascode gate diode MCP1 | pfet_01v8_lvt | 0.42 / 6 | 1 |
| op-amp pairs (2) | nfet_01v8_lvt | 8 / 8 | 4 a side, common centroid |
| pair cascodes MK | nfet_01v8_lvt | 4 / 4 | 2 per op-amp |
| cascode gate diodes MD | nfet_01v8_lvt | 0.42 / 20 | 1 per op-amp |
| op-amp loads | pfet_01v8_lvt | 20 / 8 | 2 per op-amp |
| CTAT follower MF2 | nfet_01v8_lvt | 10 / 0.5 | 1 |
| compensation CF, on f2 | cap_mim_m3_1 | 10 / 10 | 10 |
| start-up MST, MIP | nfet / pfet_01v8_lvt | 0.42 / 20 | 1 each |
| start-up MS1, MS2 | nfet_01v8_lvt | 0.42 / 4 | 1 each |
| start-up MIN | nfet_01v8_lvt | 4 / 0.5 | 1 |
| start-up CH | cap_mim_m3_1 | 10 / 10 | 1 |
| tail floor MLK | pfet_01v8 | 0.42 / 20 | 20 in series |
| R1, R2, RV | res_xhigh_po_1p41 | 83.705, 146.165, 128.895 um | 1, 7, 4 |
| PNP pair | pnp_05v5_W3p40L3p40 (wool_pnp_cc8) | | 1 : 8 |

R1, R2 and the Vref2 resistor are twelve devices, against 34 before. Their head
share is 0.20, 0.11 and 0.13 % (doc/sizing.md), and they match nothing across
their devices, so long devices cost nothing in accuracy and save simulation
time (doc/ci.md).

## Layout

The block is 248.8 x 175.5 um (43,664 um2) over its vss ring in run L1
(`signoff run signoff/wool.toml --only drc,lvs,pex`, 2026-12-27), against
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
- The three mirrors are drawn in two bands each, one of them upside down,
  around a shared channel of branch tracks (`-rows 2 -fold 1 -join 0`).
  The second band is the first one's mirror image, so every branch keeps
  its centroid at the array's centre. More bands would save area (four for
  the CTAT mirror, 42,740 um2) but cut its 33 units unevenly, so two are
  kept. Each band's tracks leave on the left, and the trunks join the
  bands.
- The pairs, the loads, the PNP array, the copies and the single devices
  fill the other shelves. Single devices of 10 um or more stand upright
  (`wool_block::uprow`), so the leak chain is one row of 20 units
  33 x 27 um, its inner nodes joined on met2 between neighbours.

Inside a block the wiring is the primitive's own: met1 gate buses, met2
straps and met3 tracks. Between blocks a net takes a met4 drop to a met3
bus in the channel over its shelf, and a met4 trunk on the left joins the
channels, pins the ports at its top and carries the probes' labels. The
first block of a shelf runs the nets that leave its channel straight on to
their trunks. The two shelves of a channel share a net's bus where their
drops allow. Drops and trunks are 0.8 um apart and buses 0.7 um, and trunks
whose spans keep apart share a column. `x2` stays on one bus of its
channel, and `x1`, `pg`, `f2`, `h` and `g` take trunks (23 trunks in all).

| | area (um2) |
|---|---:|
| one column of single-row mirrors, resistors of today | 130,190 |
| now | 43,664 |
| the blocks' boxes, summed | 28,446 |
| budget | 14,000 |

The wiring capacitance of the high-impedance nodes, summed over every
capacitor on the node in the `pex` check's netlist (ground and coupling,
devices not counted, run L1), is as follows:

| node | C (fF) | of it to vdd (fF) |
|---|---:|---:|
| pg | 303 | 152 |
| f2 | 222 | 20 |
| x1, x2 | 79, 38 | 18, 17 |
| h | 172 | 13 |
| g | 107 | 14 |

The budget is out of reach with these primitives: the blocks' boxes alone
add up to 28,446 um2, and the bank (7,138 um2), the PTAT mirror (5,558 um2)
and the CTAT mirror (2,892 um2) take most of it. The high-impedance nodes
do not stay on met1 and met2 either. Each leaves its block on a met3 track
(the mirrors' and rows' own) and runs on met4 drops and met3 buses. Keeping
them on met1 and met2 needs mirrors with met2 tracks and each op-amp drawn
as one cell with its pair, loads and cascodes.

## Bench

`benches/ref.sp` loads iw with wool_dac6's whole string into vref2 (the
schematic's string, since wool_dac6 has no layout yet). The string top is the
same at every code, so the code only picks the tap. The bias outputs sink into
0.6 V. Every figure comes from DC sweeps of VDD over 1.62, 1.80 and 1.98 V.
A point counts when the window is within 0 to 1 V and ea, eb, ec and vref2
lie within 2.5 V of ground, since a false root of the resistor model can
leave the window in range with a node at -2.6e8 V. Each figure reads the
points it uses by their VDD value. Where one of them does not count, the
sweep is run again from 1.98 V down, then in 20 mV steps (up for the corner
and the temperatures, down for the headroom); a third miss leaves the
figures of that point unprinted, which voids the run.

| figure | definition |
|---|---|
| ref_window | the string's top less Vref2 at the corner's supply |
| ref_window_supply | abs(window(1.98 V) - window(1.62 V)) / window(1.80 V) x 100 |
| ref_window_tc | the largest abs(window(T) r(T) / window(27 C) - 1) x 100 at -40, -10, 60, 90 and 125 C, r(T) of the older model set |
| ref_vref2, ref_idd | Vref2, and the supply current less Iw and the bias outputs |
| ref_iw_compliance | abs(Iw(top + 50 mV) / Iw(top) - 1) x 100 at 1.62 V, the larger of -40 and 125 C; a source vs between iw and the string lifts the output |

A mismatch sample sweeps VDD at the corner's temperature only, because
ref_window is the one figure judged on a sample. `tests/test_ref_bench.py`
runs the deck on ideal stand-ins of wool_ref and wool_dac6
(`tests/cases/ref_standin.spice`), whose Iw falls by a set fraction per volt:
an ideal source (it loses only the deck's rshunt), cases just inside and
just past the compliance limit, the worse temperature picked in both orders,
a window off its range, which prints no figure, a point off range at 1.62 V
alone, which voids the figures read there and keeps the temperature row, and
a node far off with the window in range, which voids every figure, and a
node that the netlist lacks, which prints nothing.

`benches/ref_start.sp` loads iw with a `wool_res_array` into Vref2 and ramps
VDD from 0 V in 1 us and in 1 ms with no `.ic` or nodeset. ref_start is 1
when the window stays within 1 % of its final value from 100 us after each
ramp. The 1 us run then cuts VDD (1 us down, 20 us at 0 V, 1 us up), and
ref_restart is 1 when the window from 100 us after the return stays within
1 % of the window before the cut. `tests/test_start_benches.py` runs it on
ideal stand-ins (`tests/cases/start_standin.spice`).

The hand check of `make figures` (`benches/ref_iptat.py`) compares
(V(eb) - V(e8)) / R1 on the extraction with dVBE / R1 from the wool_pnp_cc8
figure.

## Results

Run **X10** is `signoff sim signoff/wool.toml ref` on the extraction of the
layout with the start-up of this note (2026-12-27): seven corners and 30
mismatch samples at tt. The sign-off judges these rows as `/schematic`,
because the DAC string in the load is wool_dac6's schematic. ref_start,
ref_restart and their mismatch rows come from run **R2**, `signoff sim
signoff/wool.toml ref_start` on the same extraction.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ref_window (V) | 0.729 | 0.661 | 0.827 | 0.660 | 0.830 | 0.659 | 0.844 |
| ref_window_tc (0.5 %) | 0.499 | 0.499999 | 0.499999 | 0.484 | 0.484 | 0.409 | **1.996** |
| ref_window_supply (0.1 %) | 0.072 | **0.111** | 0.080 | 0.097 | **0.117** | **0.105** | **0.226** |
| ref_iw_compliance (0.05 %) | **0.0502** | 0.040 | 0.040 | **0.079** | **0.079** | 0.047 | **0.111** |
| ref_vref2 (0.35 to 0.45 V) | 0.399 | 0.399 | 0.396 | 0.399 | 0.398 | 0.397 | 0.410 |
| ref_idd (4 uA) | 2.80 | 2.10 | 2.75 | 3.03 | 3.89 | 2.80 | 2.94 |
| Iw (nA) | 349 | 275 | 345 | 372 | 468 | 371 | 352 |
| ref_start (R2) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ref_restart (R2) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The temperature and headroom rows sweep temperature inside the deck, so the
cold and hot corner of one process read the same. The compliance's worse end
is 125 C at every corner (-40 C reads 0.008 to 0.009 %).

Over the 30 samples ref_window_sigma is **0.0173** against 0.005 (windows
0.705 to 0.756 V), and ref_start_mc and ref_restart_mc are 1 in every sample
(R2). Run P4 ran scratch decks on R2's netlists at tt, ss_cold, sf_cold and
ff_hot. After the cut the window is back within 1 % by 29 us after VDD
returns at ss_cold and 39 us at sf_cold, the slowest two. With h set to 0.6
or 1.0 V at the first ramp, it settles by 152 us. In normal operation h sits
40 to 70 mV below VDD.

Against the earlier column layout with the output held at 0.75 V (spec run
of 2026-12-25), the DAC string as load moved the supply row from 0.043 to
0.066 % (0.190 % at fs_hot) to the figures above, and the temperature row at
fs_hot from 1.74 to 2.00 %. The sigma moved from 0.0188 to 0.0208 (X8), and
the two start-up units of X10 change every sample's draws, which give
0.0173.

In C8 the deck itself gave no ref_window_tc at tt and read the compliance as
3.45 %. A sweep at -40 C, run from 1.98 V down after a miss, ended on a false
root at 1.62 V (eb at -2.6e8 V, Iw 508 nA), and the deck took that sweep's
first point as its 1.62 V point. The deck now reads each figure's points by
their VDD value, counts a point only with ea, eb, ec and vref2 within 2.5 V
of ground, and tries the headroom sweep a third time, down in 20 mV steps.
`tests/test_ref_bench.py` holds both cases on the stand-in.

## Crossings

Run **K2** ran the ref bench once more outside CI with the commands of
`make crossings`, from run X8's ss_cold folder (the ref deck of commit
b6a82ee) and from run C8's for ref_start. `benches/crossings.py` changes the
process, R, C, temperature and supply of the deck. Slow and cold at 1.62 V
with high R and C is the ss_cold corner itself (above).

| crossing | window (V) | ref_window_tc (%) | ref_window_supply (%) | ref_iw_compliance (%) | ref_idd (uA) | ref_start | ref_restart (K4) |
|---|---:|---:|---:|---:|---:|---:|---:|
| ss, -40 C, 1.62 V, R and C low | 0.660 | 0.456 | 0.099 | **0.065** | 2.74 | 1 | 1 |
| ss, 125 C, 1.62 V, R and C low | 0.826 | 0.456 | 0.080 | **0.065** | 3.58 | 1 | 1 |
| ff, 125 C, 1.62 V, R and C low | 0.829 | 0.456 | **0.117** | **0.079** | 3.66 | 1 | 1 |
| ff, -40 C, 1.62 V, R and C low | 0.660 | 0.456 | 0.097 | **0.079** | 2.78 | 1 | 1 |

Run K4 ran the ref_start deck of this note the same way, from run R2's
ss_cold folder. Every crossing starts on both ramps and again after the cut.
The compliance and supply misses are
those of the corners, and they stay in `signoff/pending` under
`brief:crossings:ref`. The first try of K2 stopped on a model check of the
leak chain's pfet_01v8 (l 20 um) at ss, -40 C: ngspice-45 did not read the
sign-off's `.spiceinit` through `SPICE_USERINIT_DIR`, so `crossings.py` now
copies it into each run folder.

## Attempts on the open rows

Each attempt below was measured with the sign-off's own benches, on the
schematic (`signoff sim --schematic`) or on the extraction. The first four
ran on 2026-12-25 on the earlier single-column layout with the output held
at 0.75 V, before the DAC string became the load.

- **ref_window_sigma, 0.0173 (X10).** With the pairs at 8/8, four units a
  side, 0.0166 and 0.0188 on the single column. The 30 samples of the first
  run split as the PTAT op-amp's input difference (0.61 mV sigma, 0.83 % of
  the window through 1.264 % per mV of Iptat) and the copy ratios of the
  weak-inversion units (about 1.4 %). Pairs of 16/8, eight units a side,
  with loads of 10/20 found no DC solution at fs_hot (gmin and source
  stepping failed), so that attempt stopped there. The compact layout keeps
  every mirror branch's centroid at its array's centre, and the sigma is
  0.0208 and 0.0173 in two sets of draws (X8, X10). A factor of 4 needs about 16 times the area of the pairs and the
  mirror units.
- **ref_window_tc at fs_hot, 2.00 % (X8, X10).** At fs_hot the CTAT reference
  unit is the odd one out. Its gate sits 0.14 V below VDD at 125 C, and since
  the diode is taken through the cascode, the unit has under 0.14 V across
  it and leaves saturation, so the copies into iw carry about 6.5 % more
  than the reference (single column). Driving the CTAT mirror's gate
  directly from the op-amp, with no diode, brought fs_hot to 0.55 % and the
  other corners to 0.46 to 0.55 %, but that loop has two high-impedance
  nodes and rang after the 1 us ramp at every corner; a Miller capacitor of
  25 MiM units settled it at tt, ss_cold and ff_cold only. The follower
  stays. At the other corners the residue is the part of the older set's
  tc2 that the VBE curvature does not cancel, about 5e-7 per K squared, so
  no slope brings it under about 0.35 %; ss reads 0.499999 % (X10).
- **ref_window_supply, 0.072 to 0.226 % (X8, X10).** Without the floor string
  the row was met at all seven corners on the single column, but at ss_cold
  the window after the 1 us ramp had not settled 100 us later. With the
  string's top unit gated by h the row was met as well, but the core stayed
  off after the 1 us ramp at tt, ff_cold and sf_cold and in all 30 samples.
  With the DAC string as load the row reads higher at four corners, since
  the window now carries Iw's own change with VDD through the string.
- **ref_window_tc slope.** R2 at 49.17 um gave 0.40 % at tt and 0.41 % at
  ss but 0.63 % at ff on the schematic, so R2 was kept.
- **ref_iw_compliance, 0.040 to 0.111 % (X8, X10).** Run P2 (above) swept MCP1's
  length; l 6 um is the one length that keeps ref_window_tc at tt. No
  length meets the row at every corner.

## Open

- The five rows above stay in `signoff/pending` with these figures:
  ref_window_tc, ref_window_supply, ref_window_sigma, ref_iw_compliance, and
  the crossings' misses.
- The string top is the lever that the compliance and the window's supply
  row share. A lower Vref2, or a smaller window with a larger timing
  capacitor, goes back through the sizing study (issue 20).
- The floor string causes the supply miss. It also starts the core on a
  fast ramp and keeps the nbias unit on h alive while the core is off. A
  floor current that does not grow with VDD would serve all three.
- The area is 43,664 um2 against 14,000 um2 (stretch row ref_area); the
  layout section gives the blocks' share.
- pg, f2, h and g run on met4 trunks and met3 buses between blocks, not on
  met1 and met2 as the floorplan asks.
- The DC solution has false roots in the kit's resistor model (a node at
  -3e8 V, or eb at -2.6e8 V). The ref bench judges every point it uses
  (Bench, above), and ref_start starts from the all-zero state at VDD = 0
  (`uic`).
- ref_start_mc runs at tt only, as the sign-off's mismatch samples do.
