# CI time and CPU

CI must end within 60 minutes on a machine of two cores, so the whole of
`.ci/run` is held to 6,000 CPU seconds. `.ci/run` prints the CPU seconds of
everything it ran as its second last line (`ci: cpu N s`) and its wall time
as its last. The figure is the user and system time of every process that
the CI shell waited for, from the kernel's account of its children
(`cutime` and `cstime` in `/proc/PID/stat`). A figure that can't be read
fails the run, and so does a figure above 6,000 while `signoff/pending` has
no `brief:ci:cpu_s` row.

## Where the seconds go

While `make test` runs, `.ci/cpu.py sample` reads every process under the CI
shell from `/proc` once a second, and `.ci/cpu.py table` adds up their CPU by
the sign-off run folder each one works in (a bench, a fault or a fault's clean
run), else by the step that it or an ancestor names. A process that lives
under a second is missed, and so is the last second of each. Those go to the
line "not sampled", the total less the sum.

Run C2 is `taskset -c 0,1 bash .ci/run` on a clean clone of main at commit
f40a2e9 with a copy of `shared/` beside it, `HOME` empty and `CI=true`, on two
cores of this machine with nothing else on them (2026-12-26, 03:56 to
05:29 UTC). It took **10,420 CPU s** and 5,595 s of wall time. Run C1 is the
same on all eight cores at commit 6ee4f14, before the vco_start and
comparator changes, with other jobs on the machine (15,433 CPU s). Issue 17
counted 17,135 CPU s at commit c5126e4.

| part | CPU s, C2 | CPU s, C1 | a run in C2 |
|---|---:|---:|---|
| bench vco_start | 3,301 | 3,779 | 337 to 672 s a corner (its `cpu_s`) |
| bench drift | 1,104 | 1,392 | about 158 s a corner |
| bench transfer | 868 | 1,040 | about 124 s a corner |
| bench supply | 763 | 842 | about 109 s a corner |
| bench comp_n | 644 | 2,182 | 14 runs, about 46 s each |
| bench ref | 602 | 631 | 37 runs (30 of them samples), about 16 s each |
| bench comp_p | 470 | 1,568 | 14 runs |
| bench comp_n_vos | 384 | 1,082 | 60 runs |
| fault pnp_ratio_4_drift, planted | 348 | 392 | `make drift-applied-tt` |
| bench v2i | 341 | 412 | 14 runs |
| bench comp_p_vos | 269 | 805 | 60 runs |
| bench ref_start | 237 | 231 | 37 runs |
| pnp_ratio_4_drift's clean run | 206 | 215 | `make drift-applied-tt` on a clean copy |
| fault v2i_resistor_half | 110 | 123 | transfer at tt |
| fault timing_array_half | 98 | 116 | transfer at tt |
| the sampler of this table | 42 | 46 | |
| signoff drc, lvs, pex and the rest | 65 | 79 | |
| pytest | 32 | 32 | its Magic builds fall under "not sampled" |
| make figures, sizing-check, GDS | 52 | 48 | |
| fault pnp_ratio_4, planted | 23 | 27 | ref at tt |
| bench dac, v2i_vos, v2i_cvc | 50 | 92 | |
| structure check | 3 | 3 | |
| not sampled | 409 | 293 | |

The C1 figures ran beside other jobs, which inflates CPU time, so the
difference between the columns is not all the changes' doing. The benches'
own `cpu_s` agree with the samples: vco_start's seven runs printed 3,303 CPU
s in C2 against 3,301 sampled.

Run C3 is the same as C2 on all eight cores, alone on the machine, at commit
b139755, which differs from f40a2e9 in documents, comments and tests only
(2026-12-26, 05:32 to 06:09 UTC). It took **11,070 CPU s** and 2,202 s of
wall time, with the same verdicts. Seven runs at once cost more CPU than two:
drift 1,361 against 1,104 s, transfer 1,083 against 868 s and vco_start
3,426 against 3,301 s. So the 11,000 CPU s that issue 17 asks for is met on
two cores and missed by 70 s on eight, where the 17,135 of c5126e4 was
counted.

