# Crossings

The five corners of CI are tt at 1.2 V, 27 C; ss at 1.08 V, -40 C (its mc rows at 105 C as well); ff at 1.32 V, 105 C; sf at 1.08 V, -40 C; and fs at 1.08 V, 105 C, with the resistors, the MIM capacitors and the HBT at their worst case at ss and their best at ff. The specification's ranges also allow the crossings, where supply and temperature work against the process corner, and the passives against the transistors. `make crossings` runs each block's shortest bench once, nominal (no mismatch), at each of them, and prints the figures below. It is kept out of CI.

| Crossing | Process | Supply | Temperature | Resistors, MIM, HBT |
|---|---|---|---|---|
| ss_1v32 | ss | 1.32 V | -40 C | worst case, as at ss in CI |
| ff_1v08 | ff | 1.08 V | 105 C | best case, as at ff in CI |
| sf_1v32 | sf | 1.32 V | -40 C | typical |
| fs_1v32 | fs | 1.32 V | 105 C | typical |
| ss_bcs | ss | 1.08 V | -40 C | resistors and MIM at their best case, HBT at its worst |
| ff_wcs | ff | 1.32 V | 105 C | resistors and MIM at their worst case, HBT at its best |

The first four are corners of `signoff/kersa.toml` and `signoff/slice.toml` moved with `--at vdd=V --at temp=T`. The passive crossings are the corners ss_bcs and ff_wcs of `crossings/kersa_crossings.toml` and `crossings/slice_crossings.toml`, which include the sign-off configurations and add only these corners. Each run is

```
signoff sim CONFIG BENCH --corner C --at vdd=V --at temp=T --samples 0 --out build/signoff/crossings.CROSSING.BENCH
```

with its log in `build/crossings/CROSSING.BENCH.log`, which starts with the commit and ends with the run's time.

## Run

`make crossings` on a clone of commit 559a03e ("make crossings: each block's shortest bench once at the crossings the ranges allow, passives against transistors"), started 2026-12-25 12:03 UTC, two runs at a time beside up to three other ngspice runs on the machine's 8 cores; it took 48 minutes and 88 core minutes of ngspice. Every bench that holds a slice printed slice_extracted=1: mc and drift simulated the extracted slice, with the rest of the macro from its schematic, and the slice bench the extracted slice alone. Each figure below is from that run, except the mc figures, which were run again on a later commit as their section says.

## mc: read, write and equalize

The mc bench writes 1 to row 1, reads 0 from row 0, writes 1 to row 0, writes 0 to row 1 and reads 1 from row 0, on one column, so each measured read follows an opposite write on its bitlines. Margins are the split at SE's fall less the searched offset (3 mV steps), access is from the clock edge to DOUT at 50%, and the write margin is the time from the cell's flip to the end of the write window.

| Crossing | Margin, read of 0 (mV) | Margin, read of 1 (mV) | Access (ns) | Write margin (ns) | Reads correct | Equalize residual (mV) | EQ to WL gap (ns) | Seconds |
|---|---|---|---|---|---|---|---|---|
| ss_1v32 | 640.8 | 638.4 | 4.116 | 1.261 | 1 | 2.55 | 0.191 | 60 |
| ff_1v08 | 538.6 | 539.7 | 4.268 | 1.127 | 1 | 2.12 | 0.217 | 52 |
| sf_1v32 | 663.4 | 662.0 | 3.969 | 1.314 | 1 | 2.46 | 0.162 | 53 |
| fs_1v32 | 710.7 | 711.3 | 4.055 | 1.277 | 1 | 2.26 | 0.184 | 57 |
| ss_bcs | 454.1 | 451.0 | 4.846 | 0.873 | 1 | 4.31 | 0.325 | 63 |
| ff_wcs | 742.0 | 743.3 | 3.903 | 1.316 | 1 | 2.38 | 0.151 | 55 |

