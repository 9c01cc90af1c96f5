* KERSA read noise margin: butterflies of one cell at three bitline levels
.include ../build/xschem/kersa_cell.spice
* vdd comes from the sign-off header of each corner
.param level=0.5

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {level*vdd}
vsweep in 0 0

* half cells
* Each half is forced at its input node of its own instance. The two instances
* are separate mismatch draws, which is the same distribution as the two halves
* of one cell, because no device is shared between the halves.
Xleft bl bl wl vdd 0 kersa_cell
Xright bl bl wl vdd 0 kersa_cell
vforcel xleft.qb in 0
vforcer xright.q in 0
eoutl outl 0 xleft.q 0 1
eoutr outr 0 xright.qb 0 1

.csparam vtop={vdd}

.control
set wr_singlescale
set wr_vecnames
foreach point 35 50 65
  alterparam level=0.$point
  reset
  dc vsweep 0 $&vtop 5m
  wrdata rnm_{$point}.dat v(outl) v(outr)
end
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
.end
