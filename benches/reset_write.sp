* KERSA reset_write: writes cut by a reset, with the written row and column of real cells

* vdd comes from the sign-off header of each corner
.csparam vdd={vdd}

* The trapezoidal rule at a relative tolerance of 3e-3 on the KLU solver; the
* benchmark notes compare the run with a tighter one on gear.
.option reltol=3e-3 method=trap klu

.include $ROOT/build/routed/kersa_seq_routed.spice
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_dhold.sp

* supplies and reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
rref half vref 5k
Xreservoir vref 0 cap_cmim w=40u l=40u mm_ok=0

* stimulus
astim [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d] stim
.model stim d_source input_file="reset_write.vec"
abridge [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d]
+ [clk4 rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* routed sequencer and its output buffers
* The sequencer is its routed netlist on transistors, not the co-simulated
* RTL, because a reset clears the address registers a decode stage before the
* windows that it also clears, and the co-simulation moves all outputs at once.
Xclock clk4_pin clk4 vdd 0 sg13g2_buf_4
Xseqr clk4_pin rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ eqs wlens ses saens oles wens cycs ras0 ras1 ras2 ras3 cas0 cas1 ds0 ds1 ds2 ds3 vdd vdd 0 kersa_seq
Xbeq eqi eqs vdd 0 sg13g2_buf_2
Xbwlen wleni wlens vdd 0 sg13g2_buf_2
Xbse sei ses vdd 0 sg13g2_buf_2
Xbsaen saeni saens vdd 0 sg13g2_buf_2
Xbole olei oles vdd 0 sg13g2_buf_2
Xbwen weni wens vdd 0 sg13g2_buf_2
Xbra0 ra0 ras0 vdd 0 sg13g2_buf_2
Xbra1 ra1 ras1 vdd 0 sg13g2_buf_2
Xbra2 ra2 ras2 vdd 0 sg13g2_buf_2
Xbra3 ra3 ras3 vdd 0 sg13g2_buf_2
Xbca0 ca0 cas0 vdd 0 sg13g2_buf_2
Xbca1 ca1 cas1 vdd 0 sg13g2_buf_2
Xbd0 d0 ds0 vdd 0 sg13g2_buf_2
Xbd1 d1 ds1 vdd 0 sg13g2_buf_2
Xbd2 d2 ds2 vdd 0 sg13g2_buf_2
Xbd3 d3 ds3 vdd 0 sg13g2_buf_2

* decode and the data hold
Xctrl eqi wleni sei saeni olei weni ca0 ca1 equ eqb wlen se seb le leb rst rstb ole oleb
+ wen wenb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 kersa_ctrl
Xrowdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 kersa_rowdec
Xdhold d0 d1 d2 d3 wen dh0 dh1 dh2 dh3 vdd 0 kersa_dhold

* reset probe
* A second reader of the vector file brings RST_N out as a voltage, so the
* measures find each reset in the stimulus itself.
aprobe [probe_clk4 probe_rst_n probe_ce probe_we probe_a0 probe_a1 probe_a2 probe_a3 probe_a4 probe_a5
+ probe_din0 probe_din1 probe_din2 probe_din3] probe
.model probe d_source input_file="reset_write.vec"
aprobebridge [probe_rst_n] [rstn] probebridge
.model probebridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* control load of the three slices left out, as in mc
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

* written cell
* Row 15 column 3 (word 63) is written: a reset clears RA, CA and D, so all
* four row bits, both column bits and the data change at once. Row 0 and
* column 0 are where the cleared address points.
* column 0 and column 3: 16 real cells each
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
Xr0c3 bl3 blb3 wl0 vdd 0 kersa_cell
Xr1c3 bl3 blb3 wl1 vdd 0 kersa_cell
Xr2c3 bl3 blb3 wl2 vdd 0 kersa_cell
Xr3c3 bl3 blb3 wl3 vdd 0 kersa_cell
Xr4c3 bl3 blb3 wl4 vdd 0 kersa_cell
Xr5c3 bl3 blb3 wl5 vdd 0 kersa_cell
Xr6c3 bl3 blb3 wl6 vdd 0 kersa_cell
Xr7c3 bl3 blb3 wl7 vdd 0 kersa_cell
Xr8c3 bl3 blb3 wl8 vdd 0 kersa_cell
Xr9c3 bl3 blb3 wl9 vdd 0 kersa_cell
Xr10c3 bl3 blb3 wl10 vdd 0 kersa_cell
Xr11c3 bl3 blb3 wl11 vdd 0 kersa_cell
Xr12c3 bl3 blb3 wl12 vdd 0 kersa_cell
Xr13c3 bl3 blb3 wl13 vdd 0 kersa_cell
Xr14c3 bl3 blb3 wl14 vdd 0 kersa_cell
Xr15c3 bl3 blb3 wl15 vdd 0 kersa_cell

* rows 0 and 15 on the other 14 columns
Xr0c1 bl1 blb1 wl0 vdd 0 kersa_cell
Xr0c2 bl2 blb2 wl0 vdd 0 kersa_cell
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
Xr15c1 bl1 blb1 wl15 vdd 0 kersa_cell
Xr15c2 bl2 blb2 wl15 vdd 0 kersa_cell
Xr15c4 blx4 blbx4 wl15 vdd 0 kersa_cell
Xr15c5 blx5 blbx5 wl15 vdd 0 kersa_cell
Xr15c6 blx6 blbx6 wl15 vdd 0 kersa_cell
Xr15c7 blx7 blbx7 wl15 vdd 0 kersa_cell
Xr15c8 blx8 blbx8 wl15 vdd 0 kersa_cell
Xr15c9 blx9 blbx9 wl15 vdd 0 kersa_cell
Xr15c10 blx10 blbx10 wl15 vdd 0 kersa_cell
Xr15c11 blx11 blbx11 wl15 vdd 0 kersa_cell
Xr15c12 blx12 blbx12 wl15 vdd 0 kersa_cell
Xr15c13 blx13 blbx13 wl15 vdd 0 kersa_cell
Xr15c14 blx14 blbx14 wl15 vdd 0 kersa_cell
Xr15c15 blx15 blbx15 wl15 vdd 0 kersa_cell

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
* two-cell ones the gates of the 14 cells left out.
cbl0 bl0 0 6f
cblb0 blb0 0 6f
cbl1 bl1 0 7.4f
cblb1 blb1 0 7.4f
cbl2 bl2 0 7.4f
cblb2 blb2 0 7.4f
cbl3 bl3 0 6f
cblb3 blb3 0 6f
cbl4 blx4 0 7.4f
cblb4 blbx4 0 7.4f
cbl5 blx5 0 7.4f
cblb5 blbx5 0 7.4f
cbl6 blx6 0 7.4f
cblb6 blbx6 0 7.4f
cbl7 blx7 0 7.4f
cblb7 blbx7 0 7.4f
cbl8 blx8 0 7.4f
cblb8 blbx8 0 7.4f
cbl9 blx9 0 7.4f
cblb9 blbx9 0 7.4f
cbl10 blx10 0 7.4f
cblb10 blbx10 0 7.4f
cbl11 blx11 0 7.4f
cblb11 blbx11 0 7.4f
cbl12 blx12 0 7.4f
cblb12 blbx12 0 7.4f
cbl13 blx13 0 7.4f
cblb13 blbx13 0 7.4f
cbl14 blx14 0 7.4f
cblb14 blbx14 0 7.4f
cbl15 blx15 0 7.4f
cblb15 blbx15 0 7.4f
cwl0 wl0 0 10f
cwl1 wl1 0 24f
cwl2 wl2 0 24f
cwl3 wl3 0 24f
cwl4 wl4 0 24f
cwl5 wl5 0 24f
cwl6 wl6 0 24f
cwl7 wl7 0 24f
cwl8 wl8 0 24f
cwl9 wl9 0 24f
cwl10 wl10 0 24f
cwl11 wl11 0 24f
cwl12 wl12 0 24f
cwl13 wl13 0 24f
cwl14 wl14 0 24f
cwl15 wl15 0 10f

* cell states, a checkerboard
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr0c4.q)=0 v(xr0c4.qb)={vdd} v(xr0c5.q)={vdd} v(xr0c5.qb)=0 v(xr0c6.q)=0 v(xr0c6.qb)={vdd} v(xr0c7.q)={vdd} v(xr0c7.qb)=0
.ic v(xr0c8.q)=0 v(xr0c8.qb)={vdd} v(xr0c9.q)={vdd} v(xr0c9.qb)=0 v(xr0c10.q)=0 v(xr0c10.qb)={vdd} v(xr0c11.q)={vdd} v(xr0c11.qb)=0
.ic v(xr0c12.q)=0 v(xr0c12.qb)={vdd} v(xr0c13.q)={vdd} v(xr0c13.qb)=0 v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)={vdd} v(xr0c15.qb)=0
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr1c3.q)=0 v(xr1c3.qb)={vdd} v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr2c3.q)={vdd} v(xr2c3.qb)=0
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr3c3.q)=0 v(xr3c3.qb)={vdd} v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c3.q)={vdd} v(xr4c3.qb)=0
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr5c3.q)=0 v(xr5c3.qb)={vdd} v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr6c3.q)={vdd} v(xr6c3.qb)=0
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr7c3.q)=0 v(xr7c3.qb)={vdd} v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr8c3.q)={vdd} v(xr8c3.qb)=0
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr9c3.q)=0 v(xr9c3.qb)={vdd} v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr10c3.q)={vdd} v(xr10c3.qb)=0
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr11c3.q)=0 v(xr11c3.qb)={vdd} v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr12c3.q)={vdd} v(xr12c3.qb)=0
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr13c3.q)=0 v(xr13c3.qb)={vdd} v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr14c3.q)={vdd} v(xr14c3.qb)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)={vdd} v(xr15c2.q)={vdd} v(xr15c2.qb)=0 v(xr15c3.q)=0 v(xr15c3.qb)={vdd}
.ic v(xr15c4.q)={vdd} v(xr15c4.qb)=0 v(xr15c5.q)=0 v(xr15c5.qb)={vdd} v(xr15c6.q)={vdd} v(xr15c6.qb)=0 v(xr15c7.q)=0 v(xr15c7.qb)={vdd}
.ic v(xr15c8.q)={vdd} v(xr15c8.qb)=0 v(xr15c9.q)=0 v(xr15c9.qb)={vdd} v(xr15c10.q)={vdd} v(xr15c10.qb)=0 v(xr15c11.q)=0 v(xr15c11.qb)={vdd}
.ic v(xr15c12.q)={vdd} v(xr15c12.qb)=0 v(xr15c13.q)=0 v(xr15c13.qb)={vdd} v(xr15c14.q)={vdd} v(xr15c14.qb)=0 v(xr15c15.q)=0 v(xr15c15.qb)={vdd}

