* KERSA mc: one slice, one column of real cells and the decoded row 0 of real cells

* vdd comes from the sign-off header of each corner
.csparam vdd={vdd}

* The relative tolerance is looser than the header's 1e-4 and the solver is
* KLU; the benchmark notes compare each setting with a tighter run on this
* deck's figures. The trapezoidal rule replaces the header's gear here: gear
* at a tolerance this loose lost single samples to a time-step collapse,
* while this setting ran every sample of the bench.
.option reltol=3e-3 method=trap klu

.include $ROOT/spice/kersa_harness.sp
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_dhold.sp

* supplies and reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
rref half vref 5k
* reservoir of the macro, the kit MIM capacitor (about 2.4 pF); its own
* mismatch is off, as the kit mismatch library gave a nan operating point here
Xreservoir vref 0 cap_cmim w=40u l=40u mm_ok=0

* sequencer, its buffers and the decode
* The windows reach half swing 0.85 ns after the falling CLK4 edge, as in every
* bench, and 0.90 ns after it at 1.0 V, where the flow has no library: the
* routed netlist's slowest window on transistors at ss, 1.0 V, 27 C was
* 0.888 ns (make seq-path, commit 0faf60e).
Xseq vdd 0 eqs wleni ses saens olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 kersa_harness
+ supply={vdd} vectors="mc.vec" image="kersa_seq.vvp" delay={vdd < 1.04 ? 0.875e-9 : 0.825e-9}
Xctrl eqi wleni sei saeni olei weni ca0 ca1 equ eqb wlen se seb le leb rst rstb ole oleb
+ wen wenb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 kersa_ctrl
Xrowdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 kersa_rowdec
Xdhold d0 d1 d2 d3 wen dh0 dh1 dh2 dh3 vdd 0 kersa_dhold

* control load of the three slices left out
* Three times the gate area of a slice on each line at about 15 fF/um2, plus
* the line's wiring inside a slice as its extraction gives it.
ceq equ 0 354f
ceqb eqb 0 254f
cse se 0 57f
cseb seb 0 84f
cle le 0 76f
cleb leb 0 87f
crst rst 0 44f
crstb rstb 0 45f
cole ole 0 21f
coleb oleb 0 47f
cwen wen 0 64f
cwenb wenb 0 93f
ccs0 cs0 0 69f
ccs1 cs1 0 69f
ccs2 cs2 0 69f
ccs3 cs3 0 69f
ccsb0 csb0 0 107f
ccsb1 csb1 0 107f
ccsb2 csb2 0 107f
ccsb3 csb3 0 107f

* slice under test
Xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vref equ eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb dh0 dout vdd 0 kersa_slice

* output load: a flip-flop D input and wire
Xflop nc_q nc_qn 0 dout vdd vdd 0 sg13g2_dfrbp_1
cdout dout 0 10f

* column 0: 16 real cells
Xr0c0 bl0 blb0 wl0 vdd 0 kersa_cell
Xr1c0 bl0 blb0 wl1 vdd 0 kersa_cell
Xr2c0 bl0 blb0 wl2 vdd 0 kersa_cell
Xr3c0 bl0 blb0 wl3 vdd 0 kersa_cell
Xr4c0 bl0 blb0 wl4 vdd 0 kersa_cell
Xr5c0 bl0 blb0 wl5 vdd 0 kersa_cell
Xr6c0 bl0 blb0 wl6 vdd 0 kersa_cell
Xr7c0 bl0 blb0 wl7 vdd 0 kersa_cell
Xr8c0 bl0 blb0 wl8 vdd 0 kersa_cell
Xr9c0 bl0 blb0 wl9 vdd 0 kersa_cell
Xr10c0 bl0 blb0 wl10 vdd 0 kersa_cell
Xr11c0 bl0 blb0 wl11 vdd 0 kersa_cell
Xr12c0 bl0 blb0 wl12 vdd 0 kersa_cell
Xr13c0 bl0 blb0 wl13 vdd 0 kersa_cell
Xr14c0 bl0 blb0 wl14 vdd 0 kersa_cell
Xr15c0 bl0 blb0 wl15 vdd 0 kersa_cell

