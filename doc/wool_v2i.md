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
  corner. A PMOS pair at ff, 125 C has Vsg near 0.18 V, so at Vin = 0.1 V its
  drains would have to sit below 0.28 V while the fold sinks need 0.14 V. At
  ss, -40 C, 1.62 V the same pair needs Vsg near 0.6 V, so Vin = 1.0 V leaves
  its tail without headroom. The NMOS pair takes over at the top of the range
  and the PMOS pair (body on vdd, so the body effect raises its Vsg at low Vin)
  at the bottom. Both pairs feed the same folded cascode, whose nodes sit at
  equal voltages on both sides, so neither pair has a systematic offset and
  the handover shows up only as a change of gain.
- **No systematic offset.** The output gd drives the driver's gate, at
  VDD - Vsg of a pfet_01v8. The top mirror is pfet_01v8 too, at the same
  current density, so its diode xl sits within tens of mV of gd at every
  corner and supply. With an lvt top mirror, xl stood 0.5 V above gd at ff,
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
  vr to gd splits the poles. The string in series, 270 kOhm, is above
  1/gm of the driver at its smallest current, so the zero stays in the left
  half plane. On the schematic a 10 mV step of Vin settles with at most 12 %
  overshoot at every corner, in 5 to 13 us.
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

`wool_block` places the table: the mirrors in the main column, the pairs, R,
Rz and the MiM array on shelves, and the single devices in rows named in the
table. From the bottom of the main column the core mirror, the PMOS cascode
row, the PMOS switch row, the NMOS switch row, the NMOS cascode row and the
sink mirror stand in a run, so md, mq, pc, vc, nc and mk each join
neighbours. The cell is 147.5 x 462.3 um inside its ring.
