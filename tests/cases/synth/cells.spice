* kit pin orders, bodies cut to one device
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
.ends
.subckt sg13g2_buf_2 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=640.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
