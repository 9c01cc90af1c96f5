# Bitline level at the end of every equalize
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# EQ falls through 0.6 V at 3.1, 8.1 and 13.1 ns and rises at 5.1 and 10.1 ns
set eqWave {0 1.2 3.0e-9 1.2 3.2e-9 0 5.0e-9 0 5.2e-9 1.2 8.0e-9 1.2 8.2e-9 0
  10.0e-9 0 10.2e-9 1.2 13.0e-9 1.2 13.2e-9 0}
set falls {3.1e-9 8.1e-9 13.1e-9}
set rises {5.1e-9 10.1e-9}

# Each pair is {BL BLB levels}, with one {bl blb} level per fall of EQ. The
# bitlines sit at 1.2 and 1.0 V around every rise, so a script that looked
# at the rises would see a level of 0.92 VDD and a 200 mV split.
proc equalize {name pairs {eq v(eq)}} {
  set signals [list $eq $::eqWave]
  foreach pair $pairs {
    lassign $pair true complement levels
    foreach node [list $true $complement] side {0 1} {
      set points {}
      set times [lsort -real [concat $::falls $::rises]]
      foreach time $times {
        set index [lsearch -real $::falls $time]
        if {$index >= 0} {
          set value [lindex $levels $index $side]
        } else {
          set value [lindex {1.2 1.0} $side]
        }
        lappend points [expr {$time - 0.3e-9}] $value [expr {$time + 0.3e-9}] $value
      }
      lappend signals $node $points
    }
  }
  measure::transient $name 15e-9 0.05e-9 $signals
}

# Known answers
test eqlevel-1 {the level farthest below half counts, with the split and the count of falls} -body {
  set file [equalize low.dat {{v(bl0) v(blb0) {{0.60 0.60} {0.66 0.62} {0.50 0.52}}}}]
  set result [measure::run eqlevel.tcl $file --vdd 1.2]
  list [measure::near $result eq_level_frac [expr {0.51 / 1.2}] 1e-6] \
      [measure::near $result eq_residual_mv 40 1e-3] [measure::figure $result eq_falls]
} -result {ok ok 3}

test eqlevel-2 {the same levels in the other order} -body {
  set file [equalize reversed.dat {{v(bl0) v(blb0) {{0.50 0.52} {0.66 0.62} {0.60 0.60}}}}]
  set result [measure::run eqlevel.tcl $file --vdd 1.2]
  list [measure::near $result eq_level_frac [expr {0.51 / 1.2}] 1e-6] \
      [measure::near $result eq_residual_mv 40 1e-3]
} -result {ok ok}

test eqlevel-3 {the level farthest above half counts, whichever pair holds it} -body {
  set mild {{0.60 0.60} {0.57 0.57} {0.60 0.60}}
  set high {{0.66 0.66} {0.60 0.60} {0.60 0.60}}
  set first [equalize highfirst.dat [list [list v(bl0) v(blb0) $high] [list v(bl1) v(blb1) $mild]]]
  set second [equalize highsecond.dat [list [list v(bl0) v(blb0) $mild] [list v(bl1) v(blb1) $high]]]
  list [measure::near [measure::run eqlevel.tcl $first --vdd 1.2] eq_level_frac 0.55 1e-6] \
      [measure::near [measure::run eqlevel.tcl $second --vdd 1.2] eq_level_frac 0.55 1e-6]
} -result {ok ok}

test eqlevel-4 {the largest split counts, whichever pair holds it} -body {
  set even {{0.60 0.60} {0.60 0.60} {0.60 0.60}}
  set split {{0.60 0.60} {0.57 0.63} {0.60 0.60}}
  set first [equalize splitfirst.dat [list [list v(bl0) v(blb0) $split] [list v(bl1) v(blb1) $even]]]
  set second [equalize splitsecond.dat [list [list v(bl0) v(blb0) $even] [list v(bl1) v(blb1) $split]]]
  list [measure::near [measure::run eqlevel.tcl $first --vdd 1.2] eq_residual_mv 60 1e-3] \
      [measure::near [measure::run eqlevel.tcl $second --vdd 1.2] eq_residual_mv 60 1e-3] \
      [measure::near [measure::run eqlevel.tcl $second --vdd 1.2] eq_level_frac 0.5 1e-6]
} -result {ok ok ok}

