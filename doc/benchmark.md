# CPU benchmark

Simulation cost of each bench on this machine (8 cores), one thread a ngspice run. The one-corner runs and the trades ran on the schematic; CI runs R2 to R4 at the end simulate the extracted slice in every bench that holds one. The minutes are wall-clock time of `signoff sim`, `make sim` and CI runs made while other runs shared the machine, noted in the load column, so they are upper bounds of a quiet machine. The one-corner runs came before the last change to the cell, which changed no device count. Devices are the MOSFETs of the flattened deck, stdcells included, counted from each run's deck. mc is listed at ss, the corner where it runs; the other benches at the corner of their rows or at tt. This is a record, not a timed test.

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

The header of every run sets `method=gear reltol=1e-4`. The mc and drift decks set a relative tolerance of 1e-3 of their own, after one comparison each, and the march set 1e-3 until the trades of the next section moved it to 3e-3. mc and march use the KLU solver, after the second comparison below.

| Bench | Window | reltol 1e-4 | reltol 1e-3 | Figures |
|---|---|---|---|---|
| mc, tt, 1.2 V, no mismatch | whole run, 91 ns | 5,038 timepoints, 104 s | 2,372 timepoints, 62 s | split 651.7 against 651.8 mV, access 4.395 against 4.399 ns, offset 3 mV in both, residual 0.10 mV in both |
| march, tt, rows 0 to 3 | first 45 ns (reset and writes) | 1,470 timepoints, 117 s | 866 timepoints, 60 s | no read in the window; the full run is judged by bits_correct |

The mc comparison ran two copies of one deck side by side (`/work/runs` folders, not kept), with five other runs on the machine. In the same march window a trtol of 7 instead of 1 left 866 timepoints unchanged (ngspice held trtol at 1 in both, see the next section), and a 200 ps step limit instead of 100 ps gave 686. The march kept 100 ps then, because its DOUT sample sits 5.0 ns after each edge and the access time at ss is within 0.4 ns of it. The next section measures that risk against DOUT's crossings and finds 200 ps safe.

| Bench | Window | Sparse 1.3 | KLU | Figures |
|---|---|---|---|---|
| mc, ss, -40 C, sample 1 | whole run, 91 ns | 2,230 timepoints, 60.6 s | 2,208 timepoints, 54.8 s | margin 496.2443 against 496.2452 mV, access 4.6089 ns in both |
| march, tt, rows 0 to 3 | first 65 ns (reset and writes) | 1,337 timepoints, 117.3 s | 1,335 timepoints, 106.4 s | no read in the window |

Both KLU comparisons ran side by side in `/work/runs` folders (not kept) while a `signoff sim` run of mc held the other cores, from decks of that run and of the march command bench.

## Step and tolerance trades

We measured where the march's timepoints go, and what looser settings cost in accuracy, on a short window of its deck for rows 0 to 3. The window holds the two reset cycles, writes of 0, 15, 0 and 15 to words 0, 4, 8 and 12 (column 0 of rows 0 to 3) and reads of the same words, 100 ns in all, so each read follows a read of the opposite word on the same bitlines, as in the march. The decks were written by the deck part of the march command bench with this operation list, from the tree of commit 24f9ce8, and each ran with `ngspice -b march.sp` in its own folder under `/work/runs/cicost/v`. Every run is nominal and on the schematic, at tt (1.2 V, 27 C) or ss (1.08 V, -40 C). Four ran at a time beside other work on the machine, so the seconds vary by 10% or more between like runs. The Newton iterations are the fairer measure of cost, because loading the device models takes 92% of the analysis time, 14 ms an iteration in a quiet moment.

Three of the four reads switch DOUT, on all four bits. The figures compared are DOUT at each 5.0 ns sample and the times at which DOUT crosses 20% and 80% of VDD after each read edge. The reference runs the same window with a 10 ps step limit and reltol 1e-4. Its crossings lie 3.82 to 4.01 ns after the read edge at tt and 4.25 to 4.51 ns at ss, and every sample is at a rail. A trade passes if, at both corners, no crossing moves by more than 20 ps from the reference and no sample by more than 10 mV. 20 ps is under a tenth of the 0.3 ns between the slowest access at ss (4.7 ns) and the sample.

### Where the timepoints go

At the settings the march had (100 ps step limit, reltol 1e-3, trtol 1, KLU), the window takes 2,459 accepted and 770 rejected timepoints and 10,347 Newton iterations at tt, 24.6 accepted timepoints a ns. Read cycles take about 32 a ns and write cycles about 23. The accepted steps split as follows, by what is moving at either end of the step:

| Steps | tt | ss |
|---|---|---|
| A bridge output ramps | 175 | 170 |
| A buf_2 output moves, the bridges at rest | 621 | 591 |
| Neither, at the 100 ps limit | 681 | 588 |
| Neither, shorter (the macro switching) | 980 | 1,042 |

Timepoints crowd into the 0.5 ns after each bridge transition and thin out to the step limit later in each CLK4 cycle. A trtol of 7 and an itl4 of 20 gave runs identical to the last digit to trtol 1 and itl4 10. The trtol runs were void, because ngspice sets trtol to 1 in any deck that holds XSPICE 'A' devices (it prints "Reducing trtol to 1 for xspice 'A' devices") unless the control variable xtrtol is set; the trades of run R9 below ran trtol 7 with `set xtrtol=7`. The steps are set by the step limit in the quiet stretches, and near the edges by the breakpoints that the bridges and the event-driven sequencer place and by the rejected timepoints, a quarter of all, which fall with a looser reltol (770 at 1e-3, 359 at 5e-3).

### Trades on the march

Each shift is the largest over the window (16 samples, 12 crossings of each level), against the reference of the same corner.

