# DOUT sample checker
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $measure::scripts dout.tcl]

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

test dout-9 {the thresholds are exactly 0.8 and 0.2 of the supply} -body {
  # 1.25 V puts both thresholds on exact binary fractions
  list [dout::count 1.25 {1 1.0 0 0.25}] [dout::count 1.25 {1 0.9999 0 0.2501}]
} -result {2 0}

test dout-10 {a mixed run counts only the good samples, in either order} -body {
  set samples {1 1.2 0 0.0 1 0.5 0 0.7 1 1.1 0 1.2 1 0.0 0 0.1}
  set reversed {}
  foreach {expected volts} $samples {
    set reversed [linsert $reversed 0 $expected $volts]
  }
  list [dout::count 1.2 $samples] [dout::count 1.2 $reversed]
} -result {4 4}

test dout-11 {a negative low still counts as a 0} -body {
  dout::count 1.2 {0 -0.05 1 1.25}
} -result 2

test dout-12 {an infinite sample is an error, not a valid high} -body {
  list [catch {dout::count 1.2 {1 Inf}} message] $message [catch {dout::count 1.2 {1 1e400}}]
} -result {1 {dout: sample 'Inf' is not a number} 1}

test dout-13 {a supply that is not a positive number is an error} -body {
  list [catch {dout::count 0 {1 1.2}}] [catch {dout::count -1.2 {1 1.2}}] \
      [catch {dout::count nan {1 1.2}}] [catch {dout::count Inf {1 1.2}}] [catch {dout::count 1.2V {1 1.2}}]
} -result {1 1 1 1 1}

test dout-14 {a word where a sample should be is an error} -body {
  dout::count 1.2 {1 high}
} -returnCodes error -match glob -result {*'high' is not a number*}

measure::finish
