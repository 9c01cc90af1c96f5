# KERSA 64 x 4 SRAM macro, datasheet

KERSA is a 256-bit SRAM macro of 64 words by 4 bits on IHP SG13G2, with its own 6T array, for a low-power microcontroller. It runs at 100 MHz from a 400 MHz phase clock, from 1.08 to 1.32 V over -40 to 105 C, and uses sg13_lv devices only. Its bitlines rest at half VDD: during equalize a complementary pass gate shorts BL to BLB and a weak restore pair ties both to VREF, a half-VDD reference held by a 2.4 pF MIM reservoir over the array. The figures hold for a VREF source impedance of at most 5 kOhm, and a weaker reference lets the equalized level fall below the specification's 0.35 VDD after back-to-back reads at ss. A read moves the low bitline from mid-rail, and a clocked latch senses the split through switches that open before it fires.

Every figure below names the run that made it and says where it comes from: the timed model, the schematic, or the extracted layout of the drawn slice (one output bit's periphery, with the rest of the macro from its schematic). CI run R12 is `bash .ci/run` with an empty HOME on a clean clone of commit 0e11fc2, described under the results table; some figures come from the earlier run R7 and say so.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK4 | in | 400 MHz phase clock; an access takes four periods |
| RST_N | in | asynchronous reset, active low; holds EQ on and every other window off |
| CE | in | access enable, taken once a cycle; low is standby, and CLK4 may then stop |
| WE | in | write when high, read when low |
| A[5:0] | in | word address: A[5:2] selects the row, A[1:0] the column of each bit's four |
| DIN[3:0] | in | write data |
| DOUT[3:0] | out | read data, held from one read to the next |
| CYC | out | access marker: high for the phase that spans each access edge, so the CLK4 rising edge at which CYC is high opens P0 |
| VREF | in | half-VDD reference, with a source impedance of at most 5 kOhm |
| VDD, VSS | supply | 1.08 to 1.32 V |

Inside, the sequencer (kersa_seq) drives the array periphery with these windows, each through a kit buffer. Each window is decoded from a Gray phase count that moves on CLK4's falling edge, so it reaches the macro close to the rising edge that opens its phase:

| Signal | Active | Job |
|---|---|---|
| EQ | P3, and every phase of standby | bitline equalize and restore to VREF, sense latch reset |
| WLEN | P0 of a read, P0 and P1 of a write | word line enable, gated in kersa_ctrl by EQ's own line |
| SE | P0 of a read | sense amplifier samples DL and DLB |
| SAEN | P1 and P2 of a read | lets LE fire once SE has fallen |
| OLE | P1 of a read | opens the output latch, after LE |
| WEN | P0 and P1 of a write | write driver |
| CYC | P0 | marks the access edge, also a pin |
| RA[3:0], CA[1:0], D[3:0] | from P3 of the cycle before | registered row, column and data; the macro holds the row while WLEN is high and the column and data while WEN is high |

## Operation

CLK4 splits every 10 ns access into four 2.5 ns phases, P0 to P3, at its rising edges. The command on CE, WE, A and DIN is registered at the rising edge that opens P3 of the cycle before, so the address decodes during the equalize, and the access starts at the next rising edge, the access edge, at which CYC is high. The sequencer's phase count moves on the falling edge half a phase earlier, so each window reaches the macro close to the rising edge that opens its phase. The pin timing below gives the command's setup and hold.

```
 CLK4      _|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_
 phase      | P3    | P0    | P1    | P2    | P3
 command   =X== registered here
 CYC       _____/~~~~~~~\___________________________   pin, high over the access edge
 EQ        ~~~~~~~~~\_______________________/~~~~~
 WLEN      _________/~~~~~~~\_______________________   read
 SE        _________/~~~~~~~\_______________________   read, falls near 2.5 ns after the edge
 LE        _________________/~~~~~~~~~~~~~~~\_______   read, after SE's line has fallen
 OLE       ___________________/~~~~~~~\_____________   read, after LE
 DOUT      =====================X=============== valid by 4.1 ns at ss
 WLEN, WEN _________/~~~~~~~~~~~~~~~\_______________   write
           access edge ^        ^ 2.5 ns       ^ 5.0 ns
```

A read's word line opens in P0 once EQ has fallen. The addressed cell takes its low bitline toward ground, and SE's fall at the end of P0 isolates the split on the sense latch. LE then fires the latch, OLE opens the output latch, and DOUT follows. Times of a read at each corner, from the access edge at the CLK4 pin, in the model bench of run R12 (extracted slice, nominal; the transistor read of the same bench in brackets). The WL, SE and LE columns are R7's, whose block runs stepped 5 ps; at the 10 ps of R12 the model's times moved by 1.3 ps at most. The model bench puts the sequencer's windows out 0.85 ns after the falling edge, the flow's slow bound, at every corner but ff, where it takes 0.15 ns, under the flow's earliest window at its fast corner, so the ff row gives the earliest DOUT that a user's capturing register sees:

| Corner | WL at 50% (ns) | SE line falls (ns) | LE rises (ns) | DOUT valid, model (transistors) (ns) | DOUT valid, earlier read, transistors (ns) | SE fall to DOUT, model (transistors) (ns) | Write margin, model (ns) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.25 | 2.35 | 2.62 | 3.326 (3.324) | 3.186 | 0.975 (0.971) | 2.12 |
| ss, 1.08 V, -40 C | 0.54 | 2.46 | 2.84 | 3.959 (3.963) | 3.750 | 1.498 (1.493) | 1.80 |
| ff, 1.32 V, 105 C | -0.60 | 1.60 | 1.81 | 2.303 (2.308) | 2.216 | 0.707 (0.711) | 2.93 |
| sf, 1.08 V, -40 C | 0.39 | 2.41 | 2.71 | 3.638 (3.639) | 3.460 | 1.233 (1.230) | 1.94 |
| fs, 1.08 V, 105 C | 0.42 | 2.41 | 2.77 | 3.649 (3.658) | 3.504 | 1.236 (1.233) | 1.93 |

DOUT is valid where it crosses 20% of VDD for a 0 and 80% for a 1, the slower of a read of 0 and a read of 1, each after opposite data; the earlier-read column is the earlier of the two reads' crossings, with DOUT loaded by a kit flip-flop's D input and 10 fF. At ff the word line opens 0.6 ns before the access edge, as the windows come early there, on an address registered 2.5 ns before it. The model (`model/kersa_macro.sv`) takes its delays, the cell's read current, the column's capacitance, the latch's regeneration and each block's supply charge from block runs at the corner, in the model bench (`benches/model.tcl`), and the transistor read beside it is the mc bench's path without mismatch. Their access times agree within 0.25% at every corner and their delays from SE's fall to DOUT within 1.0%. The access time in the mismatch samples of the mc bench, over 100 samples at each temperature, is in the results table.

The whole macro draws 344.3 uA at tt under alternating reads and writes (power bench, R12), 4.13 pJ an access at 1.2 V and 100 MHz, with the routed sequencer and its clock tree. The model's energy of a read and of a write (4.47 and 3.75 pJ at tt in R12) is not yet a figure to use: its control run counts the twelve equalizers outside the slice and the row decoder twice and leaves out the sequencer's cells (`signoff/pending`).

A write holds the word line and the write driver through P0 and P1. The cell flips 0.38 ns after the access edge at tt (model) and 0.74 to 0.84 ns after it on average at ss (mc bench, R12, 100 samples at each temperature), well inside the 2.5 ns that the write margin row counts to.

Every time here counts from the CLK4 pin. The routed sequencer puts its windows out 0.763 ns after CLK4's falling edge at most, at the flow's slow corner with the 5% derate, and the flow holds them to 0.85 ns, the delay at which the benches' co-simulated sequencer puts them out at every corner (at 1.0 V, 0.90 ns from a transistor run of the routed netlist). RA, CA and D settle 1.2 ns after the rising edge that opens P3 at most, at the flow's slow corner, and the word line opens about 2.5 ns after that edge.

## Pin timing

From the routed sequencer at the flow's slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C), each with the 5% derate, as the flow bench prints them (CI run R7). Setup and recovery count before the clock edge, hold and removal after it; a negative figure moves the window to the other side of the edge.

| Pin | Figure | Slow (ns) | Fast (ns) |
|---|---|---|---|
| A[5:0] | setup, hold to the rising edge that opens P3 | -0.108, 0.313 | -0.052, 0.133 |
| DIN[3:0] | setup, hold | -0.109, 0.312 | -0.053, 0.132 |
| WE | setup, hold | -0.115, 0.313 | -0.055, 0.133 |
| CE | setup, hold | -0.110, 0.308 | -0.053, 0.131 |
| RST_N | recovery, removal to a falling edge (phase count) | 0.646, -0.559 | 0.273, -0.235 |
| RST_N | recovery, removal to a rising edge (command registers) | 0.287, -0.026 | 0.122, 0.000 |
| CLK4 | least low time | 0.765 | 0.326 |
| DOUT[3:0] | delay from the access edge, see the read table | | |

The command registers take their clock from CLK4 through the kit's clock gate and a small tree behind it, about 0.4 ns later than the pin at slow. The inputs may therefore arrive up to 0.1 ns after the edge, but must be held 0.31 ns after it at slow, about 0.3 ns longer than a register on the pin's own clock would need. The benches change the command 1.25 ns after the rising edge in the middle of P1 and release RST_N 0.625 ns after a falling edge. CLK4's least low time covers the path from the phase count, moved by the falling edge, to the clock gate's enable before the next rising edge. The least high time is set by the kit cells' minimum pulse widths, which the flow bench does not print; at 400 MHz with an even duty cycle both halves are 1.25 ns.

| Input | Load at slow (fF) | Load at fast (fF) |
|---|---|---|
| CLK4 | 17.2 | 18.6 |
| A[5:0] | 5.4 | 5.7 |
| DIN[3:0] | 5.6 | 6.0 |
| WE | 6.3 | 6.6 |
| CE | 5.6 | 5.9 |
| RST_N | 5.7 | 6.0 |

Each load is the pin capacitance of the input's first cell and its routed wire, the larger of each bus's bits. CLK4 drives the two phase count inverters and the clock gate directly, with no tree.

CLK4 may stop, high or low, once a command with CE low has been registered at the rising edge that opens P3: from then on EQ is on, every other window is off and DOUT holds, whatever the phase count. It may restart at any time. The count goes on from where it stopped, the next command is registered when the count next reaches P3, and CYC shows the access edge that follows.

## Reset and power-up

The sequencer resets asynchronously: RST_N low holds EQ on, every other window off and the command registers empty, and it parks the phase count in P3. After the release the first rising edge registers the next command, and the access edge follows once the count has moved into P0; CYC marks it. The macro itself has no reset. Nothing clears the output latch, so **DOUT is undefined after power-up and after a reset until the first complete read** that follows it. A reset that cuts a write before the cell flips leaves that word undefined until it is written again. The macro holds its row while WLEN is high and its column and data while WEN is high, so the cleared address and data reach the decoder and the write driver only after the word line and the driver have closed. The reset_write bench of run R12 cuts a write in P0 and in P1, 0.6 ns after and 0.1 ns before a CLK4 edge, with the routed sequencer on transistors, at every corner: the unaddressed word lines rose at most 0.0034 VDD, no unaddressed cell moved more than 0.0461 VDD from its rail, and every cut write left its cell at a rail. The reset test of run R12 (Icarus, with the model on its default parameters) asserts RST_N in each phase of a read, of a write and of standby and found no unknown sequencer output after reset and no unknown DOUT after the first complete read.

## Results

CI run R12, from sign-off's table of that run (`spec/table.md`). The netlist column says what was simulated: "extracted slice" means that the bench simulated the Magic extraction of the drawn slice (it printed slice_extracted, 1), with the rest of the macro from its schematic. Sign-off's own status words say "on the schematic" for these as well, because the other cells have no layout. Where a row holds at several points the worst figure is given, with the range in brackets.

| Row | Limit | Figure | Conditions | Netlist | Status |
|---|---|---|---|---|---|
| read_margin | max 0.2222 sigma/mean | 0.03116 (0.017105 to 0.03116) | ss temp=105, 100 samples at each of -40 and 105 C | extracted slice | met |
| read_margin_mean | min 0 mV | 428.16 mV (428.16 to 455.86) | ss temp=105, mean of 100 samples | extracted slice | met |
| access_time | max 5 ns | 4.0804 ns (3.9162 to 4.0804) | ss temp=105 sample 28, from the CLK4 pin | extracted slice | met |
| access_time_margin | max 4.5 ns | 4.0804 ns | same | extracted slice | met |
| write_margin | max 0.2222 sigma/mean | 0.01295 (0.0088272 to 0.01295) | ss temp=105, 100 samples at each temperature | extracted slice | met |
| write_margin_mean | min 0 ns | 1.6646 ns (1.6646 to 1.76) | ss temp=105, mean of 100 samples | extracted slice | met |
| read_noise_margin | max 0.2222 sigma/mean | 0.1344 (0.054039 to 0.1344) | fs, the worst of five corners, 100 samples each | schematic (the cell alone) | met |
| read_noise_margin_mean | min 0 mV | 106.15 mV (106.15 to 204.8) | fs, the least of five corners | schematic (the cell alone) | met |
| equalized_level | min 0.35, max 0.65 VDD | 0.38975 VDD (0.38975 to 0.40502) | fs, the farthest from half of five corners, after reads 1 to 100 | extracted slice | met |
| march_typical, march | 512 bits | 512 bits at each corner | tt, ss, ff, sf, fs | extracted slice | met |
| supply_current | max 400 uA | 344.31 uA | tt; macro 214.46, sequencer cells and output buffers 110.52, clock tree 19.34, VREF 5.18 beside them | extracted slice, routed sequencer | met |
| supply_current_margin | max 360 uA | 344.31 uA | same | extracted slice, routed sequencer | met |
| standby_current (stretch) | max 1 uA | 3.7055 uA | ff, CE low and CLK4 stopped | extracted slice, routed sequencer | missed (stretch) |
| low_supply_read (stretch) | min 1 pass | 1 pass | ss temp=27 vdd=1.0, the sequencer's 1.0 V delay | extracted slice | met |
| model_access | max 10 % | 0.247 % (0.041 to 0.247) | ss, the worst of five corners | model against transistors, extracted slice | met |
| model_se_to_dout | max 10 % | 0.977 % (0.351 to 0.977) | ss, the worst of five corners | model against transistors, extracted slice | met |
| model_access_limit, model_access_margin | max 5.0 and 4.5 ns | 3.9594 ns (2.3033 to 3.9594) | ss, the worst of five corners | model | met |
| logic_bench | max 0 count | 0 failures in 1,725 reads and 4,259 cycles | tt | RTL and model in Icarus | met |
| logic_reset | max 0 count | 0 unknown outputs in 12 resets | tt | RTL and model in Icarus | met |
| flow_routing | max 0 count | 0 | the flow's slow and fast corners | routed sequencer | met |
| flow_slack_slow, flow_slack_fast | min 0 ns | 0.087 and 0.173 ns | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), 5% derate | routed sequencer | met |
| flow_window_delay | max 0.85 ns | 0.763 ns | slow, CLK4 pin to the slowest window | routed sequencer | met |
| flow_window_early_fast | min 0.15 ns | 0.192 ns | fast, CLK4 pin to the earliest window | routed sequencer | met |
| read_margin_one | max 0.2222 sigma/mean | 0.029998 (0.017381 to 0.029998) | ss temp=105, 100 samples at each temperature | extracted slice | met |
| read_margin_one_mean | min 0 mV | 429.46 mV (429.46 to 447.99) | ss temp=105 | extracted slice | met |
| equalize_residual | max 10 mV | 7.2098 mV (1.8702 to 7.2098) | ss temp=-40 sample 85 | extracted slice | met |
| eq_wl_gap | min 0 ns | 0.16132 ns (0.16132 to 0.33315) | ff, the least of five corners, over 101 reads | extracted slice | met |
| eq_wl_gap_access | min 0 ns | 0.30275 ns (0.30275 to 0.34424) | ss temp=-40 sample 28 | extracted slice | met |
| reset_wl_max | max 0.1 VDD | 0.0033234 VDD (0.0028867 to 0.0033234) | sf, the worst of five corners, four cut writes each | routed sequencer, schematic macro blocks, extracted slice | met |
| reset_cell_disturb | max 0.1 VDD | 0.046046 VDD (0.031447 to 0.046046) | ff | same | met |
| written_cell_rail | min 1 flag | 1 at every corner | all five corners | same | met |
| slice_extracted_mc, _drift, _march, _power, _standby, _model | min 1 flag | 1 in every run | every run of each bench | extracted slice | met |
| slice: equalize_residual, write_swing | max 10 mV, min 0.9 VDD | 3.1173 mV, 0.99978 VDD | the slice bench at tt, ss and ff | extracted slice alone | met |