* row 0 on the other 15 columns
Xr0c1 bl1 blb1 wl0 vdd 0 kersa_cell
Xr0c2 bl2 blb2 wl0 vdd 0 kersa_cell
Xr0c3 bl3 blb3 wl0 vdd 0 kersa_cell
Xr0c4 blx4 blbx4 wl0 vdd 0 kersa_cell
Xr0c5 blx5 blbx5 wl0 vdd 0 kersa_cell
Xr0c6 blx6 blbx6 wl0 vdd 0 kersa_cell
Xr0c7 blx7 blbx7 wl0 vdd 0 kersa_cell
Xr0c8 blx8 blbx8 wl0 vdd 0 kersa_cell
Xr0c9 blx9 blbx9 wl0 vdd 0 kersa_cell
Xr0c10 blx10 blbx10 wl0 vdd 0 kersa_cell
Xr0c11 blx11 blbx11 wl0 vdd 0 kersa_cell
Xr0c12 blx12 blbx12 wl0 vdd 0 kersa_cell
Xr0c13 blx13 blbx13 wl0 vdd 0 kersa_cell
Xr0c14 blx14 blbx14 wl0 vdd 0 kersa_cell
Xr0c15 blx15 blbx15 wl0 vdd 0 kersa_cell

* equalizers of the columns outside the slice
Xeq4 blx4 blbx4 equ eqb vref vdd 0 kersa_eq
Xeq5 blx5 blbx5 equ eqb vref vdd 0 kersa_eq
Xeq6 blx6 blbx6 equ eqb vref vdd 0 kersa_eq
Xeq7 blx7 blbx7 equ eqb vref vdd 0 kersa_eq
Xeq8 blx8 blbx8 equ eqb vref vdd 0 kersa_eq
Xeq9 blx9 blbx9 equ eqb vref vdd 0 kersa_eq
Xeq10 blx10 blbx10 equ eqb vref vdd 0 kersa_eq
Xeq11 blx11 blbx11 equ eqb vref vdd 0 kersa_eq
Xeq12 blx12 blbx12 equ eqb vref vdd 0 kersa_eq
Xeq13 blx13 blbx13 equ eqb vref vdd 0 kersa_eq
Xeq14 blx14 blbx14 equ eqb vref vdd 0 kersa_eq
Xeq15 blx15 blbx15 equ eqb vref vdd 0 kersa_eq

* wire estimates
* Bitlines carry 6 fF of wire, and where cells are left out, their access
* junctions (about 0.1 fF each). Word lines carry 10 fF of wire, and the
* single-cell ones the gates of the 15 cells left out (row 1 is a real cell
* only on column 0, where it is read and written).
cbl0 bl0 0 6f
cblb0 blb0 0 6f
cbl1 bl1 0 7.5f
cblb1 blb1 0 7.5f
cbl2 bl2 0 7.5f
cblb2 blb2 0 7.5f
cbl3 bl3 0 7.5f
cblb3 blb3 0 7.5f
cbl4 blx4 0 7.5f
cblb4 blbx4 0 7.5f
cbl5 blx5 0 7.5f
cblb5 blbx5 0 7.5f
cbl6 blx6 0 7.5f
cblb6 blbx6 0 7.5f
cbl7 blx7 0 7.5f
cblb7 blbx7 0 7.5f
cbl8 blx8 0 7.5f
cblb8 blbx8 0 7.5f
cbl9 blx9 0 7.5f
cblb9 blbx9 0 7.5f
cbl10 blx10 0 7.5f
cblb10 blbx10 0 7.5f
cbl11 blx11 0 7.5f
cblb11 blbx11 0 7.5f
cbl12 blx12 0 7.5f
cblb12 blbx12 0 7.5f
cbl13 blx13 0 7.5f
cblb13 blbx13 0 7.5f
cbl14 blx14 0 7.5f
cblb14 blbx14 0 7.5f
cbl15 blx15 0 7.5f
cblb15 blbx15 0 7.5f
cwl0 wl0 0 10f
cwl1 wl1 0 25f
cwl2 wl2 0 25f
cwl3 wl3 0 25f
cwl4 wl4 0 25f
cwl5 wl5 0 25f
cwl6 wl6 0 25f
cwl7 wl7 0 25f
cwl8 wl8 0 25f
cwl9 wl9 0 25f
cwl10 wl10 0 25f
cwl11 wl11 0 25f
cwl12 wl12 0 25f
cwl13 wl13 0 25f
cwl14 wl14 0 25f
cwl15 wl15 0 25f

