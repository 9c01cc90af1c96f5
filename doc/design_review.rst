KERSA design review findings
============================

The nine findings of the plan's design review, the cases of its second
reading, the cases of the reviews of the first landing and of the plan for
the drawn slice, and the cases of the review of the landed specification and
of the plan at the pins, in this project's words. Each row says how the circuit
answers the case and which bench, test or run of this repository covers it.
The rows come from reading the review, except the last, unnumbered one,
which the reviews did not raise. The README's table of results names
the runs; the benches that hold a slice simulate its extraction, and the rest
of the macro is simulated from its schematic.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 100 reads of one address at ss, -40 C. Every read pulls the low
       bitline of all 16 columns to ground, and a 5 kOhm restore cannot bring
       the shared level back within the 2.5 ns equalize, so the level sinks
       towards a third of VDD.
     - misses equalized_level
     - Full discharge is budgeted. VREF has a 2 pF reservoir, each line a
       restore device of under 10 kOhm, and the benches load VREF with all
       16 columns.
     - ``benches/drift.sp`` at every corner (equalized_level);
       ``benches/rnm.sp`` at 0.35, 0.5 and 0.65 VDD
   * - 2
     - A write and then a read of the opposite value on the same column at
       ss, -40 C. Minimum-length switches are dead at mid-rail, and the
       residual points at the written data.
     - costs margin
     - Every mid-rail switch (pass gate, restore pair, mux legs, DL-DLB
       equalizer, SA switches) has a long channel; DL-DLB has its own
       equalizer during EQ.
     - ``benches/mc.sp`` (equalize_residual, read after an opposite write
       in another row); march
   * - 3
     - A read of 0xF after 0x0. An output latch that opens before the sense
       latch has fired drags the SA nodes toward the old data.
     - blocks the function at a small split
     - OLE follows LE through gates in ``kersa_ctrl``; ``kersa_dout`` buffers
       SP and SN with matched inverters, whose outputs are cleared low
       between reads so that the old data cannot kick SP and SN.
     - march (every read follows opposite data); mc
   * - 4
     - Address 0 with WLEN high. Active-low predecode lines with NAND2 row
       gates and inverting drivers raise the wrong nine rows.
     - blocks the function
     - Predecoders of NAND and inverter with active-high lines, NAND2 row
       gates, inverting drivers (``spice/kersa_rowdec.sp``).
     - march over all 64 words
   * - 5
     - The march on the whole macro would take one to two hours a corner.
     - breaks CI
     - One command bench, ``benches/march.tcl``, runs four concurrent runs of
       four rows each, one folder and one thread each, and saves only DOUT.
     - march CPU in ``doc/benchmark.md``; CI minutes in every landing
   * - 6
     - An mc bench on a cut macro with eight search steps would take 450
       core minutes for 201 runs.
     - breaks CI
     - mc holds the slice, one column of 16 real cells and the decoded row 0
       of 16 real cells; row 1 is decoded too and real on that column. The
       offset search is four steps of 4.5 ns.
     - mc CPU in ``doc/benchmark.md``
   * - 7
     - Supply current with every sequencer flip-flop on the 400 MHz clock,
       and the sequencer left out of the transistor figure.
     - misses supply_current unseen
     - Only the phase counter and the window registers run on CLK4; the
       command registers load once a cycle. The power bench runs the
       sequencer's Yosys netlist on sg13g2_stdcell at transistor level.
     - ``benches/power.sp`` (supply_current)
   * - 8
     - Standby at ff, 1.32 V, 105 C, where minimum cells alone leak about
       1.1 uA.
     - misses standby_current (stretch)
     - One device of each static gate and driver is 0.2 um long. The cell
       keeps 0.13 um pull-ups, as a 0.25 um pull-up cost read noise margin
       at fs, and standby reads 3.65 uA in CI run R4 (open in the pending list).
     - ``benches/standby.sp``
   * - 9
     - Clock-referenced figures at ss, with the sequencer switching at the
       clock edge while a real flip-flop takes up to 0.45 ns.
     - costs margin unseen
     - The bridges release the sequencer's outputs 0.5 ns after the CLK4
       edge at every corner, through sg13g2_buf_2 at transistor level.
     - mc (access_time, write_margin)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Taking the worse of the two reads in each sample shrinks the spread
       of the margin, so a 3.6 sigma design would pass a 4.5 sigma row.
     - passes a design that misses read_margin
     - margin_mv is the read of 0 in every sample; the read of 1 is held to
       the same limits by our own rows read_margin_one and
       read_margin_one_mean. No minimum is taken within a sample.
     - ``benches/mc.sp``; ``signoff/kersa.toml``
   * - 2
     - No measured read followed an opposite write on its column, so the
       equalize residual added to the margin.
     - hides lost margin
     - mc has a second decoded row on the same column. Row 1 is written
       with the opposite value just before each measured read of row 0, and
       the residual at the rise of the read's word line is our own row
       equalize_residual. The march steps rows fastest.
     - ``benches/mc.sp``, ``benches/mc.ops`` (equalize_residual);
       ``benches/march.tcl``
   * - 3
     - In standby the SA nodes rest near mid-rail and the output inverters of
       every kersa_dout conduct.
     - misses standby_current
     - The input inverters of ``kersa_dout`` have a head and a foot device,
       on only while the sense latch is enabled (LE and LEB). The standby bench enters standby after a
       read.
     - ``benches/standby.sp`` (standby_current)

