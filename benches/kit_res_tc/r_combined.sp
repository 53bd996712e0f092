* kit_res_tc: R(T) of one res_xhigh_po_1p41 unit (l = 21 um) in the kit's
* libs.tech/combined model set, at -40, 27 and 125 C, 10 mV across it.
* Run: make kit-res-tc (prints r_<set>_<T> = ohms).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xr a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=21 mult=1
va a 0 dc 0.01
.control
set temp = -40
op
let r = 0.01/(-i(va))
echo "r_combined_m40 = $&r"
set temp = 27
op
let r = 0.01/(-i(va))
echo "r_combined_27 = $&r"
set temp = 125
op
let r = 0.01/(-i(va))
echo "r_combined_125 = $&r"
.endc
.end