| Setting | Corner | Accepted timepoints | A ns | Rejected | Newton iterations | Seconds | DOUT sample shift (mV) | 20% crossing shift (ps) | 80% crossing shift (ps) |
|---|---|---|---|---|---|---|---|---|---|
| reference: 10 ps limit, reltol 1e-4 | tt | 11,327 | 113.3 | 1,097 | 32,302 | 468 | 0.00 | 0.0 | 0.0 |
| reference: 10 ps limit, reltol 1e-4 | ss | 10,880 | 108.8 | 846 | 31,240 | 464 | 0.00 | 0.0 | 0.0 |
| former: 100 ps, reltol 1e-3 | tt | 2,459 | 24.6 | 770 | 10,347 | 160 | 0.00 | 3.4 | 5.0 |
| former: 100 ps, reltol 1e-3 | ss | 2,393 | 23.9 | 812 | 10,484 | 162 | 0.03 | 4.4 | 6.0 |
| bridge edges 100 ps | tt | 2,415 | 24.1 | 757 | 10,251 | 153 | 0.00 | 39.0 | 40.5 |
| bridge edges 200 ps | tt | 2,408 | 24.1 | 762 | 10,300 | 148 | 0.00 | 113.3 | 114.5 |
| trtol 7 | tt | 2,459 | 24.6 | 770 | 10,347 | 155 | 0.00 | 3.4 | 5.0 |
| itl4 20 | tt | 2,459 | 24.6 | 770 | 10,347 | 170 | 0.00 | 3.4 | 5.0 |
| abstol 1e-10 | tt | 2,448 | 24.5 | 755 | 10,062 | 166 | 0.00 | 3.3 | 4.8 |
| step limit 200 ps | tt | 2,120 | 21.2 | 755 | 9,600 | 136 | 0.00 | 2.9 | 4.2 |
| step limit 200 ps | ss | 2,106 | 21.1 | 821 | 9,928 | 168 | 0.04 | 4.8 | 5.8 |
| reltol 2e-3 | tt | 2,050 | 20.5 | 536 | 8,220 | 141 | 0.00 | 2.8 | 8.5 |
| reltol 2e-3 | ss | 1,975 | 19.8 | 593 | 8,386 | 138 | 0.05 | 8.1 | 10.8 |
| reltol 5e-3 | tt | 1,653 | 16.5 | 359 | 6,250 | 100 | 0.00 | 7.6 | 14.8 |
| reltol 5e-3 | ss | 1,581 | 15.8 | 378 | 6,391 | 104 | 0.08 | 14.2 | 25.2 |
| reltol 2e-3, 200 ps | tt | 1,714 | 17.1 | 560 | 7,692 | 140 | 0.00 | 4.4 | 8.5 |
| reltol 2e-3, 200 ps | ss | 1,674 | 16.7 | 593 | 7,792 | 143 | 0.07 | 8.4 | 11.5 |
| reltol 3e-3, 200 ps | tt | 1,492 | 14.9 | 445 | 6,552 | 132 | 0.00 | 3.9 | 10.0 |
| reltol 3e-3, 200 ps | ss | 1,462 | 14.6 | 505 | 6,810 | 134 | 0.08 | 9.9 | 13.1 |
| reltol 5e-3, 200 ps | tt | 1,259 | 12.6 | 348 | 5,469 | 84 | 0.00 | 7.8 | 15.3 |
| reltol 5e-3, 200 ps | ss | 1,238 | 12.4 | 364 | 5,599 | 99 | 0.13 | 10.3 | 22.2 |
| reltol 2e-3, 400 ps | tt | 1,561 | 15.6 | 562 | 7,456 | 124 | 0.01 | 6.0 | 8.4 |
| reltol 2e-3, 400 ps | ss | 1,552 | 15.5 | 634 | 7,799 | 129 | 0.07 | 7.4 | 12.1 |
| reltol 3e-3, 400 ps | tt | 1,363 | 13.6 | 453 | 6,410 | 118 | 0.01 | 4.2 | 10.5 |
| reltol 3e-3, 400 ps | ss | 1,351 | 13.5 | 510 | 6,668 | 125 | 0.09 | 15.5 | 17.2 |

The bridge edges change the stimulus rather than the numerics. A 100 ps or 200 ps edge delays buf_2's output, and with it every access, by 40 or 113 ps, and saves 2% of the timepoints, so the harness keeps its 50 ps edges. These two ran at tt only, since they failed there. An abstol of 1e-10 saved 3% of the iterations and was not taken. A step limit beyond 200 ps saves little (0 to 3% of the iterations at 400 ps, with reltol 2e-3 or 3e-3), because few quiet steps are left at 200 ps. A reltol of 5e-3 fails at ss, by 25 ps alone and by 22 ps with the 200 ps limit.

The march now runs at reltol 3e-3 with a 200 ps step limit. In the window this takes 37% of the Newton iterations off at tt and 35% at ss, and 39% of the accepted timepoints, and every crossing stays within 14 ps of the reference.

### Whole march, rows 0 to 3

Both settings ran the whole run of rows 0 to 3 (672.5 ns, 64 accesses, of which 32 are reads of four bits) side by side at each corner, nominal and on the schematic, from the tree of commit 24f9ce8 with the march command bench cut down to that one run. They are in `/work/runs/cicost/full`, and the load of the machine was 6 to 13 on its 8 cores throughout, so the minutes are those of a busy machine.

| Settings | Corner | Timepoints | Timepoints a ns | Newton iterations | Minutes | bits_correct (of 128) |
|---|---|---|---|---|---|---|
| former: 100 ps, reltol 1e-3 | tt | 18,330 | 27.3 | 80,401 | 23.1 | 128 |
| new: 200 ps, reltol 3e-3 | tt | 11,204 | 16.7 | 51,233 | 14.9 | 128 |
| former: 100 ps, reltol 1e-3 | ss | 17,779 | 26.4 | 81,684 | 23.3 | 128 |
| new: 200 ps, reltol 3e-3 | ss | 11,069 | 16.5 | 53,499 | 15.1 | 128 |

At both corners the new settings take a third of the Newton iterations and of the minutes off the run, and bring it under the plan's 20 timepoints a ns. Every sample of both corners lies within 0.1 mV of a rail under either setting. The four runs of a corner take about as long as their slowest, so a march corner in CI should fall by about a third as well.

### Check on the current design

The word line now waits for EQ's fall, with new EQ drivers, so the short window was run again on the tree of commit 4e9524b (netlists from its schematics, `/work/runs/cicost/v2`). The trade holds there with about the same savings.

| Setting | Corner | Accepted timepoints | A ns | Rejected | Newton iterations | Seconds | DOUT sample shift (mV) | 20% crossing shift (ps) | 80% crossing shift (ps) |
|---|---|---|---|---|---|---|---|---|---|
| reference: 10 ps limit, reltol 1e-4 | tt | 11,590 | 115.9 | 1,252 | 34,177 | 611 | 0.00 | 0.0 | 0.0 |
| reference: 10 ps limit, reltol 1e-4 | ss | 11,131 | 111.3 | 1,103 | 33,387 | 595 | 0.00 | 0.0 | 0.0 |
| former: 100 ps, reltol 1e-3 | tt | 2,613 | 26.1 | 863 | 11,342 | 211 | 0.00 | 2.2 | 4.1 |
| former: 100 ps, reltol 1e-3 | ss | 2,552 | 25.5 | 889 | 11,394 | 198 | 0.03 | 3.5 | 6.6 |
| new: 200 ps, reltol 3e-3 | tt | 1,591 | 15.9 | 524 | 7,217 | 137 | 0.00 | 2.2 | 9.3 |
| new: 200 ps, reltol 3e-3 | ss | 1,587 | 15.9 | 588 | 7,579 | 131 | 0.08 | 6.6 | 13.8 |

### Drift

The drift bench was measured the same way on its first 100 ns, the reset cycle and nine reads of word 0, from a copy of its deck with the cells and the corner header included, first on the tree of commit 24f9ce8 in `/work/runs/cicost/d`. Its figure is the equalized level, the mean of BL and BLB of each of the 16 pairs at the end of each equalize as a fraction of VDD. The shift is the largest over the nine equalizes and 16 pairs, eq_level_frac is judged over every equalize of the window, and a trade passes if no level moves by more than 0.001 of VDD at either corner. At ss the operating point fails at reltol 1e-4 (gmin stepping, source stepping and the transient operating point all fail), so the ss reference runs at 2e-4.

At its settings (200 ps step limit, reltol 1e-3, trtol 1, Sparse 1.3) drift takes 2,673 accepted and 1,036 rejected timepoints and 12,469 Newton iterations in the window at tt, 26.7 a ns. Every 10 ns cycle is a read, so only 213 steps sit at the step limit. 224 fall in a bridge ramp, 704 in a buf_2 edge, and the other 1,531 are shorter steps while the slices switch. A trtol of 7 again changes nothing, for the same reason as in the march.

