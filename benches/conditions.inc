* BIAS OF WOOL_V2I
* wool_ref's outputs are PTAT, so a bench scales them by T / ib_tnom (T in kelvin).
.param ib_v2i = 160n
.param ib_tnom = 300.15

* BIAS OF THE COMPARATORS
* ib = ib_ratio Vin / ib_r + ib_floor T / ib_tnom.  The floor is one PTAT unit of
* wool_ref and the tracking part a copy of Vin/R from wool_v2i.  The comparators
* are designed for this bias.
.param ib_ratio = 0.5
.param ib_r = 994.17k                                $ sizing/design.json, full_scale R_ohm
.param ib_floor = 40n

* RAMPS AT VC
* the converter's I/C at full and half scale, and its f there
.param vin_fs = 1.0 slope_fs = 191e3 f_fs = 200k     $ V, V/s, Hz
.param vin_half = 0.5 slope_half = 95e3 f_half = 100k

* HEADROOM
* the highest Vref1 over the seven corners, code 63 (1.25 V at ss_hot, ff_hot
* and fs_hot, DR16), plus 50 mV
.param vc_top = 1.30

* COMPARATOR LOAD
* input A of sky130_fd_sc_hd__nor2_1, tt_025C_1v80 Liberty
.param c_load = 2.373f

* VECTORS FOR THE CONTROL BLOCKS
.csparam ib_v2i = {ib_v2i}
.csparam ib_tnom = {ib_tnom}
.csparam ib_ratio = {ib_ratio}
.csparam ib_r = {ib_r}
.csparam ib_floor = {ib_floor}
.csparam vin_fs = {vin_fs}
.csparam slope_fs = {slope_fs}
.csparam f_fs = {f_fs}
.csparam vin_half = {vin_half}
.csparam slope_half = {slope_half}
.csparam f_half = {f_half}
.csparam vc_top = {vc_top}
