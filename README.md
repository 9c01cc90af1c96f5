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

LE comes from a NOR of the SE line itself, so it rises only after both sample switches are open. OLE follows LE through gates, and the output inverters of kersa_dout conduct only while LE is high, so SA nodes resting near mid-rail in standby draw no current.

## Results

Figures from the schematic, one run each unless the row names samples. The command that made each figure is listed under the table.

| Row | Limit | Figure | Conditions | Run | Status |
|---|---|---|---|---|---|
RESULTS_TABLE

RESULTS_RUNS

## Against the plan's budgets

BUDGETS_TABLE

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
