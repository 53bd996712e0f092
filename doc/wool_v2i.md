# wool_v2i: the V-to-I converter and its switches

An op-amp forces Vin across the string R (the default `wool_res_array`, 32
units, 994 kOhm), so the driver carries I = Vin / R. Copies of that current
charge and discharge Vc through two switches that the latch drives: s1 high
charges, s2 high discharges. The copy that is not on Vc runs into a dump, so it
never stops. Every error of the copy ratio lands in f one for one.

Ports are `vdd vss vin vc s1 s2 ib vr`. ib is wool_ref's ib_v2i (160 nA at
27 C, PTAT), and vr is the top of R, a port so that the top cell can label it.

Both views come from one table in `cells/wool_v2i.tcl`. The layout script
draws from it, and `xschem/wool_v2i.py` types the schematic out of it, one
instance per device.

## Topology

| part | devices |
|---|---|
| input stage | two pairs in parallel: pfet_01v8_lvt (body on vdd) and nfet_01v8_lvt, each `wool_diffpair_cc` of 2 x 4 units of w 8, l 8; gates vr (left) and vin (right) |
| folded cascode | nfet_01v8_lvt sinks of w 8, l 16 (2 units a side, gate ib) at dl, dr; nfet_01v8_lvt cascodes to xl and gd; a pfet_01v8 mirror of w 16, l 8 on top (gate xl, its wide-swing diode), with pfet_01v8_lvt cascodes |
| bias | ib into an nfet_01v8_lvt mirror (tails of both pairs, pb); a pfet_01v8_lvt mirror from pb (the PMOS tail, vbn's feed); vbp from one pfet_01v8_lvt diode of w 0.42, l 8, vbn from one nfet_01v8_lvt diode of w 0.42, l 20 |
| driver and copies | a pfet_01v8 mirror of w 4, l 2 on gd: driver 4 units (md), charge copy 4 (mq), feed 1 (mf), bias feed 1 (mg); each unit behind its own pfet_01v8_lvt cascode of w 8, l 4 on vbp, to vr, pc, fn and vbk |
| discharge | fn into an nfet_01v8 mirror of w 4, l 4, diode 1 unit (mn), copy 4 units (mk), each behind an nfet_01v8_lvt cascode of w 2, l 2 on vbk, to fn and nc; vbk is an nfet_01v8 diode of w 0.84, l 8 fed with I/4 from mg |
| compensation | 16 MiM units of 10 x 10 um (3.9 pF, dummy ring on gd) from gd to cz, and 4 units of res_xhigh_po w 0.35, l 11.665 (about 270 kOhm) from cz to vr |
| switches | MS1 (pc to vc, gate s1b) and MS1D (pc to dn, gate s1), pfet_01v8_lvt w 0.42, l 1; MS2 (nc to vc, gate s2) and MS2D (nc to dp, gate s2b), nfet_01v8_lvt w 0.42, l 1 |
| dumps | dn: an nfet_01v8_lvt diode of w 0.42, l 1; dp: a pfet_01v8 diode of w 0.84, l 0.15 |
| inverters | s1b and s2b from kit-sized pfet_01v8 0.84/0.15 and nfet_01v8 0.42/0.15 |

**Design choices.**
- **The input stage.** No single pair covers Vin from 0.1 to 1.0 V at every
  corner. A PMOS pair with its body on its source has Vsg near 0.18 V at
  ff, 125 C, so at Vin = 0.1 V its drains would have to sit below 0.28 V
  while the fold sinks need 0.14 V. At
  ss, -40 C, 1.62 V the same pair needs Vsg near 0.6 V, so Vin = 1.0 V leaves
  its tail without headroom. The NMOS pair takes over at the top of the range
  and the PMOS pair (body on vdd, so the body effect raises its Vsg at low Vin)
  at the bottom. Both pairs feed the same folded cascode, whose nodes sit at
  equal voltages on both sides, so neither pair has a systematic offset and
  the handover shows up only as a change of gain.
- **No systematic offset.** The output gd drives the driver's gate, at
  VDD - Vsg of a pfet_01v8. The top mirror is pfet_01v8 too, at the same
  current density, so its diode xl sits within 70 mV of gd at every corner
  (extraction). With an lvt top mirror, xl stood 0.5 V above gd at ff,
  125 C, and the NMOS cascodes' finite output resistance gave 1.2 mV of
  offset, 1.2 % at Vin = 0.1 V.
- **Plain pfet_01v8 for the driver and copies.** An lvt unit of w 4, l 2
  leaks 53 nA at ff, 125 C and Vsg = 0.1 V. The driver needs 28 nA a unit at
  Vin = 0.1 V there, and gd can rise only to about VDD - 0.25 V. A pfet_01v8
  unit leaks 35 pA. `wool_mirror` gained `-flavour pfet_01v8`, for
  `-diode 0` only.
- **The cascodes.** Each unit of the driver and of both copies has its own
  cascode of one size on one gate, so the units' drains sit at equal voltages
  at every Vin and VDD (DR4). The cascodes are lvt, so one vbp from a weak lvt
  diode leaves the plain mains 0.13 to 0.2 V of Vsd at full scale. They are
  w 8, l 4: with w 4, l 2 the cascodes' finite gain moved the ratio by 0.12 %
  between Vin = 0.5 and 1.0 V at sf, -40 C (schematic).
- **The sink and vbk.** The sink's mains are plain nfet_01v8: an lvt diode of
  the wide-swing kind has only 0.23 V of Vgs at ff, 125 C, 25 nA, less than
  its main and its cascode need. At Vc = 0.38 V the main and the cascode share
  about 0.36 V, and at 125 C each needs 4 kT/q = 0.14 V, so the main's drain
  mk must stay within 0.14 to 0.22 V. A fixed lvt diode on ib put mk at 0.10
  V at ff, -40 C and 1.0 V, but 0.33 V at ss, 125 C and 0.1 V. vbk is now a
  plain nfet_01v8 diode fed with a copy of I, so mk is the difference of a
  plain and an lvt Vgs at one current density: 0.14 to 0.22 V at all seven
  corners and over Vin (schematic).
- **Compensation.** The driver is the loop's second stage, with a gain gm R
  that runs from 2.5 at Vin = 0.1 V to 30 at 1.0 V. A Miller capacitor from
  vr to gd splits the poles, and Rz in series moves the zero. Rz = 270 kOhm
  is above the driver's 1/gm at Vin = 0.1 V at tt (about 400 kOhm is the
  edge there), but not at 125 C, where the loop rings (see Results). On the
  schematic a 10 mV step of Vin settles with at most 12 % overshoot at every
  corner, in 5 to 13 us.
