* KERSA power: reads and writes alternating, sequencer as routed kit cells
* vdd comes from the sign-off header of each corner

.include $ROOT/build/routed/kersa_seq_routed.spice
.include $ROOT/spice/kersa_ctrl.sp
.include $ROOT/spice/kersa_rowdec.sp
.include $ROOT/spice/kersa_array.sp
.include $ROOT/spice/kersa_dhold.sp
.include $ROOT/spice/kersa_macro.sp
* An average current needs neither the header's 1e-4 relative tolerance nor
* the Sparse 1.3 solver; the benchmark notes compare the run with both.
.options trtol=1 reltol=3e-3 klu

* supplies and reference
* The macro, the sequencer with its buffers and the sequencer's clock tree
* have sources of their own, so each can be held to its budget. The output
* loads and the bench clock's buffer have their own supplies, because they
* belong to the user.
vdd vdd 0 {vdd}
vseq vseq 0 {vdd}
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

* bench clock
* The pin carries one sg13g2_buf_2 and a few fF of wire, which sg13g2_buf_4
* drives with edges faster than the 50 ps that the flow's SDC assumes.
Xclock clk4_pin clk4 vbench 0 sg13g2_buf_4

* sequencer and its output buffers
Xseq clk4_pin rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ eq wlen se saen ole wen cyc ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 vclk vseq 0 kersa_seq
Xbeq eqi eq vseq 0 sg13g2_buf_2
Xbwlen wleni wlen vseq 0 sg13g2_buf_2
Xbse sei se vseq 0 sg13g2_buf_2
Xbsaen saeni saen vseq 0 sg13g2_buf_2
Xbole olei ole vseq 0 sg13g2_buf_2
Xbwen weni wen vseq 0 sg13g2_buf_2
Xbra0 rai0 ra0 vseq 0 sg13g2_buf_2
Xbra1 rai1 ra1 vseq 0 sg13g2_buf_2
Xbra2 rai2 ra2 vseq 0 sg13g2_buf_2
Xbra3 rai3 ra3 vseq 0 sg13g2_buf_2
Xbca0 cai0 ca0 vseq 0 sg13g2_buf_2
Xbca1 cai1 ca1 vseq 0 sg13g2_buf_2
Xbd0 di0 d0 vseq 0 sg13g2_buf_2
Xbd1 di1 d1 vseq 0 sg13g2_buf_2
Xbd2 di2 d2 vseq 0 sg13g2_buf_2
Xbd3 di3 d3 vseq 0 sg13g2_buf_2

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

* The eight accesses run from 12.5 to 92.5 ns.
.control
* stimulus vectors
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/stim/power.vec
source inputs_ready.ng

save vdd#branch vseq#branch vclk#branch vref_meter#branch dout0
* The whole macro's operating point with the cell states held stalls in gmin
* stepping, so the run starts from the states alone and the reset cycle
* settles the periphery.
tran 100p 92.5n uic
meas tran idd_macro avg vdd#branch from=12.5n to=92.5n
meas tran idd_seq avg vseq#branch from=12.5n to=92.5n
meas tran idd_clock_tree avg vclk#branch from=12.5n to=92.5n
meas tran iref_avg avg vref_meter#branch from=12.5n to=92.5n
let idd_macro_ua = -1e6 * idd_macro
let idd_seq_ua = -1e6 * idd_seq
let idd_clock_tree_ua = -1e6 * idd_clock_tree
let idd_avg_ua = idd_macro_ua + idd_seq_ua + idd_clock_tree_ua
let iref_avg_ua = 1e6 * abs(iref_avg)
let timepoints = length(time)
print idd_avg_ua idd_macro_ua idd_seq_ua idd_clock_tree_ua iref_avg_ua timepoints
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