Run C4 is the same as C3 at commit 81db55d, where the ref bench's mismatch
samples skip the temperature sweeps (below), 2026-12-26, 06:11 to 06:45 UTC.
It took **9,976 CPU s** and 2,042 s of wall time, with every figure equal to
C3's. The ref bench fell from 602 to 159 CPU s. The two-core wall time was
measured only in C2, before that change.

Run C5 is the same as C4 at commit 85ab3b5, with the rebuilt comparators
(issue 18), 2026-12-26, 09:58 to 10:35 UTC. It took **10,663 CPU s** and
2,235 s of wall time. Its verdict was FAIL for one reason only, a pending row
left for vco_start on the schematic, which now passes at every corner; the
row is gone in the next commit. The parts that moved against C4:

| part | CPU s, C5 | CPU s, C2 | why |
|---|---:|---:|---|
| bench vco_start | 5,139 | 3,301 | the 20 ns step, which the rebuilt comparators on 160 nA need (doc/wool_vco.md) |
| bench transfer | 1,428 | 868 | the same converter with the rebuilt comparators |
| bench drift | 1,225 | 1,104 | the same |
| bench supply | 662 | 763 | |
| bench comp_n | 61 | 644 | MOS loads in place of 18 res_xhigh_po units |
| bench comp_p | 80 | 470 | the same |
| bench comp_n_vos | 9 | 384 | 60 runs, the sweeps now over +-200 mV |
| bench comp_p_vos | 19 | 269 | the same |

The comparators' four benches fell from 1,767 to 169 CPU s, and the
converter's power-up bench rose by about 1,840 s.

Run C7, the final run of issue 18, is the same at commit a945faa (docs and
pending text on top of C5's code, 2026-12-26, 10:36 to 11:17 UTC). Exit 0,
SIGNOFF OPEN, faults 4 of 4, pytest 717 passed and 1 xfailed. It took
**12,235 CPU s** and 2,477 s of wall time, with the same verdicts as C5
apart from the pending row that C5 tripped on. Its converter benches took
more CPU than C5's (transfer 1,824, drift 1,772, supply 956 and vco_start
5,274 s), though the netlists are the same: the two runs differ by what ran
beside them, so the comparison of parts above uses C5.

Run C8 is the same at commit 64d83d6, issue 19's compact wool_ref and
wool_v2i with the comparators' tracking bias wired in the top
(2026-12-26). It took **10,479 CPU s** and 2,047 s of wall time and
failed: `make test` stopped at exit 2 because the spec group had failures
with no pending row (the ref deck's false root at tt, vco_start at ss_cold,
supply at sf_cold and the rows of the ref bench now judged as `/schematic`;
doc/wool_ref.md and doc/wool_vco.md). The parts that moved against C5:

| part | CPU s, C8 | CPU s, C5 | why |
|---|---:|---:|---|
| bench vco_start | 4,542 | 5,139 | the comparators on their design bias, 88 resistor subcircuits in place of 145 |
| bench transfer | 1,161 | 1,428 | the same |
| bench drift | 1,116 | 1,225 | the same |
| bench supply | 939 | 662 | sf_cold ran its point four times before it gave up |
| bench ref | 544 | 159 (C4) | the DAC string's 64 taps as load, and the headroom sweeps |
| bench v2i | 373 | 341 (C2) | the headroom sweeps and the bias copies |

Run C9, the final run of issue 19, is the same at commit 4b8031b (the ref
deck's fix and pending rows on top of C8's netlists, 2026-12-26). Exit 0,
lock PASS, SIGNOFF OPEN, faults 4 of 4, pytest 756 passed. It took
**9,005 CPU s** and 1,840 s of wall time, with every spec figure equal to
C8's where C8 gave one. Its converter benches took less CPU than C8's on the
same netlists (vco_start 3,560, transfer 1,082, drift 1,024 and supply
797 s); as between C5 and C7, we did not trace the difference. The ref bench
took 470 s and the v2i bench 343 s.

