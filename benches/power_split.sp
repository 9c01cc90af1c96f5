* KERSA power split: the power bench with every block of the macro on a supply of its own
* vdd comes from the sign-off header of each corner

.include $ROOT/build/routed/kersa_seq_routed.spice
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_dhold.sp
.include $ROOT/spice/kersa_array.sp
.options trtol=1

* supplies and reference
* The macro's blocks are placed as in kersa_macro, each on its own source, and
* the sequencer's cells apart from its clock tree and its output buffers. The
* bench clock's buffer has its own supply, because it belongs to the user.
vctrl vddctrl 0 {vdd}
vrow vddrow 0 {vdd}
varray vddarray 0 {vdd}
vslice vddslice 0 {vdd}
vseq vseq 0 {vdd}
vbuf vbuf 0 {vdd}
vclk vclk 0 {vdd}
vload vload 0 {vdd}
vbench vbench 0 {vdd}
vhalf half 0 {vdd/2}
vref_meter half refin 0
rref refin vref 5k

* stimulus
astim [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d] stim
.model stim d_source input_file="power.vec"
abridge [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d]
+ [clk4 rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* bench clock, as in the power bench
Xclock clk4_pin clk4 vbench 0 sg13g2_buf_4

* sequencer and its output buffers
Xseq clk4_pin rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ eq wlen se saen ole wen cyc ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 vclk vseq 0 kersa_seq
Xbeq eqi eq vbuf 0 sg13g2_buf_2
Xbwlen wleni wlen vbuf 0 sg13g2_buf_2
Xbse sei se vbuf 0 sg13g2_buf_2
Xbsaen saeni saen vbuf 0 sg13g2_buf_2
Xbole olei ole vbuf 0 sg13g2_buf_2
Xbwen weni wen vbuf 0 sg13g2_buf_2
Xbra0 rai0 ra0 vbuf 0 sg13g2_buf_2
Xbra1 rai1 ra1 vbuf 0 sg13g2_buf_2
Xbra2 rai2 ra2 vbuf 0 sg13g2_buf_2
Xbra3 rai3 ra3 vbuf 0 sg13g2_buf_2
Xbca0 cai0 ca0 vbuf 0 sg13g2_buf_2
Xbca1 cai1 ca1 vbuf 0 sg13g2_buf_2
Xbd0 di0 d0 vbuf 0 sg13g2_buf_2
Xbd1 di1 d1 vbuf 0 sg13g2_buf_2
Xbd2 di2 d2 vbuf 0 sg13g2_buf_2
Xbd3 di3 d3 vbuf 0 sg13g2_buf_2

* macro blocks
* As in kersa_macro, with the control lines named apart from the
* sequencer outputs of the same names.
Xctrl eqi wleni sei saeni olei weni cai0 cai1 eq_line eqb_line wlen_line se_line seb_line le_line leb_line rst_line rstb_line ole_line oleb_line
+ wen_line wenb_line cs0_line cs1_line cs2_line cs3_line csb0_line csb1_line csb2_line csb3_line vddctrl 0 kersa_ctrl
Xrowdec rai0 rai1 rai2 rai3 wlen_line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddrow 0 kersa_rowdec
Xdhold di0 di1 di2 di3 wen_line dh0 dh1 dh2 dh3 vddctrl 0 kersa_dhold
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddarray 0 kersa_array
Xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vref eq_line eqb_line cs0_line cs1_line cs2_line cs3_line csb0_line csb1_line csb2_line csb3_line
+ se_line seb_line le_line leb_line rst_line rstb_line ole_line oleb_line wen_line wenb_line dh0 dout0 vddslice 0 kersa_slice
Xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vref eq_line eqb_line cs0_line cs1_line cs2_line cs3_line csb0_line csb1_line csb2_line csb3_line
+ se_line seb_line le_line leb_line rst_line rstb_line ole_line oleb_line wen_line wenb_line dh1 dout1 vddslice 0 kersa_slice
Xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vref eq_line eqb_line cs0_line cs1_line cs2_line cs3_line csb0_line csb1_line csb2_line csb3_line
+ se_line seb_line le_line leb_line rst_line rstb_line ole_line oleb_line wen_line wenb_line dh2 dout2 vddslice 0 kersa_slice
Xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vref eq_line eqb_line cs0_line cs1_line cs2_line cs3_line csb0_line csb1_line csb2_line csb3_line
+ se_line seb_line le_line leb_line rst_line rstb_line ole_line oleb_line wen_line wenb_line dh3 dout3 vddslice 0 kersa_slice
Xreservoir vref 0 cap_cmim w=40u l=40u

* cell states
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0 v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0
.ic v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
.ic v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd} v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd} v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0
.ic v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd} v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0 v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd} v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vdd} v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vdd}
.ic v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vdd} v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vdd}
.ic v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vdd} v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vdd}
.ic v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vdd} v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vdd}
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd} v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0 v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd} v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0
.ic v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd} v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd} v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
.ic v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd} v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd} v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0
.ic v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd} v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0 v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd} v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vdd} v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vdd}
.ic v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vdd} v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vdd}
.ic v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vdd} v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vdd}
.ic v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vdd} v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vdd}
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd} v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0 v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd} v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0
.ic v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd} v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd} v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
.ic v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd} v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd} v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0
.ic v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd} v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0 v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd} v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vdd} v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)=0 v(xarray.xr5c3.qb)={vdd}
.ic v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)=0 v(xarray.xr5c5.qb)={vdd} v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)=0 v(xarray.xr5c7.qb)={vdd}
.ic v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)=0 v(xarray.xr5c9.qb)={vdd} v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)=0 v(xarray.xr5c11.qb)={vdd}
.ic v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)=0 v(xarray.xr5c13.qb)={vdd} v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)=0 v(xarray.xr5c15.qb)={vdd}
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vdd} v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0 v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vdd} v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0
.ic v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vdd} v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0 v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vdd} v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
.ic v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vdd} v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0 v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vdd} v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0
.ic v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vdd} v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0 v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vdd} v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vdd} v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vdd}
.ic v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vdd} v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vdd}
.ic v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vdd} v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vdd}
.ic v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vdd} v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vdd}
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vdd} v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0 v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vdd} v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0
.ic v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vdd} v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0 v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vdd} v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
.ic v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vdd} v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0 v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vdd} v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0
.ic v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vdd} v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0 v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vdd} v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vdd} v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vdd}
.ic v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vdd} v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vdd}
.ic v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vdd} v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vdd}
.ic v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vdd} v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vdd}
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd} v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0 v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd} v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0
.ic v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd} v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd} v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
.ic v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd} v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd} v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0
.ic v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd} v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0 v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd} v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vdd} v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vdd}
.ic v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vdd} v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vdd}
.ic v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vdd} v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vdd}
.ic v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vdd} v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vdd}
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd} v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0 v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd} v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0
.ic v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd} v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd} v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
.ic v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd} v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd} v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0
.ic v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd} v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0 v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd} v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vdd} v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vdd}
.ic v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vdd} v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vdd}
.ic v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vdd} v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vdd}
.ic v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vdd} v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vdd}
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd} v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0 v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd} v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0
.ic v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd} v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd} v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
.ic v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd} v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd} v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0
.ic v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd} v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0 v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd} v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c0.qb)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd} v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0 v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd}
.ic v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0 v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd} v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0 v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
.ic v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)=0 v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd} v(xarray.xr15c10.q)={vdd} v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd}
.ic v(xarray.xr15c12.q)={vdd} v(xarray.xr15c12.qb)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd} v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}
* VREF and the bitlines start equalized, as the run has no operating point
.ic v(vref)={vdd/2} v(xreservoir.1)={vdd/2} v(bl0)={vdd/2} v(bl1)={vdd/2} v(bl2)={vdd/2} v(bl3)={vdd/2} v(bl4)={vdd/2}
.ic v(bl5)={vdd/2} v(bl6)={vdd/2} v(bl7)={vdd/2} v(bl8)={vdd/2} v(bl9)={vdd/2} v(bl10)={vdd/2}
.ic v(bl11)={vdd/2} v(bl12)={vdd/2} v(bl13)={vdd/2} v(bl14)={vdd/2} v(bl15)={vdd/2} v(blb0)={vdd/2}
.ic v(blb1)={vdd/2} v(blb2)={vdd/2} v(blb3)={vdd/2} v(blb4)={vdd/2} v(blb5)={vdd/2} v(blb6)={vdd/2}
.ic v(blb7)={vdd/2} v(blb8)={vdd/2} v(blb9)={vdd/2} v(blb10)={vdd/2} v(blb11)={vdd/2} v(blb12)={vdd/2}
.ic v(blb13)={vdd/2} v(blb14)={vdd/2} v(blb15)={vdd/2}

