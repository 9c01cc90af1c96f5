* RC step for the wrdata reader tests (1 ns time constant)
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p

.control
set wr_vecnames
tran 0.1n 4n 0 0.1n
set wr_singlescale
wrdata rc_step_single.dat v(in) V(OUT)
unset wr_singlescale
wrdata rc_step_pairs.dat v(in) V(OUT)
.endc
.end