Run C10 is the final run of issue 19, at commit 9afbb70, after a second
reading of the change (v2i_idd with the comparators' bias copies, the ref
deck's fail-safe flags, the layout procs written once with the GDS
unchanged; 2026-12-26). Exit 0, lock PASS, SIGNOFF OPEN, faults 4 of 4,
pytest 757 passed. It took **10,143 CPU s** and 2,021 s of wall time. Every
spec verdict equals C9's but v2i_idd, which now misses and is pending. The
spread of CPU against C9 on the same netlists (vco_start 3,971 against 3,560
s, the ref bench 658 against 470 s) is again not traced.

Run C11 is the same at commit e3d5708, issue 27's supply cut in ref_start
and vco_start and wool_ref's new start-up (2026-12-27), on a clean clone
with four scratch ngspice runs beside it for most of its length. It took
**17,952 CPU s** and 3,992 s of wall time and failed at exit 2: the spec
group found nothing failing under supply_sensitivity's pending row, since
sf_cold now gives a value. pytest 775 passed. vco_start took 8,908 CPU s
against 3,971 s in C10; the cut adds 167 us to the 1 us ramp's 196 us, about
43 % more simulated time, and the runs beside it slowed every bench
(transfer 1,781 against 1,082 s in C9, with two devices more in the top).

