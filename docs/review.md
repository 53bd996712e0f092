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
| DR5 | the supply table was not an ff_hot table | sizing study: budget at ff_hot <= 17 uA with the ss_cold value of each bias beside it; row supply_current | sizing study (issue 3), then each block | not covered yet: no sizing study |
| DR6 | CI passed 60 minutes on 2 cores | `.ci/run` prints its wall time; `docs/ci.md` holds the measured time and the per-bench ceilings | skeleton (issue 2) | covered: `.ci/run` prints `ci: wall time`; figure in `docs/ci.md` |
| DR7 | PTAT op-amp offset is multiplied into the window | sizing study: window sensitivity in % of f per mV; mc bench (mc_spread, 30 seeds) | sizing study (issue 3), wool_ref (plan step 4) | not covered yet |
| DR8 | eq6 could not read models from a deck's post script | transfer is a `command` bench that writes its own decks and reads R and C from the extracted netlist | wool_vco benches (plan step 9) | not covered yet |
| DR9 | the trim range's low end was too high | sizing study: lowest code <= 0.355 V from the kit's full corner expressions (R +-15 %, MiM ca +-11.5 % and dw +-0.095 um) plus measured losses | sizing study (issue 3), wool_dac6 (plan step 7) | not covered yet |
| DR10 | planted faults could crash instead of failing a row | `vc` and `vr` metal-labelled in wool_vco's top cell; design-change faults patch layout and schematic together (`-rows`, `-cols` of wool_mim_array, `-units` of wool_res_array, `ratio` of wool_pnp_cc8); each fault run with `signoff run --only faults` when added | wool_pnp_cc8 (issue 4), wool_vco (plan step 9) | not covered yet: the arrays of issue 2 take `-units` / `-rows -cols` parameters, on which the half-array faults will be built |
| I6.1 | the signed-off window cancels a model artefact: the sign-off's model set simulates the resistor flat in T | `make kit-res-tc` (both model sets); a drift check with the kit's applied resistor TC, standing in for the drift row | sizing study (issue 3), drift bench (plan step 9) | not built yet; the drift row has a `tool:` pending row |
| I6.2 | no bench powers the circuit up | power-up bench on the extracted wool_vco: VDD ramps from 0 V (fast and slow), no `.ic` or nodeset, every corner plus wool_ref mismatch samples; fout must reach its settled frequency | wool_ref and wool_vco (plan steps 4, 9) | not built yet; the rule stands in the reason of `brief:cell:wool_vco` |
| I6.3 | the supply row had no trim code | supply bench at the code trimmed for the corner's process, R and C at 1.80 V, held for all three supplies; the drift bench's code stated likewise | wool_vco benches (plan step 9) | not built yet; the rule stands in the reason of `wool:spec:supply_sensitivity*` |
