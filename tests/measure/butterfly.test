# Read noise margin from butterflies
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A half is {high low start end}: the output is high up to start, low from
# end on and linear in between
proc inverter {half x} {
  lassign $half high low start end
  if {$x <= $start} {
    return $high
  }
  if {$x >= $end} {
    return $low
  }
  expr {$high + ($low - $high) * ($x - $start) / ($end - $start)}
}

proc butterfly {name vdd left right {step 0.01}} {
  set rows {}
  set count [expr {round($vdd / $step)}]
  for {set index 0} {$index <= $count} {incr index} {
    set x [expr {$vdd * $index / $count}]
    lappend rows [list $x [inverter $left $x] [inverter $right $x]]
  }
  measure::wave $name {v-sweep v(outl) v(outr)} $rows
}

# Rail-to-rail halves whose corners line up across the diagonal, so that the
# largest squares are exactly the given upper and lower lobes
proc lobes {name vdd upper lower} {
  butterfly $name $vdd [list $vdd 0 $upper [expr {$vdd - $lower}]] \
      [list $vdd 0 $lower [expr {$vdd - $upper}]]
}

# Known answers
test butterfly-1 {equal lobes} -body {
  measure::near [measure::run butterfly.tcl --vdd 1.2 [lobes equal.dat 1.2 0.4 0.4]] rnm_mv 400 0.01
} -result ok

test butterfly-2 {the smaller lobe counts when it is the lower one} -body {
  measure::near [measure::run butterfly.tcl --vdd 1.2 [lobes lower.dat 1.2 0.5 0.3]] rnm_mv 300 0.01
} -result ok

test butterfly-3 {the smaller lobe counts when it is the upper one} -body {
  measure::near [measure::run butterfly.tcl --vdd 1.2 [lobes upper.dat 1.2 0.3 0.5]] rnm_mv 300 0.01
} -result ok

test butterfly-4 {the square reaches into a finite slope, in either order of the halves} -body {
  # The lower lobe's square starts at the left curve's foot (0.52, 0) and
  # meets the right curve on its slope, 18.68/61 V on a side
  set steep {1.2 0 0.5 0.52}
  set early {1.2 0 0.3 0.32}
  set expected [expr {1e3 * 18.68 / 61}]
  list [measure::near [measure::run butterfly.tcl --vdd 1.2 [butterfly slope.dat 1.2 $steep $early]] rnm_mv $expected 0.01] \
      [measure::near [measure::run butterfly.tcl --vdd 1.2 [butterfly swapped.dat 1.2 $early $steep]] rnm_mv $expected 0.01]
} -result {ok ok}

test butterfly-5 {the worst file counts in either order} -setup {
  set small [lobes small.dat 1.2 0.5 0.3]
  set large [lobes large.dat 1.2 0.35 0.45]
} -body {
  list [measure::near [measure::run butterfly.tcl --vdd 1.2 $small $large] rnm_mv 300 0.01] \
      [measure::near [measure::run butterfly.tcl --vdd 1.2 $large $small] rnm_mv 300 0.01] \
      [measure::near [measure::run butterfly.tcl --vdd 1.2 $large $large] rnm_mv 350 0.01]
} -result {ok ok ok}

test butterfly-6 {a lower supply with its own sweep end} -body {
  measure::near [measure::run butterfly.tcl --vdd 1.08 [lobes low.dat 1.08 0.36 0.3]] rnm_mv 300 0.01
} -result ok

# Collapsed cells
test butterfly-7 {a half that cannot pull low leaves a single lobe and a negative margin} -body {
  # The left half bottoms out at 0.6 V. On the diagonal the left curve sits
  # at 0.6 V and the right one at 19.2/61 V, and the margin is minus half
  # of that gap.
  set result [measure::run butterfly.tcl --vdd 1.2 [butterfly collapsed.dat 1.2 {1.2 0.6 0.5 0.52} {1.2 0 0.3 0.32}]]
  measure::near $result rnm_mv [expr {-1e3 * (1.2 - 2 * 19.2 / 61) / 2}] 0.01
} -result ok

test butterfly-8 {the mirrored collapse is negative as well} -body {
  set result [measure::run butterfly.tcl --vdd 1.2 [butterfly mirrored.dat 1.2 {1.2 0 0.3 0.32} {1.2 0.6 0.5 0.52}]]
  measure::near $result rnm_mv [expr {-1e3 * (1.2 - 2 * 19.2 / 61) / 2}] 0.01
} -result ok

