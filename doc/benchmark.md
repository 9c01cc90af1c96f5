# CPU benchmark

Simulation cost of each bench on this machine (8 cores), one thread a ngspice run, all on the schematic. The minutes are wall-clock time of `signoff sim`, `make sim` and CI runs made while other runs shared the machine, noted in the load column, so they are upper bounds of a quiet machine. The one-corner runs came before the last change to the cell, which changed no device count. Devices are the MOSFETs of the flattened deck, stdcells included, counted from each run's deck. mc is listed at ss, the corner where it runs; the other benches at the corner of their rows or at tt. This is a record, not a timed test.

## Benches at one corner

| Bench | Corner | Devices | Simulated | Timepoints | Timepoints a ns | Minutes a run | Runs in CI | Load |
|---|---|---|---|---|---|---|---|---|
| march | tt | 2,310 | 672.5 ns a run, four runs | 18,227 (rows 0 to 3) | 27.1 | 21.6 | 5 corners, 4 runs each | `make sim`, beside one drift run |
| mc | ss | 672 | 91 ns | 2,082 to 2,286 | 23 to 25 | 0.80 | 201 | `signoff sim ... mc --corner ss`, 8 runs at a time |
| rnm | tt | 12 | three DC sweeps | - | - | under 0.02 | 500, and 500 more for the planted fault | CI run, 8 runs at a time |
| drift | ss | 960 | 1,022 ns | 28,956 | 28.3 | 15.5 | 5 | `signoff sim ... drift --corner ss`, beside the four march runs |
| power | tt | 3,082 | 92.5 ns | 8,030 | 86.8 | 24.6 | 1 | CI run, beside up to 22 other runs |
| standby | ff | 3,082 | 200 ns | 4,377 | 21.9 | 12.4 | 1 | CI run, beside up to 22 other runs |

## Tolerance settings

The header of every run sets `method=gear reltol=1e-4`. The mc, march and drift decks set a relative tolerance of 1e-3 of their own, after one comparison each, and mc and march use the KLU solver, after the second comparison below.

| Bench | Window | reltol 1e-4 | reltol 1e-3 | Figures |
|---|---|---|---|---|
| mc, tt, 1.2 V, no mismatch | whole run, 91 ns | 5,038 timepoints, 104 s | 2,372 timepoints, 62 s | split 651.7 against 651.8 mV, access 4.395 against 4.399 ns, offset 3 mV in both, residual 0.10 mV in both |
| march, tt, rows 0 to 3 | first 45 ns (reset and writes) | 1,470 timepoints, 117 s | 866 timepoints, 60 s | no read in the window; the full run is judged by bits_correct |

The mc comparison ran two copies of one deck side by side (`/work/runs` folders, not kept), with five other runs on the machine. In the same march window a trtol of 7 instead of 1 left 866 timepoints unchanged, and a 200 ps step limit instead of 100 ps gave 686. The march keeps 100 ps, because its DOUT sample sits 5.0 ns after each edge and the access time at ss is within 0.4 ns of it.

| Bench | Window | Sparse 1.3 | KLU | Figures |
|---|---|---|---|---|
| mc, ss, -40 C, sample 1 | whole run, 91 ns | 2,230 timepoints, 60.6 s | 2,208 timepoints, 54.8 s | margin 496.2443 against 496.2452 mV, access 4.6089 ns in both |
| march, tt, rows 0 to 3 | first 65 ns (reset and writes) | 1,337 timepoints, 117.3 s | 1,335 timepoints, 106.4 s | no read in the window |

Both KLU comparisons ran side by side in `/work/runs` folders (not kept) while a `signoff sim` run of mc held the other cores, from decks of that run and of the march command bench.

## Whole CI

The first CI run on a clean clone (`bash .ci/run` with an empty HOME, 2026-12-25, schematic, before the cell change) took 82 minutes for `make test`, 622 core minutes in all, on this machine's 8 cores. Sign-off started the 201 mc runs first and then ran drift and march together, with up to 23 ngspice processes at once, since each march counts as one run but takes four. Each run's minutes under that load:

| Bench | Runs | Minutes a run under CI load |
|---|---|---|
| mc | 201 | 0.54 to 1.45, median 0.67 |
| rnm | 500 and 500 for the fault | under 0.02 |
| drift | 5 | 30.5 to 43.0 |
| march | 5, four ngspice runs each | 31.3 to 45.6 |
| power | 1 | 24.6 |
| standby | 1 | 12.4 |

The second CI run, run R1 of the README, on the commit with the cell's 0.20 um access device, took 74 minutes for `make test` and 589 core minutes, and ended in SIGNOFF OPEN.

The whole run is over the 30-minute aim and within CI's 120 minutes; this stands in the pending list as ci_time. The march at five corners takes about half of the core minutes, as the plan foresaw, and its 27 timepoints a ns are over the plan's budget of 20.