* offset search drive
* After read B the sequencer idles with CE low, EQ on and every window off.
* From 72.8 ns switches hand EQ, SE and SAEN of the control block to bench
* pulses, four steps of 4.5 ns, and ideal sources force DL and DLB about VREF, so
* the search sees the sample's own SA through its own control gates. At the
* hand-over both sides stand at EQ high, SE and SAEN low.
vmode mode 0 pwl(0 0 72.7n 0 72.8n 1)
* The sequencer side is on while mode is low, as its control voltage is -v(mode).
smeq eqs eqi 0 mode seqside
smse ses sei 0 mode seqside
smsaen saens saeni 0 mode seqside
speq eqp eqi mode 0 benchside
spse sep sei mode 0 benchside
spsaen saenp saeni mode 0 benchside
.model seqside sw vt=-0.5 vh=0 ron=10 roff=1e12
.model benchside sw vt=0.5 vh=0 ron=10 roff=1e12
* Step k starts at 73 + 4.5k ns. EQ resets the latch for 0.7 ns, SE samples
* for 2 ns as in a read, LE fires from SE's fall, the decision is read 1.4 ns
* after SE's fall, and SAEN falls just after it, before the next reset.
veqp eqp 0 pulse({vdd} 0 73.8n 0.1n 0.1n 3.6n 4.5n)
vsep sep 0 pulse(0 {vdd} 73.9n 0.1n 0.1n 1.9n 4.5n)
vsaenp saenp 0 pulse(0 {vdd} 73.9n 0.1n 0.1n 3.4n 4.5n)
vdiff diff 0 0
bforcep forcep 0 v = v(vref) + v(diff)/2
bforcen forcen 0 v = v(vref) - v(diff)/2
sforcep forcep xslice.dl mode 0 force
sforcen forcen xslice.dlb mode 0 force
.model force sw vt=0.5 vh=0 ron=10 roff=1e12

* probes
eprobeq q 0 xr0c0.q 0 1
eprobeqb qb 0 xr0c0.qb 0 1
esplit split 0 xslice.dl xslice.dlb 1
ecolumn column 0 bl0 blb0 1
elatch latch 0 xslice.sp xslice.sn 1

* cell states
* Row 0 column 0 holds 0 and row 1 column 0 holds 1, the rest a checkerboard.
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr1c0.q)={vdd} v(xr1c0.qb)=0
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr4c0.q)=0 v(xr4c0.qb)={vdd}
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr7c0.q)={vdd} v(xr7c0.qb)=0
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr10c0.q)=0 v(xr10c0.qb)={vdd}
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr13c0.q)={vdd} v(xr13c0.qb)=0
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr15c0.q)={vdd} v(xr15c0.qb)=0 v(xr0c1.q)={vdd} v(xr0c1.qb)=0
.ic v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0 v(xr0c4.q)=0 v(xr0c4.qb)={vdd}
.ic v(xr0c5.q)={vdd} v(xr0c5.qb)=0 v(xr0c6.q)=0 v(xr0c6.qb)={vdd} v(xr0c7.q)={vdd} v(xr0c7.qb)=0
.ic v(xr0c8.q)=0 v(xr0c8.qb)={vdd} v(xr0c9.q)={vdd} v(xr0c9.qb)=0 v(xr0c10.q)=0 v(xr0c10.qb)={vdd}
.ic v(xr0c11.q)={vdd} v(xr0c11.qb)=0 v(xr0c12.q)=0 v(xr0c12.qb)={vdd} v(xr0c13.q)={vdd} v(xr0c13.qb)=0
.ic v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)={vdd} v(xr0c15.qb)=0

* equalized start
* The run starts from the cell states and an equalized VREF, reservoir and
* bitlines without an operating point, as the whole-macro benches do: at ss,
* -40 C the operating point failed in 7 of 100 samples. The reset cycle and
* the first access settle the periphery before read A.
.ic v(vref)={vdd/2} v(xreservoir.1)={vdd/2} v(xslice.dl)={vdd/2} v(xslice.dlb)={vdd/2}
.ic v(bl0)={vdd/2} v(bl1)={vdd/2} v(bl2)={vdd/2} v(bl3)={vdd/2} v(blb0)={vdd/2} v(blb1)={vdd/2} v(blb2)={vdd/2} v(blb3)={vdd/2}
.ic v(blx4)={vdd/2} v(blx5)={vdd/2} v(blx6)={vdd/2} v(blx7)={vdd/2} v(blx8)={vdd/2} v(blx9)={vdd/2}
.ic v(blx10)={vdd/2} v(blx11)={vdd/2} v(blx12)={vdd/2} v(blx13)={vdd/2} v(blx14)={vdd/2} v(blx15)={vdd/2}
.ic v(blbx4)={vdd/2} v(blbx5)={vdd/2} v(blbx6)={vdd/2} v(blbx7)={vdd/2} v(blbx8)={vdd/2} v(blbx9)={vdd/2}
.ic v(blbx10)={vdd/2} v(blbx11)={vdd/2} v(blbx12)={vdd/2} v(blbx13)={vdd/2} v(blbx14)={vdd/2} v(blbx15)={vdd/2}