- **The clamp MZA, MZB.** cz is joined at DC only through the Rz string. The
  body of res_xhigh_po grows with the voltage across it, so a solver can
  balance cz far off with a finite current, and on the extraction the DC
  solution at 1.62 V landed there (vr at 2.6 V). Two diode-connected
  nfet_01v8_lvt of w 2, l 2 from cz to vr, one each way, hold cz within a
  Vt of vr and carry pA while cz follows vr.
- **The switches** are the smallest the 1 um length allows. A switch that is
  on puts its whole gate on Vc: with w 4, l 2 switches the port showed 112 fF
  on the extraction at Vc = 1.13 V.
- **The dumps.** The charge copy dumps into an NMOS diode (dn near 0.5 V) and
  the sink draws from a PMOS diode (dp near VDD - 0.8 V), so each copy's
  drain moves by less than a volt when the switches swap.

### Layout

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
whose pads drop on met2 to a channel of met1 tracks under the shelf. The
split of the rows between the sides, the shelves and the right side's width
come from a search with a fixed seed, so a build is repeatable. The shelves
of each side are then reordered by annealing, so that the nets' spans are
short and need few columns of the band.

The nets of the left side, the nets of both sides and the nets of the right
side stand in that order across the band, so a left and a right wire can
only meet on a net of both sides. Where they would, the right wire goes to a
copy of the trunk, which a met1 bridge joins to the net's trunk. Nets whose
spans do not overlap share a column.

The compensation array `cc` lies over the left side with its bottom plate
(gd, met3) facing the rows. It covers both fold rows, the top mirror, the
sink mirror, two thirds of the comparator bias copies (pcomp), about half of
R, most of Rz, and the band's first columns, all on met1 and met2. The bottom
plate takes a via2 from the gd trunk in a gap between two unit rows, and the
top plate's bar takes a via stack from the cz trunk, which stands under the
bar. The pairs, whose met3 columns carry vr, vin and the tails, stand
outside the array.