| Setting | Corner | Accepted timepoints | A ns | Rejected | Newton iterations | Seconds | eq_level_frac | Largest level shift (0.001 VDD) | Largest shift of an equalize end (ps) |
|---|---|---|---|---|---|---|---|---|---|
| reference: 10 ps limit, reltol 1e-4 | tt | 11,657 | 116.6 | 1,421 | 36,700 | 233 | 0.537864 | 0.00 | 0.0 |
| reference: 10 ps limit, reltol 2e-4 | ss | 10,524 | 105.2 | 586 | 30,927 | 259 | 0.560498 | 0.00 | 0.0 |
| as in the deck: 200 ps, reltol 1e-3, Sparse 1.3 | tt | 2,673 | 26.7 | 1,036 | 12,469 | 83 | 0.537751 | 0.25 | 1.5 |
| as in the deck: 200 ps, reltol 1e-3, Sparse 1.3 | ss | 2,640 | 26.4 | 1,102 | 12,805 | 107 | 0.560462 | 0.14 | 2.1 |
| KLU | tt | 2,676 | 26.8 | 1,027 | 12,469 | 85 | 0.537751 | 0.25 | 1.5 |
| KLU | ss | 2,641 | 26.4 | 1,104 | 12,811 | 81 | 0.560462 | 0.13 | 2.1 |
| KLU, reltol 2e-3 | tt | 2,105 | 21.1 | 750 | 9,774 | 60 | 0.537713 | 0.39 | 3.3 |
| KLU, reltol 2e-3 | ss | 2,089 | 20.9 | 818 | 10,128 | 71 | 0.560347 | 0.24 | 3.9 |
| KLU, reltol 2e-3, 400 ps | tt | 1,991 | 19.9 | 757 | 9,661 | 73 | 0.537698 | 0.38 | 2.9 |
| KLU, reltol 2e-3, 400 ps | ss | 1,980 | 19.8 | 822 | 9,938 | 76 | 0.560422 | 0.22 | 2.7 |
| KLU, reltol 5e-3 | tt | 1,507 | 15.1 | 473 | 6,899 | 51 | 0.537701 | 0.54 | 2.2 |
| KLU, reltol 5e-3 | ss | 1,464 | 14.6 | 480 | 6,908 | 58 | 0.560231 | 0.49 | 2.3 |
| KLU, reltol 5e-3, 400 ps | tt | 1,436 | 14.4 | 517 | 7,042 | 57 | 0.537683 | 0.64 | 7.5 |
| KLU, reltol 5e-3, 400 ps | ss | 1,391 | 13.9 | 521 | 6,988 | 52 | 0.560187 | 0.56 | 17.9 |
| KLU, reltol 1e-2 | tt | 1,203 | 12.0 | 262 | 5,158 | 39 | 0.5375 | 0.84 | 4.2 |
| KLU, reltol 1e-2 | ss | 1,164 | 11.6 | 362 | 5,555 | 39 | 0.560061 | 0.65 | 15.1 |

On the tree of commit 24f9ce8 KLU leaves the iterations as they are and takes the matrix factor and solve time from 8 to 3 s at tt and from 22 to 3 s at ss (of 77 and 101 s of analysis). A reltol of 5e-3 with KLU takes 45% of the iterations off at both corners and moves no level by more than 0.00054 of VDD, and 1e-2 passes as well, at 0.00084. A 400 ps limit saves nothing. The whole drift run at ss (1,022 ns, 100 reads), side by side in `/work/runs/cicost/d` (ss_full_old and ss_full_rel5klu), took 20.9 minutes and 145,051 iterations at the deck's settings and 8.9 minutes and 76,679 iterations with KLU and reltol 5e-3. Its levels agreed within 0.00043 of VDD over all 100 equalizes, and eq_level_frac read 0.560462 against 0.560231.

The current design (commit 4e9524b, `/work/runs/cicost/d2`) changes this. Its word line waits for EQ's fall and the drift starts equalized, and the levels now fall read by read to about 0.393 of VDD, where a looser tolerance moves them more. The eq_level_frac of these runs is judged after the first read, as sign-off now does.

| Setting | Corner | Accepted timepoints | A ns | Rejected | Newton iterations | Seconds | eq_level_frac | Largest level shift (0.001 VDD) | Largest shift of an equalize end (ps) |
|---|---|---|---|---|---|---|---|---|---|
| reference: 10 ps limit, reltol 1e-4 | tt | 11,937 | 119.4 | 1,550 | 38,269 | 322 | 0.392565 | 0.00 | 0.0 |
| reference: 10 ps limit, reltol 2e-4 | ss | 10,714 | 107.1 | 784 | 32,396 | 308 | 0.393146 | 0.00 | 0.0 |
| as in the deck: 200 ps, reltol 1e-3, Sparse 1.3 | tt | 2,808 | 28.1 | 1,112 | 13,271 | 116 | 0.393151 | 0.60 | 1.5 |
| as in the deck: 200 ps, reltol 1e-3, Sparse 1.3 | ss | 2,772 | 27.7 | 1,149 | 13,468 | 137 | 0.393666 | 0.60 | 1.7 |
| KLU | tt | 2,797 | 28.0 | 1,098 | 13,195 | 115 | 0.393141 | 0.63 | 1.5 |
| KLU | ss | 2,771 | 27.7 | 1,145 | 13,417 | 104 | 0.393669 | 0.60 | 1.7 |
| KLU, reltol 2e-3 | tt | 2,167 | 21.7 | 787 | 10,173 | 77 | 0.393364 | 1.14 | 2.6 |
| KLU, reltol 2e-3 | ss | 2,185 | 21.9 | 881 | 10,739 | 75 | 0.393934 | 1.30 | 5.6 |
| KLU, reltol 5e-3 | tt | 1,539 | 15.4 | 482 | 7,109 | 54 | 0.39536 | 2.80 | 5.4 |
| KLU, reltol 5e-3 | ss | 1,549 | 15.5 | 497 | 7,295 | 60 | 0.394446 | 2.68 | 8.0 |

Here reltol 2e-3 and 5e-3 fail, at 0.0013 and 0.0028 of VDD, and only KLU passes. It takes the factor and solve time from 13 to 4 s at tt and from 22 to 4 s at ss, a fifth of the analysis time at ss, where Sparse 1.3 factors slowly. For drift on the current design, KLU is therefore the one trade that passes, with reltol 1e-3 and the 200 ps step kept.

### Not run

The trades ran nominal and on the schematic only, without the extracted slice. The bridge edge trades ran at tt only. The march with the new settings ran whole at tt and ss for rows 0 to 3, and not at ff, sf or fs, nor for rows 4 to 15, before CI runs R2 and R3 ran it whole at all five corners. mc keeps its settings, because its access and flip times need fine steps near their edges, and none of its trades were measured. The references were not checked against a 5 ps run.

## Trades of runs R9 and R10

R8 took 80 minutes and 563 core minutes here. The same clean-clone CI on another 8-core machine took 134 minutes and 956 core minutes, and reset_write at tt and ff hit its 15-minute time-out there, so CI is now held to 400 core minutes and 75 minutes here, with every bench's run under a third of its time-out. The trades below were measured on commit 985a942 and the commits after it, with the extracted slice. Each bench ran once as it stood and once for each candidate setting, nominal unless a seed is named, in its own folder under `/work/runs` (not kept), made by `signoff sim` and rerun with `ngspice -b` after one option line was edited. Up to eighteen runs shared the machine at a time. The CPU seconds are user time from `/usr/bin/time` or from the run's own process (`scripts/cpu_seconds.sh`), and a march run took 510 s alone against 508 s beside nine others, so the load moves them little on this machine; ngspice's own "Total analysis time" is wall time and is not used. A setting is taken only where no figure moves by more than a tenth of its margin to its limit, the margin being taken at the worst figure of R8, and a Monte Carlo setting only once it has run every sample of its bench.

### March

Rows 0 to 3 at ss (1.08 V, -40 C), the whole run of 672.5 ns. The figures are DOUT at each 5.0 ns sample and DOUT's 20% and 80% crossings after each of the 32 read edges on all four bits, against the run as it stood. Its latest crossing lies 3.911 ns after the edge, 1.089 ns before the sample, so a tenth of the margin is 109 ps. The earlier trades put the former setting within 14 ps of a 10 ps run at reltol 1e-4.

