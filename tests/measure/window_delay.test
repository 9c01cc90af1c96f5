# Sequencer delay from the clock's falling edge to its windows
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# CLK4 with 50 ps edges, rising at 0, 2.5 and 5 ns and falling 1.25 ns later
set clock {0 0 0.05e-9 1.2 1.25e-9 1.2 1.3e-9 0 2.5e-9 0 2.55e-9 1.2 3.75e-9 1.2
  3.8e-9 0 5e-9 0 5.05e-9 1.2 6.25e-9 1.2 6.3e-9 0 7.5e-9 0}

# A window that rises rise ns after the falling clock edge at 1.25 ns and
# falls fall ns after the one at 6.25 ns, each crossing half swing mid-ramp
proc window {rise fall} {
  set up [expr {1.275e-9 + $rise - 0.025e-9}]
  set down [expr {6.275e-9 + $fall - 0.025e-9}]
  list 0 0 $up 0 [expr {$up + 0.05e-9}] 1.2 $down 1.2 [expr {$down + 0.05e-9}] 0
}

# Known answers
test window-1 {one window, its later edge sets the figure} -body {
  set file [measure::transient one.dat 8e-9 0.01e-9 [list v(clk4) $clock v(eq) [window 1.0e-9 0.9e-9]]]
  set result [measure::run window_delay.tcl $file --clock clk4 --windows eq --supply 1.2]
  list [measure::near $result window_delay_ns 1.0 1e-3] [measure::near $result window_delay_eq_ns 1.0 1e-3]
} -result {ok ok}

test window-2 {the worst of two windows, in both orders} -body {
  set file [measure::transient two.dat 8e-9 0.01e-9 [list v(clk4) $clock \
      v(eq) [window 0.6e-9 0.7e-9] v(se) [window 0.8e-9 1.1e-9]]]
  list [measure::near [measure::run window_delay.tcl $file --clock clk4 --windows {eq se} --supply 1.2] window_delay_ns 1.1 1e-3] \
      [measure::near [measure::run window_delay.tcl $file --clock clk4 --windows {se eq} --supply 1.2] window_delay_ns 1.1 1e-3] \
      [measure::near [measure::run window_delay.tcl $file --clock clk4 --windows {se eq} --supply 1.2] window_delay_eq_ns 0.7 1e-3]
} -result {ok ok ok}

test window-3 {an edge counts from the latest falling clock edge, not the rising one} -body {
  # 1.6 ns after the fall at 1.25 ns lies 0.35 ns after the rise at 2.5 ns
  set file [measure::transient late.dat 8e-9 0.01e-9 [list v(clk4) $clock v(wlen) [window 1.6e-9 0.5e-9]]]
  measure::near [measure::run window_delay.tcl $file --clock clk4 --windows wlen --supply 1.2] window_delay_ns 1.6 1e-3
} -result ok

test window-4 {an edge before the first falling clock edge is left out, not failed} -body {
  set file [measure::transient start.dat 8e-9 0.01e-9 [list v(clk4) $clock \
      v(eq) {0 0 0.5e-9 0 0.55e-9 1.2 2.1e-9 1.2 2.15e-9 0 7e-9 0 7.05e-9 1.2}]]
  measure::near [measure::run window_delay.tcl $file --clock clk4 --windows eq --supply 1.2] window_delay_ns 0.85 1e-3
} -result ok

# Bad input
test window-5 {a window that never switches fails} -body {
  set file [measure::transient stuck.dat 8e-9 0.01e-9 [list v(clk4) $clock v(eq) {0 0 8e-9 0}]]
  measure::fails [measure::run window_delay.tcl $file --clock clk4 --windows eq --supply 1.2] {*never switches*}
} -result ok

test window-6 {a clock that never falls fails} -body {
  set file [measure::transient flat.dat 8e-9 0.01e-9 [list v(clk4) {0 1.2 8e-9 1.2} v(eq) [window 1.0e-9 0.9e-9]]]
  measure::fails [measure::run window_delay.tcl $file --clock clk4 --windows eq --supply 1.2] {*never falls*}
} -result ok

test window-7 {a missing window fails} -body {
  set file [measure::transient missing.dat 8e-9 0.01e-9 [list v(clk4) $clock v(eq) [window 1.0e-9 0.9e-9]]]
  measure::fails [measure::run window_delay.tcl $file --clock clk4 --windows {eq se} --supply 1.2] {*no column v(se)*}
} -result ok

test window-8 {a garbled file fails} -body {
  set file [measure::wave garbled.dat {time v(clk4) v(eq)} {{0 1.2 0} {1e-9 1.2 0} {2e-9 x 0} {3e-9 0 1.2}}]
  measure::fails [measure::run window_delay.tcl $file --clock clk4 --windows eq --supply 1.2] {*'x' is not a number*}
} -result ok

test window-9 {no supply fails} -body {
  set file [measure::transient nosupply.dat 8e-9 0.01e-9 [list v(clk4) $clock v(eq) [window 1.0e-9 0.9e-9]]]
  measure::fails [measure::run window_delay.tcl $file --clock clk4 --windows eq] {*no supply*}
} -result ok

measure::finish