Cases of the review of the first landing
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Any access at ss, -40 C. The word line reached 10% of VDD about
       0.8 ns before EQ was below 10%, so every read and write started
       with the cell fighting the pass gate and the restore pair.
     - costs energy and write margin
     - EQ has one fall-skewed driver a slice (``kersa_eqdrv``) behind a
       first stage of two drivers. WLEN is a NOR of the EQ line and
       WLENI's complement in ``kersa_ctrl`` and gates the row gates
       directly, so no word line rises while EQ is high, two stages after
       WLEN. The word line now opens 0.27 to 0.35 ns after EQ is below
       10%, and the write margin at ss, 105 C stayed at 0.78 ns nominal.
     - drift prints the least gap of its reads (eq_wl_gap, every corner);
       mc prints it over two reads and a write (eq_wl_gap_access, 100
       samples at ss and both temperatures); ``make crossings`` gave 0.15
       to 0.35 ns at the six crossings (``doc/crossings.md``)
   * - 11
     - drift at sf and fs. Both ends of the equalized level's range came
       from the equalize before the first read, after the reset cycle.
     - the row judged the bench's start
     - The operating point was solved with EQ still off, before the first
       CLK4 edge applies the sequencer's reset, and left the bitlines at
       their leakage levels (0.84 VDD on BL1 at sf, -40 C). drift now
       starts with VREF and all 32 bitlines at half VDD. The row takes
       only the equalizes after the first read; the levels before the
       first read and after the 100th are printed beside it, and a 101st
       read ends the equalize after the 100th.
     - drift at every corner (equalized_level, with eq_level_first_frac and
       eq_level_last_frac); ``doc/failures.md``
   * - 12
     - Power at tt on one supply, so neither the macro's budget nor the
       sequencer's could be held.
     - a budget that cannot be checked
     - The power bench feeds the macro and the sequencer with its buffers
       from sources of their own and prints idd_macro_ua and idd_seq_ua
       beside the sum, which the row holds. A bench kept out of CI,
       ``benches/power_split.sp``, puts every block of the macro on its own
       source to show where the current goes.
     - power (supply_current); ``make power-split``
   * - 13
     - Every read at ss takes the low bitline of all 16 columns to ground
       while the high side rises about 50 mV, so each read takes about a
       quarter of VDD from the common mode of 32 bitlines.
     - costs VREF current, energy and drift margin
     - Not a defect, and not changed here. A word line that closes once
       the split is enough is the lever, taken up once the whole
       specification is built.
     - drift and power figures