Every signal runs on met1 and met2 inside the cell, and met3 and met4 hold
only the array and the pairs' columns. Rows stand 0.4 um apart, two n-well
rows touch, so their wells merge, and n-wells that face each other across a
shelf or a column stand 1.3 um apart. The ports are pinned on met2 at the
tops of their trunks.

The cell is 150.3 x 130.5 um (19 601 um2), against 74 930 um2 for the
single column it replaced. It passes drc, lvs and pex in the sign-off, and
`checks/structures.py`. The area budget of 10 000 um2 is not met. The rows
take about 12 300 um2 by themselves, because each row has its own ring, two
dummies and its own tracks, and the band takes about 2 300 um2. R, 92 um
tall, and the two fold rows, 71 um wide, set the height of the left side.

## Benches

`benches/v2i.sp` holds Vc with a bench source at `vhold`, 0.38 or 1.13 V
(`at = {vhold = [0.38, 1.13]}` on every row), and runs:
- R, the string as extracted, from 0.5 uA forced into vr with Vin = 0, so
  that the op-amp shuts the driver off;
- DC sweeps of Vin from 0.1 to 1.0 V in 0.1 V steps, charging and then
  discharging, at the corner's supply and at 1.62 and 1.98 V;
- both switches off at Vin = 0.1 V (leakage);
- the supply current at Vin = 1.0 V in either state;
- a transient at Vin = 0.5 V in which s1 and s2 swap at 2 us and back at
  7 us, the 100 kHz half period, from the solved charging state.

| figure | definition |
|---|---|
| v2i_ratio_lin | spread of Ich R / Vin over the ten points as % of its mean, and the same of Idis; the larger |
| v2i_ratio | abs(mean of the twenty ratios - 1) x 100 |
| v2i_ratio_diff | abs(ratio at 1.0 V - ratio at 0.5 V) as % of the mean, the larger of Ich and Idis |
| v2i_ratio_supply | change of Ich and of Idis at Vin = 0.5 V from 1.62 to 1.98 V, as % of the value at the corner's supply; the larger |
| v2i_match | abs(Ich - Idis) / Ich x 100 at Vin = 0.5 V |
| v2i_leak | current into Vc with both switches off at Vin = 0.1 V, as % of Ich there |
| v2i_idd | mean VDD current at Vin = 1.0 V, half charging and half discharging (ib is fed from ground, so it is not counted) |
| v2i_q_fall, v2i_q_rise | charge into Vc over 0.2 us before to 3 us after each edge, less the DC currents, as % of C dV = 5.264 pF x 0.478 V (no row) |

Each ratio includes the op-amp's offset, since Vin, not vr, is in the
denominator. A sweep point whose vr is off Vin by more than 5 mV, at any of
the three supplies, voids every figure, so a failed solution can't pass.
ib is a bench source of 160 nA x T / 300.15 K, wool_ref's design value and
slope.

`benches/v2i_vos.sp` repeats the operating point at Vin = 0.5 V for the 30
mismatch samples of v2i_offset (vr less Vin).

`benches/v2i_cvc.py` is a command bench. It runs an AC analysis at 100 kHz
with s1 on and then s2 on, takes the larger capacitance into Vc, and takes
off the extracted capacitor lines on vc (those to pc and nc stay in, because
those nets follow Vc through an on switch). What is left is the device part
that eq. (6) does not carry, the figure of v2i_cvc. Near 1 MHz the V-to-I
loop lifts the reading, so the AC runs at the converter's own rate.

**Tests.** `tests/test_v2i_bench.py` runs both decks on ideal stand-ins
(`tests/cases/v2i_standin.spice`, `v2i_stuck.spice`) with figures known by
hand, a case just past each limit, both orders wherever a figure takes the
larger of two, and failed solutions at each supply. `tests/test_v2i_cvc.py`
checks the script on a small extracted-style netlist and on bad input. One
case is a listed miss (strict xfail): the switch charge reads 2 to 3 % low on
the stand-in, because the trapezoids of `meas integ` at the 2 ns step lose
half of the first step after each 2 ns edge, about 1 fC or 0.04 % of C dV.

## What was tried

Scratch decks outside the repository (not committed), on the schematic with
the kit's corner files, then the sign-off on the extraction:

