* KERSA sequencer harness: RTL in Icarus through d_cosim, kit buffers on the macro inputs
.include sg13g2_stdcell.spice

.subckt kersa_harness VDD VSS EQI WLEN SEI SAENI OLEI WENI RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3
+ supply=1.2 vectors="kersa.vec" image="kersa_seq.vvp" delay=0.825n
* The vector file and the Icarus image are named without a folder, as ngspice
* lowers the case of file names in the circuit. Each deck links both into its
* run folder with scripts/link_inputs.sh before tran, which stops the run when
* one is missing. Left to d_cosim and d_source, a missing file only draws a
* warning and leaves every output low.

* stimulus
astimulus [clk4 rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3] stimulus
.model stimulus d_source input_file={vectors}

* sequencer
* Digital nets carry a _logic suffix because the bare names are ports here.
* d_cosim takes every bus MSB first, so A and DIN are listed in reverse and the
* ports follow the module's own order. The output delay puts the bridge
* outputs at half swing 0.85 ns after CLK4's falling edge at every corner, the
* bound to which the flow holds the routed sequencer's windows from its CLK4
* pin at the slow corner with the 5% derate. buf_2 adds its own delay.
asequencer [clk4 rst_n ce we a5 a4 a3 a2 a1 a0 din3 din2 din1 din0]
+ [eq_logic wlen_logic se_logic saen_logic ole_logic wen_logic cyc_logic
+ ra3_logic ra2_logic ra1_logic ra0_logic ca1_logic ca0_logic
+ d3_logic d2_logic d1_logic d0_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=[{image}] delay={delay}

* bridges
abridge [eq_logic wlen_logic se_logic saen_logic ole_logic wen_logic
+ ra0_logic ra1_logic ra2_logic ra3_logic ca0_logic ca1_logic
+ d0_logic d1_logic d2_logic d3_logic]
+ [eq_dac wlen_dac se_dac saen_dac ole_dac wen_dac ra0_dac ra1_dac ra2_dac ra3_dac
+ ca0_dac ca1_dac d0_dac d1_dac d2_dac d3_dac] bridge
.model bridge dac_bridge out_low=0 out_high={supply} t_rise=50p t_fall=50p

* output buffers
* buf_2 is the kit buffer a synthesized sequencer would use to drive about
* 20 fF of macro input per net.
Xeq EQI eq_dac VDD VSS sg13g2_buf_2
Xwlen WLEN wlen_dac VDD VSS sg13g2_buf_2
Xse SEI se_dac VDD VSS sg13g2_buf_2
Xsaen SAENI saen_dac VDD VSS sg13g2_buf_2
Xole OLEI ole_dac VDD VSS sg13g2_buf_2
Xwen WENI wen_dac VDD VSS sg13g2_buf_2
Xra0 RA0 ra0_dac VDD VSS sg13g2_buf_2
Xra1 RA1 ra1_dac VDD VSS sg13g2_buf_2
Xra2 RA2 ra2_dac VDD VSS sg13g2_buf_2
Xra3 RA3 ra3_dac VDD VSS sg13g2_buf_2
Xca0 CA0 ca0_dac VDD VSS sg13g2_buf_2
Xca1 CA1 ca1_dac VDD VSS sg13g2_buf_2
Xd0 D0 d0_dac VDD VSS sg13g2_buf_2
Xd1 D1 d1_dac VDD VSS sg13g2_buf_2
Xd2 D2 d2_dac VDD VSS sg13g2_buf_2
Xd3 D3 d3_dac VDD VSS sg13g2_buf_2
.ends kersa_harness