* equalized start, as in mc
.ic v(vref)={vdd/2} v(xreservoir.1)={vdd/2} v(xslice.dl)={vdd/2} v(xslice.dlb)={vdd/2}
.ic v(bl0)={vdd/2} v(blb0)={vdd/2} v(bl1)={vdd/2} v(blb1)={vdd/2} v(bl2)={vdd/2} v(blb2)={vdd/2} v(bl3)={vdd/2} v(blb3)={vdd/2}
.ic v(blx4)={vdd/2} v(blbx4)={vdd/2} v(blx5)={vdd/2} v(blbx5)={vdd/2} v(blx6)={vdd/2} v(blbx6)={vdd/2} v(blx7)={vdd/2} v(blbx7)={vdd/2}
.ic v(blx8)={vdd/2} v(blbx8)={vdd/2} v(blx9)={vdd/2} v(blbx9)={vdd/2} v(blx10)={vdd/2} v(blbx10)={vdd/2} v(blx11)={vdd/2} v(blbx11)={vdd/2}
.ic v(blx12)={vdd/2} v(blbx12)={vdd/2} v(blx13)={vdd/2} v(blbx13)={vdd/2} v(blx14)={vdd/2} v(blbx14)={vdd/2} v(blx15)={vdd/2} v(blbx15)={vdd/2}