| step | what it showed |
|---|---|
| one lvt PMOS pair, body on its source | covers 0.1 to 1.0 V at tt, but at ff, 125 C the pair's drains sit above its source at Vin = 0.1 V (vr 6.9 mV low), and at ss, -40 C, 1.62 V its tail has no headroom at 1.0 V |
| NMOS mirror on the fold (bottom), lvt top sources | 0.3 to 0.8 mV of systematic offset, 0.8 % at Vin = 0.1 V; the mirror moved to the top |
| lvt driver and copies | 92 nA of leakage at ff, 125 C with gd at VDD, 30 % of I at Vin = 0.1 V |
| Ahuja compensation (Cc to the fold node) | ringing and limit cycles at Vin = 1.0 V |
| Miller Cc with Rz on the gd side | DC solutions with cz at 1e15 V on the schematic |
| Rz on the vr side, no clamp | the same on the extraction at 1.62 V in the sign-off's own compatibility mode; MZA and MZB fixed it |
| switches sharing the cascode rows (w 4, l 2) | 112 fF at Vc on the extraction, the switch's gate area |
| cascodes of the copies w 4, l 2 | v2i_ratio_diff 0.12 % at sf, -40 C (schematic) |
| op-amp at half the current | sigma of the offset 1.11 mV and the cold corners' ratios off by 0.5 %, because vbp rose |

## Second simulation

`benches/v2i_rsum.py` (`make figures`) reads the extracted netlist, walks the
one resistor path from vr to vss (32 units; the Rz string also leaves vr but
ends at cz), sums R from the kit's card by hand, and runs Ich at Vin = 0.5 V
at tt, 27 C. On the extraction of commit cdc9a1d, R = 994.17 kOhm by hand and
Ich is 0.50295 uA against 0.50293 uA, +0.004 % (limit 1 %).
`tests/test_v2i_rsum.py` checks the walk and the hand sum on a small netlist.

## Results

Each figure is from run **V1**: `.ci/run` on a clean clone of main at commit
cdc9a1d (2026-12-25, `signoff run signoff/wool.toml` whole, on the
extraction, SIGNOFF OPEN). Each cell holds Vc = 0.38 V / 1.13 V.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| v2i_ratio_lin (0.3 %) | 0.036 / 0.073 | 0.066 / 0.083 | 0.146 / 0.196 | 0.087 / 0.055 | 0.107 / 0.148 | 0.106 / 0.079 | 0.139 / 0.183 |
| v2i_ratio (1 %) | 0.006 / 0.049 | 0.024 / 0.026 | 0.061 / 0.099 | 0.014 / 0.049 | 0.058 / 0.106 | 0.021 / 0.030 | 0.062 / 0.112 |
| v2i_ratio_diff (0.1 %) | 0.033 / 0.024 | 0.061 / 0.036 | 0.011 / 0.014 | 0.077 / 0.048 | 0.015 / 0.012 | 0.096 / 0.069 | 0.009 / 0.015 |
| v2i_ratio_supply (0.1 %) | 0.001 / 0.027 | 0.001 / 0.047 | 0.001 / 0.020 | 0.001 / 0.037 | 0.001 / 0.014 | 0.003 / 0.036 | 0.001 / 0.021 |
| v2i_match (1 %) | 0.021 / 0.114 | 0.032 / 0.101 | 0.006 / 0.107 | 0.029 / 0.147 | 0.005 / 0.115 | 0.005 / 0.133 | 0.012 / 0.111 |
| v2i_leak (0.1 %) | 0.0010 / 0.0005 | 0.0010 / 0.0007 | 0.0058 / 0.0075 | 0.0010 / 0.0002 | 0.0040 / 0.0053 | 0.0007 / 0.0005 | 0.0054 / 0.0071 |
| v2i_cvc (60 fF) | 35.4 / 52.4 | 34.6 / 51.2 | 39.4 / **64.9** | 34.0 / 49.8 | 39.3 / 52.1 | 33.4 / 47.6 | 39.3 / 53.2 |
| v2i_idd (5 uA) | 3.98 | 3.39 | 3.90 | 4.30 | 4.94 | 4.27 | 4.01 |

v2i_offset is **1.19 mV** sigma over the 30 samples at tt against 1 mV.
Over 100 samples of other seeds (scratch runs, same extraction) it is
1.00 mV. Every other row is met at all fourteen points.

Notes on the figures:
- The switch charge is -0.30 to +0.97 % of C dV at the falling edge and -0.81
  to +0.23 % at the rising one. Most of it is the node pc or nc moving from
  its dump voltage to Vc, so it is largest with Vc at the far end from the
  dump. It is printed as v2i_q_fall and v2i_q_rise, with no row.
