* Stand-in for wool_vco in the tests of benches/vco_settle.sp: ideal
* elements only, with settling known by hand.
* - iw: v(iw) - v(vref2) = 0.73 V x (1 - exp(-t / TAU)), from t = 0
* - vref2 and vref1 ripple 2 mV at the 213 kHz of fout, in phase
* - fout: 213 kHz square wave until TSTOP
* - the load strings of both comparators: 0.5 V, and FALSE V on xcn's rn4
*   from 60 us on
.param tau = 5u tstop = 1 false = 0.5
.subckt wool_comp_load
rrn1 rn1 0 1k
rrn4 rn4 0 1k
rrn7 rn7 0 1k
rrn11 rn11 0 1k
rrn14 rn14 0 1k
rrn17 rn17 0 1k
.ends
.subckt wool_comp_falls
rrn1 rn1 0 1k
brn4 rn4 0 v = time > 60u ? false : 0.5
rrn7 rn7 0 1k
rrn11 rn11 0 1k
rrn14 rn14 0 1k
rrn17 rn17 0 1k
.ends
.subckt wool_vco vdd vss vin t5 t4 t3 t2 t1 t0 fout
bf fout vss v = v(vdd, vss) * (sin(2 * pi * 213k * time) > 0 ? 1 : 0) * (time < tstop ? 1 : 0)
bv vref2 vss v = 0.4 + 2m * sin(2 * pi * 213k * time)
bi iw vref2 v = 0.73 * (1 - exp(-time / tau))
bw vref1 vss v = 0.875 + 2m * sin(2 * pi * 213k * time)
xcn wool_comp_falls
xcp wool_comp_load
.ends
