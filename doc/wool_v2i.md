# wool_v2i: the V-to-I converter and its switches

An op-amp forces Vin across the string R (eight res_xhigh_po devices of
w 1.41, l 84.1 um, 994 kOhm), so the driver carries I = Vin / R. Copies of that
current charge and discharge Vc through two switches that the latch drives:
s1 high charges, s2 high discharges. The copy that is not on Vc runs into a
dump, so it never stops. Every error of the copy ratio lands in f one for one.
Two more copies, half of I each, bias the comparators.

Both views come from one table in `cells/wool_v2i.tcl`. The layout script
draws from it, and `xschem/wool_v2i.py` types the schematic out of it, one
instance per device.

## Ports

| port | direction | at tt, 27 C |
|---|---|---|
| vdd, vss | supply | 4.99 uA mean at Vin = 1.0 V (v2i_idd, bias copies included, run X9) |
| vin | input | 0.1 to 1.0 V |
| vc | current out, onto the timing capacitor | Ich = Idis = Vin / R |
| s1, s2 | logic in | s1 high charges Vc, s2 high discharges it |
| ib | current in, from wool_ref's ib_v2i | 160 nA x T / 300.15 K |
| ib_comp_n, ib_comp_p | current out, into each comparator's ib | 0.5 Vin / R each |
| vr | the top of R, labelled for the top cell | Vin |

## Circuit