.control
* sequencer inputs
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/stim/reset_write.vec
source inputs_ready.ng

save rstn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
save xr15c3.q xr15c3.qb
save xr0c0.qb xr0c1.q xr0c2.qb xr0c3.q xr0c4.qb xr0c5.q xr0c6.qb xr0c7.q xr0c8.qb xr0c9.q
save xr0c10.qb xr0c11.q xr0c12.qb xr0c13.q xr0c14.qb xr0c15.q xr1c0.q xr1c3.qb xr2c0.qb xr2c3.q
save xr3c0.q xr3c3.qb xr4c0.qb xr4c3.q xr5c0.q xr5c3.qb xr6c0.qb xr6c3.q xr7c0.q xr7c3.qb
save xr8c0.qb xr8c3.q xr9c0.q xr9c3.qb xr10c0.qb xr10c3.q xr11c0.q xr11c3.qb xr12c0.qb xr12c3.q
save xr13c0.q xr13c3.qb xr14c0.qb xr14c3.q xr15c0.q xr15c1.qb xr15c2.q xr15c4.q xr15c5.qb xr15c6.q
save xr15c7.qb xr15c8.q xr15c9.qb xr15c10.q xr15c11.qb xr15c12.q xr15c13.qb xr15c14.q xr15c15.qb
save xr0c0.q xr0c1.qb xr0c2.q xr0c3.qb xr0c4.q xr0c5.qb xr0c6.q xr0c7.qb xr0c8.q xr0c9.qb
save xr0c10.q xr0c11.qb xr0c12.q xr0c13.qb xr0c14.q xr0c15.qb xr1c0.qb xr1c3.q xr2c0.q xr2c3.qb
save xr3c0.qb xr3c3.q xr4c0.q xr4c3.qb xr5c0.qb xr5c3.q xr6c0.q xr6c3.qb xr7c0.qb xr7c3.q
save xr8c0.q xr8c3.qb xr9c0.qb xr9c3.q xr10c0.q xr10c3.qb xr11c0.qb xr11c3.q xr12c0.q xr12c3.qb
save xr13c0.qb xr13c3.q xr14c0.q xr14c3.qb xr15c0.qb xr15c1.q xr15c2.qb xr15c4.qb xr15c5.q xr15c6.qb
save xr15c7.q xr15c8.qb xr15c9.q xr15c10.qb xr15c11.q xr15c12.qb xr15c13.q xr15c14.qb xr15c15.q
tran 50p 142n 0 0.1n uic