Run C12, the final run of issue 27, is the same at the tree of commit 554c600 (the
pending row removed, 2026-12-27), with one scratch ngspice run beside it
for its first 20 minutes. Exit 0, lock PASS, SIGNOFF OPEN, faults 4 of 4,
pytest 775 passed. It took **16,270 CPU s** and 3,297 s of wall time.
vco_start took 9,156 CPU s (its seven `cpu_s` 943 to 1,603 s). Run alone
on this machine, the tt deck's 1 us ramp with the cut took 569 CPU s and
33,800 time points: 18,300 up to the cut, 1,300 in the cut and 14,200 in
the 145 us after VDD returns (run G1, a scratch copy of run S13's deck).

Run C13 repeats it alone on this machine at commit c1058f5 (2026-12-27).
Exit 0, lock PASS, SIGNOFF OPEN, faults 4 of 4, pytest 775 passed. It took
**13,162 CPU s** and 2,690 s of wall time, vco_start 6,612 s of it.

Run C14, the final run of issue 28, is the same at commit 07e970d (Rz in
the top, the transfer_blocks bench, 2026-12-27), alone on this machine.
Exit 0, lock PASS, SIGNOFF OPEN, faults 4 of 4, pytest 785 passed. It took
**13,705 CPU s** and 2,467 s of wall time. vco_start took 5,941 CPU s (698
to 985 s a corner), transfer_blocks 1,622 s, transfer 1,006 s, drift
1,401 s and supply 676 s.

## What was cut

The changes of issue 17, in the order the issue gives, each with its
measurement:

- **vco_start windows.** wool_ref's Iw settles within 0.1 % by 64 us and
  Vref2 by 67 us after the 1 us ramp at ff_hot, the slowest corner, and by
  52 us after the 20 us ramp (run P1, doc/wool_vco.md). The first window now
  starts 80 us after the 1 us ramp and 65 us after the 20 us ramp, 13 us after
  that settling, in place of 100 us, and the two ramps simulate 196 and
  200 us in place of 216 and 235 us (12 % less). The deck prints its own
  `cpu_s` through `benches/ngspice_cpu.py`. Run S3 (the new windows, seven
  corners at once on this machine, 2026-12-26) took 3,499 CPU s by those
  figures and run C2 3,303 s, against 3,779 s for the old windows in run C1
  under a heavier load. The row's verdicts are those of run S2
  (doc/wool_vco.md).
- **Faults at one corner.** Each spec fault now runs against a row of our own
  at tt that repeats its binding row's figure and limits there
  (`vco_full_scale_tt` for timing_array_half and v2i_resistor_half,
  `ref_window_tc_tt` for pnp_ratio_4). The binding rows keep all seven
  corners. The clean spec run computes the tt rows from its own bench runs,
  so a fault costs one planted run. In run C1 the three took 116, 123 and
  27 CPU s, where the two converter faults had taken about 2,390 s at seven
  corners, and all three were caught, which none was before: the planted tt
  runs read 266.37 and 268.32 kHz against 198 to 202, and 4.92 % against
  0.5 %, where the clean design reads 199.12 kHz and 0.492 %.
- **Time steps.** No longer step is allowed. The time-step study at tt,
  ss_cold and ff_hot (run Y5, doc/wool_vco.md) finds that no longer set holds
  0.05 % of f, and that the CI set itself misses at ss_cold and ff_hot, which
  is listed (`brief:bench:vco_timestep`). Nothing was changed.
- **The faults' clean runs.** In a whole `signoff run` the spec faults take
  their clean figures from the spec group, and only the command fault
  pnp_ratio_4_drift runs `make drift-applied-tt` on a clean copy (215 CPU s
  in run C1, beside its own 392 s). With `--only faults` the sign-off runs
  the whole spec again first, so that form is not for quick checks.
- **pytest and the builds.** pytest takes about 105 CPU s, mostly the Magic
  start-up of 133 builds with parameters outside the rules, each of them a
  different input. Ten builds that several tests repeated are now made once
  a session (`built` in `tests/conftest.py`), which saves 3.7 CPU s. The
  builds of `make` take about 15 s, the sizing check 14 s and the figures
  21 s (run C1).
- **The ref bench's mismatch samples.** Only ref_window is judged on a
  sample, so a sample now sweeps VDD at the corner's temperature only. The
  deck reads the sample from `MC_MM_SWITCH`, which the sign-off sets to 1
  there. Samples 1 and 2 gave the same ref_window to the last digit, and the
  bench fell from 602 CPU s (C3) to 159 s (C4).
- **The comparators' threshold search.** The comparator benches were the
  largest part after vco_start (comp_n, comp_p and their offset decks, 5,637
  CPU s in run C1), and most of it was DC points, about 35 ms each. The
  threshold now comes from sweeps of 2 mV, 100 uV and 10 uV, each over two
  steps of the one before round its crossing, and the eight supply and
  temperature passes start within 10 mV of the corner's threshold, which
  they moved by 0.64 mV at most in run C1. A comp run takes 653 DC points in
  place of 2,898 and an offset run 117 in place of 322. On the tt deck of
  comp_n at Vref1 0.71 V the run took 43.8 CPU s against 124.4 s, with every
  figure equal to the last digit but comp_share_temp (0.78462 against
  0.78298 %).

## Resistor devices

Every res_xhigh_po instance is a subcircuit with behavioural sources, so the
converter's transients pay for each one. Issue 19 draws R1, R2 and the Vref2
resistor of wool_ref as 1, 7 and 4 long devices (34 before), the V-to-I
resistor as 8 devices and Rz as one (36 before), and the string below the
DAC's code 0 as 4 devices (12 before). The top's netlist holds 88 resistor
subcircuits in place of 145. The sizing study solves the long devices with
L_LONG_MAX at 150 um (doc/sizing.md), and their head share is 0.11 to 0.20 %.

Run T4 measures the saving on the schematic top at tt, with
`signoff sim signoff/wool.toml transfer --schematic --corner tt`, one thread
a run, on this machine with the helpers' jobs beside it (2026-12-26):

| commit | resistor subcircuits | transfer cpu_s | tran CPU s per us |
|---|---:|---:|---:|
| b0eb52b, before | 145 | 171.3 | 1.036 |
| 999aad5, after | 88 | 130.9 | 0.765 |

The transient costs 26 % less per simulated microsecond. The second run
also carries the comparators' tracking bias, which moves f at 1.0 V from
198.27 to 199.70 kHz, so the two runs do not step through the same
waveform, and part of the difference may be that.

## What remains

The run is still above 6,000 CPU s, so `brief:ci:cpu_s` stays listed with
the figures of C7, C5 and C2. What is left, and the change that takes it:

- **The converter's benches on the schematic top** (vco_start, drift,
  transfer, supply and the two converter faults, 6,244 CPU s in C2). About
  1,900 devices and 181 res_xhigh_po subcircuits, each with behavioural
  sources, whose models take most of each transient's CPU (Resistor
  partitions, below). Issue 19 cut the top's resistor subcircuits from
  145 to 88 (Resistor devices, above); the rebuilt comparators
  (issue 18) took away their 36 load units, and their 160 nA bias in the
  top now asks vco_start for a 20 ns step (8,454 CPU s for the four
  converter benches in C5). The issue that wires their tracking bias should
  measure whether 50 ns serves again. The issue that lays out the top writes
  its benches' CPU table and shapes them before adding them. vco_start is
  bound by wool_ref's settling at ff_hot (67 us), and a faster start-up of
  wool_ref would move its windows earlier. Mending the time-step miss at
  ss_cold and ff_hot would cost about 1.6 times on the point decks.
