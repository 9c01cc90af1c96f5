* KERSA mc: one slice, one column and two decoded rows of real cells

* vdd comes from the sign-off header of each corner
.param vd=0
.csparam vdd={vdd}

.include $ROOT/spice/kersa_harness.sp
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_slice.sp

* supplies and reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
rref half vref 5k
* reservoir share of one slice, as an ideal capacitor
cref vref 0 2.4p

* sequencer, its buffers and the decode
Xseq vdd 0 eqi wlen sei saeni olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 kersa_harness
+ supply={vdd} vectors="$ROOT/build/stim/mc.vec" image="$ROOT/build/cosim/kersa_seq.vvp"
Xctrl eqi sei saeni olei weni ca0 ca1 equ eqb se seb le leb rst rstb ole oleb wen wenb
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 kersa_ctrl
Xrowdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 kersa_rowdec

* control load of the three slices left out
* Gate area times about 15 fF/um2 for each slice, plus 20 fF of wire.
ceq equ 0 300f
ceqb eqb 0 200f
cse se 0 30f
cseb seb 0 60f
cle le 0 30f
cleb leb 0 30f
crst rst 0 30f
crstb rstb 0 40f
cole ole 0 20f
coleb oleb 0 20f
cwen wen 0 30f
cwenb wenb 0 50f
ccs0 cs0 0 30f
ccs1 cs1 0 30f
ccs2 cs2 0 30f
ccs3 cs3 0 30f
ccsb0 csb0 0 60f
ccsb1 csb1 0 60f
ccsb2 csb2 0 60f
ccsb3 csb3 0 60f

* slice under test
Xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vref equ eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb d0 dout vdd 0 kersa_slice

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

* rows 0 and 1 on the other 15 columns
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
Xr1c1 bl1 blb1 wl1 vdd 0 kersa_cell
Xr1c2 bl2 blb2 wl1 vdd 0 kersa_cell
Xr1c3 bl3 blb3 wl1 vdd 0 kersa_cell
Xr1c4 blx4 blbx4 wl1 vdd 0 kersa_cell
Xr1c5 blx5 blbx5 wl1 vdd 0 kersa_cell
Xr1c6 blx6 blbx6 wl1 vdd 0 kersa_cell
Xr1c7 blx7 blbx7 wl1 vdd 0 kersa_cell
Xr1c8 blx8 blbx8 wl1 vdd 0 kersa_cell
Xr1c9 blx9 blbx9 wl1 vdd 0 kersa_cell
Xr1c10 blx10 blbx10 wl1 vdd 0 kersa_cell
Xr1c11 blx11 blbx11 wl1 vdd 0 kersa_cell
Xr1c12 blx12 blbx12 wl1 vdd 0 kersa_cell
Xr1c13 blx13 blbx13 wl1 vdd 0 kersa_cell
Xr1c14 blx14 blbx14 wl1 vdd 0 kersa_cell
Xr1c15 blx15 blbx15 wl1 vdd 0 kersa_cell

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
* single-cell ones the gates of the 15 cells left out.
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
cwl1 wl1 0 10f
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
* Ideal sources force DL and DLB about VREF through switches that close after
* the last measured read, so the search sees the sample's own SA.
vdiff diff 0 0
bforcep forcep 0 v = v(vref) + v(diff)/2
bforcen forcen 0 v = v(vref) - v(diff)/2
vsearch search 0 pwl(0 0 90.5n 0 90.6n 1)
sforcep forcep xslice.dl search 0 force
sforcen forcen xslice.dlb search 0 force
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
.ic v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)={vdd} v(xr0c15.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd}
.ic v(xr1c2.q)={vdd} v(xr1c2.qb)=0 v(xr1c3.q)=0 v(xr1c3.qb)={vdd} v(xr1c4.q)={vdd} v(xr1c4.qb)=0
.ic v(xr1c5.q)=0 v(xr1c5.qb)={vdd} v(xr1c6.q)={vdd} v(xr1c6.qb)=0 v(xr1c7.q)=0 v(xr1c7.qb)={vdd}
.ic v(xr1c8.q)={vdd} v(xr1c8.qb)=0 v(xr1c9.q)=0 v(xr1c9.qb)={vdd} v(xr1c10.q)={vdd} v(xr1c10.qb)=0
.ic v(xr1c11.q)=0 v(xr1c11.qb)={vdd} v(xr1c12.q)={vdd} v(xr1c12.qb)=0 v(xr1c13.q)=0 v(xr1c13.qb)={vdd}
.ic v(xr1c14.q)={vdd} v(xr1c14.qb)=0 v(xr1c15.q)=0 v(xr1c15.qb)={vdd}

.control
save split latch q qb dout se equ column
set wr_singlescale
set wr_vecnames

* search decisions, each 6 ns after a search read edge
let vsearch = 0
let step = 0.032
stop when time = 98.5n
stop when time = 108.5n
stop when time = 118.5n
stop when time = 128.5n
stop when time = 138.5n
stop when time = 148.5n
tran 50p 149n
let count = 0
while count < 6
  if v(latch)[length(v(latch)) - 1] gt 0
    let vsearch = vsearch - step
  else
    let vsearch = vsearch + step
  end
  let step = step / 2
  alter vdiff dc = vsearch
  let count = count + 1
  if count < 6
    resume
  end
end

* reads: A reads 0 at 32.5 ns, B reads 1 at 82.5 ns
let mid = vdd / 2
let low = 0.2 * vdd
let high = 0.8 * vdd
meas tran split_zero find v(split) when v(se)=$&mid fall=1 from=32.5n
meas tran split_one find v(split) when v(se)=$&mid fall=1 from=82.5n
meas tran bl_zero find v(column) when v(equ)=$&mid fall=1 from=32.5n
meas tran bl_one find v(column) when v(equ)=$&mid fall=1 from=82.5n
meas tran dl_zero find v(split) when v(equ)=$&mid fall=1 from=32.5n
meas tran dl_one find v(split) when v(equ)=$&mid fall=1 from=82.5n
let ta_zero = 42.5n
let ta_one = 92.5n
meas tran ta_zero when v(dout)=$&low fall=1 from=32.5n
meas tran ta_one when v(dout)=$&high rise=1 from=82.5n
meas tran dout_zero find v(dout) at=37.5n
meas tran dout_one find v(dout) at=87.5n

let split_mv = -1000 * split_zero
let split_one_mv = 1000 * split_one
let offset_mv = 1000 * vsearch
let margin_mv = split_mv + offset_mv
let margin_one_mv = split_one_mv - offset_mv
let t_zero = ta_zero - 32.5n
let t_one = ta_one - 82.5n
let t_access_ns = 1e9 * (t_zero * (t_zero ge t_one) + t_one * (t_one gt t_zero))
let read_correct = (dout_zero lt low) * (dout_one gt high)
let residual = abs(bl_zero)
let residual = residual + (abs(bl_one) - residual) * (abs(bl_one) gt residual)
let residual = residual + (abs(dl_zero) - residual) * (abs(dl_zero) gt residual)
let residual = residual + (abs(dl_one) - residual) * (abs(dl_one) gt residual)
let eq_residual_mv = 1000 * residual
let timepoints = length(time)
print timepoints
print split_mv split_one_mv offset_mv margin_mv margin_one_mv t_access_ns read_correct eq_residual_mv

* write of 1 into row 0 at 42.5 ns, for the flip script
linearize q qb
wrdata mc_flip.dat q qb
.endc
.end
