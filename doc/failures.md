# Design failures

Each entry gives what failed, the cause and the fix, with the run that showed it.

## Cell read noise margin collapsed at a 0.35 VDD bitline

The first cell (pull-up 0.15/0.18 um, pull-down 0.30/0.13 um, access 0.15/0.13 um) had a read noise margin of 5 mV mean over four samples at tt (`signoff sim signoff/kersa.toml rnm --corner tt --samples 4`, schematic), and a nominal margin of zero at the 0.35 VDD butterfly at tt, ff, and fs. With both bitlines low the access device pulls the 1 node down, and the minimum pull-up could not hold it. A precharged-high array never sees this, because there the access device only disturbs the 0 node.

The cell was resized by a nominal sweep of the butterfly and a write into a 1 kOhm path at eight corner and temperature points (our own decks). The pull-up went to 0.35/0.13 um, the pull-down to 0.60/0.13 um and the access device to 0.20/0.30 um, the longer channel also cutting its mismatch. Forty samples at fs then gave 132 mV mean and 13.5 mV sigma, and the slowest write flip was 0.48 ns at ff, 105 C. The wider pull-up costs standby leakage.

## Access time over 5 ns at ss

The first control block took LE from the SE line through a small inverter, a NAND2 and a driver, and the output inverters of kersa_dout were enabled by OLE and OLEB. At ss, 105 C the mc bench read 5.07 to 5.16 ns against the 5.0 ns row (`signoff sim signoff/kersa.toml mc --corner ss --samples 2`, schematic), so the march would also miss its DOUT sample 5.0 ns after the edge. The waveforms put 0.4 ns between SE's input and its line, 0.55 ns from the SE line to LE, and 0.3 ns of output inverter waiting for OLEB.

LE now comes from a NOR driver (kersa_nor2drv) of the SE line and SAEN's complement, one stage instead of three, and it still rises only once the SE line is low. The output inverters are enabled by LE and LEB, so they settle while the latch fires and OLE only opens the output latch. SE's first stage became a driver. The same run then gave 4.57 to 4.66 ns, and the read at 1.0 V passed.

## Equalize residual read as the cell's own signal

The mc bench first took BL-BLB and DL-DLB when EQ fell and reported 170 to 190 mV. EQ falls about 0.4 ns after the word line rises (tt, schematic), so by then the cell had already moved the bitlines. The residual is now taken where the read's word line reaches 10% of VDD, before its cell conducts, and reads under 1.1 mV at ss. The overlap of EQ and the word line remains and costs some split, which the margin rows include.

## Offset search pinned at its bound at 1.0 V

The first offset search sampled DL and DLB for 0.8 ns. At 1.0 V the SA's input switches could not bring the latch nodes to the forced difference in that time, every decision came out the same way and the offset read -63 mV, the search's bound. The search now samples for 2 ns, as a read does, and fires the latch from SE's fall through the control block.

## Whole-macro operating point stalled

The march, power and standby decks held every cell state with .ic and asked ngspice for an operating point. On the whole macro this stalled in gmin stepping for over five minutes at tt. These benches now start from the cell states, VREF and the bitlines at half VDD without an operating point, and the reset cycles settle the periphery before the first access.

## Every mc sample failed its operating point

With the VREF reservoir as the kit's MIM capacitor, every mc run with samples stopped at "Transient op failed". Sign-off loads the kit's capacitor mismatch library for samples, and its mismatch term for cap_cmim gave a nan operating point for the whole deck; the same deck converged with the capacitor's mismatch off or with an ideal capacitor (our own debug decks at tt, schematic). The reservoir is a 2.4 pF bulk capacitor on a 5 kOhm reference path, whose few-percent mismatch moves no figure of the read, so its own mismatch is now off (mm_ok=0) while every transistor keeps its mismatch.

