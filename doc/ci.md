# CI time budget (design review DR6)

CI must end within 60 minutes on a 2-core machine (the plan allows about 40).
`.ci/run` prints its own wall time as its last line (`ci: wall time N s`).

## Measured

| run | what it did | wall time |
|---|---|---|
| 2026-12-24, clean clone of main beside a read-only copy of shared/, `HOME` an empty folder, `taskset -c 0,1 bash .ci/run` (2 cores of this machine) | installs (all present), builds 6 GDS and 6 netlists, pytest (335 tests, 113 s), structure check on the 6 cells, `make sizing-check` (extraction 6 s, behavioural loop 15 s, solve 2 s), `make figures` (three extractions and ngspice runs, each figure within its tolerance), `signoff run signoff/wool.toml` whole (drc, lvs, pex on 6 cells, lock, spec; SIGNOFF OPEN) | **168 s** |

Of the 168 s, pytest takes 113 s (Magic builds of the parameter tests, about
0.6 s each; Magic extractions in the structure-check tests; one real run of
the behavioural loop, about 15 s); the sizing study about 25 s; the sign-off
about 17 s; the builds of `make` a few seconds. Earlier runs of the same
kind on this day: 47 s (3 cells, 101 tests), 60 s (105 tests), 105 s (with
the sizing study, 184 tests), 180 s (six cells, 318 tests).

## Ceilings for the benches still to come

From the plan (section 8), per run on one core on the extracted wool_vco,
each to be measured under `taskset -c 0,1` and written in the bench's header
when the bench is added:

| bench | ceiling a run | runs in CI | core-minutes at the ceiling |
|---|---:|---:|---:|
| transfer | 40 s | 7 corners | 4.7 |
| drift | 40 s | 7 corners | 4.7 |
| supply | 30 s | 7 corners | 3.5 |
| dac | 10 s | 7 corners | 1.2 |
| mc | 15 s | 30 samples | 7.5 |
| faults (4, each its row at 7 corners, with re-extraction) | 40 s (the row's bench) | 28 | 18.7 |

That is about 40 core-minutes of benches, about 20 minutes of wall time on 2
cores, on top of the 168 s measured here and the extraction of wool_vco. Each
later issue adds its measured figures to this table against these ceilings.

## Resistor partitions

Every res_xhigh_po is a subcircuit with behavioural sources, so the resistor
count of the top sets much of the transient cost (DR11). `make cost` runs
`sizing/cost.py`, which places the behavioural relaxation loop of
`sizing/loop.py` (32 V-to-I units, 24 MiM units) beside the window resistors of
each partition and simulates 20 us at a 20 ns maximum step, kit tt, 27 C. The
window current is 350 nA, and R1 and R2 carry 440 nA and 450 nA. The old
partition has no kit device for the Vref2 resistor, so its deck uses an ideal
resistor there, labelled IDEAL. The transistor cases add a 64-to-1 binary tree
of lvt transmission gates (252 devices, code 32) and a chain of 130 inverters
(260 devices) driven from the loop's charge enable. The inverter count is our
own assumption for the logic load, not a figure of the plan.

The figure is ngspice's own `Transient analysis time` (user CPU of the run
during the transient), so the library load of about 4 to 5 s a run is left
out.

| case | resistor devices | transistors | tran CPU for 20 us (s) | CPU s per simulated us |
|---|---:|---:|---:|---:|
| dr11 (old partition) | 1474 | 0 | 94.96 | 4.75 |
| vi_only (V-to-I units only) | 32 | 0 | 1.26 | 0.063 |
| new (partition of sizing/design.json) | 140 | 0 | 4.53 | 0.227 |
| new_mos | 140 | 512 | 25.78 | 1.29 |
| old_mos | 1474 | 512 | 229.21 | 11.46 |

The table comes from one run of `make cost` (`python3 sizing/cost.py --jobs 2`)
on this machine on 2026-12-25 at 00:05 UTC, one thread per ngspice run and two
runs at once, with the new partition and its Iw read from the regenerated
`sizing/design.json`. Other jobs shared the machine during the run (load
average up to about 7). A repeat of dr11 and vi_only at 00:12 UTC gave 95.28 s
and 1.23 s. `make cost` writes every figure to `build/sizing/cost.json`.

The old partition took 94.96 s against the 78.8 s of DR11 (ratio 1.21), and the
V-to-I units alone took 1.26 s against 1.3 s (ratio 0.97). Both agree with DR11
within a factor of two. The new partition cuts the resistor cost about 21 times,
and with the assumed 512 transistors the transistors take most of the CPU time.

A transfer run at five Vin points from 0.1 to 1.0 V (20, 65, 110, 155 and
200 kHz) and 1.5 periods a point simulates about 129 us. At the 1.29 s/us of
new_mos that is about 166 s a corner against the 40 s ceiling above, and the
extracted top is expected to cost more than this skeleton. Unless the logic
load is much smaller than the one assumed here, the transfer bench cannot meet
its ceiling in this form. The new partition without transistors (0.227 s/us)
would take about 29 s.

## wool_ref

The extracted wool_ref costs 0.157 CPU s per simulated us on one core at a
20 ns maximum step (ref_start deck at tt, 20 us after a 1 us ramp, less the
library load). That is about 70 % of the new resistor partition above, so the
top's transfer bench gains about 20 s a corner from this block alone. At the
ref_start bench's 1 us step the cost is 0.0034 s per us, and a ref_start run
(two ramps, 1.4 ms simulated) takes about 7 s.

