* KERSA sequencer path: CLK4 pin to the window outputs of the routed sequencer
* vdd comes from the sign-off header of each corner

.include $ROOT/build/routed/kersa_seq_routed.spice

* supplies
* The clock tree has a source of its own, so its current can be read apart.
vdd vdd 0 {vdd}
vclk vclk 0 {vdd}
vbench vbench 0 {vdd}

* stimulus
astim [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d] stim
.model stim d_source input_file="power.vec"
abridge [clk4_d rst_n_d ce_d we_d a0_d a1_d a2_d a3_d a4_d a5_d din0_d din1_d din2_d din3_d]
+ [clk4 rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* bench clock, as in the power bench
Xclock clk4_pin clk4 vbench 0 sg13g2_buf_4

* routed sequencer
* The window nets take a prefix, as ngspice reads a bare eq as an operator.
Xseq clk4_pin rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ seq_eq seq_wlen seq_se seq_saen seq_ole seq_wen seq_cyc ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 vclk vdd 0 kersa_seq

* output loads
* Each window drives an sg13g2_buf_2, which drives about 20 fF of macro input.
Xbeq eqi seq_eq vdd 0 sg13g2_buf_2
Xbwlen wleni seq_wlen vdd 0 sg13g2_buf_2
Xbse sei seq_se vdd 0 sg13g2_buf_2
Xbsaen saeni seq_saen vdd 0 sg13g2_buf_2
Xbole olei seq_ole vdd 0 sg13g2_buf_2
Xbwen weni seq_wen vdd 0 sg13g2_buf_2
Xbcyc cyci seq_cyc vdd 0 sg13g2_buf_2
ceqi eqi 0 20f
cwleni wleni 0 20f
csei sei 0 20f
csaeni saeni 0 20f
colei olei 0 20f
cweni weni 0 20f
ccyci cyci 0 20f

.control
* stimulus vectors
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/stim/power.vec
source inputs_ready.ng

save clk4_pin seq_eq seq_wlen seq_se seq_saen seq_ole seq_wen seq_cyc vdd#branch vclk#branch
set wr_singlescale
set wr_vecnames
* 5 ps steps, as a timing figure needs
tran 5p 92.5n
meas tran idd_cells avg vdd#branch from=12.5n to=92.5n
meas tran idd_tree avg vclk#branch from=12.5n to=92.5n
let idd_cells_ua = -1e6 * idd_cells
let idd_tree_ua = -1e6 * idd_tree
print idd_cells_ua idd_tree_ua
wrdata seq_path.dat v(clk4_pin) v(seq_eq) v(seq_wlen) v(seq_se) v(seq_saen) v(seq_ole) v(seq_wen) v(seq_cyc)
.endc
.end