The logic bench and the reset test run the sequencer's RTL with the model on its default parameters, the model bench's figures at tt in R7 typed into `model/kersa_macro.sv`. The logic bench writes the checkerboard and its inverse to all 64 words and reads them back, then runs 4,000 operations of a fixed-seed random mix of reads, writes and standby cycles; it samples DOUT 5.0 ns after each access edge against a plain array, checks every window half a phase after the edge that opens its phase against the cycle table, and counts any change of RA, CA or D within a CLK4 period of WLEN or WEN.

R12 ended in SIGNOFF PASS for both configurations. Its planted faults were all caught: the cell's pull-ups at minimum width (read_noise_margin), the NOR drivers' pull-up stack at the word-line driver's width (model_access_margin, with the model's access at 4.6451 ns at ss against 4.5, a catch margin of 0.145 ns), EQ's standby term left out of the sequencer (logic_bench, 2469 failures), and a via left out of the drawn slice (LVS). The one stretch row still missed gates nothing and stands in the pending list with its figure.

## Currents

| Figure | Value | Conditions | Run |
|---|---|---|---|
| Supply current, alternating reads and writes at 100 MHz | 344.31 uA | tt, 1.2 V, 27 C, bench clock excluded | power bench, R12, extracted slice, routed sequencer |
| of it, the macro | 214.46 uA | same | power bench, R12 |
| of it, the sequencer's cells and its output buffers | 110.52 uA | same, the routed netlist on sg13g2_stdcell at transistor level with the flow's wire loads | power bench, R12 |
| of it, the clock tree | 19.34 uA | same, the tree of the gated command clock and the phase count's inverters | power bench, R12 |
| VREF, average | 5.18 uA | same, averaged over the eight accesses after reset, from an equalized start, through 5 kOhm | power bench, R12 |
| Standby, CE low and CLK4 stopped | 3.71 uA | ff, 1.32 V, 105 C | standby bench, R12, extracted slice, routed sequencer |