The next run, `signoff sim signoff/kersa.toml mc --corner ss` (schematic, 201 runs), still lost 7 of the 100 samples at -40 C: gmin and source stepping failed and the transient operating point either stopped or left the periphery stuck, so no read happened. The same seven decks converged when started from the cell states with `uic`. mc now starts as the whole-macro benches do, from the cell states with VREF, the reservoir's inner node, the bitlines and DL-DLB at half VDD, and one reset cycle and an unmeasured access settle the periphery before read A. Sample 1 read its split within 2.4 mV and its access time within 1 ps of the run from an operating point. A first try set VREF alone: the reservoir's inner node started at 0 V and its 55 mOhm series resistor pulled VREF down with it, which cost 20 mV of split, so the inner node is now set too. The whole-macro benches had the same gap and set it as well.

## Sense offset followed the previous decision

The same 200 samples gave an offset of -27 mV in 87 samples and -3 mV in 106, and nothing between. With DL-DLB forced to fixed values, sample 39 tripped between -27 and -21 mV, yet its search had gone on reading 0 at -12 and -6 mV once its second step had read 0 (our own decks from that run, ss, -40 C). The sense latch carried about 20 mV of memory toward its last decision. Its source was in kersa_dout: the head and foot that keep the output inverters off in standby also left the inverter outputs floating at the last read's levels, and when LE turned the inverters on again, those outputs swung and kicked SP and SN through their gate-drain capacitance toward the old data. A longer latch reset in the search (2.5 ns instead of 0.7 ns) changed nothing, which ruled out the latch itself.

Each inverter output now has a long, weak pull-down of two devices in series, on only while LE is low and OLE is closed, so both outputs start every read low and their swing is the same on both sides. The four samples rerun gave -9 to 3 mV, and `signoff sim signoff/kersa.toml mc --corner ss --samples 8` gave -9 to 3 mV with a sigma of 5.5 mV (schematic). A read after opposite data carried the same memory, so the margins of both reads rose by about 20 mV.

## Equalized level read at the fall of EQ held the read's own signal

The first drift run at ss (`signoff sim signoff/kersa.toml drift --corner ss`, schematic) read an equalized level of 0.28 VDD and a BL-BLB residual of 236 mV, both taken where EQ falls through half VDD. Half a nanosecond earlier every pair stood at 0.43 to 0.47 VDD with no residual, and the level held there over all 100 reads. The word line rises about 0.4 ns before EQ falls, so by the fall the 16 cells of the accessed row had already pulled their low bitlines down: the figure was the read, not the equalize.

The level is now taken where the equalize ends, at EQ's fall or where the read's word line reaches 10% of VDD if that comes first, the same point as mc's residual; `eqlevel.tcl --wl` does this and its tcltest tests cover both orders. The next run gave 0.560 VDD at worst, with all 100 equalizes ended by the word line and a residual under 0.001 mV. The overlap itself stays open in the pending list: an interlock that holds the word line until EQ has fallen would start every write later, and the write margin at ss, 105 C is about 0.8 ns.

## Writes failed at ff

The CI run of 2026-12-25 read 256 of the 512 bits of the march at ff, 1.32 V, 105 C (schematic), and 512 at tt, ss, sf and fs: every read of the first pattern returned the cell's starting value, and the second pattern read correctly only because the cells already held it. A 40 ns run of the same deck showed the first write drive BL to 0.13 V while the cell's 1 node fell only to 0.96 V; the pull-up (0.35/0.13 um) beat the access device (0.20/0.30 um), which had been made long for read stability and matching. At sf, -40 C the same write flipped the cell. The cell's earlier write check, which found a 0.48 ns flip at ff, 105 C, had driven BL through a 1 kOhm path in our own deck rather than through the write driver and column mux.

Two changes were tried on that 40 ns deck, and both flipped the cell at ff. A pull-up 0.25 um long cut the read noise margin at fs to 51.6 mV mean with sigma/mean 0.254, which misses its row (`signoff sim signoff/kersa.toml rnm --corner fs`, 100 samples). An access device 0.20 um long kept every corner's read noise margin within its row, fs being the least at 106.1 mV mean and sigma/mean 0.134, and still flipped the cell at sf; the cell now has it. `signoff sim signoff/kersa.toml mc --corner ss --samples 8` then gave a write margin of 0.78 to 1.03 ns, from 0.66 to 0.99 ns before, and the same read margins.