.control
* sequencer inputs
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/cosim/kersa_seq.vvp $ROOT/build/stim/mc.vec
source inputs_ready.ng

save split latch q qb dout se equ column wl0
set wr_singlescale
set wr_vecnames

* search decisions, 4.3 ns into each 4.5 ns step
let vsearch = 0
* Steps of 24, 12, 6 and 3 mV end within 3 mV of the trip point, which may
* lie within 45 mV of zero.
let step = 0.024
stop when time = 77.3n
stop when time = 81.8n
stop when time = 86.3n
stop when time = 90.8n
tran 50p 91n 0 0.5n uic
let count = 0
while count < 4
  if v(latch)[length(v(latch)) - 1] gt 0
    let vsearch = vsearch - step
  else
    let vsearch = vsearch + step
  end
  let step = step / 2
  alter vdiff dc = vsearch
  let count = count + 1
  if count < 4
    resume
  end
end

* reads: A reads 0 at 32.5 ns, B reads 1 at 62.5 ns
* Access edges are CLK4's rising edges at the pin. The windows of an access
* start from the falling edge half a phase before it, so EQ, WL and SE are
* looked for from there. The residual is taken where the word line of the
* read starts to rise, at 10% of VDD, before its cell moves the bitlines.
let mid = vdd / 2
let low = 0.2 * vdd
let high = 0.8 * vdd
let wlon = 0.1 * vdd
meas tran split_zero find v(split) when v(se)=$&mid fall=1 from=31.25n
meas tran split_one find v(split) when v(se)=$&mid fall=1 from=61.25n
meas tran bl_zero find v(column) when v(wl0)=$&wlon rise=1 from=31.25n
meas tran bl_one find v(column) when v(wl0)=$&wlon rise=1 from=61.25n
meas tran dl_zero find v(split) when v(wl0)=$&wlon rise=1 from=31.25n
meas tran dl_one find v(split) when v(wl0)=$&wlon rise=1 from=61.25n
let ta_zero = 42.5n
let ta_one = 72.5n
meas tran ta_zero when v(dout)=$&low fall=1 from=32.5n
meas tran ta_one when v(dout)=$&high rise=1 from=62.5n
meas tran dout_zero find v(dout) at=37.5n
meas tran dout_one find v(dout) at=67.5n

* EQ below 10% of VDD to the word line at 10%, for read A, the write and read B
meas tran eqoff_zero when v(equ)=$&wlon fall=1 from=31.25n
meas tran eqoff_write when v(equ)=$&wlon fall=1 from=41.25n
meas tran eqoff_one when v(equ)=$&wlon fall=1 from=61.25n
meas tran wlon_zero when v(wl0)=$&wlon rise=1 from=31.25n
meas tran wlon_write when v(wl0)=$&wlon rise=1 from=41.25n
meas tran wlon_one when v(wl0)=$&wlon rise=1 from=61.25n
let gap = wlon_zero - eqoff_zero
let gap = gap + (wlon_write - eqoff_write - gap) * (wlon_write - eqoff_write lt gap)
let gap = gap + (wlon_one - eqoff_one - gap) * (wlon_one - eqoff_one lt gap)
let eq_wl_gap_ns = 1e9 * gap

let split_mv = -1000 * split_zero
let split_one_mv = 1000 * split_one
let offset_mv = 1000 * vsearch
let margin_mv = split_mv + offset_mv
let margin_one_mv = split_one_mv - offset_mv
let t_zero = ta_zero - 32.5n
let t_one = ta_one - 62.5n
let t_access_ns = 1e9 * (t_zero * (t_zero ge t_one) + t_one * (t_one gt t_zero))
let read_correct = (dout_zero lt low) * (dout_one gt high)
let residual = abs(bl_zero)
let residual = residual + (abs(bl_one) - residual) * (abs(bl_one) gt residual)
let residual = residual + (abs(dl_zero) - residual) * (abs(dl_zero) gt residual)
let residual = residual + (abs(dl_one) - residual) * (abs(dl_one) gt residual)
let eq_residual_mv = 1000 * residual
let timepoints = length(time)
print timepoints
print split_mv split_one_mv offset_mv margin_mv margin_one_mv t_access_ns read_correct eq_residual_mv eq_wl_gap_ns

* write of 1 into row 0 at 42.5 ns, for the flip script
linearize v(q) v(qb)
wrdata mc_flip.dat v(q) v(qb)
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