Cases of the review of the plan for the drawn slice, the model and the logic
----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The march once the slice is drawn. A command bench gets only the
       cells of its own list from sign-off, and the march listed the leaf
       cells and included its own copy of the slice, so all four slices
       would stay schematic without any line saying so.
     - hides a failure
     - Every bench that holds a slice takes it from sign-off: the march
       lists kersa_slice in its cells, and no bench includes
       ``spice/kersa_slice.sp``. Each of mc, drift, march, power and
       standby prints slice_extracted from the netlist it simulated
       (``scripts/measure/extracted.tcl``), held at 1 by a row of its own.
     - slice_extracted_mc, _drift, _march, _power and _standby
   * - 15
     - The reset test against the model. The macro has no reset and nothing
       clears its output latch, and RST_N can cut a read or a write half
       way, so a faithful model leaves DOUT unknown after reset. A test
       that wants no unknown output at all passes only on a model that
       makes up a state the transistors don't have.
     - blocks logic_reset, or hides a fault
     - The reset test (``benches/reset.sv``) counts unknown bits on the
       sequencer's outputs right after RST_N falls, in reset, right after it
       rises and at the next edge, and on DOUT at the sample of the first
       complete read after reset and a cycle later. The read after a cut
       write reads the neighbouring word, since the model leaves a word
       whose write lost its window unknown, as a cell would be. RST_N
       lands in each phase of a read, of a write and of standby. The
       datasheet says that DOUT is undefined until the first read.
     - logic bench (logic_reset) in CI run R6
   * - 16
     - model_access at every corner. About 3 ns of each access is SE's fall
       at 2.5 ns and the sequencer's 0.5 ns output delay, which model and
       transistors share, so 10% of the access is a third of the 1.0 to
       1.5 ns that the model computes. A sense-latch slip inside the slice
       moves the access by tens of picoseconds and, as a schematic patch,
       would only fail LVS.
     - hides a model error; the fault that moves the model would not be
       caught
     - The model bench prints se_to_dout_error_pct, the model's delay from
       SE's fall to valid DOUT against the transistors', held to 10% by
       model_se_to_dout. The model fault (``nor_stack_width``) narrows the
       pull-up stack of the NOR drivers in the control block, outside the
       slice and on both the block runs' and the transistor read's path,
       and is caught by model_access_limit, the model's own 5.0 ns row.
     - model bench at every corner in CI run R6
   * - 17
     - The flow. The twelve command registers were clocked by a register's
       own output (phase3). A generated clock there crashes the clock-tree
       builder, and without one those registers go untimed, so both slack
       rows would cover the CLK4 domain alone.
     - breaks the flow rows or leaves registers untimed
     - The command registers are clocked from CLK4 through the kit clock
       gate sg13g2_lgcp_1, open for the edge that starts P3 only, so every
       register is in the CLK4 domain. The flow script counts the
       registers that no clock reaches at each corner and fails unless
       there are none, and it holds each window to 0.5 ns after the
       clock at its own register, as the benches take it.
     - flow (flow_slack_slow, flow_slack_fast) in CI run R6
   * - 18
     - The logic fault. With CE low no longer holding EQ, each P3 still
       equalizes, and an OLE one phase late still gives the right word
       before the next edge, so a bench that only compares data with a
       plain array counts no failure.
     - the logic fault stays open
     - The logic bench keeps its own phase count and checks the seven
       windows in the middle of every phase of every cycle against the
       cycle table, and RA, CA and D through each access. Each mismatch
       counts in logic.failures beside the data errors.
     - logic bench (logic_bench) and the fault ``seq_standby_eq`` in CI run R6


Cases of the review of the landed design and of the plan at the pins
--------------------------------------------------------------------

