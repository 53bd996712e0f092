# Review table

One row per finding of the design review of the plan (DR1 to DR10) and per
case of the second review (issue 6, `doc/design_review.rst`): the test or run
that covers it, the issue part that builds it, and where it stands now. A row
that is not covered yet says so.

| id | finding | test or run that covers it | built by | now |
|---|---|---|---|---|
| DR1 | the comparator-and-latch delay costs 4 td f | transfer bench: trim search that minimises the larger of the f(0.5 V) and f(1.0 V) errors, codes 0..63; rows full_scale, trimmed_accuracy | wool_vco with its benches (plan step 9) | not covered yet: no transfer bench |
| DR2 | 2 uA comparators are 20 to 50 ns | comparator bench: td at Vin 0.1, 0.5, 1.0 V at every corner, 4 td f <= 0.4 % or scaled as 1/Vin | wool_comp (plan step 5) | not covered yet: no wool_comp |
| DR3 | two_ways timed two different intervals | transfer bench: tr, tf between switch edges or Vc turning points; row two_ways | wool_vco benches (plan step 9) | not covered yet |
| DR4 | only the copies were cascoded | wool_v2i bench: copy / (Vin/R) ratio within 0.3 % over Vin 0.1..1.0 V and VDD 1.62..1.98 V; rows eq6_agreement, supply_sensitivity | wool_v2i (plan step 6) | not covered yet: no wool_v2i |
| DR5 | the supply table was not an ff_hot table | sizing study: budget at ff_hot <= 17 uA with the ss_cold value of each bias beside it; row supply_current | sizing study (issue 3), then each block | study done (`make sizing`, `docs/sizing.md`): 13.80 uA at ff_hot, 12.15 uA at ss_cold, of which 7.5 uA are assumed for comparators, op-amps and logic not built yet; each block issue replaces its assumed row with a measured one |
| DR6 | CI passed 60 minutes on 2 cores | `.ci/run` prints its wall time; `docs/ci.md` holds the measured time and the per-bench ceilings | skeleton (issue 2) | covered: `.ci/run` prints `ci: wall time`; figure in `docs/ci.md` |
| DR7 | PTAT op-amp offset is multiplied into the window | sizing study: window sensitivity in % of f per mV; mc bench (mc_spread, 30 seeds) | sizing study (issue 3), wool_ref (plan step 4) | study done: 1.264 % of f per mV for the chosen window (PTAT share x = 0.688, which cancels the applied resistor TC), against 0.84 %/mV for the flat-R window of the plan; 0.5 mV of offset is now 0.63 % of f, so the PTAT op-amp needs about 0.33 mV (1 sigma) to keep the plan's share; mc bench not built yet |
| DR8 | eq6 could not read models from a deck's post script | transfer is a `command` bench that writes its own decks and reads R and C from the extracted netlist | wool_vco benches (plan step 9) | not covered yet |
| DR9 | the trim range's low end was too high | sizing study: lowest code <= 0.355 V from the kit's full corner expressions (R +-15 %, MiM ca +-11.5 % and dw +-0.095 um) plus measured losses | sizing study (issue 3), wool_dac6 (plan step 7) | study done: range 0.312 to 0.724 V needed (both the sign-off's flat-R view and the applied TC, each corner at its own temperature, plus delay, mirror and 2 % offset margins); taps spaced in ratio give 0.3115 to 0.7183 V, lowest code under 0.355 V; steps 1.20 to 1.48 %, over the plan's 1.3 % (a listed miss: 63 equal ratios over that range are 1.34 % each); linear taps would be 2.09 % at the low end; measured losses wait for the blocks |
| DR10 | planted faults could crash instead of failing a row | `vc` and `vr` metal-labelled in wool_vco's top cell; design-change faults patch layout and schematic together (`-rows`, `-cols` of wool_mim_array, `-units` of wool_res_array, `-ratio` of wool_pnp_cc8); each fault run with `signoff run --only faults` when added | wool_pnp_cc8 (issue 4), wool_vco (plan step 9) | the parameters are built: wool_pnp_cc8 `-ratio 4` passes drc, lvs and pex with its own schematic (one private run; the ratio-4 layout against the ratio-8 schematic fails lvs, so the fault must patch both files: one line of Tcl, two of the schematic); the faults themselves come with wool_vco and its rows |
| I6.1 | the signed-off window cancels a model artefact: the sign-off's model set simulates the resistor flat in T | `make kit-res-tc` (both model sets); the sizing study's drift prediction with the applied TC (`docs/sizing.md`): 0.34 % at tt, at most 0.42 % over the corners (target 0.5 %); an own drift check on the circuit will stand in for the drift row | sizing study (issue 3), drift bench (plan step 9) | window default changed (issue 3): it cancels the older set's applied TC; the drift row has a `tool:` pending row, since the sign-off's own figure would read about 11.8 % for this window |
| I6.2 | no bench powers the circuit up | power-up bench on the extracted wool_vco: VDD ramps from 0 V (fast and slow), no `.ic` or nodeset, every corner plus wool_ref mismatch samples; fout must reach its settled frequency | wool_ref and wool_vco (plan steps 4, 9) | not built yet; the rule stands in the reason of `brief:cell:wool_vco` |
| I6.3 | the supply row had no trim code | supply bench at the code trimmed for the corner's process, R and C at 1.80 V, held for all three supplies; the drift bench's code stated likewise | wool_vco benches (plan step 9) | not built yet; the rule stands in the reason of `wool:spec:supply_sensitivity*` |
