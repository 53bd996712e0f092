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
