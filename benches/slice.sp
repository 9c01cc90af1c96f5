* KERSA slice: equalize residual after rail-to-rail writes through the write driver

* vdd comes from the sign-off header of each corner
.csparam vdd={vdd}

* supplies and reference
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
rref half vref 5k
Xreservoir vref 0 cap_cmim w=40u l=40u mm_ok=0

* Column 0 is written with 1 from 2.5 to 7.5 ns and with 0 from 12.5 to
* 17.5 ns, each write followed by a 2.5 ns equalize. Columns 1 to 3 stay
* deselected and equalized.
vpeq peq 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 7.6n 0 7.65n {vdd} 10.1n {vdd} 10.15n 0
+ 17.6n 0 17.65n {vdd} 20.1n {vdd} 20.15n 0)
vpwen pwen 0 pwl(0 0 2.5n 0 2.55n {vdd} 7.5n {vdd} 7.55n 0 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0)
vpd pd 0 pwl(0 {vdd} 11n {vdd} 11.05n 0)
vhigh high 0 {vdd}

* control lines, each from a kit buffer
Xbeq eq peq vdd 0 sg13g2_buf_2
Xbeqbi peqb peq vdd 0 sg13g2_inv_2
Xbeqb eqb peqb vdd 0 sg13g2_buf_2
Xbwen wen pwen vdd 0 sg13g2_buf_2
Xbwenbi pwenb pwen vdd 0 sg13g2_inv_2
Xbwenb wenb pwenb vdd 0 sg13g2_buf_2
Xbd d pd vdd 0 sg13g2_buf_2
Xbcs0 cs0 high vdd 0 sg13g2_buf_2
Xbcsb0 csb0 0 vdd 0 sg13g2_buf_2
Xbcs1 cs1 0 vdd 0 sg13g2_buf_2
Xbcsb1 csb1 high vdd 0 sg13g2_buf_2
Xbcs2 cs2 0 vdd 0 sg13g2_buf_2
Xbcsb2 csb2 high vdd 0 sg13g2_buf_2
Xbcs3 cs3 0 vdd 0 sg13g2_buf_2
Xbcsb3 csb3 high vdd 0 sg13g2_buf_2
Xbse se 0 vdd 0 sg13g2_buf_2
Xbseb seb high vdd 0 sg13g2_buf_2
Xble le 0 vdd 0 sg13g2_buf_2
Xbleb leb high vdd 0 sg13g2_buf_2
Xbrst rst high vdd 0 sg13g2_buf_2
Xbrstb rstb 0 vdd 0 sg13g2_buf_2
Xbole ole 0 vdd 0 sg13g2_buf_2
Xboleb oleb high vdd 0 sg13g2_buf_2

* slice under test
Xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vref eq eqb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se seb le leb rst rstb ole oleb wen wenb d dout vdd 0 kersa_slice

* output load: a flip-flop D input and wire
Xflop nc_q nc_qn 0 dout vdd vdd 0 sg13g2_dfrbp_1
cdout dout 0 10f

* Each bitline is its column's wire resistance and the capacitance of 16
* cell junctions and 6 fF of wire.
rbl0 bl0 bl0a 200
rblb0 blb0 blb0a 200
rbl1 bl1 bl1a 200
rblb1 blb1 blb1a 200
rbl2 bl2 bl2a 200
rblb2 blb2 blb2a 200
rbl3 bl3 bl3a 200
rblb3 blb3 blb3a 200
cbl0 bl0a 0 7.6f
cblb0 blb0a 0 7.6f
cbl1 bl1a 0 7.6f
cblb1 blb1a 0 7.6f
cbl2 bl2a 0 7.6f
cblb2 blb2a 0 7.6f
cbl3 bl3a 0 7.6f
cblb3 blb3a 0 7.6f

* probes
ecolumn column 0 bl0 blb0 1
esplit split 0 xslice.dl xslice.dlb 1

.control
save column split eq
tran 10p 21n
let mid = vdd / 2
meas tran bl_one find v(column) when v(eq)=$&mid fall=2
meas tran bl_zero find v(column) when v(eq)=$&mid fall=3
meas tran dl_one find v(split) when v(eq)=$&mid fall=2
meas tran dl_zero find v(split) when v(eq)=$&mid fall=3
* the writes themselves, so that a write that never swung the column cannot
* pass as a small residual
meas tran bl_written_one find v(column) at=7.4n
meas tran bl_written_zero find v(column) at=17.4n
let swing = bl_written_one
let swing = swing + (-bl_written_zero - swing) * (-bl_written_zero lt swing)
let write_swing_frac = swing / vdd
let residual = abs(bl_one)
let residual = residual + (abs(bl_zero) - residual) * (abs(bl_zero) gt residual)
let residual = residual + (abs(dl_one) - residual) * (abs(dl_one) gt residual)
let residual = residual + (abs(dl_zero) - residual) * (abs(dl_zero) gt residual)
let eq_residual_mv = 1000 * residual
print eq_residual_mv write_swing_frac
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
