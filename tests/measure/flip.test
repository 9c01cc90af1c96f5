# Write margin from the flip of a cell
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Q and QB of a cell written at 2 ns. Each node holds its old level until
# its ramp starts and then moves linearly to the new one.
proc cell {name qRamp qbRamp {stop 10e-9} {nodes {v(q) v(qb)}}} {
  lassign $qRamp qStart qEnd qFrom qTo
  lassign $qbRamp qbStart qbEnd qbFrom qbTo
  measure::transient $name $stop 0.05e-9 [list \
      [lindex $nodes 0] [list 0 $qFrom $qStart $qFrom $qEnd $qTo] \
      [lindex $nodes 1] [list 0 $qbFrom $qbStart $qbFrom $qbEnd $qbTo]]
}

proc writeOne {name crossing args} {
  cell $name [list [expr {$crossing - 0.2e-9}] [expr {$crossing + 0.2e-9}] 0 1.2] \
      [list [expr {$crossing - 0.2e-9}] [expr {$crossing + 0.2e-9}] 1.2 0] {*}$args
}

# Known answers
test flip-1 {a 1 written 0.8 ns after the edge} -body {
  measure::near [measure::run flip.tcl [writeOne one.dat 2.8e-9] --edge 2e-9 --to 1] write_margin_ns 1.7 1e-6
} -result ok

test flip-2 {the node name gives the same figure} -body {
  measure::near [measure::run flip.tcl [writeOne named.dat 2.8e-9] --edge 2e-9 --to Q] write_margin_ns 1.7 1e-6
} -result ok

test flip-3 {a 0 written 1.3 ns after the edge} -body {
  set file [cell zero.dat {3.1e-9 3.5e-9 1.2 0} {3.1e-9 3.5e-9 0 1.2}]
  list [measure::near [measure::run flip.tcl $file --edge 2e-9 --to 0] write_margin_ns 1.2 1e-6] \
      [measure::near [measure::run flip.tcl $file --edge 2e-9 --to qb] write_margin_ns 1.2 1e-6]
} -result {ok ok}

test flip-4 {the flip is where Q meets QB, not where either passes VDD/2} -body {
  # Q crosses 0.6 V at 2.7 ns and QB at 3.0 ns, and they meet at 2.76 ns
  set file [cell skewed.dat {2.6e-9 2.8e-9 0 1.2} {2.6e-9 3.4e-9 1.2 0}]
  measure::near [measure::run flip.tcl $file --edge 2e-9 --to 1] write_margin_ns 1.74 1e-6
} -result ok

test flip-5 {the figure follows the edge} -body {
  measure::near [measure::run flip.tcl [writeOne edge.dat 2.8e-9] --edge 1.5e-9 --to 1] write_margin_ns 1.2 1e-6
} -result ok

test flip-6 {a wider window} -body {
  measure::near [measure::run flip.tcl [writeOne wide.dat 2.8e-9] --edge 2e-9 --to 1 --window 5e-9] write_margin_ns 4.2 1e-6
} -result ok

test flip-7 {a flip after the window gives its real negative figure} -body {
  measure::near [measure::run flip.tcl [writeOne late.dat 5e-9] --edge 2e-9 --to 1] write_margin_ns -0.5 1e-6
} -result ok

# Failed writes
test flip-8 {a cell that never flips scores minus the window and says so} -body {
  set file [cell stuck.dat {3e-9 3.4e-9 0 0.4} {3e-9 3.4e-9 1.2 0.8}]
  set result [measure::run flip.tcl $file --edge 2e-9 --to 1]
  list [measure::near $result write_margin_ns -2.5 1e-9] [string match *never* [dict get $result stderr]]
} -result {ok 1}

test flip-9 {a cell that tips over and falls back is not written} -body {
  set file [measure::transient tipped.dat 10e-9 0.05e-9 {
    v(q) {0 0 2.4e-9 0 2.5e-9 0.9 2.7e-9 0}
    v(qb) {0 1.2 2.4e-9 1.2 2.5e-9 0.3 2.7e-9 1.2}
  }]
  measure::near [measure::run flip.tcl $file --edge 2e-9 --to 1] write_margin_ns -2.5 1e-9
} -result ok

test flip-10 {after a false start the real flip counts} -body {
  # Q meets QB at about 2.47 ns, falls back, and flips at 3.5 ns
  set file [measure::transient retry.dat 10e-9 0.05e-9 {
    v(q) {0 0 2.4e-9 0 2.5e-9 0.9 2.7e-9 0 3.3e-9 0 3.7e-9 1.2}
    v(qb) {0 1.2 2.4e-9 1.2 2.5e-9 0.3 2.7e-9 1.2 3.3e-9 1.2 3.7e-9 0}
  }]
  measure::near [measure::run flip.tcl $file --edge 2e-9 --to 1] write_margin_ns 1.0 1e-6
} -result ok

# Names
test flip-11 {hierarchical nodes and their partner} -body {
  set file [writeOne deep.dat 2.8e-9 10e-9 {v(xcol.xcell3.q) v(xcol.xcell3.qb)}]
  list [measure::near [measure::run flip.tcl $file --edge 2e-9 --to xcol.xcell3.q] write_margin_ns 1.7 1e-6] \
      [measure::near [measure::run flip.tcl $file --edge 2e-9 --to V(XCOL.XCELL3.Q)] write_margin_ns 1.7 1e-6]
} -result {ok ok}

test flip-12 {a partner given by name} -body {
  set file [writeOne other.dat 2.8e-9 10e-9 {v(n1) v(n2)}]
  measure::near [measure::run flip.tcl $file --edge 2e-9 --to n1 --from n2] write_margin_ns 1.7 1e-6
} -result ok

# Bad input
test flip-13 {writing the value the cell already holds fails} -body {
  measure::fails [measure::run flip.tcl [writeOne held.dat 2.8e-9] --edge 2e-9 --to 0] {*already above*}
} -result ok

test flip-14 {a missing node fails} -body {
  measure::fails [measure::run flip.tcl [writeOne nodes.dat 2.8e-9] --edge 2e-9 --to x1.q] {*no column v(x1.q)*}
} -result ok

test flip-15 {a missing file fails} -body {
  measure::fails [measure::run flip.tcl [file join [temporaryDirectory] absent.dat] --edge 2e-9 --to 1] {*cannot read*}
} -result ok

test flip-16 {a garbled file fails} -body {
  set file [measure::wave garbled.dat {time v(q) v(qb)} {{0 0 1.2} {1e-9 0 1.2} {2e-9 0.6 -} {3e-9 1.2 0}}]
  measure::fails [measure::run flip.tcl $file --edge 1e-9 --to 1] {*'-' is not a number*}
} -result ok

test flip-17 {data that ends before the window closes fails} -body {
  measure::fails [measure::run flip.tcl [writeOne short.dat 2.8e-9 4e-9] --edge 2e-9 --to 1] {*window to 4.5*}
} -result ok

test flip-18 {an edge before the data fails} -body {
  measure::fails [measure::run flip.tcl [writeOne early.dat 2.8e-9] --edge -1e-9 --to 1] {*edge*}
} -result ok

test flip-19 {an edge that is not a number fails} -body {
  measure::fails [measure::run flip.tcl [writeOne unit.dat 2.8e-9] --edge 2ns --to 1] {*edge '2ns' is not a number*}
} -result ok

test flip-20 {a missing edge fails} -body {
  measure::fails [measure::run flip.tcl [writeOne bare.dat 2.8e-9] --to 1] {*usage*}
} -result ok

measure::finish
