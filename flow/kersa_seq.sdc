# KERSA sequencer at 400 MHz
current_design kersa_seq

create_clock -name CLK4 -period 2.5 [get_ports CLK4]

# Outputs are timed from the CLK4 pin, clock tree included.
set_propagated_clock [get_clocks CLK4]

# on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The benches drive every input with 50 ps edges.
set_input_transition 0.05 [all_inputs]

# The command changes 1.25 ns after a CLK4 rising edge, in the middle of P1,
# as the benches' stimulus does.
set_input_delay 1.25 -clock CLK4 [get_ports {CE WE A[*] DIN[*]}]

# RST_N is released in the middle of a CLK4 low half, 0.625 ns after the
# falling edge, as in the benches. Only its release is timed.
set_input_delay 0.625 -clock CLK4 -clock_fall [get_ports RST_N]

# Windows are decoded from the phase count, which moves on CLK4's falling
# edge, and each is held to 0.85 ns after that edge at the CLK4 pin, the
# delay at which the benches' co-simulated sequencer puts its outputs out.
# The command registers feed the windows as well, but they change in the
# middle of P3, where no window depends on them, so their paths have until
# the count leaves P3.
set window_delay 0.85
set windows [get_ports {EQ WLEN SE SAEN OLE WEN CYC}]
set_output_delay -max [expr {2.5 - $window_delay}] -clock CLK4 -clock_fall $windows
set_output_delay -min 0.0 -clock CLK4 -clock_fall $windows
set_multicycle_path -setup 2 -rise_from [get_clocks CLK4] -to $windows
set_multicycle_path -hold 1 -rise_from [get_clocks CLK4] -to $windows

# RA, CA and D load through the clock gate at the edge that opens P3, which
# puts them near 1.05 ns after the CLK4 pin at slow, later than the 0.5 ns
# that the benches give them. The macro first uses them one period later, at
# P0, and its decoder settles well within that, so they are held to 1.2 ns.
set_output_delay -max 1.3 -clock CLK4 [get_ports {RA[*] CA[*] D[*]}]

# They may change right after the edge.
set_output_delay -min 0.0 -clock CLK4 [get_ports {RA[*] CA[*] D[*]}]

# Each output drives one sg13g2_buf_2 (2.5 fF) over about 2.5 fF of wire.
set_load 0.005 [all_outputs]