CLK4 itself is driven by one sg13g2_buf_4 on the bench clock's own supply, which the row excludes, as a user's clock driver would be. Within the macro, the control drivers took 178.0 uA, the four slices 23.7, the row decoder and word lines 8.9 and the array 7.8 in the power split bench (`make power-split`, tt, extracted slice, commit e13b6b8), before the hold latches added about 7 uA. The control drivers charge the EQ, SE, LE, RST, OLE, WEN and column-select lines with the gates and wires of four slices and sixteen equalizers every cycle; the bitline charge that a read takes comes back through VREF, not VDD. The power bench starts with VREF, the reservoir and every bitline at half VDD, so the reservoir lends part of the charge of those eight accesses. In steady operation it lends none, and VREF's average current is higher than the table's figure.

## Crossings

Each block's shortest bench was also run once, nominal, at the crossings that the ranges allow: ss at 1.32 V and -40 C, ff at 1.08 V and 105 C, sf at 1.32 V and -40 C, fs at 1.32 V and 105 C, and ss and ff with the resistors and MIM capacitors at the other end (`make crossings`, extracted slice; the mc figures on commit e13b6b8, the others on 559a03e; `doc/crossings.md`). Every read was correct, access was 3.90 to 4.85 ns, write margin 0.87 to 1.32 ns, the read noise margin 163 to 262 mV and the equalized level within the row's 0.35 to 0.65 VDD. The drift bench was not run again at the crossings after the control bus was added to the load estimate, and no crossing was run again after the windows moved to the CLK4 pin and the hold latches came in; these figures count access from the bench's earlier edge.