## Word line rose before EQ had fallen

The design review of the first landing found that every access started with the cell fighting the equalizer. Our own copy of the mc deck at ss, 1.08 V, -40 C (schematic, nominal, `/work/runs/main/eqwl`, not kept) put the word line at 10% of VDD 0.82 ns before EQ was below 10%, in every access. EQ took two stages from its input, the first a minimum inverter driving two control drivers, and two drivers pulled about 500 fF of EQ line. EQ reached 10% 1.17 ns after its input, while the word line took 0.36 ns from WLEN.

EQ now has a first stage of two control drivers and one fall-skewed driver a slice (kersa_eqdrv, 4 um nmos). WLEN leaves the control block as a NOR of the EQ line and WLENI's complement, so no word line rises while EQ is high, and it gates the 16 row gates (now NAND3) instead of a predecoder. The predecoders settle on the address during equalize, and two stages lie between WLEN and the word line. The same deck then gave EQ at 10% 0.35 ns after its input and a gap of +0.27 to +0.33 ns from EQ at 10% to the word line at 10%. Four earlier tries in that folder put the NOR in front of the old predecoders. They gave gaps of +0.40 to +0.43 ns but moved the word line 0.58 to 0.70 ns later, which a write margin of 0.83 ns could not afford. `signoff sim signoff/kersa.toml mc --corner ss --samples 0 --at temp=-40,105 --at vdd=1.08` (schematic) read write margins of 0.879 and 0.782 ns, close to the mean of 0.83 ns at 105 C in the CI run before, because the cell no longer fights the restore pair while it flips.

## Equalized level set by the bench's start

In the CI run of the first landing both ends of the equalized level's range, 0.586 VDD at sf and 0.458 at fs, came from the equalize before the first read. The sequencer's outputs stay low until the first CLK4 edge applies its reset, so the operating point of drift was solved with EQ off. With no initial condition on them, the bitlines floated at their leakage levels there. In a 25 ns copy of the drift deck at sf, 1.08 V, -40 C (`/work/runs/main/reset`, schematic, not kept) BL1 stood at 0.84 VDD and BL0 at 0.56 VDD at time zero. The first equalize shared that charge into the VREF reservoir, which its 5 kOhm path returns with a 12 ns time constant, so the level at the end of the reset cycle was 0.53 VDD with VREF at 0.53 VDD.

drift now sets VREF, the reservoir's inner node and all 32 bitlines to half VDD, as mc and the whole-macro benches do, and the same copy then stood at 0.506 VDD when EQ fell. The row also counts only the equalizes after the first read, and prints the levels before the first read and after the 100th beside it; a 101st read ends the equalize after the 100th.

## Access time at ss within 0.1 ns of the DOUT sample on the extracted slice

Once mc simulated the extracted slice, its nominal access at ss, 1.08 V read 4.91 ns at -40 C and 4.97 ns at 105 C (`signoff sim signoff/kersa.toml mc --corner ss --at vdd=1.08 --at temp=T --samples 0`, extracted slice), against 4.54 to 4.69 ns over the 100 samples of each temperature on the schematic in run R1. The row holds 5.0 ns, and the march samples DOUT 5.0 ns after the edge, so mismatch would have taken the worst samples over it. The first inverters and pass gates of kersa_dout had been sized on the schematic with 1 um pmos and 0.5 um nmos, for the slice's estimated wire loads; the extraction puts 10.4 and 10.2 fF on SP and SN and its own wire on the stage's inner nodes and on DOUT's path.

The head, pull-up, pull-down and foot devices of both first inverters now take 2 um pmos and 1 um nmos, and the pass gates 1 um, with the layout's widths matched. The same command then read 4.77 ns at -40 C and 4.82 ns at 105 C, and the write margin stayed at 0.879 and 0.779 ns; the slice still passes DRC and LVS.