* output loads
Xflop0 q0 qn0 0 dout0 vload vload 0 sg13g2_dfrbp_1
Xflop1 q1 qn1 0 dout1 vload vload 0 sg13g2_dfrbp_1
Xflop2 q2 qn2 0 dout2 vload vload 0 sg13g2_dfrbp_1
Xflop3 q3 qn3 0 dout3 vload vload 0 sg13g2_dfrbp_1
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* The eight accesses run from 12.5 to 92.5 ns.
.control
* stimulus vectors
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/stim/power.vec
source inputs_ready.ng

save vctrl#branch vrow#branch varray#branch vslice#branch vseq#branch vbuf#branch vclk#branch vref_meter#branch
* The whole macro's operating point with the cell states held stalls in gmin
* stepping, so the run starts from the states alone and the reset cycle
* settles the periphery.
tran 100p 92.5n uic
meas tran idd_ctrl avg vctrl#branch from=12.5n to=92.5n
meas tran idd_row avg vrow#branch from=12.5n to=92.5n
meas tran idd_array avg varray#branch from=12.5n to=92.5n
meas tran idd_slice avg vslice#branch from=12.5n to=92.5n
meas tran idd_seq avg vseq#branch from=12.5n to=92.5n
meas tran idd_buf avg vbuf#branch from=12.5n to=92.5n
meas tran idd_clock_tree avg vclk#branch from=12.5n to=92.5n
meas tran iref_avg avg vref_meter#branch from=12.5n to=92.5n
let idd_ctrl_ua = -1e6 * idd_ctrl
let idd_row_ua = -1e6 * idd_row
let idd_array_ua = -1e6 * idd_array
let idd_slice_ua = -1e6 * idd_slice
let idd_seq_cells_ua = -1e6 * idd_seq
let idd_seq_buffers_ua = -1e6 * idd_buf
let idd_clock_tree_ua = -1e6 * idd_clock_tree
let idd_macro_ua = idd_ctrl_ua + idd_row_ua + idd_array_ua + idd_slice_ua
let idd_seq_ua = idd_seq_cells_ua + idd_seq_buffers_ua
let idd_avg_ua = idd_macro_ua + idd_seq_ua + idd_clock_tree_ua
let iref_avg_ua = 1e6 * abs(iref_avg)
print idd_avg_ua idd_macro_ua idd_seq_ua idd_clock_tree_ua idd_ctrl_ua idd_row_ua idd_array_ua idd_slice_ua
print idd_seq_cells_ua idd_seq_buffers_ua iref_avg_ua
.endc
.end
