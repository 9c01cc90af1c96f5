* KERSA sequencer harness check at tt, 1.2 V
.include ../spice/kersa_harness.sp
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.csparam supply={vdd}

vdd vdd 0 {vdd}
xharness vdd 0 eqi wlen sei saeni olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3
+ kersa_harness supply={vdd} vectors="seq.vec" image="kersa_seq.vvp"

* macro input loads
cload_eqi eqi 0 20f
cload_wlen wlen 0 20f
cload_sei sei 0 20f
cload_saeni saeni 0 20f
cload_olei olei 0 20f
cload_weni weni 0 20f
cload_ra0 ra0 0 20f
cload_ra1 ra1 0 20f
cload_ra2 ra2 0 20f
cload_ra3 ra3 0 20f
cload_ca0 ca0 0 20f
cload_ca1 ca1 0 20f
cload_d0 d0 0 20f
cload_d1 d1 0 20f
cload_d2 d2 0 20f
cload_d3 d3 0 20f

.control
* stimulus and RTL image
* Both are removed first, so a failed build or script stops the run where
* inputs_ready.ng is sourced.
shell rm -f seq.vec seq.sched kersa_seq.vvp
shell make -s -C $inputdir/.. cosim
shell tclsh $inputdir/../scripts/stimulus.tcl --reset-cycles 2 seq.vec seq.sched w 37 10 r 37 n r 22
shell sh $inputdir/../scripts/link_inputs.sh $inputdir/../build/cosim/kersa_seq.vvp seq.vec
source inputs_ready.ng

* With two reset cycles the access edges fall at 22.5, 32.5, 42.5 and 52.5 ns.
tran 10p 62n

let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
set half = "$&half"
let failed = 0

* falling edge to buffered output
* Each window starts from the CLK4 falling edge half a phase before the
* rising edge that opens its phase.
let delay_eqi_fall = 1
let delay_eqi_rise = 1
let delay_wlen_rise = 1
let delay_wlen_fall = 1
let delay_sei_rise = 1
let delay_sei_fall = 1
meas tran delay_eqi_fall trig at=21.25n targ v(eqi) val=$half fall=1 td=21.25n
meas tran delay_eqi_rise trig at=28.75n targ v(eqi) val=$half rise=1 td=28.75n
meas tran delay_wlen_rise trig at=21.25n targ v(wlen) val=$half rise=1 td=21.25n
meas tran delay_wlen_fall trig at=26.25n targ v(wlen) val=$half fall=1 td=26.25n
meas tran delay_sei_rise trig at=31.25n targ v(sei) val=$half rise=1 td=31.25n
meas tran delay_sei_fall trig at=33.75n targ v(sei) val=$half fall=1 td=33.75n
let delays = vector(6)
let delays[0] = delay_eqi_fall
let delays[1] = delay_eqi_rise
let delays[2] = delay_wlen_rise
let delays[3] = delay_wlen_fall
let delays[4] = delay_sei_rise
let delays[5] = delay_sei_fall
let failed = failed + length(delays) * mean((delays lt 1.07n) + (delays gt 1.2n))

* reset and CE low
* EQ only comes up with the first CLK4 edge, because d_cosim passes on no
* output before its first input event, so the reset window starts at 4.2 ns.
let windows = v(wlen) + v(sei) + v(saeni) + v(olei) + v(weni)
let reset_eqi_min = -1
let reset_window_max = 99
let idle_eqi_min = -1
let idle_window_max = 99
meas tran reset_eqi_min min v(eqi) from=4.2n to=22.2n
meas tran reset_window_max max windows from=4.2n to=22.2n
meas tran idle_eqi_min min v(eqi) from=41n to=52.2n
meas tran idle_window_max max windows from=41n to=52.2n
let failed = failed + (reset_eqi_min lt high) + (reset_window_max gt low)
let failed = failed + (idle_eqi_min lt high) + (idle_window_max gt low)

* windows in the middle of P1
let write_weni = -1
let read_saeni = -1
let read_olei = -1
let read_weni = 99
meas tran write_weni find v(weni) at=26.25n
meas tran read_saeni find v(saeni) at=36.25n
meas tran read_olei find v(olei) at=36.25n
meas tran read_weni find v(weni) at=36.25n
let failed = failed + (write_weni lt high) + (read_saeni lt high) + (read_olei lt high)
let failed = failed + (read_weni gt low)

* address and data of the write (37, 10) in P0
* RA is 1001, CA is 01 and D is 1010, written MSB first.
let bus = vector(10)
let expected = vector(10)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 1
let expected[6] = 1
let expected[7] = 0
let expected[8] = 1
let expected[9] = 0
let bus = bus - 1
meas tran bus_ra3 find v(ra3) at=24n
meas tran bus_ra2 find v(ra2) at=24n
meas tran bus_ra1 find v(ra1) at=24n
meas tran bus_ra0 find v(ra0) at=24n
meas tran bus_ca1 find v(ca1) at=24n
meas tran bus_ca0 find v(ca0) at=24n
meas tran bus_d3 find v(d3) at=24n
meas tran bus_d2 find v(d2) at=24n
meas tran bus_d1 find v(d1) at=24n
meas tran bus_d0 find v(d0) at=24n
let bus[0] = bus_ra3
let bus[1] = bus_ra2
let bus[2] = bus_ra1
let bus[3] = bus_ra0
let bus[4] = bus_ca1
let bus[5] = bus_ca0
let bus[6] = bus_d3
let bus[7] = bus_d2
let bus[8] = bus_d1
let bus[9] = bus_d0
let bus_errors = length(bus) * mean((expected eq 1) * (bus lt high) + (expected eq 0) * (bus gt low))
let failed = failed + bus_errors

echo "delay_eqi_fall = $&delay_eqi_fall"
echo "delay_eqi_rise = $&delay_eqi_rise"
echo "delay_wlen_rise = $&delay_wlen_rise"
echo "delay_wlen_fall = $&delay_wlen_fall"
echo "delay_sei_rise = $&delay_sei_rise"
echo "delay_sei_fall = $&delay_sei_fall"
echo "reset_eqi_min = $&reset_eqi_min"
echo "reset_window_max = $&reset_window_max"
echo "idle_eqi_min = $&idle_eqi_min"
echo "idle_window_max = $&idle_window_max"
echo "write_weni = $&write_weni"
echo "read_saeni = $&read_saeni"
echo "read_olei = $&read_olei"
echo "read_weni = $&read_weni"
echo "bus_errors = $&bus_errors"
echo "checks_failed = $&failed"
if failed gt 0
  quit 1
end
quit 0
.endc
.end