- **The comparators' benches** (comp_n, comp_p and their offset decks, 1,767
  CPU s in C2). Their DC points on the extracted cells cost about 35 ms each,
  which the resistor loads set. The cells rebuilt with MOS loads (issue 18)
  run a comp_n deck in 4.7 CPU s, a comp_p deck in 6.6 s and an offset
  sample in 0.7 s, against about 46, 34 and 6.4 s in C2 (each rerun alone
  from run X7's folders at tt, doc/wool_comp.md). The offset decks now sweep
  +-200 mV, since a sample's offset reaches 150 mV; the CI total of the four
  benches is in the table of the last run below.
- **wool_ref's benches** (ref and ref_start, 801 CPU s in C8), and the PNP
  faults (357 CPU s in C8). The ref bench now loads iw with the DAC string's
  schematic, 64 taps of resistor subcircuits, which took it from 159 to 544
  CPU s. Its own resistors are 12 devices since issue 19.
- **wool_v2i's benches** (v2i, v2i_vos and v2i_cvc, 395 CPU s in C8).

## Two cores

Run C2 took 5,595 s (93 minutes) of wall time on two cores, within the
120 minutes after which a submission does not land, but not within the 60
minutes that CI must hold to. Its spec group took 4,726 s and its faults
670 s. The two-core time falls below an hour only near 6,000 CPU s, and the
parts above show where that must come from.

## Resistor partitions

Every res_xhigh_po is a subcircuit with behavioural sources, so the resistor
count of the top sets much of the transient cost (DR11). `make cost` runs
`sizing/cost.py`, which places the behavioural relaxation loop of
`sizing/loop.py` (32 V-to-I units, 24 MiM units) beside the window resistors of
each partition and simulates 20 us at a 20 ns maximum step, kit tt, 27 C. The
old partition has no kit device for the Vref2 resistor, so its deck uses an
ideal resistor there, labelled IDEAL. The transistor cases add a 64-to-1
binary tree of lvt transmission gates (252 devices, code 32) and a chain of
130 inverters (260 devices) driven from the loop's charge enable, an assumed
logic load.

| case | resistor devices | transistors | tran CPU for 20 us (s) | CPU s per simulated us |
|---|---:|---:|---:|---:|
| dr11 (old partition) | 1474 | 0 | 94.96 | 4.75 |
| vi_only (V-to-I units only) | 32 | 0 | 1.26 | 0.063 |
| new (partition of sizing/design.json) | 140 | 0 | 4.53 | 0.227 |
| new_mos | 140 | 512 | 25.78 | 1.29 |
| old_mos | 1474 | 512 | 229.21 | 11.46 |

The figure is ngspice's own `Transient analysis time`, from one run of `make
cost` on 2026-12-25 with two runs at once and other jobs beside them. A
repeat of dr11 and vi_only gave 95.28 s and 1.23 s. The new partition cuts
the resistor cost about 21 times, and with the assumed 512 transistors the
transistors take most of the time.
