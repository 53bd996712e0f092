Design review of the plan: cases of the second review
=====================================================

Cases of the second review of the plan (issue 6) that held for the plan, in
short, with what became of each. The first review's findings (DR1 to DR10)
and the test that will cover each are in ``docs/review.md``.

1. The window cancels a model artefact
--------------------------------------

*Held.* The sign-off simulates with the kit's ``libs.tech/combined`` model
set, in which the res_xhigh_po body is a voltage-dependent resistor and its
``.model`` temperature coefficients are not applied. Run ``make kit-res-tc``
(one unit, w 1.41 um, l 21 um, tt, 10 mV):

=========================  ==========  ==========  ==========
model set                  -40 C       27 C        125 C
=========================  ==========  ==========  ==========
libs.tech/combined         31 064 Ohm  31 068 Ohm  31 044 Ohm
libs.tech/ngspice          33 314 Ohm  30 019 Ohm  26 501 Ohm
=========================  ==========  ==========  ==========

In the older set R(125 C)/R(27 C) = 0.883 and R(-40 C)/R(27 C) = 1.110, so a
window made flat for the first set leaves f 13 % high at 125 C and 10 % low
at -40 C on a resistor that behaves like the older set; under the model
card's tc1 = -2.47e-3 the rise at 125 C is about 28 %. The drift limit is
1.5 %.

Rule for the sizing study and the drift bench (not built yet): the product's
default window cancels the resistor TC that the kit states and applies (the
model card's and the older set's are reported side by side, the choice named),
and its drift is checked with that TC applied, by an own check that stands in
for the drift row. The locked drift row stays pending with a ``tool:`` row
that says why the sign-off's own drift figure can't judge it.

2. No bench powers the circuit up
---------------------------------

*Held.* The planned benches (transfer, drift, supply, dac, mc) all start from
a solved operating point or from ``.ic``; the PTAT core's zero-current state
is never visited, so a start-up that fails at ss, -40 C, 1.62 V would pass
every row.

Rule for wool_ref and wool_vco (not built yet): a power-up bench on the
extracted wool_vco ramps VDD from 0 V, fast and slow, with no ``.ic`` or
nodeset, at every corner and on mismatch samples of wool_ref, and requires
fout to reach its settled frequency. The rule stands in the pending reason of
``brief:cell:wool_vco``.

3. The supply row has no trim code
----------------------------------

*Held.* The plan left the supply bench's code open. At ss_hot R and C are
1.15 x 1.136 = 1.306 times nominal, so the trimmed window is about 0.383 V
against 0.50 V at mid code; a 2 mV move of the comparators' threshold
difference between 1.62 and 1.98 V is 0.40 % at mid code but 0.52 % at the
trimmed code, over the 0.5 % limit.

Rule for the supply and drift benches (not built yet): the supply bench runs
at the code trimmed for the corner's process, R and C at 1.80 V and holds that
code for all three supplies; the drift bench states its code likewise. The
rule stands in the pending reason of ``wool:spec:supply_sensitivity*``.