| part | devices |
|---|---|
| input stage | two pairs in parallel: pfet_01v8_lvt (body on vdd) and nfet_01v8_lvt, each `wool_diffpair_cc` of 2 x 4 units of w 8, l 8; gates vr (left) and vin (right) |
| folded cascode | nfet_01v8_lvt sinks of w 8, l 16 (2 units a side, gate ib) at dl, dr; nfet_01v8_lvt cascodes to xl and gd; a pfet_01v8 mirror of w 16, l 8 on top (gate xl, its wide-swing diode), with pfet_01v8_lvt cascodes |
| bias | ib into an nfet_01v8_lvt mirror (tails of both pairs, pb); a pfet_01v8_lvt mirror from pb (the PMOS tail, vbn's feed); vbp from one pfet_01v8_lvt diode of w 0.42, l 8, vbn from one nfet_01v8_lvt diode of w 0.42, l 20 |
| driver and copies | a pfet_01v8 mirror of w 4, l 2 on gd: driver 4 units (md), charge copy 4 (mq), feed 1 (mf), bias feed 1 (mg), comparator copies 2 and 2 (bn, bp); each unit behind its own pfet_01v8_lvt cascode of w 8, l 4 on vbp, to vr, pc, fn, vbk, ib_comp_n and ib_comp_p |
| discharge | fn into an nfet_01v8 mirror of w 4, l 4, diode 1 unit (mn), copy 4 units (mk), each behind an nfet_01v8_lvt cascode of w 2, l 2 on vbk, to fn and nc; vbk is an nfet_01v8 diode of w 0.84, l 8 fed with I/4 from mg |
| compensation | 16 MiM units of 10 x 10 um (3.9 pF, dummy ring on gd) from gd to cz, and one res_xhigh_po of w 0.35, l 46.66 um (about 270 kOhm) from cz to vr |
| switches | MS1 (pc to vc, gate s1b) and MS1D (pc to dn, gate s1), pfet_01v8_lvt w 0.42, l 1; MS2 (nc to vc, gate s2) and MS2D (nc to dp, gate s2b), nfet_01v8_lvt w 0.42, l 1 |
| dumps | dn: an nfet_01v8_lvt diode of w 0.42, l 1; dp: a pfet_01v8 diode of w 0.84, l 0.15 |
| inverters | s1b and s2b from kit-sized pfet_01v8 0.84/0.15 and nfet_01v8 0.42/0.15 |

Design choices:
- **Two input pairs.** No single pair covers Vin from 0.1 to 1.0 V at every
  corner. A PMOS pair with its body on its source has Vsg near 0.18 V at ff,
  125 C, so at Vin = 0.1 V its drains would have to sit below 0.28 V while the
  fold sinks need 0.14 V. At ss, -40 C, 1.62 V the same pair needs Vsg near
  0.6 V, so Vin = 1.0 V leaves its tail without headroom. The NMOS pair takes
  over at the top of the range and the PMOS pair at the bottom. Both feed the
  same folded cascode, whose nodes sit at equal voltages on both sides, so the
  handover shows up only as a change of gain.
- **No systematic offset.** gd sits at VDD - Vsg of a pfet_01v8, and the top
  mirror is pfet_01v8 at the same current density, so its diode xl stays within
  70 mV of gd at every corner. An lvt top mirror left 1.2 mV of offset.
- **Plain pfet_01v8 for the driver and copies.** An lvt unit of w 4, l 2 leaks
  53 nA at ff, 125 C and Vsg = 0.1 V, against the 28 nA a unit carries at
  Vin = 0.1 V there. A pfet_01v8 unit leaks 35 pA.
- **One cascode a unit.** The driver and every copy stand behind cascodes of
  one size on one gate, so the units' drains sit at equal voltages at every
  Vin and VDD (DR4). With w 4, l 2 cascodes the ratio moved 0.12 % between
  Vin = 0.5 and 1.0 V at sf, -40 C, so they are w 8, l 4.
- **The sink and vbk.** vbk is a plain nfet_01v8 diode fed with a copy of I, so
  the sink's drain mk is the difference of a plain and an lvt Vgs at one
  current density, 0.14 to 0.22 V at every corner and Vin.
- **Compensation.** The driver is the loop's second stage, with a gain gm R
  from 2.5 at Vin = 0.1 V to 30 at 1.0 V. A Miller capacitor from vr to gd
  splits the poles, and Rz in series moves the zero. Rz is one device: its value
  matters to within tens of percent, and nothing matches across it.
- **The clamp MZA, MZB.** cz is joined at DC only through Rz, and the body of
  res_xhigh_po changes with the voltage across it, so a solver can balance cz far
  off. Two diode-connected nfet_01v8_lvt from cz to vr, one each way, hold cz
  within a Vt of vr and carry pA in operation.
- **Switches** are the smallest that the 1 um length allows, because a switch
  that is on puts its whole gate on Vc.
- **Dumps.** The charge copy dumps into an NMOS diode (dn near 0.5 V) and the
  sink draws from a PMOS diode (dp near VDD - 0.8 V), so each copy's drain
  moves by less than a volt when the switches swap.

### The comparators' bias

The core mirror's last two branches, 2 units each against the driver's 4,
source 0.5 Vin / R into ib_comp_n and ib_comp_p, each behind two cascodes like
the others. wool_ref adds its 40 nA PTAT floor on the same nets in the top, so
each comparator sees the k Vin / R + floor that it is designed for
(doc/wool_comp.md, k = 0.5). The copies add 1 uA to the supply at Vin = 1.0 V,
and v2i_idd counts them. The comparators' own row comp_idd leaves its ib out, so
this is the one block row that carries their bias.

### Headroom of the charge source

At the top of its swing Vc sits at the highest Vref1 of any code and corner,
1.25 V, and the row asks for 50 mV above that at 1.62 V. That leaves 0.32 V
for the charge copy's main device, its cascode and the on switch. At 125 C
each device needs about 4 kT/q = 0.14 V to stay saturated, and the switch drops
44 mV at 1 uA. So the main and its cascode share about 0.28 V where they need
0.28 V, and every split between them leaves one of the two at its edge.

We measured three levers on the schematic at tt (scratch decks from the
sign-off's run folder, Vin = 1.0 V, 1.62 V, Vc from 0.75 to 1.30 V):

| change | loss at -40 C | loss at 125 C |
|---|---:|---:|
| as built: vbp diode l 8, mains w 4, cascodes w 8, l 4 | 0.107 % | 0.339 % |
| vbp diode l 4, 6, 10, 12 (the cascode gate moved) | 0.067 to 0.32 % | 0.24 to 0.41 % |
| mains w 8 or w 16 (lower density), vbp diode l 6 to 12 | 0.053 to 0.086 % | 0.15 to 0.33 % |
| cascodes w 16, l 8 (more output resistance), vbp diode l 6 | 0.072 % | 0.152 % |

The best of them is three times the limit and doubles the cascodes' area and
the capacitance on pc. So the design keeps its devices, and v2i_ich_compliance
stays open. The remaining levers move the levels down: a lower Vref2, or a
smaller window with a larger timing capacitor. A top Vref1 near 1.12 V would
give the charge source about 0.45 V at 1.62 V. Both go back through the sizing
study, so they belong to the converter issue that solves the trim range again.

## Layout

Every entry of the table is drawn as rows whose wiring stays on met1 and met2
(`wool_block::m1row`, `mirrorrows`, `resrow`), except the two input pairs,
which keep `wool_diffpair_cc` with its met3 columns (`wool_block::pairpads`).
A mirror keeps the unit order of `wool_mirror`. A mirror row that would be
wider than the MiM array is split into two rows of half the units, the second
in reverse order, so the fold sinks stand as A B over B A. The rows are drawn
tight (`wool_block::devrow` with half the room at the row ends and 0.4 um
margins at the tracks).

`wool_block::twin` places the rows on two sides of a band of vertical met2
trunks at a 0.5 um pitch. The rows on the left are turned, so that every
row's pads face the band, and each pad joins its net's trunk by a met1 wire.
A shelf holds a stack of rows on the band and columns of rows beyond it,
whose pads drop on met2 to a channel of met1 tracks. The tallest column
stands outermost, and the channel runs over the stack beside it where there
is room, else under the shelf. The split of the rows between the sides, the
shelves and the right side's width come from a search with a fixed seed, so
a build is repeatable. The shelves of each side are then reordered by
annealing, on a seed of their own, for the least area of band and height.

The nets of the left side, the nets of both sides and the nets of the right
side stand in that order across the band, so a left and a right wire can
only meet on a net of both sides. A net of both sides stands right of every
such net whose left wire would meet one of its right wires. Where that order
goes round in a circle, the right wire goes to a copy of the trunk, which a
met1 bridge joins to the net's trunk (gd and dr today). Nets whose spans do
not overlap share a column, so 38 nets take 25 columns.

The compensation array `cc` lies over the left side with its bottom plate
(gd, met3) facing the rows. Under it are most of R, Rz, the top mirror, the
sink mirror, the comparator bias copies (pcomp), pbias, the vbp and vbk
diodes, two thirds of the NMOS cascodes (ncas) and the band's first
columns, all on met1 and met2. The bottom plate takes a via2 from the gd
trunk in a gap between two unit rows, and the top plate's bar takes a via
stack from the cz trunk, which stands under the bar. The pairs, whose met3
columns carry vr, vin and the tails, stand outside the array.

Every signal runs on met1 and met2 inside the cell, and met3 and met4 hold
only the array and the pairs' columns. Rows stand 0.4 um apart, two n-well
rows touch, so their wells merge, and n-wells that face each other across a
shelf or a column stand 1.3 um apart. The ports are pinned on met2 at the
tops of their trunks.

The cell is 145.3 x 125.1 um (18 164 um2), against 74 930 um2 for the
single column it replaced. It passes drc, lvs and pex in the sign-off, and
`checks/structures.py`. On the extraction the wiring puts 51 fF on dl and
dr, 50 fF on ul and ur, 44 fF on xl and 12 fF on vc, against 98 to 104, 81
to 85, 40 and 12 fF before. gd carries 461 fF against 389 fF, because the
array's bottom plate now faces rows. Rows and the array stand 0.5 um in
from the outer ring. The v2i bench at tt reads the same
figures as before (v2i_ich_compliance stays open at 0.34 %).

The area budget of 10 000 um2 is not met. The rows take about 12 300 um2 by
themselves, because each row has its own ring, two dummies and its own
tracks, and the band takes about 1 600 um2. R, 92 um tall, sets the height
of the left side with the two fold rows, 71 um wide, above it.

## Benches

`benches/v2i.sp` holds Vc with a bench source at `vhold`, 0.38 or 1.13 V
(`at = {vhold = [0.38, 1.13]}` on every row). It runs:
- R, the string as extracted, from 0.5 uA forced into vr with Vin = 0, so that
  the op-amp shuts the driver off;
- DC sweeps of Vin from 0.1 to 1.0 V in 0.1 V steps, charging and then
  discharging, at the corner's supply and at 1.62 and 1.98 V, with both bias
  copies held at 0.6 V (about a comparator's NMOS diode);
- both switches off at Vin = 0.1 V (leakage);
- the supply current at Vin = 1.0 V in either state, reached by a sweep from
  0.1 V;
- a transient at Vin = 0.5 V in which s1 and s2 swap at 2 us and back at 7 us,
  with breakpoints every 0.2 ns over each 2 ns edge;
- Ich at 1.62 V and Vin = 1.0 V with Vc at 0.75 V and at 1.30 V, at -40 and
  125 C.

| figure | definition |
|---|---|
| v2i_ratio_lin | spread of Ich R / Vin over the ten points as % of its mean, and the same of Idis; the larger |
| v2i_ratio | abs(mean of the twenty ratios - 1) x 100 |
| v2i_ratio_diff | abs(ratio at 1.0 V - ratio at 0.5 V) as % of the mean, the larger of Ich and Idis |
| v2i_ratio_supply | change of Ich and of Idis at Vin = 0.5 V from 1.62 to 1.98 V, as % of the value at the corner's supply; the larger |
| v2i_match | abs(Ich - Idis) / Ich x 100 at Vin = 0.5 V |
| v2i_leak | current into Vc with both switches off at Vin = 0.1 V, as % of Ich there |
| v2i_idd | mean VDD current at Vin = 1.0 V, half charging and half discharging, the bias copies included (ib is fed from ground) |
| v2i_bias_ratio | largest abs(I R / (0.5 Vin) - 1) x 100 of the two bias copies over the ten points |
| v2i_ich_compliance | abs(Ich(1.30 V) / Ich(0.75 V) - 1) x 100, the larger of -40 and 125 C |
| v2i_q_fall, v2i_q_rise | charge into Vc over 0.2 us before to 3 us after each edge, less the DC currents, as % of C dV = 5.264 pF x 0.478 V (no row) |

Each ratio includes the op-amp's offset, since Vin, not vr, is in the
denominator. A sweep point whose vr is off Vin by more than 5 mV voids every
figure, so a failed solution can't pass, and a headroom point with vr off
voids v2i_ich_compliance alone. The deck sets rshunt (1e13 Ohm on every node)
and reaches Vin = 1.0 V by sweeps, because with R as eight long devices a lone
operating point there, and one sweep at fs_hot, landed on a false root of the
resistor model with vr at 2.89 V.

`benches/v2i_vos.sp` repeats the operating point at Vin = 0.5 V for the 30
mismatch samples of v2i_offset (vr less Vin). `benches/v2i_cvc.py` runs an AC
analysis at 100 kHz with s1 on and then s2 on, takes the larger capacitance
into Vc, and takes off the extracted capacitor lines on vc. What is left is
the device part that eq. (6) does not carry (v2i_cvc).

`tests/test_v2i_bench.py` runs both decks on ideal stand-ins
(`tests/cases/v2i_standin.spice`, `v2i_stuck.spice`) with figures known by
hand, a case just past each limit, both orders wherever a figure takes the
larger of two, and failed solutions at each supply. On the stand-in the switch
charge now reads within 0.001 % of its hand value.

## Second simulation

`benches/v2i_rsum.py` (`make figures`) walks the resistor path from vr to vss
in the extracted netlist, sums R from the kit's card by hand and runs Ich at
Vin = 0.5 V at tt, 27 C. The deck joins the extracted cell by its port names,
with the bias copies at 0.6 V, so a port it does not know or does not find is
an error. `tests/test_v2i_rsum.py` checks the walk, the hand sum and the port
order on a small netlist.

## Results

Each figure is from run **C8**: `.ci/run` on a clean clone of main at
commit 64d83d6 (2026-12-26, `signoff run signoff/wool.toml` whole, on the
extraction of this layout). Each cell holds Vc = 0.38 V / 1.13 V.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| v2i_ratio_lin (0.3 %) | 0.037 / 0.073 | 0.066 / 0.083 | 0.145 / 0.196 | 0.087 / 0.055 | 0.106 / 0.148 | 0.106 / 0.079 | 0.139 / 0.183 |
| v2i_ratio (1 %) | 0.006 / 0.048 | 0.024 / 0.026 | 0.061 / 0.098 | 0.014 / 0.049 | 0.057 / 0.106 | 0.022 / 0.030 | 0.061 / 0.112 |
| v2i_ratio_diff (0.1 %) | 0.033 / 0.024 | 0.061 / 0.036 | 0.011 / 0.014 | 0.077 / 0.048 | 0.015 / 0.013 | 0.097 / 0.069 | 0.009 / 0.015 |
| v2i_ratio_supply (0.1 %) | 0.001 / 0.027 | 0.001 / 0.047 | 0.001 / 0.020 | 0.001 / 0.037 | 0.001 / 0.014 | 0.003 / 0.036 | 0.001 / 0.021 |
| v2i_match (1 %) | 0.021 / 0.114 | 0.032 / 0.101 | 0.006 / 0.107 | 0.029 / 0.147 | 0.005 / 0.115 | 0.005 / 0.133 | 0.012 / 0.111 |
| v2i_leak (0.1 %) | 0.0009 / 0.0008 | 0.0009 / 0.0011 | 0.0060 / 0.0079 | 0.0009 / 0.0005 | 0.0041 / 0.0056 | 0.0006 / 0.0008 | 0.0055 / 0.0075 |
| v2i_cvc (60 fF) | 34.6 / 43.7 | 33.8 / 43.0 | 38.5 / 55.8 | 33.3 / 41.4 | 39.1 / 43.2 | 32.7 / 40.2 | 39.1 / 43.7 |
| v2i_idd (5 uA), run X9 | 4.99 | 4.27 | 4.77 | **5.49** | **6.12** | **5.46** | 4.88 |
| v2i_bias_ratio (2 %) | 0.036 | 0.057 | 0.148 | 0.075 | 0.113 | 0.093 | 0.144 |
| v2i_ich_compliance (0.05 %) | **0.340** | **0.367** | **0.367** | **0.358** | **0.358** | **0.429** | **0.336** |

v2i_offset is **0.959 mV** sigma over the 30 samples at tt, against 1 mV, met
(1.19 mV on the single column). v2i_cvc is met at every point: 55.8 fF at
ss_hot with Vc at 1.13 V, against 64.9 fF on the single column, since pc's
wiring is shorter. v2i_ich_compliance misses at every point, as the headroom
study above says it must at these levels. The headroom row sweeps
temperature inside the deck, so the two ends of Vc and the cold and hot
corner of one process read the same.

The switch charge is -0.17 to +1.12 % of C dV at the falling edge and -1.01
to -0.17 % at the rising one (v2i_q_fall, v2i_q_rise, no row).

C8's bench left the bias copies out of v2i_idd (3.39 to 4.93 uA). Since
nothing else counts them, the deck now takes them in. Run **X9**
(`signoff sim signoff/wool.toml v2i` on the same extraction, 2026-12-26) reads
v2i_idd as 4.27 to 6.12 uA, over 5 uA at ff_cold, ff_hot and sf_cold, where R
is low; every other figure of the table is unchanged.

`benches/v2i_rsum.py` on the same extraction (`make figures`) reads Ich
0.50295 uA against Vin / R = 0.50292 uA by hand (+0.004 %, R = 994.19 kOhm
from 8 devices).

## Crossings

Run **K3** ran the v2i bench from run X9's ss_cold folder with Vc at 1.13 V,
the charge copy's least headroom, with the command of `make crossings` (K2,
from C8's folder, gave the same figures but v2i_idd, which that deck read
without the bias copies):

| crossing | lin | diff | supply | match | leak | idd (uA) | bias_ratio | ich_compliance |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss, -40 C, 1.62 V, R and C low | 0.079 | 0.058 | 0.046 | 0.099 | 0.0008 | **5.50** | 0.083 | **0.499** |
| ss, 125 C, 1.62 V, R and C low | - | - | - | - | - | - | - | - |
| ff, 125 C, 1.62 V, R and C low | 0.159 | 0.007 | 0.014 | 0.110 | 0.0059 | **6.03** | 0.119 | **0.358** |
| ff, -40 C, 1.62 V, R and C low | 0.072 | 0.071 | 0.037 | 0.121 | 0.0008 | **5.47** | 0.094 | **0.358** |

At ss, 125 C, 1.62 V with R and C low the deck printed no figure. Both
sweeps of Vin at 1.62 V land on a false root at Vin = 0.2 V, with vr at
-1.0 V, and a point off Vin voids every figure. The headroom part of that
run reads 0.499 %. At the other three crossings v2i_idd misses as at the
low-R corners and v2i_ich_compliance as at every corner, and every other row
is met. The case stays in
`signoff/pending` as `brief:crossings:v2i`. Scratch copies of that run's
deck show that the point itself holds the root: a second sweep in 50 mV
steps reads 0.15 and 0.25 V right and 0.2 V at vr = -1.0 V again, and a
sweep from 1.0 V down lands on it at 0.2 and 0.1 V. So a retry in the deck
would not mend it, and none was committed.
v2i_cvc is a command bench, and `crossings.py` reruns decks only, so it was
not run there.

## Open

- **v2i_ich_compliance, 0.336 to 0.429 % (C8).** The device levers of run
  P3 reach 0.072 % at -40 C and 0.152 % at 125 C at best. The levels must
  come down: a lower Vref2, or a smaller window with a larger timing
  capacitor, through the sizing study (issue 20).
- **Area.** 18,164 um2 against 10,000 um2 (stretch row v2i_area). The rows'
  own rings, dummies and tracks take about 12,300 um2 (Layout, above).
- **v2i_offset, 0.959 mV (C8)**, 4 % under the limit. The top mirror
  (pfet_01v8) and the lvt PMOS pair carry most of it. A larger top mirror
  puts its pole under the loop's crossing, so the next step, if the margin
  must grow, is a smaller branch current in the fold.
- **v2i_idd, 4.27 to 6.12 uA (X9).** The 5 uA share was set before the
  comparators' bias copies existed, and the copies add Vin / R, 1.0 to 1.2 uA
  at 1.0 V. The bias feed mg takes I/4; a feed of I/8 would give back about
  0.15 uA, which is not enough. Where the comparators' bias is budgeted (the
  copies' k, or a share moved from the comparators' row) goes back to the
  supply budget of the sizing study (issue 20). The converter's
  supply_current on the schematic, which counts everything, is 18.70 uA at
  ff_hot against 20 uA (C9).
- **vbp does not track I.** At ss_hot, Vc = 1.13 V and Vin = 0.1 V the
  charge copy's cascodes keep about 0.10 V of Vsd, under the 4 kT/q they
  need at 125 C (single column). A vbp from a copy of I, as vbk is on the
  NMOS side, would hold them.
- **Phase margin** at Vin = 0.1 V and 125 C, about 30 degrees at fs_hot on
  the single column. In scratch transients (not committed) a 10 mV step of
  Vin there overshot by 41 to 70 % and rang at about 90 kHz, because the
  driver's 1/gm (about 550 kOhm) is above Rz (270 kOhm), so the zero is in
  the right half plane. An Rz that tracks 1/gm of the driver, such as a MOS
  in triode, would keep the zero in the left half plane at every current.
  The compact layout was not run for this.
- **The crossing at ss, 125 C with R and C low** gives no figure (above).
- **The layout is a search.** `wool_block::twin` takes its floor from a
  fixed-seed search and annealing, so a change of any row's size can move
  every row; the build is repeatable, but the floorplan is not written down
  anywhere but in the GDS.
