# KERSA

KERSA is the read and write periphery, with its own 6T array, of a 256-bit SRAM macro (64 words of 4 bits) on IHP SG13G2. It uses sg13_lv devices only and runs at 100 MHz from 1.08 to 1.32 V over -40 to 105 C. Its bitlines rest at half VDD rather than at the supply. During equalize a complementary pass gate shorts BL to BLB and a weak restore pair ties both to VREF, a half-VDD bench reference fed through 5 kOhm into an on-macro reservoir. A read then only has to move one bitline of each pair by a few hundred millivolts from mid-rail, and the cell never sees a bitline at the supply. Its main figure is read yield at 1.08 V, given as read margin in sigma.

One output bit's slice (four equalizers, the column mux, the write driver, the sense amplifier and the output stage) is drawn in Magic and signed off as a block of its own. Every bench that holds a slice simulates its extraction, and the rest of the macro is simulated from its schematic (xschem leaf cells, hand-written SPICE above them). Each figure below says which.

## Block diagram

```
             CLK4 RST_N CE WE A[5:0] DIN[3:0]
                          |
                  +---------------+   EQ WLEN SE SAEN OLE WEN RA CA D
                  |   kersa_seq   |------------------------------+
                  |               |---> CYC                      |
                  | (SystemVerilog)|   (each through sg13g2_buf_2) |
                  +---------------+                              |
                                                                 v
   +-------------+   WL[15:0]   +----------------------+   +------------+
   | kersa_rowdec|------------->|  16 x 16 kersa_cell  |   | kersa_ctrl |
   +-------------+              +----------------------+   +------------+
                                 | BL/BLB, 4 columns a bit       | EQ SE LE OLE WEN CS
                                 v                               |
            +-------------------------------------------------+  |
   VREF --->| kersa_slice x 4                                 |<-+
   (2.4 pF  |  kersa_eq x 4 -> kersa_colmux -> kersa_sa        |
   reservoir|  kersa_wdrv (D)              -> kersa_dout -> DOUT[b]
   over the +-------------------------------------------------+
   array)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK4 | in | 400 MHz phase clock of the sequencer; an access takes four CLK4 periods |
| RST_N | in | asynchronous reset, low holds EQ on and every window off |
| CE | in | access enable, registered once a cycle; low gives standby and the clock may stop |
| WE | in | write when high, read when low |
| A[5:0] | in | word address, A[5:2] row and A[1:0] column |
| DIN[3:0] | in | write data |
| DOUT[3:0] | out | read data, held from the read until the next read; undefined after power-up or reset until the first complete read |
| CYC | out | access marker, high for the phase that spans each access edge: the CLK4 rising edge at which CYC is high opens P0 |
| VREF | in | half-VDD reference, with a source impedance of at most 5 kOhm |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Cycle

The sequencer splits every 10 ns access into four 2.5 ns phases at CLK4's rising edges. Its two-bit Gray phase count moves on the falling edge half a phase earlier, and the windows are decoded from the count and the command, so they reach the macro close to the rising edges that open their phases. Every clock-referenced figure counts from the CLK4 pin: the flow holds the routed windows to 0.85 ns after the falling edge at the pin at its slow corner, and the benches put the co-simulated windows out at that delay. The command registers load once a cycle, at the rising edge that opens P3, from CLK4 through the kit's clock gate sg13g2_lgcp_1, so every register is timed from CLK4 and only the count and the gate run at 400 MHz.

| Phase | Read | Write |
|---|---|---|
| P3 of the previous access | EQ on, SA latch reset, inputs registered | same |
| P0 | WL on, SE samples DL/DLB | WL on, WEN on |
| P1 | SE has fallen near 2.5 ns, LE fires the latch, OLE opens the output latch | WL on, WEN on |
| P2 | latch holds, DOUT held | idle |

The macro holds its decoded row while WLEN is high, and its column select and write data while WEN is high, in latches that open a gate stage after their window falls. A reset clears the sequencer's windows and its address and data registers in one step, and the held lines keep the change away from an open word line or write driver.

LE comes from a NOR of the SE line itself, so it rises only after both sample switches are open. OLE follows LE through gates, and the output inverters of kersa_dout conduct only while LE is high, so SA nodes resting near mid-rail in standby draw no current. Between reads, with LE low and OLE closed, weak pull-downs clear both inverter outputs, so the last read's data cannot kick the sense nodes when the next read fires.

The word line rises only once EQ has fallen. kersa_ctrl drives WLEN as a NOR of the EQ line itself and the complement of the sequencer's WLEN, and WLEN gates the 16 row gates directly, so the address decodes during equalize and two stages lie between WLEN and the word line. EQ falls through one fall-skewed driver a slice. The equalize therefore ends where EQ falls, and the cell never fights the pass gate or the restore pair.

## Results

Figures from CI run R12, described under the table, one run each unless the row names samples. Every clock-referenced figure counts from the CLK4 pin, and the supply current includes the routed sequencer with its clock tree. Where a row holds at several corners, temperatures or samples, the figure is the worst and the brackets give the range. The netlist column says what was simulated: "extracted slice" means the bench simulated the Magic extraction of the drawn slice (every such bench printed slice_extracted, 1), with the rest of the macro from its schematic; sign-off's own status words say "on the schematic" for these as well, because the other cells have no layout.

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
| reset_write_ran | min 1 flag | 1 at every corner | the written row's word line opened in every run | same | met |
| slice_extracted_mc, _drift, _march, _power, _standby, _model | min 1 flag | 1 in every run | every run of each bench | extracted slice | met |
| slice: equalize_residual, write_swing | max 10 mV, min 0.9 VDD | 3.1173 mV, 0.99978 VDD | the slice bench at tt, ss and ff | extracted slice alone | met |

R12 is `bash .ci/run` with an empty HOME on a clean clone of commit 0e11fc2 ("March on the trapezoidal rule at reltol 7e-3, ..."), in the folder `/tmp/Kersa.R12`, whose name has capitals, on 2026-12-26 on this machine. It ran `make test`: 180 tcltest tests passed; `signoff run signoff/slice.toml` ended in SIGNOFF PASS (DRC, LVS, extraction, the slice's rows, and the planted layout fault latch_sn_via caught); and `signoff run signoff/kersa.toml` made every figure above, 39 of 39 rows, and ended in SIGNOFF PASS with its three planted faults caught: cell_min_pullup by read_noise_margin, nor_stack_width by model_access_margin (4.6451 ns at ss against 4.5, a catch margin of 0.145 ns) and seq_standby_eq by logic_bench (2469 failures). The one stretch row still missed gates nothing. `make test` took 42 minutes and 310.0 core minutes, inside the 75 minutes and 400 core minutes that CI is held to here, against 55 and 402.9 for R11 and 80 and 563 for R8, the last run before the benches' tolerances were traded. Most of the drop from R11 is the machine's speed on the day rather than the last trades: mc, which no trade since R11 touched, took 78.4 core minutes against 103.4. Every figure is R11's to the last digit except the two reset_write rows, and each figure's shift from R8 lies inside a tenth of its margin; the trades, the shifts and the CPU of each bench are in `doc/benchmark.md`.

Run R13, the same command in `/tmp/Kersa.R13` on 2026-12-27 on commit 702c93b, which changed documents only, ended in SIGNOFF PASS for both configurations with every figure of R12 to the last digit and the same three faults caught. It took 85 minutes and 629.1 core minutes, over the 75 minutes and 400 core minutes that CI is held to here, because every bench took 1.6 to 2.5 times R12's CPU for the same decks on the day's machine. Its longest march and drift runs took 0.35 and 0.36 of their time-outs, over the third that the benches are kept to (`signoff/pending`).

The drift bench prints the equalized level before the first read and after the 100th beside the row's figure: 0.472 and 0.393 VDD at tt, 0.485 and 0.391 at ss, 0.471 and 0.405 at ff, 0.491 and 0.394 at sf, and 0.459 and 0.395 at fs.

The DOUT plot of the march at typical (run R7, rows 0 to 3, extracted slice, `make plots`):

![DOUT of the march at tt](doc/march_dout_tt.png)

## Against the plan's budgets

The plan's read budget at ss, 1.08 V, over the 100 samples of each temperature of run R12 (extracted slice), and its other budgets, from R12 as well.

| Term | Budget | Figure | Status |
|---|---|---|---|
| Bitline split at SE fall, at the SA input | mean >= 300 mV, sigma <= 20 mV | read of 0: 456.7 mV mean, 5.8 mV sigma at -40 C; 432.8 mV, 7.4 mV at 105 C | met |
| Sense offset, with switch injection | sigma <= 10 mV, mean within 2 mV | -0.8 mV mean, 4.9 mV sigma at -40 C; -4.7 mV, 10.9 mV at 105 C, searched to 3 mV | met at -40 C; at 105 C sigma missed by 0.9 mV, mean by 2.7 mV |
| Equalize residual after an opposite write | <= 10 mV | 7.2 mV at worst in mc; 3.1 mV in the slice bench | met |
| Margin, mean over sigma | >= 12 | read of 0: 58.5 at -40 C, 32.1 at 105 C; read of 1: 57.5 and 33.3 | met |
| Common-mode loss a read | <= 0.25 V | not taken as a figure; drift prints the level before every read | not measured |
| Equalized level after 100 reads | 0.42 to 0.58 VDD | 0.390 (fs) to 0.405 (ff) VDD, the least over the equalizes after reads 1 to 100 (row: 0.35 to 0.65) | missed at the low end by up to 0.03 VDD |
| VREF average current | <= 15 uA | 5.2 uA at tt in the power bench, averaged over the eight accesses after reset, from an equalized start | met over that window, in which the reservoir lends part of the charge. Steady operation draws more, and no bench takes it |
| DOUT valid after the CLK4 pin's edge, ss | by 4.25 ns | 3.92 to 4.08 ns over the 200 samples | met |
| Write flip after the CLK4 pin's edge, ss | by 1.75 ns, sigma near 0.05 ns | 0.74 mean at -40 C, 0.84 mean at 105 C, 0.89 at worst; sigma 0.016 and 0.022 ns | met |
| Read noise margin | mean >= 6 sigma at every corner | fs least: 106.1 mV mean, 14.3 mV sigma, 7.4 sigma (schematic, the cell alone) | met |
| Supply current, tt, sum | <= 360 uA | 344.3 uA | met |
| Supply current, tt, macro | <= 200 uA | 214.5 uA | missed |
| Supply current, tt, sequencer with its tree and output buffers | <= 150 uA | 129.9 uA (cells and buffers 110.5, tree 19.3) | met |
| Standby, ff, 1.32 V, 105 C | <= 1 uA (stretch) | 3.71 uA | missed |
| CPU | whole CI about 65 minutes on 8 cores, and here at most 75 minutes and 400 core minutes | 42 minutes for `make test` in R12, 310.0 core minutes (R11: 55 minutes, 402.9 core minutes). R13, with the same benches on a slower day, 85 minutes and 629.1 core minutes | met in R12 and missed in R13; over the 30-minute aim of CI (`signoff/pending`) |

The write flip is 2.5 ns less the write margin. The equalized level misses the plan's band because every read at ss takes the low bitline of all 16 columns to ground, and the charge that EQ's fall injects and VREF's droop through 5 kOhm are not all returned within the equalize. The macro's current is mostly in its control drivers, which charge the gates and wires of four slices and sixteen equalizers every cycle, and about 7 uA of it in the hold latches (`doc/failures.md`). The sense offset's figures move with the simulator's tolerance, because the offset search cannot recover from a decision taken within numerical noise of its trip point (`doc/failures.md`): at 105 C its mean read -1.8 mV in R6, -3.7 mV in R7 and -4.7 mV in R11 and R12, and its sigma 9.8 mV in R7 and 10.9 mV in R11 and R12.

## Layout

One output bit's slice is drawn: four kersa_eq, kersa_colmux, kersa_wdrv, kersa_sa and kersa_dout, with the bitlines entering at the top (the array side) and DOUT and the control lines leaving at the bottom. `layout/kersa_slice.tcl` places the kit's own sg13_lv device generators in Magic and draws the wiring by coordinates. Gates connect upwards and drains and sources downwards on Metal2 stubs to Metal3 tracks between the device rows; Metal4 carries the nets that span rows, and Metal5 the control lines and the VDD and VSS straps at the edges.

| Figure | Value |
|---|---|
| Column pitch | 3.2 um, estimated, not drawn: nine Metal1 tracks across a 6T cell (BL, BLB, VDD, VSS, the two storage nodes and their cross-couple, and the spaces between) at the 0.34 um pitch of M1.a and M1.b make 3.06 um, rounded up |
| Slice | four column pitches, 12.8 x 60.35 um, 772.5 um2 |
| DRC (the kit's KLayout deck) | 0 errors, `signoff run signoff/slice.toml` |
| LVS (netgen, against `spice/kersa_slice.sp` without ideal elements) | match, same run |
| Extracted loads | DL 13.3 fF, DLB 13.7 fF, SP 10.2 fF, SN 10.0 fF, each bitline 2.8 fF, wire and coupling capacitance summed from the extraction of the last `signoff run signoff/slice.toml` |

Matching follows the plan's layout section. The latch pairs and the input switches of kersa_sa are mirrored about the slice's vertical axis, with a dummy device at each end of every matched row; SP and SN, and DL and DLB, run as mirror images of equal length; the inverter pairs of kersa_dout are mirrored; and BL and BLB of every column see mirrored legs of the equalizer and the mux. Every device row sits on a rail with substrate or well taps, and every port is labelled on metal in the top cell.

![The drawn slice](doc/kersa_slice_layout.png)

The PNG is rendered from `build/layout/kersa_slice.gds` by `scripts/layout_png.py` with the klayout module (`$PYTHON_EXE scripts/layout_png.py`), and is committed with its generator. No GDS or extraction is committed.

The slice's own row, equalize_residual on `benches/slice.sp`, drives every control line from a kit buffer, loads each bitline with 200 Ohm of wire and 7.6 fF (16 cell junctions and the wire), feeds VREF through 5 kOhm into its MIM reservoir, writes column 0 with 1 and then 0 rail to rail through the write driver, loads DOUT with a kit flip-flop's D input and 10 fF, and takes the largest BL-BLB or DL-DLB difference where EQ falls. The planted layout fault `latch_sn_via` (`tests/faults/latch_sn_via.patch`) leaves out the via that joins one latch device's drain to SN, a slip of the kind made when a via stack is moved, and the slice's configuration catches it.

## Schematics

Every leaf cell is an xschem schematic drawn as a circuit: supplies at top and bottom, inputs on the left, outputs on the right, wires between the device pins, and each device's size reason beside it. The datasheet shows the sense amplifier and the equalizer. The control gates of the sense amplifier, the mux, the write driver and the output stage are joined to their pins by name, since wiring them would cross the data path many times. The redrawn leaves were placed and wired by a one-off drawing script run outside the repository; the .sch files are the sources from then on and are edited in xschem, so no generator is kept.

The redrawing changed no device or connection: the leaves' netlists before and after it differ in no line but xschem's comments (`doc/benchmark.md` keeps the check).

## Building and testing

Two commands cover the work:

```
make sim     # checkerboard and its inverse on the whole macro at typical, with a PNG of DOUT
make test    # what CI runs: build, tcltest tests, signoff run on signoff/slice.toml and signoff/kersa.toml
```

Both commands first run `scripts/packages.sh`, which installs the Debian packages tcl, make, patch, git, mawk and gnuplot-nox where they are missing, as root or through sudo.

`make sim` runs the march at tt, four ngspice runs of 672.5 ns side by side on the whole macro's transistors. It says so when it starts and prints each run's simulated time every 30 s, so a slow run can be told from a stuck one. It took about 13 minutes on this machine's 8 cores before the march's tolerance was traded for CI runs R9 and R12 (`doc/benchmark.md`), and each of its runs now takes about 44% less CPU (rows 0 to 3 at ss, 462 s against 824); it was not timed again. DOUT is plotted with gnuplot into `build/sim/march_dout.png`.

`make` builds the xschem netlists with the kit's xschemrc, the array netlist (typed out by `scripts/gen_array.tcl`, committed beside it), the Icarus image of the sequencer for ngspice's d_cosim (with the kit's Verilog cell models, for its clock gate), its Yosys netlist on sg13g2_stdcell with a SPICE wrapper, the routed sequencer (`make routed`, one run of the stock flow into `build/routed/`, converted by the same script with each net's wire capacitance from the flow's SPEF and the clock tree on a supply of its own, for the power and standby benches), and the drawn slice (`make layout`, Magic with the kit's magicrc, into `build/layout/`). The tools needed are ngspice with XSPICE and OSDI, xschem, Icarus Verilog, Yosys, Magic, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh with tcltest, gnuplot (Debian's gnuplot-nox, which the package step installs), and `signoff`; sign-off runs the kit's KLayout DRC deck and netgen itself.

Three benches of `signoff/kersa.toml` are not circuits. The model bench (`benches/model.tcl`) simulates each block alone at the corner, writes the timed model's parameters, reads in Icarus with the model and on the transistors, and prints both access times and DOUT's delay from the CLK4 pin. The logic bench (`benches/logic.tcl`) runs the self-checking bench and the reset test in Icarus. The flow bench (`flow/kersa_seq.tcl`) takes the sequencer through the stock OpenROAD flow, times it at the slow and fast corners, and prints the windows' delay from the CLK4 pin and the pin timing of the datasheet; `make flow` runs it alone, in about 90 s.

Some runs are kept out of CI, each for a figure that CI does not hold or for the datasheet:

```
make crossings       # each block's shortest bench once, nominal, at the crossings of the ranges; see doc/crossings.md
make power-split     # the power bench with every block on its own supply source, at tt
make seq-path        # the routed sequencer's window delay on transistors at ss, 1.0 V and both ends of 1.08 V
make curves          # access time against supply and temperature at tt and ss, doc/access_curves.png
make plots RUN=build/signoff/kersa RUN_NAME="CI run R7"   # the datasheet's plots from a whole sign-off run
make schematic-png   # the datasheet's schematics from xschem's SVG export (needs Debian's librsvg2-bin)
make layout          # the drawn slice alone
tclsh scripts/bench_cpu.tcl build/signoff/kersa signoff/kersa.toml   # each bench's CPU and its longest run against its time-out
```

`signoff` is the project's sign-off tool and is needed to run the checks. Only a last line of SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every row that is not yet met, or not yet built, is listed in `signoff/pending` with its reason. CI prints that list after every run.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: cell, equalizer, column mux, write driver, SA, output stage, decoder gates and drivers |
| `spice/` | rowdec, ctrl, slice, macro, the hold latch and the data hold, the generated array, and the sequencer harness for d_cosim |
| `rtl/` | phase sequencer |
| `model/` | timed real-number model of the macro |
| `benches/` | ngspice decks, their access lists (`*.ops`), the march and model command benches, and the Icarus benches of the logic |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and SDC |
| `synth/` | the sequencer's Yosys script and the netlist-to-SPICE converter, which adds the flow's wire loads |
| `plots/` | gnuplot scripts of the datasheet's plots and of `make sim` |
| `scripts/` | package step, stimulus writer, input linker of the co-simulating decks, array generator, the command benches' shared set-up, the Tcl measurements, the CPU print of every ngspice run and the CPU table of a sign-off run, and the layout PNG writer (klayout module) |
| `layout/` | Magic Tcl script of the drawn output-bit slice |
| `signoff/` | sign-off configurations of the macro and the slice, the locked rows, and the pending list |
| `crossings/` | configurations that add the passive crossings for `make crossings` |
| `analysis/` | configuration of the power split and sequencer path benches, outside CI |
| `mk/` | parts of the Makefile: netlists, stimulus, d_cosim, synthesis, routed sequencer, layout, crossings, analysis, flow, plots, schematic pictures |
| `tests/` | tcltest tests, their inputs, and the planted faults (two circuit faults, a layout fault and a logic fault) |
| `doc/` | datasheet, design review findings, design failures, CPU benchmark, crossings, plots, schematics and the layout PNG |