Cases 21, 22 and the cell's part of case 29 concern the drawn array and are
not answered here; they stand in the pending list. Case 23 is answered in part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Access from the CLK4 pin. The harness released the windows 0.5 ns
       after an ideal edge and mc counted from that edge, while the routed
       sequencer puts its windows 0.60 to 0.65 ns after its pin, so the
       worst access of run R6 was 5.06 to 5.11 ns from the pin.
     - misses access_time as the user sees it
     - Every clock-referenced figure counts from the pin. The co-simulated
       sequencer puts its windows out 0.85 ns after the falling CLK4 edge,
       the bound to which the flow holds the routed windows at its slow
       corner with the derate (flow_window_delay), and 0.90 ns at 1.0 V,
       from a transistor run of the routed netlist (make seq-path). The
       same run at ss, 1.08 V, -40 and 105 C read 0.71 and 0.70 ns, under
       the flow's figure. The model bench at ff takes 0.15 ns, under the
       flow's earliest window at fast (flow_window_early_fast).
     - mc (access_time, access_time_margin), flow, model bench in CI run R7
   * - 20
     - Supply current with the routed sequencer. The power bench simulated
       the unplaced netlist with CLK4 from an ideal bridge on the clock
       pins, so the clock tree's current fell to the excluded bench clock.
     - misses supply_current
     - The power and standby benches simulate the flow's netlist after
       clock-tree synthesis and routing, with the SPEF's wire loads, CLK4
       through one sg13g2_buf_4 on the bench clock's supply and the tree on
       its own source. The tree on CLK4 itself, three buffers and a dummy
       load at 400 MHz for three sinks, took 55 uA at tt and is gone: CTS
       builds a tree on the gated command clock only. The window registers
       are gone as well (case 30).
     - power (supply_current, supply_current_margin) in CI run R7
   * - 23
     - The model's energy. Its control run held the twelve equalizers
       outside the slice twice and the row decoder twice, and left out the
       sequencer's cells.
     - a published figure that is not what it claims
     - Not built in this landing: the loads counted once, a block run of
       the sequencer and the energy rows against a transistor read and
       write stand in the pending list. The datasheet gives the power
       bench's whole-macro energy beside the model's and says which holds.
     - pending (model_energy)
   * - 24
     - A reset in P1 of a write clears WLEN, WEN, RA, CA and D in one step,
       so the address and data may move under an open word line.
     - costs margin
     - The sequencer keeps its asynchronous clear, and the macro holds its
       row (in kersa_rowdec, while WLEN is high) and its column select and
       data (in kersa_ctrl and kersa_dhold, while WEN is high) in latches
       that open a stage after their window falls. reset_write cuts a
       write 0.6 ns after and 0.1 ns before an edge in P0 and in P1 with the
       routed sequencer on transistors, so the reset's own skews are
       simulated, and holds the unaddressed word lines and cells to 10% of
       VDD. On this sequencer the window already wins the race by two gate
       stages, and a copy with the latches made transparent also met both
       rows at tt and ff; the latches make the order hold by construction.
       The logic bench counts any change of RA, CA or D within a CLK4
       period of WLEN or WEN.
     - reset_write (reset_wl_max, reset_cell_disturb, written_cell_rail)
       and logic bench in CI run R7
   * - 25
     - .ci/run on a fresh machine as root with a package missing ran the
       variable assignment as a command.
     - breaks the set-up
     - scripts/packages.sh installs what make test and make sim use, as
       root or through sudo with env, and both commands call it.
     - .ci/run in CI run R7
   * - 26
     - No way for a user to find the access edge, and no pin timing.
     - the macro can't be used safely
     - CYC is a pin. The flow bench prints setup and hold of A, DIN, WE and
       CE, recovery and removal of RST_N against both clock edges, CLK4's
       least low time and each input's load at slow and fast, and the
       datasheet tabulates them with DOUT's delay from the model bench.
     - flow bench and model bench in CI run R7
   * - 27
     - A clone path with capitals hung the co-simulating benches.
     - breaks CI by its path
     - Image and vectors are named relative to the run folder and linked
       there from .control; a missing one stops the run at once.
     - tests/cosim/clone_path.test; CI run R7 from a path with capitals
   * - 28
     - Clearing the address an edge later leaves it unknown at power-up and
       races the gated clock; a cut write can leave its cell anywhere.
     - blocks logic_reset
     - As case 24: the clear stays asynchronous and the macro holds. The
       written cell is only required to end at a rail.
     - reset_write and logic_reset in CI run R7
   * - 29
     - The model fault would no longer reach 5.0 ns once the access is near
       4.3 ns from the pin.
     - the fault check fails
     - The model fault is aimed at the model's own row from the pin,
       model_access_margin at 4.5 ns, with its catch margin in the README.
     - fault nor_stack_width in CI run R7
   * - 30
     - A 250 uA budget that can't be held, and levers that fight.
     - a budget that can't be held
     - The plan's 360 uA split is an own row. The sequencer was settled
       first: a two-bit Gray count on the falling edge with decoded windows
       replaced the seven window registers on CLK4, then the delay was
       taken from the routed result. The EQB-side pMOS is left for the
       injection work.
     - power (supply_current_margin) and flow in CI run R7
   * - 31
     - DOUT's delay from the pin typed by the flow bench, one slow delay at
       every corner, and a 1.0 V read 0.15 ns optimistic.
     - a figure not what it claims
     - DOUT's delay comes from the model bench's transistor read at each
       corner with that corner's routed delay, and the 1.0 V read takes its
       own delay from the transistor run of the routed path.
     - model bench and mc at 1.0 V in CI run R7
   * - 32
     - The access budget closed only with stronger drivers, as SE fell
       about 3.5 ns after the pin's edge.
     - costs margin and current
     - The window set is launched half a phase earlier, on CLK4's falling
       edge, so SE falls at the sense amplifier about 2.5 ns after the pin's
       edge with every interval kept and no current spent. The output path
       was not changed.
     - mc (access_time_margin) in CI run R7
   * -
     - VREF fed through 20 kOhm, or sized from the power bench's average
       after reset.
     - leads a user astray
     - The pin tables bound VREF's source at 5 kOhm, and the VREF current
       names its window.
     - datasheet and README