test butterfly-9 {a lobe that shrinks to a point gives zero} -body {
  set result [measure::run butterfly.tcl --vdd 1.2 [butterfly touching.dat 1.2 {1.2 0 0.5 1.2} {1.2 0 0 0.7}]]
  measure::near $result rnm_mv 0 0.01
} -result ok

test butterfly-10 {a collapsed file is the worst in either order} -setup {
  set good [lobes good.dat 1.2 0.4 0.4]
  set bad [butterfly bad.dat 1.2 {1.2 0.6 0.5 0.52} {1.2 0 0.3 0.32}]
} -body {
  set first [measure::figure [measure::run butterfly.tcl --vdd 1.2 $good $bad] rnm_mv]
  set second [measure::figure [measure::run butterfly.tcl --vdd 1.2 $bad $good] rnm_mv]
  list [expr {$first < -200}] [expr {$second == $first}]
} -result {1 1}

# Input formats
test butterfly-11 {a paired wrdata file gives the same figure} -setup {
  set rows {}
  for {set index 0} {$index <= 120} {incr index} {
    set x [expr {1.2 * $index / 120}]
    lappend rows [list $x [inverter {1.2 0 0.5 0.9} $x] $x [inverter {1.2 0 0.3 0.7} $x]]
  }
  set file [measure::wave paired.dat {v-sweep v(outl) v-sweep v(outr)} $rows]
} -body {
  measure::near [measure::run butterfly.tcl --vdd 1.2 $file] rnm_mv 300 0.01
} -result ok

test butterfly-12 {relative names and the supply come from the signoff run} -setup {
  lobes relative.dat 1.08 0.4 0.4
  set saved [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_DIR) [temporaryDirectory]
  set ::env(SIGNOFF_VDD) 1.08
} -body {
  list [measure::near [measure::run butterfly.tcl relative.dat] rnm_mv 400 0.01] \
      [measure::fails [measure::run butterfly.tcl --vdd 1.2 relative.dat] {*not at the supply of 1.2 V*}]
} -cleanup {
  unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
  array set ::env $saved
} -result {ok ok}

# Bad input
test butterfly-13 {a missing file fails even beside a good one} -body {
  measure::fails [measure::run butterfly.tcl --vdd 1.2 [lobes present.dat 1.2 0.4 0.4] [file join [temporaryDirectory] absent.dat]] {*cannot read*absent.dat*}
} -result ok

test butterfly-14 {a garbled value fails} -body {
  set file [measure::wave garbled.dat {v-sweep v(outl) v(outr)} {{0 1.2 1.2} {0.6 nan 0.6} {1.2 0 0}}]
  measure::fails [measure::run butterfly.tcl --vdd 1.2 $file] {*'nan' is not a number*}
} -result ok

test butterfly-15 {a missing half fails} -body {
  set file [measure::wave half.dat {v-sweep v(outl)} {{0 1.2} {0.6 0.6} {1.2 0}}]
  measure::fails [measure::run butterfly.tcl --vdd 1.2 $file] {*no column v(outr)*}
} -result ok

test butterfly-16 {an empty file fails} -body {
  measure::fails [measure::run butterfly.tcl --vdd 1.2 [makeFile "" hollow.dat]] {*no header line*}
} -result ok

test butterfly-17 {a sweep that stops short of the supply fails} -body {
  set file [butterfly short.dat 0.9 {1.2 0 0.4 0.8} {1.2 0 0.4 0.8}]
  measure::fails [measure::run butterfly.tcl --vdd 1.2 $file] {*ends at 0.9 V, not at the supply of 1.2 V*}
} -result ok

test butterfly-18 {a sweep that does not start at zero fails} -body {
  set file [measure::wave late.dat {v-sweep v(outl) v(outr)} {{0.1 1.2 1.2} {0.6 0.6 0.6} {1.2 0 0}}]
  measure::fails [measure::run butterfly.tcl --vdd 1.2 $file] {*starts at 0.1 V*}
} -result ok

test butterfly-19 {a missing supply fails} -setup {
  set file [lobes nosupply.dat 1.2 0.4 0.4]
  set saved [array get ::env SIGNOFF_VDD]
  unset -nocomplain ::env(SIGNOFF_VDD)
} -body {
  measure::fails [measure::run butterfly.tcl $file] {*no supply*}
} -cleanup {
  array set ::env $saved
} -result ok

test butterfly-20 {no file fails} -body {
  measure::fails [measure::run butterfly.tcl] {*usage*}
} -result ok

measure::finish
