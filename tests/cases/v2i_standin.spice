* Ideal stand-in for wool_v2i in the tests of benches/v2i.sp and v2i_vos.sp.
* vr = min(Vin + vos + vosdis while s2 is on, vtop), and 0 V with VDD off vddmin to vddmax
* kch = 1 + ach Vin + bch (VDD - 1.8), kdis = 1 + cdis + adis Vin + bdis (VDD - 1.8)
* Ich falls by kvc per volt of Vc above 0.75 V; the bias copies are kbn and kbp
* times half the driver's current
.param vos = 1m rstr = 1meg gain = 1
.param ach = 0 bch = 0 adis = 0 bdis = 0 cdis = 0
.param rleak = 1e11 cinj = 10f ion2 = 0
.param vosdis = 0 vtop = 10 vddmin = 0 vddmax = 10
.param kvc = 0 kbn = 1 kbp = 1
.subckt wool_v2i vdd vss vin vc s1 s2 ib ib_comp_n ib_comp_p vr
* driver and string
bdrive idrive vss v = v(vin) > 0.05 && v(vdd, vss) > {vddmin} && v(vdd, vss) < {vddmax} ? min(v(vin) + {vos} + {vosdis} * v(on2), {vtop}) / {rstr} : 0
bdriver vdd vr i = v(idrive)
rstr vr vss {rstr}

* The switches steer in proportion to v(s) / VDD rather than at a threshold,
* so that the bench's 2 ns edges carry no current step into the transient.
bs1 on1 vss v = min(max(v(s1, vss) / v(vdd, vss), 0), 1)
bs2 on2 vss v = min(max(v(s2, vss) / v(vdd, vss), 0), 1)

* copies
bkch ich vss v = {gain} * (1 + {ach} * v(vin) + {bch} * (v(vdd, vss) - 1.8)) * v(idrive)
bkdis idis vss v = {gain} * (1 + {cdis} + {adis} * v(vin) + {bdis} * (v(vdd, vss) - 1.8)) * v(idrive)
bcharge vdd vc i = v(on1) * v(ich) * (1 - {kvc} * max(v(vc, vss) - 0.75, 0))
bchdump vdd vss i = (1 - v(on1)) * v(ich)
bdischarge vc vss i = v(on2) * v(idis)
bdisdump vdd vss i = (1 - v(on2)) * v(idis)

* comparators' bias
bbn vdd ib_comp_n i = {kbn} * 0.5 * v(idrive)
bbp vdd ib_comp_p i = {kbp} * 0.5 * v(idrive)

* leakage, switch charge, supply
rleak vc vss {rleak}
cinj vc s2 {cinj}
rdd vdd vss 1meg
bon2 vdd vss i = v(on2) * {ion2}
rib ib vss 1meg
.ends