test eqlevel-5 {the level is a fraction of the given supply} -setup {
  set file [equalize supply.dat {{v(bl0) v(blb0) {{0.60 0.60} {0.66 0.62} {0.50 0.52}}}}]
  set saved [array get ::env SIGNOFF_VDD]
  set ::env(SIGNOFF_VDD) 1.08
} -body {
  list [measure::near [measure::run eqlevel.tcl $file] eq_level_frac [expr {0.64 / 1.08}] 1e-6] \
      [measure::near [measure::run eqlevel.tcl $file --vdd 1.2] eq_level_frac [expr {0.51 / 1.2}] 1e-6]
} -cleanup {
  unset ::env(SIGNOFF_VDD)
  array set ::env $saved
} -result {ok ok}

# Names
test eqlevel-6 {hierarchical pairs, capitals and a named EQ} -body {
  set file [equalize named.dat {
    {V(XSLICE0.BL1) V(XSLICE0.BLB1) {{0.60 0.60} {0.60 0.60} {0.45 0.45}}}
    {V(BL) V(BLB) {{0.62 0.62} {0.60 0.60} {0.60 0.60}}}
  } V(XCTRL.EQ)]
  measure::near [measure::run eqlevel.tcl $file --vdd 1.2 --eq xctrl.eq] eq_level_frac 0.375 1e-6
} -result ok

# Word line opening inside an equalize
# WL rises through 0.12 V at 2.72, 7.72 and 12.72 ns, before each fall of EQ,
# and BL drops from 0.55 to 0.35 V just after it, so the fall of EQ sees the
# read's own split.
set wlEarly {0 0 2.7e-9 0 2.9e-9 1.2 3.5e-9 1.2 3.6e-9 0 7.7e-9 0 7.9e-9 1.2
  8.5e-9 1.2 8.6e-9 0 12.7e-9 0 12.9e-9 1.2 13.5e-9 1.2 13.6e-9 0}
set blEarly {0 0.55 2.75e-9 0.55 2.85e-9 0.35 5.2e-9 0.35 5.3e-9 0.55 7.75e-9 0.55
  7.85e-9 0.35 10.2e-9 0.35 10.3e-9 0.55 12.75e-9 0.55 12.85e-9 0.35}

test eqlevel-15 {a word line that opens before EQ falls ends the equalize} -body {
  set file [measure::transient early.dat 15e-9 0.05e-9 [list v(eq) $eqWave \
      v(wl0) $wlEarly v(bl0) $blEarly v(blb0) {0 0.55}]]
  set result [measure::run eqlevel.tcl $file --vdd 1.2 --wl wl0]
  list [measure::near $result eq_level_frac [expr {0.55 / 1.2}] 1e-6] \
      [measure::near $result eq_residual_mv 0 1e-3] [measure::figure $result eq_ends_at_wl] \
      [measure::figure $result eq_falls]
} -result {ok ok 3 3}

test eqlevel-16 {without a word line the same file is judged at the falls of EQ} -body {
  set file [measure::transient earlyeq.dat 15e-9 0.05e-9 [list v(eq) $eqWave \
      v(wl0) $wlEarly v(bl0) $blEarly v(blb0) {0 0.55}]]
  set result [measure::run eqlevel.tcl $file --vdd 1.2]
  list [measure::near $result eq_level_frac [expr {0.45 / 1.2}] 1e-6] \
      [measure::near $result eq_residual_mv 200 1e-3] [measure::figure $result eq_ends_at_wl]
} -result {ok ok 0}

# WL rises through 0.12 V at 3.32, 8.32 and 13.32 ns, after each fall of EQ,
# and BL drops to 0.45 V between the fall and the word line.
test eqlevel-17 {a word line that opens after EQ falls leaves the end at the fall} -body {
  set wl {0 0 3.3e-9 0 3.5e-9 1.2 4.5e-9 1.2 4.6e-9 0 8.3e-9 0 8.5e-9 1.2 9.5e-9 1.2
    9.6e-9 0 13.3e-9 0 13.5e-9 1.2 14.5e-9 1.2 14.6e-9 0}
  set bl {0 0.55 3.15e-9 0.55 3.25e-9 0.45 5.2e-9 0.45 5.3e-9 0.55 8.15e-9 0.55
    8.25e-9 0.45 10.2e-9 0.45 10.3e-9 0.55 13.15e-9 0.55 13.25e-9 0.45}
  set file [measure::transient late.dat 15e-9 0.05e-9 [list v(eq) $eqWave \
      v(wl0) $wl v(bl0) $bl v(blb0) {0 0.55}]]
  set result [measure::run eqlevel.tcl $file --vdd 1.2 --wl wl0]
  list [measure::near $result eq_level_frac [expr {0.55 / 1.2}] 1e-6] \
      [measure::near $result eq_residual_mv 0 1e-3] [measure::figure $result eq_ends_at_wl]
} -result {ok ok 0}