| Setting | Timepoints | Newton iterations | CPU (s) | Crossing shift (ps) | Sample shift (mV) | Latest crossing (ns) |
|---|---|---|---|---|---|---|
| former: reltol 3e-3, 200 ps, trtol 1 | 11,265 | 55,976 | 824 | 0 | 0 | 3.911 |
| reltol 5e-3 | 9,244 | 44,872 | 643 | 15.5 | 0.04 | 3.923 |
| reltol 1e-2, taken for R9 to R11 | 7,217 | 35,255 | 508 | 32.5 | 0.05 | 3.939 |
| reltol 1e-2, 400 ps | 6,518 | 33,532 | 507 | 47.2 | 0.08 | 3.952 |
| reltol 2e-2 | 5,773 | 29,457 | 447 | 78.1 | 0.11 | 3.972 |
| reltol 3e-3, trtol 7 | 5,755 | 31,443 | 485 | 80.4 | 0.11 | 3.973 |
| reltol 1e-2, trtol 2 | 5,766 | - | 464 | 77.9 | 0.11 | 3.972 |
| reltol 1e-2, trtol 7 | 4,453 | 24,192 | 374 | 104.4 | 0.13 | 4.002 |

reltol 1e-2 takes 37% of the iterations off for a shift of 32.5 ps, under a third of the 109 ps allowed, and a 400 ps step limit saves nothing on top of it. Every crossing of every looser setting moved later. The next looser settings pass the bound at ss, but not the march: at sf (1.08 V, -40 C) reltol 2e-2 and trtol 2 with reltol 1e-2 both read word 5 as 1 where it had been written 0, 128 crossings in error, while reltol 3e-3 and 1e-2 (run R9's rows 0 to 3) read every word right and agreed within 27.7 ps. reltol 2e-2 read right at tt, ff and fs (crossings within 35 ps of R9). The march therefore keeps 1e-2, one step from the first setting that misreads.

### mc

Samples at ss, 1.08 V, with the deck's seeds: seed 85 at -40 C (the worst equalize residual of R8, 7.196 mV) and seed 28 at 105 C (the worst access, 4.079 ns), each reproduced to the digit by the deck as it stood, then seeds 1 to 4 at both temperatures for the settings kept in view. The tenths of the margins at the worst figures of R8 are 42 ps of access (against the own 4.5 ns row), 0.28 mV of residual, 31 ps of EQ-to-word-line gap (0.3144 ns), 166 ps of write margin mean and 0.019 of sigma/mean on the read margin. Each shift in the table is the largest of the seeds run: seeds 77, 85 and 28 for gear at 2e-3 and 3e-3 and for the trapezoidal rule at 1e-3 and 2e-3, seeds 85 and 28 for gear with trtol 7, seed 77 alone where marked, and all ten for the rest. The CPU is the mean over the seeds, and over all 201 runs where the bench ran whole.

| Setting | CPU a run (s) | Access shift (ps) | Residual shift (mV) | Gap shift (ps) | Write margin shift (ps) | Whole bench |
|---|---|---|---|---|---|---|
| former: gear, reltol 1e-3, trtol 1 | 59 | 0 | 0 | 0 | 0 | 201 of 201 (R8) |
| gear, reltol 2e-3 | 47 | +7.0 | -0.018 | -3.4 | -3.3 | not run |
| gear, reltol 3e-3 | 44 | +5.1 | -0.148 | -9.0 | -5.8 | not run |
| gear, reltol 4e-3 | 34.2 | +22.8 | -0.109 | -13.8 | -12.9 | 201 of 201 |
| gear, reltol 5e-3 | 32.0 (R9) | +22.6 | -0.155 | -17.4 | -17.2 | 200 of 201, sample 77 at -40 C lost (R9) |
| gear, reltol 5e-3, vntol 1e-7 | 29 | +11.2 (seed 77 only) | -0.007 | -14.9 | -16.7 | sample 82 at -40 C lost |
| gear, reltol 1e-3, trtol 7 | 35 | +32.6 | -0.162 | -21.1 | -18.3 | not run |
| trap, reltol 1e-3 | 42 | +2.2 | +0.033 | +1.3 | +6.2 | not run |
| trap, reltol 2e-3 | 33 | +7.3 | -0.015 | -6.6 | -7.7 | not run |
| trap, reltol 3e-3, taken | 28.6 | +19.6 | -0.196 | -13.3 | +11.6 | 201 of 201 |
| trap, reltol 4e-3 | 27.8 | +23.7 | -0.217 | -19.5 | -9.5 | sample 45 at -40 C lost |

Gear at 5e-3 had passed its ten samples and went into run R9, where one of its 201 runs stopped (`doc/failures.md`). The trapezoidal rule at 3e-3 ran all 201 runs of the bench in `signoff sim signoff/kersa.toml mc --corner ss` on commit 6595029, at 28.6 s a run against 59 s, and its shifts over the ten seeds lie inside their tenths: the access moved by +1.4 to +19.6 ps, the residual by -0.20 to +0.01 mV, the gap by -3.5 to -13.3 ps and the write margin by -8.1 to +11.6 ps. Over the 200 samples its worst access is 4.0804 ns, its worst residual 7.210 mV, its least gap 0.3028 ns and its read margin's sigma/mean 0.0312 at 105 C, against 4.079 ns, 7.196 mV, 0.3144 ns and 0.0288 in R8.

The offset search moves with the tolerance more than any other figure. One sample's decision can lie within numerical noise of its trip point, and the search then ends a step or up to 21 mV away (`doc/failures.md`), so the sense offset's sigma at 105 C read 9.8 mV in R8, 6.4 mV with gear at 4e-3 and 10.9 mV with trap at 3e-3 over the same 100 samples, and its mean -3.7, -1.7 and -4.7 mV. The read margin's rows move by far less than a tenth of their margins with it. The read at 1.0 V and 27 C (nominal, gear at 5e-3) moved from 4.4888 to 4.5135 ns of access and was correct in both runs. The model bench's transistor read is the mc deck's own.

### Drift, power, standby and reset_write

| Bench | Corner | Setting | Timepoints | CPU (s) | Figures | Tenth of the margin |
|---|---|---|---|---|---|---|
| drift | ss | former: reltol 1e-3 | 27,373 | 838 | level 0.389952 VDD, gap 0.353104 ns | 0.0039 VDD (fs, 0.389), 17.3 ps (ff, 0.173 ns) |
| drift | ss | reltol 5e-3, taken | 14,529 | 456 | 0.390853, 0.333152 | |
| drift | ff | former: reltol 1e-3 | 26,894 | 816 | 0.403804, 0.173127 | |
| drift | ff | reltol 5e-3, taken | 15,746 | 475 | 0.405021, 0.161322 | |
| power | tt | former: reltol 1e-4, Sparse 1.3 | 11,324 | 1,126 | 343.49 uA | 1.65 uA |
| power | tt | reltol 1e-3, KLU | 4,963 | 512 | 343.71 uA | |
| power | tt | reltol 3e-3, KLU, taken | 3,257 | 344 | 344.31 uA | |
| power | tt | reltol 1e-3, KLU, trtol 7 | 2,231 | 244 | 344.62 uA | |
| standby | ff | former: reltol 1e-4, Sparse 1.3 | 5,747 | 457 | 3.705496 uA | stretch row, missed |
| standby | ff | reltol 1e-3, KLU | 3,535 | 239 | 3.705486 uA | |
| standby | ff | reltol 3e-3, KLU, taken | 2,900 | 187 | 3.705475 uA | |
| reset_write | tt | former: reltol 1e-3, 100 ps | 7,362 | 331 | highest word line 0.0029899 VDD, disturbance 0.031569 VDD | 0.0097 VDD, 0.0053 VDD (ff, 0.0466) |
| reset_write | tt | reltol 3e-3, taken for R9 to R11 | 4,864 | 231 | 0.0029548, 0.031174 | |
| reset_write | tt | reltol 3e-3, 200 ps | 4,694 | 233 | 0.0029577, 0.031210 | |
| reset_write | tt | reltol 5e-3 | 4,014 | 199 | 0.0029179, 0.031121 | |
| reset_write | tt | reltol 3e-3, trtol 7 | 2,303 | 138 | 0.0028155, 0.029090 | |
| reset_write | ff | former: reltol 1e-3, 100 ps | 7,405 | 351 | 0.0030703, 0.046606 | |
| reset_write | ff | reltol 3e-3, taken for R9 to R11 | 4,932 | 243 | 0.0030023, 0.045780 | |
| reset_write | ff | reltol 5e-3 | 4,073 | 190 | 0.0029444, 0.045769 | |

drift at reltol 5e-3 halves the run. Its gap at ff moves by 11.8 ps of the 17.3 ps allowed, the nearest of the trades taken to its bound, and its level by 0.0012 VDD. The power bench had run at the header's 1e-4, four times tighter than any other bench; KLU with 3e-3 takes 69% off for 0.82 uA, half of what is allowed. reset_write keeps 3e-3: 5e-3 would save about 45 s a run, too little for the risk of a lost run that the mc showed at that tolerance. A 200 ps step limit saves nothing on reset_write, whose steps come from the routed sequencer's 400 MHz edges. The trtol 7 runs saved the most in every bench and moved the figures most, so none was taken.

### Model bench

The block runs of the model bench (control, decoder, sense and write) stepped at most 5 ps; at 10 ps they take about 25 s off each of its ten runs in CI (five corners and five for the planted model fault). The model's figures at each corner, from R9's model bench (5 ps) against a run at 10 ps with the mc deck at gear 4e-3 (commit 6595029 with the step edited):

| Corner | Model access (ns) | Model SE fall to DOUT (ns) | Model write margin (ns) | Model read energy (pJ) |
|---|---|---|---|---|
| tt | 3.3257 / 3.3260 | 0.9743 / 0.9748 | 2.1203 / 2.1204 | 4.4632 / 4.4682 |
| ss | 3.9597 / 3.9594 | 1.4970 / 1.4976 | 1.7983 / 1.7990 | 3.1588 / 3.1584 |
| ff | 2.3020 / 2.3033 | 0.7066 / 0.7073 | 2.9302 / 2.9314 | 6.2602 / 6.2386 |
| sf | 3.6378 / 3.6378 | 1.2322 / 1.2330 | 1.9419 / 1.9421 | 3.3977 / 3.3957 |
| fs | 3.6488 / 3.6487 | 1.2355 / 1.2358 | 1.9293 / 1.9294 | 3.6149 / 3.5997 |

No time moves by more than 1.3 ps, a fortieth of the tenth of model_access_margin's 0.54 ns margin, and the planted model fault's catch margin of 0.146 ns is left as it was.

### Not run

The trades ran at one or two corners each, as listed; the march ran rows 0 to 3 only, and the mc its ten seeds and, for the settings marked, the whole bench. No trade was checked against a 5 ps run; the march and the drift setting rest on the earlier trades' references for the former settings. The rnm, logic and flow benches were not traded.

## Trades of run R12

R11 took 402.9 core minutes and R10, with the same figures, 383.5, so the run-to-run spread on this machine is about 5% and R11's settings could not hold CI under 400 core minutes. The trapezoidal rule, which took a third off the mc's runs at the same tolerance, was tried on the march, drift and reset_write. Each candidate ran as one option line edited in a copy of a run folder of R11 or of the trades above, under `/work/runs` (not kept), with `ngspice -b` and up to eight runs at a time; the CPU seconds are user time from `/usr/bin/time`. The tenths of the margins are those of the trades of runs R9 and R10.

### March

Rows 0 to 3, the whole run of 672.5 ns, against the runs at gear and reltol 3e-3 of the trades above (ss and sf), DOUT's 20% and 80% crossings and its 5.0 ns samples on all four bits. A tenth of the margin at ss is 109 ps.

| Setting | CPU at ss (s) | Crossing shift at ss (ps) | Latest crossing at ss (ns) | CPU at sf (s) | Crossing shift at sf (ps) | Latest crossing at sf (ns) |
|---|---|---|---|---|---|---|
| reference: gear, reltol 3e-3 | 824 | 0 | 3.911 | 892 | 0 | 3.601 |
| gear, reltol 1e-2, R11's setting | 508 | 32.5 | 3.939 | - | 27.7 | - |
| trap, reltol 5e-3 | 541 | 37.2 | 3.937 | 544 | 26.1 | 3.618 |
| trap, reltol 7e-3, taken | 462 | 41.7 | 3.920 | 467 | 43.4 | 3.606 |
| trap, reltol 1e-2 | 438 | 70.0 | 3.957 | 440 | 74.9 | 3.653 |

Every run read every word right, and no sample moved by more than 0.15 mV. At tt, ff and fs the trapezoidal rule at 7e-3 ran rows 0 to 3 against R11's own runs of them (gear at 1e-2): the crossings moved by at most 25.9, 22.6 and 23.1 ps, the samples by at most 0.29 mV, every word read right, and the runs took 443, 465 and 415 s beside five others. The setting takes 9% off a march run against gear at 1e-2 for a shift under two fifths of the tenth. The trapezoidal rule at 1e-2 would take 14% off, but its shift at sf is 2.7 times that of gear at 1e-2, nearer the looser settings that misread word 5 there, and it was not taken.

### Drift

| Corner | Setting | Timepoints | CPU (s) | Level (VDD) | Gap (ns) |
|---|---|---|---|---|---|
| ss | former: gear, reltol 1e-3 | 27,373 | 838 | 0.389952 | 0.353104 |
| ss | gear, reltol 5e-3, R11's setting | 14,529 | 456 | 0.390853 | 0.333152 |
| ss | trap, reltol 5e-3 | 10,967 | 332 | 0.393963 | 0.327928 |
| ff | former: gear, reltol 1e-3 | 26,894 | 816 | 0.403804 | 0.173127 |
| ff | gear, reltol 5e-3, R11's setting | 15,746 | 475 | 0.405021 | 0.161322 |
| ff | trap, reltol 5e-3 | 11,849 | 348 | 0.412105 | 0.162078 |

The trapezoidal rule takes a quarter off, but moves the equalized level by 0.0083 VDD at ff against the former setting, twice the tenth of 0.0039 VDD, so drift keeps gear at 5e-3.

### reset_write

| Corner | Setting | CPU (s) | Highest word line (VDD) | Disturbance (VDD) |
|---|---|---|---|---|
| tt | former: gear, reltol 1e-3, 100 ps | 331 | 0.0029899 | 0.031569 |
| tt | gear, reltol 3e-3, R11's setting | 231 | 0.0029548 | 0.031174 |
| tt | gear, reltol 5e-3 | 184 | 0.0029179 | 0.031121 |
| tt | trap, reltol 3e-3, taken | 160 | 0.0029921 | 0.031447 |
| ff | former: gear, reltol 1e-3, 100 ps | 351 | 0.0030703 | 0.046606 |
| ff | gear, reltol 3e-3, R11's setting | 243 | 0.0030023 | 0.045780 |
| ff | trap, reltol 3e-3, taken | 170 | 0.0030629 | 0.046046 |
| ss | gear, reltol 3e-3, R11 under CI load | 262 | 0.0029187 | 0.041306 |
| ss | trap, reltol 3e-3 | 152 | 0.0028969 | 0.041364 |
| sf | gear, reltol 3e-3, R11 under CI load | 284 | 0.0033564 | 0.032525 |
| sf | trap, reltol 3e-3 | 152 | 0.0033234 | 0.032024 |
| fs | gear, reltol 3e-3, R11 under CI load | 262 | 0.0028460 | 0.035122 |
| fs | trap, reltol 3e-3 | 139 | 0.0028867 | 0.034902 |

The trapezoidal rule at 3e-3 takes 30% off a run at tt and ff, more than gear at 5e-3 does, and lies nearer the former setting than R11's: its largest shift from the former is 0.00056 VDD of disturbance at ff, about a tenth of the tenth of 0.0053 VDD. Every cut write left its cell at a rail and its row open at all five corners.

### Not run

The march trades ran rows 0 to 3 only, and reset_write its five corners once each; the whole march and every other bench ran in R12. No trade was checked against a 5 ps run.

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

### Runs R2 and R3, extracted slice

Runs R2 (commit 5ab70d8) and R3 (commit 1c84949) of the README ran `bash .ci/run` with an empty HOME on a clean clone, one after the other on a quiet machine, with the extracted slice in mc, drift, the march, power and standby, the march at reltol 3e-3 with a 200 ps step limit and drift on KLU. Both took 61 minutes for `make test`. R2's CPU line read zero, because `times` ran in the subshell of a pipeline, which has no children; CI now writes it from its own shell. R3's processes took 465.2 minutes of user and 1.5 of system time, 467 core minutes, against 589 in R1. The minutes of each bench in R3, from the times of its files:

| Bench | Runs | Minutes | Timepoints a run | Simultaneous with |
|---|---|---|---|---|
| slice sign-off | DRC, LVS, extraction, 3 slice runs, 1 fault | 0.5 | - | nothing |
| mc | 201 | 0.62 to 1.22 a run, median 0.72; 19 for all, 14:02 to 14:21 | 2,312 to 2,515 | 8 runs at a time |
| rnm | 500 and 500 for the fault | under 0.02 a run; the 500 of the row between 14:20 and 14:21 | - | the last mc runs |
| drift | 5 | 24 to 26 | 23,162 to 25,027 in 1,032 ns (22.4 to 24.3 a ns) | drift and march, 14:21 to 14:47 |
| march | 5, four ngspice runs each | 24 to 25 at tt, ss and ff; 13 to 14 at sf and fs, which started when a drift ended | - | drift and march, then power and standby |
| power | 1 | 16 | 7,701 | the last two march corners |
| standby | 1 | 8 | 4,301 | the last two march corners |

Sign-off runs eight benches at a time and counts a march corner as one, so from 14:21 five drift runs and three march corners (twelve ngspice runs) share the eight cores, and the last two march corners start only at 14:45. The march and drift together take 40 of the 61 minutes.

### Run R4

Run R4 (commit bf8f5b2), the same command after the control lines gained the estimated bus between the slices, took 61 minutes for `make test` and 477.4 minutes of user and 1.5 of system time, 479 core minutes. For its first ten minutes one power split run (`make power-split`) shared the machine. Each drift run took 2,500 to 2,800 more timepoints than in R3 (25,697 to 27,792 a run, 24.9 to 26.9 a ns).

The whole run is over the 30-minute aim and within CI's 120 minutes; this stands in the pending list as ci_time. The march at five corners takes about half of the core minutes, as the plan foresaw. Its 27 timepoints a ns were over the plan's budget of 20 until the step and tolerance trades above brought it to 16.7 at tt.

### Run R5

Run R5 (commit 1e643d9) added the model bench at five corners, the logic bench, the flow bench and two planted faults (nor_stack_width reruns the model bench at five corners, seq_standby_eq the logic bench). It took 60 minutes for `make test` and 439.7 minutes of user and 1.5 of system time, 441 core minutes, on a quiet machine. Sign-off's spec group took 3,356 s and its faults group 285 s. The march ran 14.0 to 24.2 minutes a corner at 14.8 to 16.2 timepoints a ns. A first run of the same command on commit ad65a3c was stopped after 10 minutes, when the Icarus benches were made to share their set-up, and made no figures.

The new benches cost little beside the march and drift:

| Bench | Runs in CI | Cost of one run | Measured |
|---|---|---|---|
| model | 5 corners, and 5 more for the planted fault | about 2 minutes on one core: five block decks, the Icarus read and the mc deck's transistor read | `signoff sim signoff/kersa.toml model` on the tree of commit 76dc1ed, five corners side by side, 2.1 minutes and 8.8 core minutes |
| logic | 1, and 1 more for the planted fault | about 1 s in Icarus | `signoff sim signoff/kersa.toml logic` |
| flow | 1 | 70 to 115 s on one core, the stock flow and two timing sessions | `signoff sim signoff/kersa.toml flow`, six runs while its SDC was settled |

Two runs outside CI were timed as well. `make sim` took 12.9 minutes and 48 core minutes on the working tree before commit eab369c, while the sequencer and the schematics were being changed beside it (neither changes a netlist or a port), with other work on the machine; `make curves`, 18 nominal mc runs two at a time on commit 0f98254, took 6.9 minutes.

The whole run stays over the 30-minute aim (ci_time in the pending list). The march and drift still take most of it.

### Run R6

Run R6 (commit 9905f7e), the same command after the model bench took its control-line loads from the mc deck, took 59 minutes for `make test` and 428.0 minutes of user and 1.4 of system time, 429 core minutes, on a quiet machine, in the clone folder `/tmp/kersa-ci-r6`. Sign-off's spec group took 3,260 s. Its figures are R5's except the model bench's, which moved by under 1 ps.

A first run of the same commit, in a clone folder made by `mktemp` (`/tmp/ci.pcJ1`), was stopped after 69 minutes: with capitals in the path, ngspice lowercased the sequencer's image and vector paths, and the march runs hung (`doc/failures.md`). It made no figures.

### Run R7

Run R7 (commit 7b5a23f) ran the same command in a clone folder with capitals, `/tmp/Kersa.R7`, after the benches moved to the CLK4 pin and the routed sequencer. It took 85 minutes for `make test` and 598.7 minutes of user and 2.2 of system time, 601 core minutes, on a quiet machine. Sign-off's spec group took 4,695 s and its faults group 334 s; `make all` now runs the stock flow once for the routed netlist, about a minute. Against R6 the run gained the reset_write bench at five corners (about 6 minutes a run on one core, with the routed sequencer on transistors), and the power and standby benches simulate the routed netlist; the march at sf and fs, the power bench and the last reset_write run were the last to end. The whole run is over R6's 59 minutes and the 30-minute aim, within CI's 120 (ci_time in the pending list). Which benches to trade was not measured in this landing.

### Run R8

Run R8 (commit afb3b8c), the same command in `/tmp/Kersa.R8` after the model's default parameters and one row on a flag that reset_write already printed, took 80 minutes for `make test` and 560.7 minutes of user and 1.9 of system time, 563 core minutes, on a quiet machine, and gave every figure of R7 to the last digit.

### Runs R9 and R10

Run R9 (commit 979e128) ran `bash .ci/run` with an empty HOME in `/tmp/Kersa.R9` with the first trades: the march at reltol 1e-2, mc and drift at 5e-3, reset_write at 3e-3 and power and standby at 1e-3 on KLU. `make test` took 54 minutes and 390.7 minutes of user and 2.0 of system time, 392.6 core minutes. The slice signed off, and every row of `signoff/kersa.toml` but the mc rows was met with its planted faults caught, but mc sample 77 at -40 C stopped on a time-step collapse (`doc/failures.md`), so the run ended in SIGNOFF FAIL. ngspice's "Total analysis time", which R9's decks printed, turned out to be wall time, so every ngspice run now prints its own CPU seconds from `/proc` instead.

Run R10 (commit a5b46bb), with mc on the trapezoidal rule at 3e-3, power and standby at 3e-3 and the model's block runs at 10 ps, took 51 minutes and 381.4 minutes of user and 2.1 of system time, 383.5 core minutes. Every row but the march's was met, and the planted faults were caught. The march runs all finished, but the CPU line that each run's shell printed at its end landed inside one of ngspice's block-buffered figure lines, so the march bench found no sample s27_3 and gave no value. The march and model benches now run ngspice line-buffered, as sign-off runs its decks.

### Run R11

Run R11 (commit 2e4fd96) ran the same command in `/tmp/Kersa.R11`. It ran `make test`: 180 tcltest tests passed, and both configurations ended in SIGNOFF PASS, `signoff/kersa.toml` with 39 of 39 rows and its three planted faults caught; the one stretch row still missed gates nothing. `make test` took 55 minutes and 400.7 minutes of user and 2.3 of system time, 402.9 core minutes, on a quiet machine.

Each bench's CPU in R11, from the CPU line of every ngspice run (`tclsh scripts/bench_cpu.tcl build/signoff/kersa signoff/kersa.toml`, its table as printed). The longest run is the wall time of one run, from its command line's file to its log's, under CI's own load, against the bench's time-out; every time-out is at least 3.6 times the longest run of R10 or R11 (reset_write, 8.2 of 30 minutes in R11).

| Bench | Runs | ngspice CPU (min) | Share | Longest run (min) | Limit (min) | Longest over limit |
|---|---|---|---|---|---|---|
| drift | 5 | 43.8 | 11.0% | 20.8 | 90 | 0.23 |
| flow | 1 | none printed | - | 2.0 | 10 | 0.20 |
| logic | 1 | none printed | - | 0.0 | 5 | 0.00 |
| march | 5 | 194.8 | 49.0% | 22.5 | 90 | 0.25 |
| mc | 201 | 103.4 | 26.0% | 1.3 | 10 | 0.13 |
| model | 5 | 6.7 | 1.7% | 2.7 | 20 | 0.13 |
| power | 1 | 6.2 | 1.5% | 12.5 | 60 | 0.21 |
| reset_write | 5 | 22.7 | 5.7% | 8.2 | 30 | 0.27 |
| rnm | 500 | 3.7 | 0.9% | 0.0 | 2 | 0.01 |
| standby | 1 | 3.3 | 0.8% | 6.9 | 40 | 0.17 |
| rnm, fault cell_min_pullup | 500 | 4.9 | 1.2% | 0.0 | 2 | 0.01 |
| model, fault nor_stack_width | 5 | 7.8 | 2.0% | 1.7 | 20 | 0.09 |
| logic, fault seq_standby_eq | 1 | none printed | - | 0.0 | 5 | 0.00 |

The ngspice runs took 397.5 core minutes of the run's 402.9; the rest is the build, the stock flow twice, Icarus, Magic, KLayout, netgen, the measurement scripts and sign-off itself. The march at five corners is half of the CPU and the 201 mc runs a quarter. Against R8 the run took 25 minutes and 160 core minutes less, but 2.9 core minutes over the 400 it is held to; R10, with the same figures, took 383.5. Its figures against R8's, each the worst over its points, with the tenth of R8's margin that a trade may take:

| Row | R8 | R11 | Shift | Tenth of R8's margin |
|---|---|---|---|---|
| read_margin (sigma/mean) | 0.028766 | 0.03116 | +0.0024 | 0.019 |
| read_margin_mean | 429.31 mV | 428.16 mV | -1.15 mV | 43 mV |
| access_time, access_time_margin | 4.079 ns | 4.0804 ns | +1.4 ps | 42 ps |
| write_margin (sigma/mean) | 0.012468 | 0.01295 | +0.0005 | 0.021 |
| write_margin_mean | 1.6633 ns | 1.6646 ns | +1.3 ps | 166 ps |
| read_margin_one (sigma/mean) | 0.028824 | 0.029998 | +0.0012 | 0.019 |
| read_margin_one_mean | 428.43 mV | 429.46 mV | +1.0 mV | 43 mV |
| equalize_residual | 7.196 mV | 7.2098 mV | +0.014 mV | 0.28 mV |
| eq_wl_gap_access | 0.3144 ns | 0.30275 ns | -11.7 ps | 31 ps |
| equalized_level | 0.38926 VDD | 0.38975 VDD | +0.0005 VDD | 0.0039 VDD |
| eq_wl_gap | 0.17313 ns | 0.16132 ns | -11.8 ps | 17.3 ps |
| supply_current, supply_current_margin | 343.49 uA | 344.31 uA | +0.82 uA | 1.65 uA |
| standby_current (stretch) | 3.7055 uA | 3.7055 uA | 0 | - |
| reset_wl_max | 0.0033682 VDD | 0.0033564 VDD | -0.00001 VDD | 0.0097 VDD |
| reset_cell_disturb | 0.046606 VDD | 0.04578 VDD | -0.0008 VDD | 0.0053 VDD |
| model_access | 0.34 % | 0.247 % | -0.09 % | 0.97 % |
| model_se_to_dout | 1.476 % | 0.977 % | -0.50 % | 0.85 % |
| model_access_limit, model_access_margin | 3.9597 ns | 3.9594 ns | -0.3 ps | 54 ps |
| march_typical, march | 512 bits | 512 bits at each corner | - | - |

The rows that no trade touched (read_noise_margin, the logic, flow and slice rows) read as in R8 to the last digit.

### Run R12

Run R12 (commit 0e11fc2) ran the same command in `/tmp/Kersa.R12` with the trades of run R12 above: the march on the trapezoidal rule at reltol 7e-3 and reset_write on the trapezoidal rule at 3e-3. It ran `make test`: 180 tcltest tests passed, and both configurations ended in SIGNOFF PASS, `signoff/kersa.toml` with 39 of 39 rows and its three planted faults caught; the one stretch row still missed gates nothing. `make test` took 42 minutes and 308.3 minutes of user and 1.7 of system time, 310.0 core minutes, on a quiet machine; sign-off's spec group took 2,277 s and its faults group 195 s, against 2,955 and 277 in R11.

Each bench's CPU in R12, as `tclsh scripts/bench_cpu.tcl build/signoff/kersa signoff/kersa.toml` printed it. Every longest run is at most a fifth of its bench's time-out (flow, 2.0 of 10 minutes; march, 17.3 of 90).

| Bench | Runs | ngspice CPU (min) | Share | Longest run (min) | Limit (min) | Longest over limit |
|---|---|---|---|---|---|---|
| drift | 5 | 37.8 | 12.4% | 17.1 | 90 | 0.19 |
| flow | 1 | none printed | - | 2.0 | 10 | 0.20 |
| logic | 1 | none printed | - | 0.0 | 5 | 0.00 |
| march | 5 | 150.5 | 49.3% | 17.3 | 90 | 0.19 |
| mc | 201 | 78.4 | 25.7% | 0.8 | 10 | 0.08 |
| model | 5 | 5.6 | 1.8% | 2.0 | 20 | 0.10 |
| power | 1 | 5.1 | 1.7% | 9.0 | 60 | 0.15 |
| reset_write | 5 | 13.3 | 4.3% | 4.7 | 30 | 0.16 |
| rnm | 500 | 3.1 | 1.0% | 0.0 | 2 | 0.01 |
| standby | 1 | 2.9 | 1.0% | 5.3 | 40 | 0.13 |
| rnm, fault cell_min_pullup | 500 | 3.3 | 1.1% | 0.0 | 2 | 0.01 |
| model, fault nor_stack_width | 5 | 5.4 | 1.8% | 1.1 | 20 | 0.06 |
| logic, fault seq_standby_eq | 1 | none printed | - | 0.0 | 5 | 0.00 |

The ngspice runs took 305.4 core minutes of the run's 310.0. Against R11 the run took 13 minutes and 92.9 core minutes less, but most of that is the machine's speed on the day: mc, drift, power and standby, which no trade since R11 touched, took 24%, 14%, 18% and 12% less CPU for the same figures to the last digit, while the trades themselves took about 9% off each march run and 30% off each reset_write run. With R11's bench times less those measured savings (17.5 core minutes of the march and 6.8 of reset_write) the run would have taken about 379 core minutes.

Every figure of R12 is R11's to the last digit except the two reset_write rows. reset_wl_max reads 0.0033234 VDD at sf (0.0033564 in R11, 0.0033682 in R8) and reset_cell_disturb 0.046046 VDD at ff (0.04578 in R11, 0.046606 in R8), shifts from R8 of -0.00004 and -0.00056 VDD against tenths of their margins of 0.0097 and 0.0053 VDD; every cut write left its cell at a rail at every corner. The march read 512 bits at every corner. Over its 20 runs, DOUT's crossings moved by at most 46.4 ps from R11's (sf, rows 12 to 15) and its samples by at most 0.30 mV (tt), and its latest crossing lies 3.9395 ns after the edge at ss, against 3.9392 ns in R11 and a sample at 5.0 ns. The table of R8 against R11 above therefore holds for R12 with those rows changed.

### Run R13, the last

Run R13 (commit 702c93b, which changed documents only) ran the same command with an empty HOME in `/tmp/Kersa.R13` on 2026-12-27. It ran `make test`: 180 tcltest tests passed, and both configurations ended in SIGNOFF PASS, `signoff/kersa.toml` with 39 of 39 rows and its three planted faults caught with R12's figures (2469 failures, 0.678853 sigma/mean and 4.6451 ns). Every figure of report.json is R12's to the last digit, VREF's 5.18 uA beside the supply current included. `make test` took 85 minutes and 625.6 minutes of user and 3.6 of system time, 629.1 core minutes, with nothing else running on the machine's 8 cores; sign-off's spec group took 4,633 s and its faults group 379 s.

| Bench | Runs | ngspice CPU (min) | Share | Longest run (min) | Limit (min) | Longest over limit | CPU against R12 |
|---|---|---|---|---|---|---|---|
| drift | 5 | 73.8 | 11.9% | 32.8 | 90 | 0.36 | 1.95 |
| flow | 1 | none printed | - | 3.0 | 10 | 0.30 | - |
| logic | 1 | none printed | - | 0.0 | 5 | 0.00 | - |
| march | 5 | 280.2 | 45.1% | 31.8 | 90 | 0.35 | 1.86 |
| mc | 201 | 193.8 | 31.2% | 1.3 | 10 | 0.13 | 2.47 |
| model | 5 | 12.4 | 2.0% | 4.5 | 20 | 0.22 | 2.21 |
| power | 1 | 9.5 | 1.5% | 17.0 | 60 | 0.28 | 1.86 |
| reset_write | 5 | 24.4 | 3.9% | 9.0 | 30 | 0.30 | 1.83 |
| rnm | 500 | 5.4 | 0.9% | 0.0 | 2 | 0.01 | 1.74 |
| standby | 1 | 5.5 | 0.9% | 10.1 | 40 | 0.25 | 1.90 |
| rnm, fault cell_min_pullup | 500 | 5.2 | 0.8% | 0.0 | 2 | 0.01 | 1.58 |
| model, fault nor_stack_width | 5 | 10.6 | 1.7% | 2.2 | 20 | 0.11 | 1.96 |
| logic, fault seq_standby_eq | 1 | none printed | - | 0.0 | 5 | 0.00 | - |

The ngspice runs took 620.8 core minutes, 2.03 times R12's 305.4, for the same decks, settings and figures. The run is over the 75 minutes and 400 core minutes that CI is held to here, and its longest march and drift runs took over a third of their time-outs, against a fifth in R12. Since no bench changed, the difference is the speed of the machine's cores on the day. Load does not explain it: after R13, one mc run (tt, 1.0 V, `signoff sim`) took 54 s of CPU alone, and eight copies of it side by side took 44 to 57 s each. Runs R10 to R12 had CPU time move by 5% to 25% from day to day, and here it doubled.

The longest march and drift runs, at 0.35 and 0.36 of their 90-minute time-outs, are over the third that every bench is kept to, so that a machine half as fast under load still finishes. No bench was traded for it in this run. Sign-off runs eight at a time, and the five drift runs and three march corners (twelve ngspice runs) share the cores and end together, so both would need their CPU cut by over a tenth. The step and tolerance trades above leave no such cut. A march step limit beyond 200 ps saved 0 to 3% of the iterations, and the trapezoidal rule at 1e-2 would take only 5% more off a march run (438 against 462 s at ss). Drift on the trapezoidal rule at 5e-3 took a quarter off but moved its level by twice the tenth of its margin. The miss stands in the ci_time row of the pending list. `bash .ci/run` as a whole took 85.8 minutes, inside CI's 120.

### Figures of the runs before R7

R6's headline figures were counted from the bench's ideal CLK4 edge, with the windows 0.5 ns after it, and with the unplaced sequencer in the power bench: access 4.9615 ns at worst, write margin mean 0.767 ns, supply current 397.40 uA, standby 3.6467 uA, and no pass at 1.0 V. Counted from the pin, its worst access was 5.06 to 5.11 ns (`doc/failures.md`).

Every figure of R4 (commit bf8f5b2) that R6 also made is the same to the digits shown, except supply_current, 401.02 uA in R4, and standby_current, 3.6453 uA: between them the sequencer's command registers moved from a register's output as their clock to the kit's clock gate on CLK4, which took 3.6 uA off the sequencer.

Runs R2 (commit 5ab70d8) and R3 (commit 1c84949), the same command before the control lines carried the bus that joins the four slices (`doc/failures.md`), read 384.46 uA of supply current and 4.8756 ns of access, and met supply_current; every other figure of theirs is within 0.09 ns, 2 mV or 0.002 VDD of R4's.

R1, the run of the first landing (commit "Cell access device 0.20 um long, so writes win at ff", schematic throughout, 74 minutes), read 0.0189 sigma/mean for read_margin, 4.6887 ns for access_time, 0.83 ns for the write margin's mean, 323.7 uA of supply current and 1 pass at 1.0 V. Against it, the EQ-to-word-line interlock, the faster EQ drivers, the extraction and the bus estimate moved the access 0.27 ns later and took 0.06 ns of write margin; the supply current rose by 77 uA; and the read at 1.0 V now misses its 5.0 ns DOUT sample (`doc/failures.md`).

### Schematic redraw check

The leaf schematics were redrawn as wired circuits in commit eab369c. The leaves' netlists were written with `make netlists` before and after, and

```
for f in before/*.spice; do diff <(grep -v '^\*\*' $f) <(grep -v '^\*\*' build/xschem/$(basename $f)); done
```

printed no difference for any of the 13 leaves: ports, device order, sizes and every internal net name were as before, so mismatch draws and probes were unchanged. The slice's LVS against them passed in the same check (`signoff run signoff/slice.toml --only drawn`). `make sim` took 12.9 minutes and 48 core minutes on the working tree before that commit, with other work beside it.