## Read at 1.0 V too late for its DOUT sample on the extracted slice

The stretch row low_supply_read, met on the schematic in run R1, reads 0 passes in CI run R2, where mc simulates the extracted slice. At ss, 1.0 V, 27 C both reads resolve correctly with 368 and 361 mV of split, but DOUT crosses 20% of VDD 5.24 ns after the edge, past the sample 5.0 ns after it. A copy of that run's deck with the control lines measured (`/work/runs/main/lowsupply`, extracted slice, nominal, not kept) put the 50% points, from the clock edge, at:

| Event | ns |
|---|---|
| SE's input from the sequencer falls | 3.15 |
| SE line falls | 3.44 |
| LE rises | 3.87 |
| OLE rises | 4.48 |
| SP-SN reaches 0.5 V | 4.55 |
| DOUT at 50% | 5.18 |

The sense latch takes 0.68 ns from LE to half a volt and the output stage 0.63 ns from there to DOUT, against 0.43 ns from the SE line to LE. The extraction's wire on SP, SN and the output stage's nodes adds to both; the output stage's resizing took 0.14 ns off at 1.08 V but not enough at 1.0 V. Not mended yet: the row is a stretch row that gates nothing, and it stands in the pending list with its figure. The levers are a faster LE (one driver a slice, as for EQ) and a stronger latch tail in the drawn slice.

## Control bus between the slices left out of the load estimate

Once the slices were extracted, the control block's estimate of each control line's wiring went from 20 fF (60 fF on EQ and EQB) to 5 fF, on the reading that the lines cross the four slices inside the slices' extraction. They do not: each slice's extraction holds the line's own run inside that slice, from its Metal5 line down to its taps, and nothing joins one slice to the next. The bus that does, about 56 um of Metal4 across four 12.8 um slices and the run to the first, was in no netlist, and CI run R3 read 384.46 uA of supply current and 4.8756 ns of access without it.

Each line now carries 20 fF for that bus: 0.2 um lines at the slices' 0.45 um line pitch, about 0.06 fF/um to the substrate and 0.16 fF/um to each neighbour by the kit's Magic extraction rules. On the tree of commit e13b6b8 the power bench at tt then read 401.0 uA against the 400 uA row, and mc at ss, 1.08 V read 4.848 ns of access at -40 C and 4.908 ns at 105 C (nominal, extracted slice), 0.08 ns later than before. supply_current stands in the pending list with that figure. The lever is the current itself, most of it in the control drivers and the sequencer's cells, not the estimate.

## Model's read of 0 late by 0.1 ns

The first cut of the model's sense and output block run drove OLEB as the exact complement of OLE, and SEB of SE. At tt it put DOUT's fall 0.10 ns before the transistors' (4.12 against 4.22 ns), while the read of 1 agreed within 1 ps. In kersa_ctrl, OLE comes from one driver and OLEB from an inverter and a driver, so OLEB falls about 0.1 ns after OLE rises, and the output latch's pmos, which passes the rising X node of a read of 0, opens only then. The control block run now measures SEB and OLEB on their own, and the slice run switches each line at its own time. The read of 0 then agreed within 8 ps at tt (model bench at tt on the tree before commit 76dc1ed).

## Sequencer's windows timed against the CLK4 pin

The first flow constraint held each window to 0.5 ns after the CLK4 pin, the delay that the benches' bridges give. The routed sequencer missed it by 0.15 ns at slow: the windows leave their registers about 0.33 ns after their clock, but the clock tree adds about 0.28 ns in front of them. The benches' edge is the clock at the sequencer's registers, and the flip-flop that captures DOUT sits on the same tree, so the latency is common to both ends of the access. Each window is now held to 0.5 ns after the clock pin of its own register (`-reference_pin`). Two traps came with it: OpenSTA takes the reference pin's latency only from a clock already propagated when the delay is set, and a later `set_output_delay -min` on the same port without a reference pin replaced it, which left the slack at -0.15 ns. The SDC now propagates the clock first and gives both bounds the reference pin. The flow then read 0.133 ns of slack at slow and 0.117 ns at fast. Integrators must clock the macro from a tree balanced with the flip-flops that capture DOUT; the datasheet says so.