# Bad input
test eqlevel-7 {an EQ that never falls fails} -body {
  set file [measure::transient high.dat 10e-9 0.1e-9 {
    v(eq) {0 1.2} v(bl) {0 0.6} v(blb) {0 0.6}
  }]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2] {*never falls*}
} -result ok

test eqlevel-8 {an EQ that only rises fails} -body {
  set file [measure::transient rising.dat 10e-9 0.1e-9 {
    v(eq) {0 0 5e-9 0 5.2e-9 1.2} v(bl) {0 0.6} v(blb) {0 0.6}
  }]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2] {*never falls*}
} -result ok

test eqlevel-9 {a file without EQ fails} -body {
  set file [equalize noeq.dat {{v(bl0) v(blb0) {{0.6 0.6} {0.6 0.6} {0.6 0.6}}}} v(eqb)]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2] {*no column v(eq)*}
} -result ok

test eqlevel-10 {a bitline without its partner fails} -body {
  set file [measure::transient single.dat 10e-9 0.1e-9 [list v(eq) $eqWave v(bl0) {0 0.6}]]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2] {*v(bl0) has no partner*}
} -result ok

test eqlevel-11 {a file without bitlines fails} -body {
  set file [measure::transient lines.dat 10e-9 0.1e-9 [list v(eq) $eqWave v(dl) {0 0.6} v(dlb) {0 0.6}]]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2] {*no bitline pair*}
} -result ok

test eqlevel-12 {a missing supply fails} -setup {
  set file [equalize nosupply.dat {{v(bl0) v(blb0) {{0.6 0.6} {0.6 0.6} {0.6 0.6}}}}]
  set saved [array get ::env SIGNOFF_VDD]
  unset -nocomplain ::env(SIGNOFF_VDD)
} -body {
  measure::fails [measure::run eqlevel.tcl $file] {*no supply*}
} -cleanup {
  array set ::env $saved
} -result ok

test eqlevel-13 {a missing file fails} -body {
  measure::fails [measure::run eqlevel.tcl [file join [temporaryDirectory] absent.dat] --vdd 1.2] {*cannot read*}
} -result ok

test eqlevel-18 {a named word line missing from the file fails} -body {
  set file [equalize nowl.dat {{v(bl0) v(blb0) {{0.6 0.6} {0.6 0.6} {0.6 0.6}}}}]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2 --wl wl3] {*no column v(wl3)*}
} -result ok

test eqlevel-14 {a garbled file fails} -body {
  set file [measure::wave garbled.dat {time v(eq) v(bl) v(blb)} {{0 1.2 0.6 0.6} {1e-9 0 0.6} {2e-9 0 0.6 0.6}}]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2] {*line 3: 3 fields*}
} -result ok

# Reads after a reset cycle
test eqlevel-19 {only the equalizes after the first read count, with the levels before and after} -body {
  set file [equalize after.dat {{v(bl0) v(blb0) {{0.50 0.52} {0.66 0.62} {0.60 0.60}}}}]
  set result [measure::run eqlevel.tcl $file --vdd 1.2 --after 5e-9]
  list [measure::near $result eq_level_frac [expr {0.64 / 1.2}] 1e-6] \
      [measure::near $result eq_level_first_frac [expr {0.51 / 1.2}] 1e-6] \
      [measure::near $result eq_level_last_frac 0.5 1e-6] [measure::figure $result eq_judged]
} -result {ok ok ok 2}

