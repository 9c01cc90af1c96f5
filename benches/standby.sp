* KERSA standby: clock stopped and CE low after a read, sequencer as routed kit cells
* vdd comes from the sign-off header of each corner

.include $ROOT/build/routed/kersa_seq_routed.spice
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_array.sp
.include $ROOT/spice/kersa_dhold.sp
.include $ROOT/spice/kersa_macro.sp
* as in the power bench
.options trtol=1 reltol=3e-3 klu

* supplies and reference
* The macro, the sequencer with its clock tree and its buffers share vdd. The
* output loads and the bench clock's buffer have their own supplies, because
* they belong to the user.
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vbench vbench 0 {vdd}
vhalf half 0 {vdd/2}
vref_meter half refin 0
rref refin vref 5k

* stimulus
astim [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d] stim
.model stim d_source input_file="standby.vec"
abridge [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d]
+ [clk4 rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* bench clock, as in the power bench
Xclock clk4_pin clk4 vbench 0 sg13g2_buf_4

* sequencer and its output buffers
Xseq clk4_pin rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ eq wlen se saen ole wen cyc ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 vdd vdd 0 kersa_seq
Xbeq eqi eq vdd 0 sg13g2_buf_2
Xbwlen wleni wlen vdd 0 sg13g2_buf_2
Xbse sei se vdd 0 sg13g2_buf_2
Xbsaen saeni saen vdd 0 sg13g2_buf_2
Xbole olei ole vdd 0 sg13g2_buf_2
Xbwen weni wen vdd 0 sg13g2_buf_2
Xbra0 rai0 ra0 vdd 0 sg13g2_buf_2
Xbra1 rai1 ra1 vdd 0 sg13g2_buf_2
Xbra2 rai2 ra2 vdd 0 sg13g2_buf_2
Xbra3 rai3 ra3 vdd 0 sg13g2_buf_2
Xbca0 cai0 ca0 vdd 0 sg13g2_buf_2
Xbca1 cai1 ca1 vdd 0 sg13g2_buf_2
Xbd0 di0 d0 vdd 0 sg13g2_buf_2
Xbd1 di1 d1 vdd 0 sg13g2_buf_2
Xbd2 di2 d2 vdd 0 sg13g2_buf_2
Xbd3 di3 d3 vdd 0 sg13g2_buf_2

* macro
Xmacro eqi wleni sei saeni olei weni rai0 rai1 rai2 rai3 cai0 cai1 di0 di1 di2 di3
+ dout0 dout1 dout2 dout3 vref vdd 0 kersa_macro
.include $ROOT/spice/kersa_array_checkerboard.ic
* VREF and the bitlines start equalized, as the run has no operating point
.ic v(vref)={vdd/2} v(xmacro.xreservoir.1)={vdd/2} v(xmacro.bl0)={vdd/2} v(xmacro.bl1)={vdd/2} v(xmacro.bl2)={vdd/2} v(xmacro.bl3)={vdd/2} v(xmacro.bl4)={vdd/2}
.ic v(xmacro.bl5)={vdd/2} v(xmacro.bl6)={vdd/2} v(xmacro.bl7)={vdd/2} v(xmacro.bl8)={vdd/2} v(xmacro.bl9)={vdd/2} v(xmacro.bl10)={vdd/2}
.ic v(xmacro.bl11)={vdd/2} v(xmacro.bl12)={vdd/2} v(xmacro.bl13)={vdd/2} v(xmacro.bl14)={vdd/2} v(xmacro.bl15)={vdd/2} v(xmacro.blb0)={vdd/2}
.ic v(xmacro.blb1)={vdd/2} v(xmacro.blb2)={vdd/2} v(xmacro.blb3)={vdd/2} v(xmacro.blb4)={vdd/2} v(xmacro.blb5)={vdd/2} v(xmacro.blb6)={vdd/2}
.ic v(xmacro.blb7)={vdd/2} v(xmacro.blb8)={vdd/2} v(xmacro.blb9)={vdd/2} v(xmacro.blb10)={vdd/2} v(xmacro.blb11)={vdd/2} v(xmacro.blb12)={vdd/2}
.ic v(xmacro.blb13)={vdd/2} v(xmacro.blb14)={vdd/2} v(xmacro.blb15)={vdd/2}

* output loads
Xflop0 q0 qn0 0 dout0 vload vload 0 sg13g2_dfrbp_1
Xflop1 q1 qn1 0 dout1 vload vload 0 sg13g2_dfrbp_1
Xflop2 q2 qn2 0 dout2 vload vload 0 sg13g2_dfrbp_1
Xflop3 q3 qn3 0 dout3 vload vload 0 sg13g2_dfrbp_1
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* The read at 12.5 ns is followed by CE low at 22.5 ns, and the clock stops
* at 42.5 ns. The current is averaged once the macro has settled.
.control
* stimulus vectors
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/stim/standby.vec
source inputs_ready.ng

save vdd#branch
* The whole macro's operating point with the cell states held stalls in gmin
* stepping, so the run starts from the states alone and the reset cycle
* settles the periphery.
tran 100p 200n uic
meas tran idd avg vdd#branch from=150n to=200n
let idd_ua = -1e6 * idd
let timepoints = length(time)
print idd_ua timepoints
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