## Model fault voided the model bench instead of missing its row

The first run of the planted fault nor_stack_width at ss stopped the model bench with "the transistor read was wrong", because the bench failed whenever the transistors misread. Every model row then read "not measured" instead of model_access_limit being missed. A wrong transistor read is a figure, not a bench failure, so the bench now prints it as read_correct_transistor. With the fault the model read 5.2495 ns at ss against the transistors' 5.2107 ns, and model_access_limit was missed (copy of the tree with the patch, `signoff sim signoff/kersa.toml model --corner ss`).

## Equalizers outside the slice counted twice on EQ in the mc bench

The model's energy a cycle at tt came out about 40% above the power bench's. Most of the excess is in the control block run, which loads each control line as the mc bench does. Reading the mc deck for it showed that EQ and EQB carry the twelve equalizers of the columns outside the slice twice: once as real kersa_eq devices, which the row-0 cells of those columns need, and once inside the capacitance that stands for the three slices left out (354 fF on EQ, 254 fF on EQB, three slices' gate area and wiring, equalizers included). The EQ line is therefore heavier in mc than in the macro, so EQ falls later and the word line opens later there. That errs on the safe side for every row that mc holds (access, read and write margins, the EQ-to-word-line gap), and the whole-macro benches (march, power, drift) carry the real load. Not mended in this landing, as it makes mc pessimistic only; the lever is to take the twelve equalizers' gate area out of mc's EQ and EQB capacitance.

## Benches lost the sequencer in a folder whose path has capitals

A CI run on a clean clone in `/tmp/ci.pcJ1` (a `mktemp` name) failed where every earlier clone path had been lower case. ngspice lowercases the circuit part of a deck, quoted strings included, so the harness's `image` and `vectors` parameters became `/tmp/ci.pcj1/...`. d_cosim could not open the sequencer's Icarus image and d_source could not open its vectors, and both only warned. The mc and drift runs then ran without a sequencer and missed their measures, and three or four of the four march runs at each corner hung in the co-simulation until the run was stopped after 69 minutes.

The decks now name the image and the vectors without a folder. A `shell` line at the top of `.control`, which keeps its case, runs `scripts/link_inputs.sh` to link both into the run folder before `tran`, and XSPICE code models open their files only at the first time step. The script writes `inputs_ready.ng` once every file is there and not empty, and the deck sources it next. In batch mode ngspice stops with a fatal error where it cannot source a file, while a failed `shell` command alone does not stop it, so a bench without its image or vectors now fails in seconds. `tests/cosim/clone_path.test` runs the harness from a folder named `Clone.Case`, with its image and without it. `signoff sim signoff/kersa.toml mc --corner tt --samples 0` gave the same figures in a copy of the tree at `/work/runs/a/Case.Clone` (not kept) as in the checkout, and was voided in 3 s there with the image moved away.

## Access counted from the bench's edge, not the CLK4 pin

The harness put the sequencer's windows out 0.5 ns after an ideal CLK4 edge, and mc counted the access from that edge. The routed sequencer puts its windows 0.60 to 0.65 ns after its CLK4 pin at the slow corner, clock tree included, so R6's worst sample of 4.9615 ns was 5.06 to 5.11 ns from the pin, and a nominal read at ss, 105 C with the later windows missed its 5.0 ns DOUT sample. The cause was a bench boundary that left the clock tree out, and a cycle whose SE fell 3.5 ns after the pin's edge where the specification has it fall at 2.5 ns.

The sequencer now moves a Gray-coded phase count on CLK4's falling edge and decodes the windows from it, so they reach the macro near the pin's rising edges, half a phase earlier than before, with every window interval kept. The benches put the windows out 1.05 ns after the falling edge, the routed netlist's slowest window at the flow's slow corner with its derate (0.995 ns) rounded up, and the flow bench holds its figure under that. Nominal mc runs at ss, 1.08 V on the working tree then read 4.15 ns at -40 C and 4.21 ns at 105 C from the pin, and the write margin grew from 0.77 to 1.47 ns.

## Power grid did not fit the smaller sequencer

With seven window registers gone, the stock flow's floorplan at 30% utilization was too narrow for the TopMetal1 straps of the platform's power grid (PDN-0185, 51.8 um against 53.6 um). The sequencer is now placed at 20% utilization.

## RST_N recovery timed against the wrong edge

RST_N's release was constrained 1.875 ns after CLK4's rising edge. Once the phase count moved to the falling edge, the timer checked its recovery against the falling edge 0.625 ns before the release and reported -0.66 ns of slack. The release is now given 0.625 ns after the falling edge, where the benches put it, so recovery is checked against the next falling edge.

## Reset during a write could reach an open word line

The design review saw RST_N low 0.6 ns into P1 of a write raise the unaddressed WL0 to 0.81 to 1.21 V (tt, fs and ff, 105 C) and pull DL to 0.15 V under the open word line. The sequencer clears WLEN, WEN, RA, CA and D asynchronously in the same step, and it must: CLK4 may be stopped during reset, and RA, CA and D may not be unknown after it. The macro, however, let a change of RA, CA or D through to its decoder, column mux and write driver whenever it came, so the order at the word line rested on a race between the windows' paths and the address's paths. On the current tree the race happens to go the right way: `signoff sim signoff/kersa.toml reset_write` without the latches read an unaddressed word line of at most 0.017 VDD (tt, ff, fs), because WLEN reaches the row gates in two stages and the address in four. With the windows' fall put 0.3 ns behind the address at the sequencer's bridges (our own copy of the deck, tt, `/work/runs/c/dbg_before_skew`, not kept), WL0 rose to the full supply and an unaddressed cell's node moved 0.13 VDD.

The macro now holds its decoded row while WLEN is high and its column address and data while WEN is high, in transparent latches (kersa_hold) that close while the window is open: four on RA in kersa_rowdec, two on CA in kersa_ctrl, and four on D in kersa_dhold between the D pins and the slices. Each latch clock is taken from the window line itself, so the window's fall turns the word line or the write driver off before the latch opens, by construction: two stages from WLEN to the word line against at least four from WLEN through the latch to a row gate, and none from WEN to the write driver's stack against four to its data input. The same skewed copy then read 0.0025 VDD on the unaddressed word lines. reset_write now cuts a write of word 63 with RST_N 0.6 ns after and 0.1 ns before an edge in P0 and P1 in one run; it read at most 0.0032 VDD on the unaddressed word lines and 0.048 VDD of cell disturbance at tt, ff and fs, the latter the written row's ordinary half-select bump, which is still settling when RST_N falls, and every cut write left its cell at a rail. Nominal mc at ss, 105 C moved by a few picoseconds (write margin 1.4726 to 1.4662 ns at 1.08 V, access 4.2095 to 4.2080 ns). The current is the cost: `signoff sim signoff/kersa.toml power --corner tt` read 397.3 uA in all, the macro 216.0 uA and the sequencer 126.4 uA, against 392.1, 209.4 and 127.7 uA for the same deck without the latches (our own copy, `/work/runs/c/powerb_tt`), which left 2.7 uA under the 400 uA row until the clock tree below was cut. A block deck at tt with all six address bits and four data bits toggling on every write drew 11 uA more, 3.7 uA of it in the three latch clocks. Sharing one WEN clock pair between the column and data latches, and a clocked keeper in place of the ratioed one, are the levers left.

The co-simulated sequencer moves every output in the same step, so reset_write now simulates the routed sequencer on transistors, where a reset clears the address registers a decode stage before the windows. It read at most 0.0034 VDD on the unaddressed word lines at tt, ss, ff and sf. A copy with the latches' pass gates held open read 0.0034 VDD at tt and 0.0082 VDD at ff: on this sequencer the windows still win the race by their stage count, and the latches make that order hold by construction rather than by the race.

## Clock tree of 55 uA on three sinks

With the routed sequencer in the power bench, the clock tree alone drew 54.7 uA at tt and the whole read 382.2 uA, over the plan's 360 uA. The stock flow's CTS had built a root buffer, two branch buffers and a dummy load on CLK4, all at 400 MHz, for three sinks: the two inverters of the falling-edge phase count and the clock gate. CTS now builds a tree on the gated command clock alone, with no dummy load, and the CLK4 pin drives its three sinks directly. On the sequencer path bench at tt the tree's current fell from 54.7 to 19.4 uA and the cells' from 108.4 to 105.7 uA, and the power bench then read 343.5 uA (`signoff sim signoff/kersa.toml power --corner tt` on commit 0faf60e). The windows came 0.09 ns earlier from the pin as well.

## Model fault short of its row once the access moved

With the windows launched half a phase earlier, the model's access at ss fell to 3.96 ns from the pin, and the planted fault nor_stack_width, the NOR drivers' pull-up stack at 4 um, moved it by only 0.39 ns, under the model's own 4.5 ns row (4.35 ns). At 2 um and 1 um the stack left LE too slow for the model bench's block runs, which then failed to measure instead of missing the row. The fault now draws the stack at 3 um, the word-line driver's pmos width, and the model's access at ss reads 4.646 ns (`signoff sim signoff/kersa.toml model --corner ss` on a patched copy of the tree), 0.146 ns past the row.

## Offset search sent away by a decision at its trip point

While the mc deck's tolerance was traded (`doc/benchmark.md`, trades of runs R9 and R10), seed 4 at ss, 1.08 V, 105 C gave an offset of -27 mV at reltol 1e-4 and 1e-3, -21 mV at 2e-3 and -3 mV at 3e-3 and 5e-3 (gear in each). We printed the latch difference at each of the search's decisions. With -24 mV across DL and DLB, the search's second point, the latch read +29, +12, -0.3, -15 and -27 mV at those tolerances 1.4 ns after SE's fall, where every other decision read 80 to 430 mV, so that sample's trip point lies within about 1 mV of -24 mV. The binary search has no way back from a wrong step. A decision taken within numerical noise of the trip point can therefore move the result by up to 21 mV, and the read margin with it, while the decisions away from the trip point stay right.

Not mended yet. Over the 100 samples at 105 C the offset's sigma read 9.8 mV in R8, 6.4 mV with gear at 4e-3 and 10.9 mV with the trapezoidal rule at 3e-3, which CI now runs; the read margin's rows moved by less than a tenth of their margins. A search that rechecks its last point, or steps back once, would bound the error to one step. The sense offset's mean and sigma in the README's budget table should be read with that in mind.

## mc sample lost to a time-step collapse at a looser tolerance

CI run R9 ran the mc deck at reltol 5e-3, a setting chosen on ten samples. Sample 77 at ss, 1.08 V, -40 C stopped at 2.5 ns with "Timestep too small" on node se, so none of the mc rows had a value and `signoff run signoff/kersa.toml` ended in SIGNOFF FAIL, although every other row was met. At 5e-3 that sample still failed with itl4 at 30 or 50, with gmin at 1e-11 and with abstol at 1e-11. A vntol of 1e-7 saved it, but the same bench then lost sample 82 at -40 C at 61.5 ns on node vref. Each looser setting moved the collapse to another sample rather than removing it, and the trapezoidal rule at 4e-3 lost sample 45 at -40 C. A tolerance trade on a Monte Carlo bench is therefore checked on all 201 of its runs with `signoff sim signoff/kersa.toml mc --corner ss` before it goes into CI, not on a handful of samples. The mc deck now runs the trapezoidal rule at 3e-3, which ran all 201 runs there, as did gear at 4e-3.