test eqlevel-20 {the same levels in the other order} -body {
  set file [equalize afterreversed.dat {{v(bl0) v(blb0) {{0.66 0.62} {0.50 0.52} {0.60 0.60}}}}]
  set result [measure::run eqlevel.tcl $file --vdd 1.2 --after 5e-9]
  list [measure::near $result eq_level_frac [expr {0.51 / 1.2}] 1e-6] \
      [measure::near $result eq_level_first_frac [expr {0.64 / 1.2}] 1e-6] \
      [measure::near $result eq_residual_mv 20 1e-3]
} -result {ok ok ok}

test eqlevel-21 {a time after every equalize fails} -body {
  set file [equalize afterall.dat {{v(bl0) v(blb0) {{0.6 0.6} {0.6 0.6} {0.6 0.6}}}}]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2 --after 20e-9] {*no equalize ends after*}
} -result ok

test eqlevel-22 {a time before every equalize fails} -body {
  set file [equalize afternone.dat {{v(bl0) v(blb0) {{0.6 0.6} {0.6 0.6} {0.6 0.6}}}}]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2 --after 1e-9] {*no equalize ends before*}
} -result ok

test eqlevel-23 {a garbled time fails} -body {
  set file [equalize aftergarbled.dat {{v(bl0) v(blb0) {{0.6 0.6} {0.6 0.6} {0.6 0.6}}}}]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2 --after 5ns] {*--after '5ns' is not a number*}
} -result ok

# Gap from EQ to the word line
# EQ falls through 0.12 V at 3.18, 8.18 and 13.18 ns. Each word line rises
# from 0 to 1.2 V in 0.2 ns, through 0.12 V 0.02 ns after it starts.
proc wordline {gaps} {
  set points {0 0}
  foreach fall {3.18e-9 8.18e-9 13.18e-9} gap $gaps {
    set start [expr {$fall + $gap - 0.02e-9}]
    lappend points $start 0 [expr {$start + 0.2e-9}] 1.2 [expr {$start + 1.0e-9}] 1.2 \
        [expr {$start + 1.2e-9}] 0
  }
  return $points
}

test eqlevel-24 {the least gap counts, in either order} -body {
  set rising [measure::transient gaprising.dat 15e-9 0.01e-9 [list v(eq) $eqWave \
      v(wl0) [wordline {0.1e-9 0.3e-9 0.5e-9}] v(bl0) {0 0.6} v(blb0) {0 0.6}]]
  set falling [measure::transient gapfalling.dat 15e-9 0.01e-9 [list v(eq) $eqWave \
      v(wl0) [wordline {0.5e-9 0.3e-9 0.1e-9}] v(bl0) {0 0.6} v(blb0) {0 0.6}]]
  list [measure::near [measure::run eqlevel.tcl $rising --vdd 1.2 --wl wl0] eq_wl_gap_ns 0.1 1e-3] \
      [measure::near [measure::run eqlevel.tcl $falling --vdd 1.2 --wl wl0] eq_wl_gap_ns 0.1 1e-3]
} -result {ok ok}

test eqlevel-25 {a word line that rises before EQ is low gives a negative gap} -body {
  set file [measure::transient gapearly.dat 15e-9 0.01e-9 [list v(eq) $eqWave \
      v(wl0) [wordline {0.4e-9 -0.3e-9 0.4e-9}] v(bl0) {0 0.6} v(blb0) {0 0.6}]]
  measure::near [measure::run eqlevel.tcl $file --vdd 1.2 --wl wl0] eq_wl_gap_ns -0.3 1e-3
} -result ok

test eqlevel-26 {a word line that rises while EQ stays high fails} -body {
  set file [measure::transient gaphigh.dat 10e-9 0.05e-9 [list \
      v(eq) {0 1.2 3.0e-9 1.2 3.2e-9 0.3 6e-9 0.3 6.2e-9 1.2} \
      v(wl0) {0 0 7e-9 0 7.2e-9 1.2} v(bl0) {0 0.6} v(blb0) {0 0.6}]]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2 --wl wl0] {*while EQ stays above*}
} -result ok

test eqlevel-27 {a word line that never rises fails} -body {
  set file [measure::transient gapnone.dat 15e-9 0.05e-9 [list v(eq) $eqWave \
      v(wl0) {0 0} v(bl0) {0 0.6} v(blb0) {0 0.6}]]
  measure::fails [measure::run eqlevel.tcl $file --vdd 1.2 --wl wl0] {*never rises*}
} -result ok

measure::finish
