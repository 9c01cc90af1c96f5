* KERSA sequencer harness, one write and one read, from a folder of the test
.include $ROOT/spice/kersa_harness.sp
.lib cornerMOSlv.lib mos_tt

vdd vdd 0 1.2
xharness vdd 0 eqi wlen sei saeni olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3
+ kersa_harness supply=1.2 vectors="harness.vec" image="kersa_seq.vvp"

.control
* sequencer inputs
shell sh $ROOT/scripts/link_inputs.sh $ROOT/build/cosim/kersa_seq.vvp $ROOT/build/stim/harness.vec
source inputs_ready.ng

save eqi wlen weni saeni
tran 50p 42n
meas tran eqi_min min v(eqi) from=10n to=42n
meas tran eqi_max max v(eqi) from=10n to=42n
meas tran wlen_max max v(wlen) from=10n to=42n
meas tran weni_max max v(weni) from=10n to=42n
meas tran saeni_max max v(saeni) from=10n to=42n
quit 0
.endc
.end
