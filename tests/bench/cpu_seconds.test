# CPU seconds of an ngspice run, printed from its shell command
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kersa-cpu-seconds-[pid]]
configure -tmpdir $scratch

# About a second of CPU on a small RC deck
set deck [makeFile "* cpu seconds\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.control\ntran 1p 300n\nshell sh [file join $root scripts cpu_seconds.sh]\n.endc\n.end" cpu.sp]

test cpu-seconds-1 {an ngspice run prints its own CPU time, as its shell counts it} -body {
  # bash's times gives the children's user and system seconds once ngspice has ended
  set output [exec bash -c "cd [file dirname $deck] && ngspice -b cpu.sp > cpu.log 2>&1; times" 2>@1]
  set times [lindex [split [string trim $output] \n] end]
  if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} $times -> um us sm ss]} {
    error "times printed '$times'"
  }
  set total [expr {60 * $um + $us + 60 * $sm + $ss}]
  set channel [open [file join [file dirname $deck] cpu.log]]
  set log [read $channel]
  close $channel
  if {![regexp -line {^ngspice_cpu_seconds = ([0-9.]+)$} $log -> printed]} {
    error "no figure in the log"
  }
  # The figure is taken just before ngspice ends, so it can be short of the whole by start-up and exit alone.
  list [expr {$total > 0.3}] [expr {$printed <= $total + 0.02}] [expr {$printed >= 0.8 * $total - 0.1}]
} -cleanup {
  file delete [file join [file dirname $deck] cpu.log]
} -result {1 1 1}

test cpu-seconds-2 {outside an ngspice run it fails} -body {
  set status [catch {exec sh [file join $root scripts cpu_seconds.sh] 2>@1} output]
  list $status [string match "*no ngspice process*" $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