- v2i_idd at ff_hot, 4.94 uA, leaves 1.3 % of margin. The most a single state
  draws there is 5.53 uA (charging, when the sink also draws from vdd
  through its dump), printed as v2i_idd_peak.
- v2i_cvc is the device part of the capacitance. The whole capacitance into
  Vc, wiring included, is 7.4 fF more (the extracted lines on vc).
- With s1 on at Vc = 1.13 V the PMOS switch is in triode, so Vc sees pc: the
  drains of the charge copy's four cascodes (w 8, l 4), the switch and pc's
  wiring. That is the 47.6 to 64.9 fF of the 1.13 V column.
- The loop is stable at every corner but underdamped at low current and
  125 C. In scratch transient runs on V1's netlist (not committed), a 10 mV
  step of Vin settles to 0.1 mV in 4 to 19 us at Vin = 0.5 and 1.0 V. At
  Vin = 0.1 V and 125 C it first moves the wrong way, overshoots by 41 to
  70 % and rings at about 90 kHz, worst at fs_hot, where it has not settled
  to 0.1 mV after 24 us. There the driver's 1/gm, about 550 kOhm, is above
  Rz (270 kOhm), so the zero is in the right half plane. Rz of 6 units
  (400 kOhm) cured that on the schematic but made the loop ring at
  Vin = 1.0 V.

## Crossings

`benches/crossings.py` ran the bench from V1's ss_cold folder with Vc at
1.13 V, the charge copy's least headroom (`make crossings` holds the same
command):

| crossing | lin | diff | supply | match | leak | idd (uA) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, R and C low | 0.079 | 0.058 | 0.046 | 0.099 | 0.0005 | 4.32 |
| ss, 125 C, 1.62 V, R and C low | 0.161 | 0.007 | 0.020 | 0.096 | 0.0056 | 4.82 |
| ff, 125 C, 1.62 V, R and C low | 0.159 | 0.007 | 0.014 | 0.110 | 0.0056 | 4.85 |
| ff, -40 C, 1.62 V, R and C low | 0.072 | 0.071 | 0.037 | 0.121 | 0.0005 | 4.28 |

Every row of the deck is met at every crossing. v2i_cvc is a command bench
and `crossings.py` reruns decks only, so it was not run there.

## CPU cost

On V1's extraction at tt, one thread:
- the 10 us transient costs 1.03 CPU s per simulated us at a 2 ns maximum
  step, and 0.40 s per us at 5 ns;
- a whole v2i bench run takes 28.7 s of ngspice, an offset run 1.0 s.

The transient is a third of the bench run. The rest is the six DC sweeps of
ten points at three supplies, which the sign-off runs at 14 points.

## Open

- **v2i_cvc at ss_hot, 64.9 fF.** A switch whose gate swings between vbp and
  VDD would stay saturated when on and act as the copy's cascode, so Vc would
  see one drain. A first try of it (scratch, not committed) kept the DC
  ratios within 0.13 % at tt, ss_hot and sf_cold but was 19.7 % off at
  ff_hot with Vc at 1.13 V, and its gate edges kicked vbp, and so the driver,
  for 60 % of C dV of charge. It needs its own bias node, which costs supply
  current, and a look at ff_hot.
- **v2i_offset, 1.19 mV.** The top mirror (pfet_01v8, 0.5 mV a device) and
  the lvt PMOS pair (10.89 mV um) carry most of it. A larger top mirror puts
  its pole under the loop's crossing, so the next step is a smaller branch
  current in the fold, which lowers the top mirror's gm against the pairs'.
- **Supply margin.** v2i_idd leaves 1.3 % at ff_hot. The bias feed mg
  takes I/4; a feed of I/8 would give back 0.15 uA.
- **vbp does not track I.** At ss_hot, Vc = 1.13 V and Vin = 0.1 V the
  charge copy's cascodes keep 0.10 V of Vsd, under the 4 kT/q they need at
  125 C. A vbp from a copy of I, as vbk is on the NMOS side, would hold them.
- **Phase margin** at Vin = 0.1 V and 125 C (about 30 degrees at fs_hot):
  an Rz that tracks 1/gm of the driver, such as a MOS in triode, would keep
  the zero in the left half plane at every current.