* reset windows
* Each runs from RST_N's fall to a period after its release; the access
* after every reset is idle, so no window of the sequencer opens in it.
let mid = 0.5
meas tran fall1 when v(rstn)=$&mid fall=1
meas tran fall2 when v(rstn)=$&mid fall=2
meas tran fall3 when v(rstn)=$&mid fall=3
meas tran fall4 when v(rstn)=$&mid fall=4
meas tran rise1 when v(rstn)=$&mid rise=2
meas tran rise2 when v(rstn)=$&mid rise=3
meas tran rise3 when v(rstn)=$&mid rise=4
meas tran rise4 when v(rstn)=$&mid rise=5
let wend1 = rise1 + 2.5n
let wend2 = rise2 + 2.5n
let wend3 = rise3 + 2.5n
let wend4 = rise4 + 2.5n
let window = (time ge fall1) * (time le wend1) + (time ge fall2) * (time le wend2)
let window = window + (time ge fall3) * (time le wend3) + (time ge fall4) * (time le wend4)

* unaddressed word lines
let wl_worst = 0 * time
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let wl_worst = wl_worst + (v(wl$row) - wl_worst) * (v(wl$row) gt wl_worst)
end
let reset_wl_max_frac = vecmax(wl_worst * window) / vdd

* unaddressed cells, each node's distance from the rail it starts at
let cell_worst = 0 * time
foreach node xr0c0.qb xr0c1.q xr0c2.qb xr0c3.q xr0c4.qb xr0c5.q xr0c6.qb xr0c7.q xr0c8.qb xr0c9.q xr0c10.qb xr0c11.q xr0c12.qb xr0c13.q xr0c14.qb xr0c15.q xr1c0.q xr1c3.qb xr2c0.qb xr2c3.q xr3c0.q xr3c3.qb xr4c0.qb xr4c3.q xr5c0.q xr5c3.qb xr6c0.qb xr6c3.q xr7c0.q xr7c3.qb xr8c0.qb xr8c3.q xr9c0.q xr9c3.qb xr10c0.qb xr10c3.q xr11c0.q xr11c3.qb xr12c0.qb xr12c3.q xr13c0.q xr13c3.qb xr14c0.qb xr14c3.q xr15c0.q xr15c1.qb xr15c2.q xr15c4.q xr15c5.qb xr15c6.q xr15c7.qb xr15c8.q xr15c9.qb xr15c10.q xr15c11.qb xr15c12.q xr15c13.qb xr15c14.q xr15c15.qb
  let distance = vdd - v($node)
  let cell_worst = cell_worst + (distance - cell_worst) * (distance gt cell_worst)
