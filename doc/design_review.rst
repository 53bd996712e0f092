Design review findings
======================

Every finding against the plan (DR1 to DR15 and the later round's DR16 to
DR20), every case of the second review of issue 6 (C1 to C3) and the faults
of issues 27 and 28 (I27, I28) are listed
here with its severity, its fix and the run that covers it. Where that run is not built yet, the issue part that
builds it is named. Figures marked run S come from ``make sizing`` and are
in doc/sizing.md; runs X7, H1 and K1 are the comparator runs of
doc/wool_comp.md; runs X8, X9, C8, P2, P3, K2 and K3 are issue 19's, in doc/wool_ref.md
and doc/wool_v2i.md; runs L1, R2 and S13 are in doc/wool_ref.md and doc/wool_vco.md, and runs T8 and B3 in doc/wool_vco.md.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Vc overshoots each threshold by td and comes back, so the period gains
       4 td, and at 10 ns and ss_cold a nearest-code trim leaves f(1.0 V) at
       197.85 kHz, under 198 kHz.
     - high
     - The delay is budgeted as 4 td f, and the trim search minimises the
       larger of the f(0.5 V) and f(1.0 V) errors over codes 0 to 63.
     - Transfer bench (``benches/vco.py``, trim search tested by hand in
       ``tests/test_vco_bench.py``), run T2 on the schematic: full_scale
       197.84 and 197.98 kHz at ss_cold and ss_hot, trimmed_accuracy +1.46
       and +1.57 % at ff_cold and sf_cold, both pending (doc/wool_vco.md);
       rows comp_share_diff_n and _p, pending: 0.17 to 0.32 % (N) and 0.22 to
       0.35 % (P) on the extraction with the Vin-tracking bias (run X7,
       doc/wool_comp.md)
   * - DR2
     - A two-stage comparator at 2 uA takes 22 to 51 ns on the full-scale
       ramp, which leaves f(1.0 V) at 194.7 to 196.4 kHz after an exact trim.
     - high
     - The delay share is limited at 1.0 V and in its difference between
       1.0 and 0.5 V, with a bias that tracks Vin/R as one way to meet it.
     - Rows comp_share_fs_n and _p, met on the extraction at seven corners and
       both threshold ends (0.99 to 1.88 % and 1.14 to 1.82 %, td 12 to 24 ns,
       run X7), and at the four crossings (run K1); comp_share_diff_n and _p
       with the Vin-tracking bias, 0.17 to 0.35 %, pending (doc/wool_comp.md)
   * - DR3
     - tr + tf timed from threshold crossings is T - 4 td, so the two
       frequencies differ by 0.8 % at 10 ns against the 0.5 % limit.
     - high
     - tr and tf are timed between switch edges or Vc turning points.
     - Transfer bench, row two_ways: f from fout's rising edges against
       1 / (q high + qb high), at most 0.0069 % on the schematic at seven
       corners (run T2, doc/wool_vco.md); the comp benches time td from the DC
       threshold, so a share is 4 td f
   * - DR4
     - With only the copies cascoded, the copy ratio is 0.954 at Vin = 0.1 V
       (eq. (6) reads -4.6 % against 3 %) and moves 0.71 % from 1.62 to
       1.98 V against 0.5 %.
     - high
     - The driver and its copies sit behind the same cascode, and the Iw
       source is cascoded. In wool_v2i every unit of the driver, the charge
       copy and both feeds has its own cascode of one size on one gate.
     - Rows v2i_ratio_lin (at most 0.196 %) and v2i_ratio_supply (at most
       0.047 %), met at seven corners and both ends of Vc on the extraction
       (doc/wool_v2i.md)
   * - DR5
     - The supply table was not drawn up at ff_hot, where R is 15 % low and
       the biases come to about 18.7 uA of the 20 uA limit.
     - medium
     - The budget is held to 17 uA at ff_hot with the PTAT rise at 125 C
       counted and the ss_cold value of each bias beside it. Run S gives
       15.0 uA at ff_hot, 13.9 uA at tt and 13.1 uA at ss_cold, of which
       8.5 uA are the comparator, op-amp and logic limits.
     - ``make sizing`` (doc/sizing.md, "Supply budget"); row ref_idd, 2.06
       to 3.80 uA against 4 uA (run X8, doc/wool_ref.md); rows comp_idd (met) and
       v2i_idd with the comparators' bias copies counted (4.27 to 6.12 uA
       against 5 uA, pending at ff_cold, ff_hot and sf_cold, run X9;
       doc/wool_v2i.md); the copies' Vin / R is in no supply budget line yet
   * - DR6
     - 72 runs of about 90 s each put CI at 70 to 76 minutes against the 60
       allowed on 2 cores.
     - medium
     - Each bench has a ceiling a run, and CI prints its own wall time and
       CPU seconds.
     - ``.ci/run`` (last two lines ``ci: cpu`` and ``ci: wall time``) and
       doc/ci.md, whose table by bench and fault (run C2) shows a transfer,
       drift and supply run at three to four times its ceiling; see DR17
   * - DR7
     - The PTAT op-amp's offset moves f by 0.84 % per mV in a flat window,
       so a 4/2 lvt input pair alone gives a sigma of 2.3 % against the 1 %
       of mc_spread.
     - high
     - The offsets are limited per op-amp and comparator, and the Vc node's
       extra capacitance to 2 % of C. In the window that cancels the applied
       TC the offset moves f by 1.264 % per mV (run S).
     - ``make sizing`` (doc/sizing.md, "The window"); row ref_window_sigma,
       0.0208 against 0.005 and pending (run X8, doc/wool_ref.md); rows
       comp_offset (10.6 mV N and 56.3 mV P sigma, pending, run X7) and
       v2i_offset, 0.959 mV against 1 mV, met in the compact layout (run C8,
       doc/wool_v2i.md)
   * - DR8
     - ``$SIGNOFF_HEADER`` exists only for command benches, so a post script
       that includes it fails and voids every transfer row at every corner.
     - medium
     - transfer is a command bench that writes its own decks and evaluates R
       and C itself.
     - ``benches/vco.py`` (transfer, drift and supply); row eq6_agreement
       -0.82 to -1.02 % on the schematic (run T2, doc/wool_vco.md)
   * - DR9
     - The MiM edge term moves C by +13.6 %, so ss_cold needs a window of
       0.360 V while the lowest code was 0.37 V, giving f(0.5 V) = 97.3 kHz.
     - high
     - The range is taken from the kit's full corner expressions plus the
       losses, with the lowest code at or below 0.355 V. Run S spans 0.3062
       to 0.7317 V.
     - ``make sizing`` (doc/sizing.md, "Trim range and step"), then the
       transfer bench (run T2): ss_cold trims to code 23 and fs_hot to code 5;
       at ff_cold and sf_cold the top of the range is short (code 63,
       +1.46 and +1.57 %), pending (doc/wool_vco.md)
   * - DR10
     - A layout-only fault breaks LVS, after which ``v(xdut.vc)`` is no
       vector and the run crashes instead of failing a row.
     - medium
     - ``vc`` and ``vr`` are labelled on metal in the top cell, and a fault
       that changes the design patches layout and schematic together.
     - Fault pnp_ratio_4, whose patch changes xschem/wool_ref.py and
       cells/wool_ref.tcl together; ``vc`` and ``vr`` labelled in wool_vco's
       schematic, and eq. (6)'s R and C lines picked by their connection to
       them (``tests/test_vco_bench.py`` on ``tests/cases/vco_tiny.spice``);
       faults timing_array_half (wool_mim_array's schematic),
       v2i_resistor_half (the table that draws wool_v2i's layout and
       schematic) and pnp_ratio_4_drift
   * - DR11
     - The top held about 1474 resistor subcircuits, and 20 us took 78.8 s of
       CPU, so the benches needed about 500 core-minutes against 120.
     - high
     - The resistors are drawn as a few long devices and one device a tap
       segment, 140 in the top (run S), and every transient starts from a
       known state.
     - ``make sizing`` (doc/sizing.md, "Resistor partition") and ``make cost``
       (doc/ci.md); the converter's benches start each point from Vc just
       over Vref2 with the latch set to charge, run 1.5 periods, five points
       in CI and ten in ``make transfer-full``, and pick the code from the DC
       taps and one pair (doc/wool_vco.md, doc/ci.md)
   * - DR12
     - Half of the 1.484 % code step plus the delay and copy-ratio shares made
       1.14 % against the 1 % of trimmed_accuracy.
     - high
     - The code steps are equal ratios, and the delay and copy-ratio shares
       are restated as their difference between Vin = 1.0 and 0.5 V. Run S
       gives steps of 1.3918 to 1.3930 % and a sum of 0.871 %.
     - ``make sizing`` (doc/sizing.md, "Trim range and step" and "Budget
       sums"), then rows comp_share_diff (issue 10 part 3) and v2i_ratio_diff
       (issue 11 part 3); comp_share_diff_n is 0.11 % on the schematic and
       0.17 to 0.32 % on the extraction, pending (run X7); v2i_ratio_diff at
       most 0.096 % against 0.1 %, met (doc/wool_v2i.md)
   * - DR13
     - The 24 MiM units are 4.945 pF by the model card while f follows
       5.26 pF, so eq. (6) from the device lines alone is 6.05 % off against
       3 %.
     - high
     - Eq. (6) takes every capacitance the extraction puts on ``vcap`` (the
       MiM top plate) and ``vc``, the two ends of Rz.
     - Transfer bench, row eq6_agreement: every capacitor line on ``vcap``
       and ``vc`` (on the schematic the 24 MiM units), -1.16 to +0.43 %
       (run T8); the extraction's lines come with wool_vco's layout; rows v2i_cvc
       (the device part, the extracted lines on vc taken off: 32.7 to
       55.8 fF against 60 fF, met in the compact layout, run C8;
       doc/wool_v2i.md) and
       comp_cin_n, _p (charge per volt over Vc's range;
       N 17.2 to 18.9 fF and P 16.3 to 17.6 fF against 20 fF on the
       extraction, met, run X7)
   * - DR14
     - At the ss window of 0.364 V the supply shares added up to 0.625 %
       against the 0.5 % of supply_sensitivity.
     - medium
     - The comparator threshold shift is held to 0.15 mV each, and the
       window, copy-ratio and delay shares to 0.1 % each. Run S sums them to
       0.393 % at the smallest window, 0.3223 V.
     - ``make sizing`` (doc/sizing.md, "Budget sums"); row
       ref_window_supply with the DAC string as load, 0.072 to 0.226 %, four
       of seven corners outside, pending (run X8, doc/wool_ref.md); rows comp_vth_supply_n and _p (0.27 to 1.20 mV and
       0.22 to 0.39 mV, pending, run X7) and comp_share_supply_n, _p (up to
       0.29 and 0.22 %, pending; doc/wool_comp.md); v2i_ratio_supply, at most 0.047 % with the
       op-amp's offset change inside it, met (doc/wool_v2i.md)
   * - DR15
     - At ss_hot in the flat-R view a doubled f needs 0.642 V, under the top
       tap of 0.718 V, so the halved-C and halved-R faults are trimmed back.
     - low
     - Each fault is caught at tt, ss_cold, ff_cold, ff_hot and sf_cold, and
       none relies on ss_hot or fs_hot.
     - Faults timing_array_half and v2i_resistor_half, planted by hand at
       seven corners (runs F1 and F2, doc/wool_vco.md): full_scale fails at
       tt, ss_cold, ff_cold, ff_hot and sf_cold and is trimmed back at ss_hot
       and fs_hot. In the sign-off both run against the own row
       vco_full_scale_tt and are caught (runs C1 and C2: 266.37 and 268.32
       kHz planted against 199.12 kHz clean)
   * - SW
     - Left open by the first review: a minimum-length pfet switch leaks
       7 nA at ff and 125 C, 7 % of I at Vin = 0.1 V.
     - medium
     - The switches are w 0.42, l 1 um, and the copy that is off Vc runs into
       a dump, so each switch sits between two nodes near Vc with its gate
       driven fully off.
     - Row v2i_leak, 0.0002 to 0.0075 % against 0.1 %, met at seven corners
       and both ends of Vc on the extraction (doc/wool_v2i.md)
   * - C1
     - One res_xhigh_po unit is flat in the sign-off's model set (31 064,
       31 068 and 31 044 Ohm at -40, 27 and 125 C) but 0.883 x at 125 C in
       the older set, so a window made flat for the first leaves f 13 % high
       at 125 C against the 1.5 % drift limit.
     - high
     - The window cancels the TC that the older set applies, and the drift row
       stays pending under a ``tool:`` row with an own check in its place.
     - ``make kit-res-tc``; row ref_window_tc, 0.41 to 0.50001 % and
       2.00 % at fs_hot against 0.5 %, pending (run X8, doc/wool_ref.md); ``make
       drift-applied``: 0.41 to 0.59 % at six corners and 1.18 % at fs_hot
       in the older set, met (runs DA2, DA3, doc/wool_vco.md); in the
       sign-off's set the drift bench reads 11.6 to 12.8 % under the
       ``tool:`` row
   * - C2
     - Every planned bench starts from a solved operating point or ``.ic``,
       so a start-up that fails at ss, -40 C and 1.62 V would pass every row.
     - medium
     - VDD is ramped from 0 V with no ``.ic`` or nodeset, on wool_ref over
       mismatch samples and on the whole converter.
     - Rows ref_start (1 at all seven corners, run C8, and at four
       crossings, run K2) and ref_start_mc (1 in all 30 samples at tt, C8),
       doc/wool_ref.md; row
       vco_start on the schematic (run S8, the windows placed after
       wool_ref's measured settling, run P1, and a 20 ns step): 1 at all
       seven corners with the rebuilt comparators, whose MOS loads took away
       the resistor model's false roots of runs S2 and S3 (doc/wool_vco.md);
       the latch hang of run S1 was the trapezoidal rule at 50 ns steps
   * - C3
     - At ss_hot the trimmed window is about 0.383 V, so a 2 mV change of the
       threshold difference is 0.52 % against the 0.5 % limit.
     - high
     - The supply bench runs at the code trimmed for the corner's process, R
       and C at 1.80 V, and holds it for all three supplies.
     - Supply bench (runs U3, U5): 0.009 to 0.441 % at five corners, 0.582
       and 0.701 % at ff_hot and fs_hot, pending (doc/wool_vco.md)
   * - DR16
     - The window current's source sits at the string top, 1.22 to 1.25 V at
       ss_hot, ff_hot and fs_hot, and loses 0.28 to 0.41 % of Iw from 1.80
       to 1.62 V there.
     - high
     - Every source into the string top or Vc holds its current at 1.62 V
       with its output at the highest level any code reaches plus 50 mV.
     - Rows ref_iw_compliance and v2i_ich_compliance, each with an own
       bench step (the ref bench lifts Iw's output over the DAC string top,
       the v2i bench holds Vc at 1.30 V). ref: 0.040 to 0.111 %, four of
       seven corners outside, with MCP1 at l 6 um from the length study
       (runs P2 and X8); v2i: 0.336 to 0.429 % at all fourteen points (run
       C8), where the device levers reach 0.072 and 0.152 % at best (run P3);
       both pending, the levels to come down through the sizing study (issue
       20). supply_sensitivity on the schematic was met at every corner in
       run T5 and gave no value at sf_cold in C8 (doc/wool_vco.md)
   * - DR17
     - CI can't hold 6,000 CPU seconds with the planned levers: 7,047 to
       9,413 CPU s on the schematic top before the top's extraction.
     - high
     - Each fault runs at one catching corner through an own row, the
       power-up windows follow measured settling, and ``brief:ci:cpu_s``
       stays listed while the run is over budget.
     - ``.ci/run`` (``ci: cpu``) and doc/ci.md, run C2; rows
       vco_full_scale_tt and ref_window_tc_tt; vco_start windows after run
       P1; row ``brief:ci:cpu_s`` pending with C2's figure
   * - DR18
     - Rz C tracks td only where transistor speed follows R and C: slow
       transistors with low R and C at -40 C leave a net share difference
       of +0.55 % against 0.25 %.
     - medium
     - A comparator bias that tracks Vin/R is preferred, and Rz stays only
       where the crossing cases hold.
     - Both comparators take a bias of 0.5 Vin/R plus a 40 nA PTAT floor
       (``benches/conditions.inc``). Run X7 on the extraction: comp_share_diff
       0.17 to 0.32 % (N) and 0.22 to 0.35 % (P) against 0.25 %, pending; the
       crossings of run K1, slow transistors with low R and C included, 0.20
       to 0.34 %. Since issue 19 the converter carries it (wool_v2i's two
       copies of 0.5 Vin / R on wool_ref's 40 nA floor); on the schematic top
       (run T5, doc/wool_vco.md) trimmed_accuracy is -0.44 to +0.81 % at five
       corners and +2.79 and +2.60 % at ff_cold and sf_cold, where the trim
       range ends (issue 20). Since issue 28 a small Rz (2.2 kOhm) holds
       f(1.0 V) within -0.21 to +0.05 % of twice f(0.5 V) with the blocks'
       extractions (run B3); its crossings are in doc/wool_vco.md
   * - DR19
     - The plan's window current was 500 nA, but wool_ref gives 349 nA, so a
       string solved for 500 nA tops out at 0.506 V.
     - medium
     - The string is solved for the 350 nA that wool_ref gives.
     - ``make sizing`` (sizing/design.json); Iw 349 nA at tt, 275 to 468 nA
       over the corners on the extraction with the DAC string as load (run
       X8, doc/wool_ref.md); the trim range solved again from measured data
       is issue 20
   * - DR20
     - The area budgets did not fit the plan's own devices.
     - low
     - The block area rows are stretch rows of the project's own, and MiM may
       lie over devices.
     - Rows comp_area_n (1,433 um2, met) and comp_area_p (2,363 um2 against
       1,500 um2), stretch, in ``signoff/wool.toml`` (run X7); ref_area
       43,664 um2 against 14,000 um2 (run L1) and v2i_area 18,164 um2 against
       10,000 um2 (run C8), stretch (the single columns were 100,435 and
       74,930 um2, doc/wool_ref.md and doc/wool_v2i.md); not built yet:
       dac6_area (issue 21)
   * - I27
     - A 20 us supply cut leaves h charged at ss_cold and sf_cold, and
       wool_ref stays off.
     - high
     - h compares two PTAT units with one nbias unit.
     - Rows ref_restart, ref_restart_mc and vco_restart (runs R2, S13)
   * - I28
     - Overshoot past the thresholds and device capacitance on vc put eq. (6)
       from Vref1 and Vref2 past 3 % at ss_cold and ss_hot with extracted
       blocks.
     - high
     - Rz of 2.2 kOhm (res_high_po) from vc to the timing plate.
     - Row vco_eq6_blocks, run B3
