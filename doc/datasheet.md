# KERSA 64 x 4 SRAM macro, datasheet

KERSA is a 256-bit SRAM macro of 64 words by 4 bits on IHP SG13G2, with its own 6T array, for a low-power microcontroller. It runs at 100 MHz from a 400 MHz phase clock, from 1.08 to 1.32 V over -40 to 105 C, and uses sg13_lv devices only. Its bitlines rest at half VDD: during equalize a complementary pass gate shorts BL to BLB and a weak restore pair ties both to VREF, a half-VDD reference held by a 2.4 pF MIM reservoir over the array. A read moves the low bitline from mid-rail, and a clocked latch senses the split through switches that open before it fires.

Every figure below names the run that made it and says where it comes from: the timed model, the schematic, or the extracted layout of the drawn slice (one output bit's periphery, with the rest of the macro from its schematic). CI run R6 is `bash .ci/run` with an empty HOME on a clean clone of commit 9905f7e, described under the results table.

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
| VREF | in | half-VDD reference; the benches feed it through 5 kOhm |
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

CLK4 splits every 10 ns access into four 2.5 ns phases, P0 to P3. The command on CE, WE, A and DIN is registered at the CLK4 edge that opens P3 of the cycle before, so the address decodes during the equalize, and the access starts at the next edge, the access edge, which CYC marks. The command must be stable around that edge (the flow's input constraint puts it 1.25 ns after the edge before).

```
 CLK4      _|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_
 phase      | P3    | P0    | P1    | P2    | P3
 command   =X== registered here
 EQ        ~~~~~~~~~\_______________________/~~~~~
 WLEN      _________/~~~~~~~\_______________________   read
 SE        _________/~~~~~~~\_______________________   read, falls 2.5 ns after the edge
 LE        _________________/~~~~~~~~~~~~~~~\_______   read, after SE's line has fallen
 OLE       ___________________/~~~~~~~\_____________   read, after LE
 DOUT      =========================X=========== valid by 5.0 ns after the edge
 WLEN, WEN _________/~~~~~~~~~~~~~~~\_______________   write
           access edge ^        ^ 2.5 ns       ^ 5.0 ns
```

A read's word line opens in P0 once EQ has fallen. The addressed cell takes its low bitline toward ground, and SE's fall at the end of P0 isolates the split on the sense latch. LE then fires the latch, OLE opens the output latch, and DOUT follows. Times of a read at each corner, from the clock edge, in the model bench of run R6 (extracted slice, nominal; the transistor read of the same bench in brackets):

| Corner | WL at 50% (ns) | SE line falls (ns) | LE rises (ns) | DOUT valid, model (transistors) (ns) | SE fall to DOUT, model (transistors) (ns) | Write margin, model (ns) | Energy a read, a write (pJ) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.14 | 3.25 | 3.52 | 4.226 (4.217) | 0.974 (0.966) | 1.22 | 4.45, 3.71 |
| ss, 1.08 V, -40 C | 1.43 | 3.36 | 3.74 | 4.860 (4.848) | 1.497 (1.485) | 0.90 | 3.25, 2.61 |
| ff, 1.32 V, 105 C | 1.00 | 3.20 | 3.41 | 3.902 (3.904) | 0.707 (0.708) | 1.33 | 6.21, 5.62 |
| sf, 1.08 V, -40 C | 1.28 | 3.31 | 3.61 | 4.538 (4.529) | 1.232 (1.224) | 1.05 | 3.42, 2.77 |
| fs, 1.08 V, 105 C | 1.31 | 3.31 | 3.67 | 4.549 (4.541) | 1.236 (1.226) | 1.03 | 3.66, 3.10 |

DOUT is valid where it crosses 20% of VDD for a 0 and 80% for a 1, the slower of a read of 0 and a read of 1, each after opposite data. The model (`model/kersa_macro.sv`) takes its delays, the cell's read current, the column's capacitance, the latch's regeneration and each block's supply charge from block runs at the corner, in the model bench (`benches/model.tcl`), and the transistor read beside it is the mc bench's path without mismatch. Their access times agree within 0.26% at every corner and their delays from SE's fall to DOUT within 1.6%. The model's energy is the block runs' supply charge times VDD. At tt its mean of a read and a write, 4.08 pJ, is about 40% above the 2.9 pJ a cycle that the macro and the sequencer's output buffers draw (218.3 uA for the macro in the power bench, 24.4 uA for the buffers in the power split bench on commit e13b6b8, at 1.2 V and 100 MHz), mostly in the control block run: that run carries the mc bench's estimate of the control lines' load, which holds the twelve equalizers outside the slice both as devices and inside the capacitance that stands for three slices (`doc/failures.md`). The access time in the mismatch samples of the mc bench, over 100 samples at each temperature, is in the results table.

A write holds the word line and the write driver through P0 and P1. The cell flips 1.28 ns after the access edge at tt (model) and 1.63 to 1.73 ns after it on average at ss (mc bench, 100 samples at each temperature), inside the 2.5 ns that the write margin row counts to.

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

The sequencer resets asynchronously: RST_N low holds EQ on, every other window off and the command registers empty, and after its release the first CLK4 edge opens P3 and the second is the first access edge. The macro itself has no reset. Nothing clears the output latch, so **DOUT is undefined after power-up and after a reset until the first complete read** that follows it. A reset that cuts a write before the cell flips leaves that word undefined until it is written again. The reset test of run R6 (Icarus, with the model on its default parameters, the model bench's figures at tt in R6) asserts RST_N in each phase of a read, of a write and of standby and found no unknown sequencer output after reset and no unknown DOUT after the first complete read.

## Results

CI run R6, from sign-off's table of that run (`spec/table.md`). The source column says what was simulated: "extracted slice" means that the bench simulated the Magic extraction of the drawn slice (it printed slice_extracted, 1), with the rest of the macro from its schematic. Sign-off's own status words say "on the schematic" for these as well, because the other cells have no layout. Where a row holds at several points the worst figure is given, with the range in brackets.

| Row | Limit | Figure | Where | Samples | Source | Status |
|---|---|---|---|---|---|---|
| read_margin | sigma/mean at most 0.2222 | 0.024976 (0.014197 to 0.024976) | ss, 1.08 V, 105 C | 100 at each of -40 and 105 C | extracted slice | met |
| read_margin_mean | at least 0 mV | 430.64 mV (430.64 to 456.26) | ss, 105 C | 100 at each temperature | extracted slice | met |
| access_time | at most 5.0 ns | 4.9615 ns (4.8094 to 4.9615) | ss, 105 C, sample 27 | 100 at each temperature | extracted slice | met |
| write_margin | sigma/mean at most 0.2222 | 0.025369 (0.017065 to 0.025369) | ss, 105 C | 100 at each temperature | extracted slice | met |
| write_margin_mean | at least 0 ns | 0.76684 ns (0.76684 to 0.8696) | ss, 105 C | 100 at each temperature | extracted slice | met |
| read_noise_margin | sigma/mean at most 0.2222 | 0.1344 (0.054039 to 0.1344) | fs | 100 at each corner | schematic, the cell alone | met |
| read_noise_margin_mean | at least 0 mV | 106.15 mV (106.15 to 204.8) | fs | 100 at each corner | schematic, the cell alone | met |
| equalized_level | 0.35 to 0.65 VDD | 0.38905 VDD (0.38905 to 0.40384) | fs | nominal, every corner | extracted slice | met |
| march_typical | 512 bits | 512 | tt | nominal | extracted slice | met |
| march | 512 bits | 512 at every corner | tt, ss, ff, sf, fs | nominal | extracted slice | met |
| supply_current | at most 400 uA | 397.40 uA | tt | nominal | extracted slice, with the sequencer's transistor netlist | met |
| standby_current (stretch) | at most 1 uA | 3.6467 uA | ff | nominal | extracted slice | missed, gates nothing |
| low_supply_read (stretch) | at least 1 pass | 0 | ss, 1.0 V, 27 C | nominal | extracted slice | missed, gates nothing |
| model_access | at most 10% | 0.252% (0.044 to 0.252) | ss | nominal, every corner | model against transistors, extracted slice | met |
| logic_bench | 0 failures | 0 | tt | 1,725 reads and 4,259 cycles checked | sequencer RTL and model in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | tt | 12 resets, 73 checks | sequencer RTL and model in Icarus | met |
| flow_routing | 0 violations | 0 | slow and fast | one flow | routed sequencer | met |
| flow_slack_slow | at least 0 ns | 0.133 ns | slow, 1.08 V, 125 C, 5% derate | one flow | routed sequencer | met |
| flow_slack_fast | at least 0 ns | 0.117 ns | fast, 1.32 V, -40 C, 5% derate | one flow | routed sequencer | met |
| read_margin_one | sigma/mean at most 0.2222 | 0.024799 (0.016718 to 0.024799) | ss, 105 C | 100 at each temperature | extracted slice | met |
| read_margin_one_mean | at least 0 mV | 426.57 mV (426.57 to 447.82) | ss, 105 C | 100 at each temperature | extracted slice | met |
| equalize_residual | at most 10 mV | 6.1395 mV (1.4595 to 6.1395) | ss, -40 C, sample 67 | 100 at each temperature | extracted slice | met |
| eq_wl_gap | at least 0 ns | 0.17052 ns (0.17052 to 0.3471) | ff | nominal, every corner | extracted slice | met |
| eq_wl_gap_access | at least 0 ns | 0.31092 ns (0.31092 to 0.34918) | ss, -40 C, sample 68 | 100 at each temperature | extracted slice | met |
| model_se_to_dout | at most 10% | 1.501% (0.359 to 1.501) | ss | nominal, every corner | model against transistors, extracted slice | met |
| model_access_limit | at most 5.0 ns | 4.8597 ns (3.902 to 4.8597) | ss | nominal, every corner | model | met |
| slice_extracted_mc, _drift, _march, _power, _standby, _model | 1 | 1 in every run | every run of each bench | all | extracted slice | met |
| slice: equalize_residual | at most 10 mV | 3.1173 mV (2.3673 to 3.1173) | ss, of tt, ss and ff | nominal | extracted slice alone | met |
| slice: write_swing | at least 0.9 VDD | 0.99978 VDD (0.99978 to 0.99997) | ff, of tt, ss and ff | nominal | extracted slice alone | met |

The logic bench and the reset test run the sequencer's RTL with the model on its default parameters, which are the model bench's figures at tt in R6 typed into `model/kersa_macro.sv`. The logic bench writes the checkerboard and its inverse to all 64 words and reads them back, then runs 4,000 operations of a fixed-seed random mix of reads, writes and standby cycles; it samples DOUT 5.0 ns after each access edge against a plain array and checks every window in the middle of every phase against the cycle table.

R6 ended in SIGNOFF PASS for both configurations. Its planted faults were all caught: the cell's pull-ups at minimum width (read_noise_margin), the NOR drivers' pull-up stack at a single driver's width (model_access_limit, with the model's access at 5.25 ns at ss), EQ's standby term left out of the sequencer (logic_bench), and a via left out of the drawn slice (LVS). The two stretch rows are missed and gate nothing; they stand in the pending list with their figures.

## Currents

| Figure | Value | Conditions | Run |
|---|---|---|---|
| Supply current, alternating reads and writes at 100 MHz | 397.40 uA | tt, 1.2 V, 27 C, bench clock excluded | power bench, R6, extracted slice |
| of it, the macro | 218.34 uA | same | power bench, R6 |
| of it, the sequencer and its output buffers | 179.06 uA | same, the sequencer's synthesised netlist on sg13g2_stdcell at transistor level | power bench, R6 |
| VREF, average | 5.06 uA | same, from the 5 kOhm reference | power bench, R6 |
| Standby, CE low and CLK4 stopped | 3.65 uA | ff, 1.32 V, 105 C | standby bench, R6, extracted slice |

Within the macro, the control drivers take 178.0 uA, the four slices 23.7, the row decoder and word lines 8.9 and the array 7.8 (power split bench, `make power-split`, tt, extracted slice, commit e13b6b8, before the sequencer's command registers moved to the clock gate, which changed the macro's current by 0.04 uA). The control drivers charge the EQ, SE, LE, RST, OLE, WEN and column-select lines with the gates and wires of four slices and sixteen equalizers every cycle; the bitline charge that a read takes comes back through VREF, not VDD.

## Crossings

Each block's shortest bench was also run once, nominal, at the crossings that the ranges allow: ss at 1.32 V and -40 C, ff at 1.08 V and 105 C, sf at 1.32 V and -40 C, fs at 1.32 V and 105 C, and ss and ff with the resistors and MIM capacitors at the other end (`make crossings`, extracted slice; the mc figures on commit e13b6b8, the others on 559a03e; `doc/crossings.md`). Every read was correct, access was 3.90 to 4.85 ns, write margin 0.87 to 1.32 ns, the read noise margin 163 to 262 mV and the equalized level within the row's 0.35 to 0.65 VDD. The drift bench was not run again at the crossings after the control bus was added to the load estimate.

## Layout

One output bit's slice is drawn in Magic: four equalizers, the column mux, the write driver, the sense amplifier and the output stage, four column pitches of 3.2 um wide. It measures 12.8 x 60.35 um, 772.5 um2, and passes the kit's DRC deck and LVS in run R6.

![The drawn slice](kersa_slice_layout.png)

## Curves

DOUT in the march at typical (run R6, extracted slice): the checkerboard and its inverse on all 64 words, rows 0 to 3 shown.

![DOUT of the march at tt](march_dout_tt.png)

The worst butterfly of the cell, at the corner with the least mean read noise margin (run R6, schematic, the cell alone):

![Worst butterfly](butterfly_worst.png)

Read margin (split less offset, read of 0) over the 100 mismatch samples at ss, 1.08 V, at both temperatures (run R6, extracted slice):

![Read margin histogram](read_margin_hist.png)

Access time against supply and temperature at tt and ss (`make curves` on commit 0f98254, mc bench, nominal, extracted slice):

![Access against supply](access_curves.png)

## Schematics

The sense amplifier and the equalizer, from xschem's own SVG export (`make schematic-png`):

![Sense amplifier](kersa_sa.png)

![Equalizer](kersa_eq.png)