end
foreach node xr0c0.q xr0c1.qb xr0c2.q xr0c3.qb xr0c4.q xr0c5.qb xr0c6.q xr0c7.qb xr0c8.q xr0c9.qb xr0c10.q xr0c11.qb xr0c12.q xr0c13.qb xr0c14.q xr0c15.qb xr1c0.qb xr1c3.q xr2c0.q xr2c3.qb xr3c0.qb xr3c3.q xr4c0.q xr4c3.qb xr5c0.qb xr5c3.q xr6c0.q xr6c3.qb xr7c0.qb xr7c3.q xr8c0.q xr8c3.qb xr9c0.qb xr9c3.q xr10c0.q xr10c3.qb xr11c0.qb xr11c3.q xr12c0.q xr12c3.qb xr13c0.qb xr13c3.q xr14c0.q xr14c3.qb xr15c0.qb xr15c1.q xr15c2.qb xr15c4.qb xr15c5.q xr15c6.qb xr15c7.q xr15c8.qb xr15c9.q xr15c10.qb xr15c11.q xr15c12.qb xr15c13.q xr15c14.qb xr15c15.q
  let distance = v($node)
  let cell_worst = cell_worst + (distance - cell_worst) * (distance gt cell_worst)
end
let reset_cell_disturb_frac = vecmax(cell_worst * window) / vdd

* written cell at each window's end
* Both nodes within 10% of opposite rails. A cut write may leave either value.
let high = 0.9 * vdd
let low = 0.1 * vdd
let written_cell_rail = 1
foreach case 1 2 3 4
  let t_end = wend$case
  meas tran q_end find v(xr15c3.q) at=$&t_end
  meas tran qb_end find v(xr15c3.qb) at=$&t_end
  let rail = (q_end ge high) * (qb_end le low) + (q_end le low) * (qb_end ge high)
  let written_cell_rail = written_cell_rail * rail
  let written_q$case = q_end / vdd
  let reset_wl_frac$case = vecmax(wl_worst * (time ge fall$case) * (time le wend$case)) / vdd
end

* the written row opened, so the sequencer ran
let written_row_open = vecmax(v(wl15)) gt 0.5 * vdd
let timepoints = length(time)
print timepoints
print reset_wl_frac1 reset_wl_frac2 reset_wl_frac3 reset_wl_frac4 written_q1 written_q2 written_q3 written_q4
print reset_wl_max_frac reset_cell_disturb_frac written_cell_rail written_row_open
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
