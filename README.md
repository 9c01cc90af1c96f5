# KERSA

KERSA is the read and write periphery, with its own 6T array, of a 256-bit SRAM macro (64 words of 4 bits) on IHP SG13G2. It uses sg13_lv devices only and runs at 100 MHz from 1.08 to 1.32 V over -40 to 105 C. Its bitlines rest at half VDD rather than at the supply. During equalize a complementary pass gate shorts BL to BLB and a weak restore pair ties both to VREF, a half-VDD bench reference fed through 5 kOhm into an on-macro reservoir. A read then only has to move one bitline of each pair by a few hundred millivolts from mid-rail, and the cell never sees a bitline at the supply. Its main figure is read yield at 1.08 V, given as read margin in sigma.

Every figure in this README comes from the schematic (xschem leaf cells, hand-written SPICE above them); nothing has been drawn or extracted yet.

## Block diagram

```
             CLK4 RST_N CE WE A[5:0] DIN[3:0]
                          |
                  +---------------+   EQ WLEN SE SAEN OLE WEN RA CA D
                  |   kersa_seq   |------------------------------+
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
| DOUT[3:0] | out | read data, held from the read until the next read |
| VREF | in | half-VDD bench reference, through its own source impedance |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Cycle

The sequencer splits every 10 ns access into four 2.5 ns phases. Its outputs reach the macro 0.5 ns after the CLK4 edge through the kit's sg13g2_buf_2.

| Phase | Read | Write |
|---|---|---|
| P3 of the previous access | EQ on, SA latch reset, inputs registered | same |
| P0 | WL on, SE samples DL/DLB | WL on, WEN on |
| P1 | SE falls at 2.5 ns, LE fires the latch, OLE opens the output latch | WL on, WEN on |
| P2 | latch holds, DOUT held | idle |

LE comes from a NOR of the SE line itself, so it rises only after both sample switches are open. OLE follows LE through gates, and the output inverters of kersa_dout conduct only while LE is high, so SA nodes resting near mid-rail in standby draw no current. Between reads, with LE low and OLE closed, weak pull-downs clear both inverter outputs, so the last read's data cannot kick the sense nodes when the next read fires.

The word line rises about 0.4 ns before EQ falls. The equalized level is therefore taken where the read's word line opens, and the overlap is listed as open in `signoff/pending`.

## Results

Figures from the schematic, one run each unless the row names samples, all from run R1 named under the table. Where a row holds at several corners, temperatures or samples, the figure is the worst and the brackets give the range.

| Row | Limit | Figure | Conditions | Run | Status |
|---|---|---|---|---|---|
| read_margin | max 0.2222 sigma/mean | 0.018899 sigma/mean (0.015062 to 0.018899) | ss temp=105, sigma/mean of 100 samples | R1 | met |
| read_margin_mean | min 0 mV | 501.96 mV (501.96 to 517.5) | ss temp=105, mean of 100 samples | R1 | met |
| access_time | max 5 ns | 4.6887 ns (4.5398 to 4.6887) | ss temp=105 sample 74 | R1 | met |
| write_margin | max 0.2222 sigma/mean | 0.044841 sigma/mean (0.027716 to 0.044841) | ss temp=105, sigma/mean of 100 samples | R1 | met |
| write_margin_mean | min 0 ns | 0.83002 ns (0.83002 to 0.98963) | ss temp=105, mean of 100 samples | R1 | met |
| read_noise_margin | max 0.2222 sigma/mean | 0.1344 sigma/mean (0.054039 to 0.1344) | fs, the worst of five corners, 100 samples each | R1 | met |
| read_noise_margin_mean | min 0 mV | 106.15 mV (106.15 to 204.8) | fs, the least of five corners, 100 samples each | R1 | met |
| equalized_level | min 0.35, max 0.65 VDD | 0.58558 VDD (0.45761 to 0.58558) | sf, the farthest from half of five corners, 100 equalizes each | R1 | met |
| march_typical | min 512, max 512 bits | 512 bits | tt | R1 | met |
| march | min 512, max 512 bits | 512 bits at each corner | tt, ss, ff, sf, fs | R1 | met |
| supply_current | max 400 uA | 323.7 uA | tt | R1 | met |
| standby_current | max 1 uA | 3.463 uA | ff | R1 | missed (stretch) |
| low_supply_read | min 1 pass | 1 pass | ss temp=27 vdd=1.0 | R1 | met (stretch) |
| model_access | max 10 % | - | - | - | not built yet, pending |
| logic_bench | max 0 count | - | - | - | not built yet, pending |
| logic_reset | max 0 count | - | - | - | not built yet, pending |
| flow_routing | max 0 count | - | - | - | not built yet, pending |
| flow_slack_slow | min 0 ns | - | - | - | not built yet, pending |
| flow_slack_fast | min 0 ns | - | - | - | not built yet, pending |
| read_margin_one | max 0.2222 sigma/mean | 0.021267 sigma/mean (0.017723 to 0.021267) | ss temp=105, sigma/mean of 100 samples | R1 | met |
| read_margin_one_mean | min 0 mV | 493.62 mV (493.62 to 504.67) | ss temp=105, mean of 100 samples | R1 | met |
| equalize_residual | max 10 mV | 2.5727 mV (0.14357 to 2.5727) | ss temp=-40 sample 39 | R1 | met |

R1: `bash .ci/run` with an empty HOME on a clean clone of the commit "Cell access device 0.20 um long, so writes win at ff", 2026-12-25, on this machine; it ran `make test`, whose `signoff run signoff/kersa.toml` made every figure above from the schematic in 74 minutes and ended in SIGNOFF OPEN, with the planted fault cell_min_pullup caught by read_noise_margin. A sigma/mean of 0.0189 is a mean of 53 sigma. The run before it, on the commit before the cell change, read 256 of 512 bits in the march at ff; `doc/failures.md` keeps that failure, its cause and its fix.

The DOUT plot of the march at typical (`make sim`, rows 0 to 3, schematic, before the cell change of R1):

![DOUT of the march at tt](doc/march_dout_tt.png)

## Against the plan's budgets

The plan's read budget at ss, 1.08 V, over the 100 samples of each temperature of run R1 (schematic), and its other budgets, from R1 as well:

| Term | Budget | Figure | Status |
|---|---|---|---|
| Bitline split at SE fall, at the SA input | mean >= 300 mV, sigma <= 20 mV | read of 0: 517.0 mV mean, 5.4 mV sigma at -40 C; 501.8 mV, 8.3 mV at 105 C | met |
| Sense offset, with switch injection | sigma <= 10 mV, mean within 2 mV | 0.5 mV mean, 5.7 mV sigma at -40 C; 0.2 mV, 5.2 mV at 105 C, searched to 3 mV | met |
| Equalize residual after an opposite write | <= 10 mV | 2.6 mV at worst | met |
| Margin, mean over sigma | >= 12 | read of 0: 66.7 at -40 C, 53.2 at 105 C; read of 1: 56.7 and 47.3 | met |
| Common-mode loss a read | <= 0.25 V | not taken as a figure; drift prints the level before every read | not measured |
| Equalized level after 100 reads | 0.42 to 0.58 VDD | 0.458 (fs) to 0.586 (sf) VDD at the farthest from half, per corner (row: 0.35 to 0.65) | missed at sf by 0.006 VDD |
| VREF average current | <= 15 uA | 4.9 uA at tt in the power bench | met |
| DOUT valid after the clock edge, ss | by 4.25 ns | 4.54 to 4.69 ns (row: 5.0 ns) | missed |
| Write flip after the clock edge, ss | by 1.75 ns, sigma near 0.05 ns | 1.51 mean, 1.58 at worst at -40 C; 1.67 mean, 1.77 at worst at 105 C; sigma 0.027 and 0.037 ns | mean met, worst sample 0.02 ns over |
| Read noise margin | mean >= 6 sigma at every corner | fs least: 106.1 mV mean, 14.2 mV sigma, 7.5 sigma; ff most: 18.6 sigma | met |
| Supply current, tt | <= 250 uA | 323.7 uA (row: 400 uA) | missed |
| Standby, ff, 1.32 V, 105 C | <= 1 uA (stretch) | 3.46 uA | missed |
| CPU | whole CI about 65 minutes on 8 cores | 74 minutes for `make test` in R1; see `doc/benchmark.md` | missed |

## Building and testing

Two commands cover the work:

```
make sim     # checkerboard and its inverse on the whole macro at typical, with a PNG of DOUT
make test    # what CI runs: build, tcltest tests, signoff run on signoff/kersa.toml
```

`make` builds the xschem netlists with the kit's xschemrc, the array netlist (typed out by `scripts/gen_array.tcl`, committed beside it), the Icarus image of the sequencer for ngspice's d_cosim, and its Yosys netlist on sg13g2_stdcell with a SPICE wrapper. The tools needed are ngspice with XSPICE and OSDI, xschem, Icarus Verilog, Yosys, tclsh with tcltest, and `signoff`.

`signoff` is the project's sign-off tool and is needed to run the checks. Only a last line of SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every row that is not yet met, or not yet built, is listed in `signoff/pending` with its reason. CI prints that list after every run.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: cell, equalizer, column mux, write driver, SA, output stage, decoder gates and drivers |
| `spice/` | rowdec, ctrl, slice, macro, the generated array, and the sequencer harness for d_cosim |
| `rtl/` | phase sequencer |
| `benches/` | ngspice decks, their access lists (`*.ops`) and the march command bench |
| `scripts/` | stimulus writer, array generator, plotter and the Tcl measurements |
| `signoff/` | sign-off configuration, the locked rows, and the pending list |
| `tests/` | tcltest tests, their inputs, and the planted fault |
| `doc/` | design review findings, design failures, CPU benchmark, plots |
