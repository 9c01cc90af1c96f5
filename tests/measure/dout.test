package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts measure dout.tcl]

test dout-1 {valid levels of both values count} {
  dout::count 1.2 {1 1.19 0 0.01 1 1.0 0 0.2}
} 4

test dout-2 {a swapped bit is a miss} {
  dout::count 1.2 {1 0.01 0 1.19}
} 0

test dout-3 {mid-rail counts for neither value} {
  list [dout::count 1.2 {1 0.6}] [dout::count 1.2 {0 0.6}]
} {0 0}

test dout-4 {the threshold follows the supply} {
  list [dout::count 1.08 {1 0.87}] [dout::count 1.32 {1 0.87}]
} {1 0}

test dout-5 {a failed sample is an error} -body {
  dout::count 1.2 {1 nan}
} -returnCodes error -match glob -result {*not a number*}

test dout-6 {an odd list is an error} -body {
  dout::count 1.2 {1 1.2 0}
} -returnCodes error -match glob -result {*pairs*}

test dout-7 {an empty list is an error} -body {
  dout::count 1.2 {}
} -returnCodes error -match glob -result {*pairs*}

test dout-8 {an expected value other than a bit is an error} -body {
  dout::count 1.2 {2 1.2}
} -returnCodes error -match glob -result {*not 0 or 1*}

cleanupTests