The ref bench takes 10 to 40 s a run, because every figure comes from a VDD
sweep and a sweep that lands on a false root is run again. The sign-off's
spec group, with ref and ref_start at seven corners and 30 samples each,
took 458 s of wall time on 2 cores (2026-12-25, 04:29 UTC).

## wool_comp

On the extracted cells of run X2 (doc/wool_comp.md; tt, one thread), a 15.7 us
triangle of Vc at 191 mV/us costs 1.25 (N) and 1.29 (P) CPU s per simulated us
at a 0.5 ns maximum step, and 0.16 and 0.14 s per us at 5 ns. A comp_n or
comp_p bench run takes 16 s of ngspice alone; each bench has 14 runs (seven
corners, two ends of the threshold range), and each offset deck 60 runs of
0.8 s. The whole `signoff run` took 14 min 8 s of wall time on this machine
with everything else running beside it (2026-12-25, commit f46d4c9).

## wool_v2i

On run V1's extraction (doc/wool_v2i.md; tt, one thread) the 10 us transient
of the v2i bench costs 1.03 CPU s per simulated us at a 2 ns maximum step and
0.40 s per us at 5 ns. A whole v2i run takes 28.7 s of ngspice, against the
plan's aim of 10 s for a block bench: the six ten-point DC sweeps at three
supplies take about two thirds of it. The bench has 14 runs, the offset deck
60 of 1.0 s, and the v2i_cvc command 14 short AC runs. `.ci/run` at commit
cdc9a1d took 1293 s of wall time in all, of which the spec group 1027 s.

## wool_vco

The converter's benches run on its schematic (no layout yet). `.ci/run` on a
clean clone of main at commit 2aeec7b, `HOME` empty, on this machine's 8
cores, took **2335 s** (38.9 min): pytest and the builds about 4 min, drc,
lvs and pex 1 min, the spec group 1657 s and the faults 519 s
(2026-12-25, 13:59 to 14:38 UTC). Each command bench prints the CPU seconds
of its ngspice runs (`cpu_s`) and of its transient points per simulated
microsecond on one core (`tran_cpu_s_per_us`); from that run:

| bench | runs in CI | CPU s a run (seven corners) | in all | transient CPU s per simulated us |
|---|---:|---|---:|---|
| transfer | 7 | 142.6 to 207.5 | 1163 | 0.98 to 1.39 |
| drift | 7 | 196.9 to 219.3 | 1437 | 1.57 to 2.02 |
| supply | 7 | 99.6 to 131.2 | 781 | 1.69 to 2.14 |
| dac | 7 | about 3 | about 21 | - |
| vco_start | 7 | 294 at tt (two ramps, 451 us simulated) | about 2060 | 0.65 (50 ns steps) |
| faults timing_array_half, v2i_resistor_half | 2 x 7 transfer runs | as transfer | about 2330 | - |
| fault pnp_ratio_4_drift (make drift-applied-tt) | 2 drift runs, older set | 224 at fs_hot | about 450 | - |

The transient points cost 1.0 to 2.1 CPU s per simulated us: the whole
converter (about 1900 devices, 140 resistor subcircuits) at 5 to 10 ns steps
in the windows round each latch edge. A transfer run simulates 1.5 periods at
seven Vin points (the pair and five more, or three when the pair's code is
kept), about 150 us.

The vco_start figure is one run of the tt deck alone under `/usr/bin/time`
(294 s of user CPU, 295 s of wall time) after that CI run; the others are the
benches' own `cpu_s` in it.

**After the tolerance change** (commits b97dfdd and 6d5d7cc: `reltol=3e-4`
in the point decks, `trtol=1 reltol=1e-4` in vco_start) the benches' own
`cpu_s` in runs T2, U3 and D2 (doc/wool_vco.md; seven corners in parallel,
other jobs beside them) came to 1195 CPU s for transfer, 1758 for drift and
1196 for supply (of which 492 at sf_cold, where a point ran again); the tt
vco_start deck alone took 494 s of user CPU (294 before). The converter's
benches and faults are then about 1195 + 1758 + 1196 + 3460 (vco_start) +
2390 + 470 = 10 500 CPU s, about 22 minutes on 8 cores and 88 on two.
`.ci/run` on a clean clone of main at commit 381ac48 with a copy of
`shared/` beside it, `HOME` empty, alone on this machine's 8 cores, took
**2868 s** (47.8 min; 2026-12-25, 19:49 to 20:37 UTC): the spec group 2098 s,
the faults 614 s; lock PASS, SIGNOFF OPEN, exit code 0, with the figures of
runs T2, U3, U5 and S2.

**Two cores.** Before that change the converter's benches and faults in CI
came to about 8200 CPU s, about 69 minutes on two cores; after it about
10 500, about 88 minutes. The blocks' benches come on top (the spec group of
commit 5d0e9c3 took 753 s of wall time on these 8 cores; its CPU time was
not measured). The projection passes 50 minutes, and on a two-core machine
CI would not end within 60. The largest shares are vco_start (about 3460
CPU s), the two full_scale faults (about 2390), which can catch nothing
until full_scale is met on the clean design, and drift (1758). It is not a
row of `signoff/pending`, which may hold only the locked rows, narrowed, and
`tool:` rows (a row of its own failed the sign-off's lock check in CI); it
stays open here and in the closing note of issue 12.