## Layout

One output bit's slice is drawn in Magic: four equalizers, the column mux, the write driver, the sense amplifier and the output stage, four column pitches of 3.2 um wide. It measures 12.8 x 60.35 um, 772.5 um2, and passes the kit's DRC deck and LVS in run R7.

![The drawn slice](kersa_slice_layout.png)

## Curves

DOUT in the march at typical (run R7, extracted slice): the checkerboard and its inverse on all 64 words, rows 0 to 3 shown.

![DOUT of the march at tt](march_dout_tt.png)

The worst butterfly of the cell, at the corner with the least mean read noise margin (run R7, schematic, the cell alone):

![Worst butterfly](butterfly_worst.png)

Read margin (split less offset, read of 0) over the 100 mismatch samples at ss, 1.08 V, at both temperatures (run R7, extracted slice):

![Read margin histogram](read_margin_hist.png)

Access time against supply and temperature at tt and ss (`make curves` on commit 0f98254, mc bench, nominal, extracted slice), counted from the bench's edge with the windows 0.5 ns after it, before they moved to the CLK4 pin; not run again in this landing:

![Access against supply](access_curves.png)

## Schematics

The sense amplifier and the equalizer, from xschem's own SVG export (`make schematic-png`):

![Sense amplifier](kersa_sa.png)

![Equalizer](kersa_eq.png)