Limits that a single nominal run can be held to: access at most 5 ns, write margin above 0, every read correct, equalize residual at most 10 mV, gap at least 0. All are met. The slowest access and the least write margin are at ss_bcs, 4.846 and 0.873 ns, which is ss at 1.08 V, -40 C with the MIM reservoir and the resistors at their best case; the CI corner ss at -40 C with them at the worst case gave 4.848 and 0.873 ns nominal on the same tree (`signoff sim signoff/kersa.toml mc --corner ss --at vdd=1.08 --at temp=-40 --samples 0`, extracted slice), so the passives barely move the read.

These mc figures are from a second run of the six mc crossings, `make build/crossings/CROSSING.mc.log` on commit e13b6b8, started 2026-12-25 15:09 UTC, eight runs at a time. Between the two runs the control lines gained the estimated bus that joins the four slices (20 fF a line instead of 5 fF), which moved the access 0.04 to 0.08 ns later. On commit 559a03e the same crossings read 3.857 to 4.766 ns of access and 0.876 to 1.322 ns of write margin.

## rnm: read noise margin of the cell

| Crossing | Read noise margin (mV) | Seconds |
|---|---|---|
| ss_1v32 | 227.8 | 1.9 |
| ff_1v08 | 163.5 | 1.5 |
| sf_1v32 | 261.5 | 1.4 |
| fs_1v32 | 173.3 | 1.7 |
| ss_bcs | 168.9 | 1.7 |
| ff_wcs | 213.2 | 1.7 |

The least is ff at 1.08 V, 105 C, 163.5 mV, against a mean of 106 mV at fs, 1.08 V, 105 C in CI's run R1 (100 samples), so no crossing is worse than CI's own worst corner.

## drift: equalized level over 100 reads

| Crossing | Level, reads 1 to 100, farthest from half (VDD) | Level before the first read (VDD) | Level after the 100th read (VDD) | Equalize residual (mV) | Least EQ to WL gap (ns) | Seconds |
|---|---|---|---|---|---|---|
| ss_1v32 | 0.3902 | 0.4764 | 0.3903 | 2.92 | 0.210 | 933 |
| ff_1v08 | 0.3994 | 0.4677 | 0.4006 | 2.23 | 0.242 | 768 |
| sf_1v32 | 0.3952 | 0.4828 | 0.3954 | 2.98 | 0.182 | 882 |
| fs_1v32 | 0.3954 | 0.4539 | 0.3957 | 2.57 | 0.203 | 756 |
| ss_bcs | 0.3906 | 0.4859 | 0.3906 | 2.52 | 0.349 | 756 |
| ff_wcs | 0.4041 | 0.4654 | 0.4058 | 2.57 | 0.171 | 756 |

The row equalized_level (0.35 to 0.65 VDD) and the own row eq_wl_gap (at least 0 ns) are met at every crossing. The level settles at 0.39 to 0.40 VDD after some tens of reads at every crossing, as at the five corners of CI: each read takes the low bitline of every column to ground, and the charge that EQ's fall injects and VREF's droop through its 5 kOhm are not returned within the equalize. The plan's budget of 0.42 to 0.58 VDD after 100 reads is missed at its low end here as in CI; the row holds.

## slice: equalize residual of the drawn slice alone

| Crossing | Equalize residual (mV) | Seconds |
|---|---|---|
| ss_1v32 | 2.61 | 13 |
| ff_1v08 | 2.42 | 9 |
| ss_bcs | 3.12 | 10 |
| ff_wcs | 2.89 | 11 |

The slice's row equalize_residual (at most 10 mV) is met. The slice bench runs at the crossings of ss and ff only, the process corners of its configuration besides tt.

## Not run

The crossings ran nominal only, with no mismatch samples, so they hold no sigma figure; read_margin and write_margin in sigma are CI's, at the five corners. The march, power and standby benches did not run at the crossings: the march takes about 15 minutes a run at one corner, and the power and standby rows hold at tt and at ff, 1.32 V, 105 C, a corner of CI. The slice bench did not run at sf_1v32 and fs_1v32. drift was not run again after the control bus estimate grew from 5 to 20 fF a line (commit b514c13); rnm and the slice bench hold no control block, so that change does not reach them. No block stopped working and no row was missed, so nothing was mended and no crossing is listed in `signoff/pending`.
