* KERSA drift: 100 back-to-back reads of word 0 on all 32 bitlines, and one more
* vdd comes from the sign-off header of each corner

.include $ROOT/spice/kersa_harness.sp
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_dhold.sp

* A functional bench needs neither the header's 1e-4 relative tolerance nor
* steps finer than 200 ps to judge a level, and KLU factors faster than
* Sparse 1.3; the benchmark notes compare each setting with a tighter run.
.options trtol=1 reltol=5e-3 klu

* supplies and reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
rref half vref 5k
Xreservoir vref 0 cap_cmim w=40u l=40u

* sequencer, control and decode
Xseq vdd 0 eqi wleni sei saeni olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 kersa_harness
+ supply={vdd} vectors="drift.vec" image="kersa_seq.vvp"
Xctrl eqi wleni sei saeni olei weni ca0 ca1 equ eqb wlen se seb le leb rst rstb ole oleb
+ wen wenb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 kersa_ctrl
Xrowdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 kersa_rowdec
Xdhold d0 d1 d2 d3 wen dh0 dh1 dh2 dh3 vdd 0 kersa_dhold

* four slices

Xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vref equ eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb dh0 dout0 vdd 0 kersa_slice
Xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vref equ eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb dh1 dout1 vdd 0 kersa_slice
Xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vref equ eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb dh2 dout2 vdd 0 kersa_slice
Xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vref equ eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb dh3 dout3 vdd 0 kersa_slice

* output loads
Xflop0 q0 qn0 0 dout0 vdd vdd 0 sg13g2_dfrbp_1
cdout0 dout0 0 10f
Xflop1 q1 qn1 0 dout1 vdd vdd 0 sg13g2_dfrbp_1
cdout1 dout1 0 10f
Xflop2 q2 qn2 0 dout2 vdd vdd 0 sg13g2_dfrbp_1
cdout2 dout2 0 10f
Xflop3 q3 qn3 0 dout3 vdd vdd 0 sg13g2_dfrbp_1
cdout3 dout3 0 10f

* row 0 on every column, and column 0 on every row
Xr0c0 bl0 blb0 wl0 vdd 0 kersa_cell
Xr0c1 bl1 blb1 wl0 vdd 0 kersa_cell
Xr0c2 bl2 blb2 wl0 vdd 0 kersa_cell
Xr0c3 bl3 blb3 wl0 vdd 0 kersa_cell
Xr0c4 bl4 blb4 wl0 vdd 0 kersa_cell
Xr0c5 bl5 blb5 wl0 vdd 0 kersa_cell
Xr0c6 bl6 blb6 wl0 vdd 0 kersa_cell
Xr0c7 bl7 blb7 wl0 vdd 0 kersa_cell
Xr0c8 bl8 blb8 wl0 vdd 0 kersa_cell
Xr0c9 bl9 blb9 wl0 vdd 0 kersa_cell
Xr0c10 bl10 blb10 wl0 vdd 0 kersa_cell
Xr0c11 bl11 blb11 wl0 vdd 0 kersa_cell
Xr0c12 bl12 blb12 wl0 vdd 0 kersa_cell
Xr0c13 bl13 blb13 wl0 vdd 0 kersa_cell
Xr0c14 bl14 blb14 wl0 vdd 0 kersa_cell
Xr0c15 bl15 blb15 wl0 vdd 0 kersa_cell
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
cbl4 bl4 0 7.5f
cblb4 blb4 0 7.5f
cbl5 bl5 0 7.5f
cblb5 blb5 0 7.5f
cbl6 bl6 0 7.5f
cblb6 blb6 0 7.5f
cbl7 bl7 0 7.5f
cblb7 blb7 0 7.5f
cbl8 bl8 0 7.5f
cblb8 blb8 0 7.5f
cbl9 bl9 0 7.5f
cblb9 blb9 0 7.5f
cbl10 bl10 0 7.5f
cblb10 blb10 0 7.5f
cbl11 bl11 0 7.5f
cblb11 blb11 0 7.5f
cbl12 bl12 0 7.5f
cblb12 blb12 0 7.5f
cbl13 bl13 0 7.5f
cblb13 blb13 0 7.5f
cbl14 bl14 0 7.5f
cblb14 blb14 0 7.5f
cbl15 bl15 0 7.5f
cblb15 blb15 0 7.5f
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

* checkerboard start state
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr0c4.q)=0 v(xr0c4.qb)={vdd} v(xr0c5.q)={vdd} v(xr0c5.qb)=0 v(xr0c6.q)=0 v(xr0c6.qb)={vdd} v(xr0c7.q)={vdd} v(xr0c7.qb)=0
.ic v(xr0c8.q)=0 v(xr0c8.qb)={vdd} v(xr0c9.q)={vdd} v(xr0c9.qb)=0 v(xr0c10.q)=0 v(xr0c10.qb)={vdd} v(xr0c11.q)={vdd} v(xr0c11.qb)=0
.ic v(xr0c12.q)=0 v(xr0c12.qb)={vdd} v(xr0c13.q)={vdd} v(xr0c13.qb)=0 v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)={vdd} v(xr0c15.qb)=0
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr4c0.q)=0 v(xr4c0.qb)={vdd}
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr8c0.q)=0 v(xr8c0.qb)={vdd}
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr12c0.q)=0 v(xr12c0.qb)={vdd}
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr15c0.q)={vdd} v(xr15c0.qb)=0

* equalized start
* The sequencer's outputs stay low until the first CLK4 edge applies its
* reset, so the operating point is solved with EQ off. Without these the
* bitlines float at their leakage levels there (up to 0.84 VDD at sf, -40 C)
* and the first equalize shares that charge into the reservoir.
.ic v(vref)={vdd/2} v(xreservoir.1)={vdd/2}
.ic v(bl0)={vdd/2} v(bl1)={vdd/2} v(bl2)={vdd/2} v(bl3)={vdd/2} v(bl4)={vdd/2} v(bl5)={vdd/2} v(bl6)={vdd/2} v(bl7)={vdd/2}
.ic v(bl8)={vdd/2} v(bl9)={vdd/2} v(bl10)={vdd/2} v(bl11)={vdd/2} v(bl12)={vdd/2} v(bl13)={vdd/2} v(bl14)={vdd/2} v(bl15)={vdd/2}
.ic v(blb0)={vdd/2} v(blb1)={vdd/2} v(blb2)={vdd/2} v(blb3)={vdd/2} v(blb4)={vdd/2} v(blb5)={vdd/2} v(blb6)={vdd/2} v(blb7)={vdd/2}
.ic v(blb8)={vdd/2} v(blb9)={vdd/2} v(blb10)={vdd/2} v(blb11)={vdd/2} v(blb12)={vdd/2} v(blb13)={vdd/2} v(blb14)={vdd/2} v(blb15)={vdd/2}

.control
* sequencer inputs
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/cosim/kersa_seq.vvp $ROOT/build/stim/drift.vec
source inputs_ready.ng

save equ wl0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
set wr_singlescale
set wr_vecnames
tran 200p 1032n
wrdata drift.dat v(equ) v(wl0) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
let timepoints = length(time)
print timepoints
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
