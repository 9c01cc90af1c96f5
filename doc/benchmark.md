# CPU benchmark

Simulation cost of each bench on this machine (8 cores), one thread a ngspice run, all on the schematic. The minutes are wall-clock time of `signoff sim` runs made while other runs shared the machine, noted in the load column, so they are upper bounds of a quiet machine. Devices are the MOSFETs of the flattened deck, stdcells included. This is a record, not a timed test.

## Benches at one corner

| Bench | Corner | Devices | Simulated | Timepoints | Timepoints a ns | Minutes a run | Runs in CI | Load |
|---|---|---|---|---|---|---|---|---|
BENCH_TABLE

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

CI_TIME
