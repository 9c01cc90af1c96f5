#!/usr/bin/env tclsh
# Sequencer delay from the CLK4 pin's falling edge to each window output
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval window {}

# Times at which values cross level, linearly interpolated, each with +1 for
# a rise and -1 for a fall
proc window::crossings {time values level} {
  set found {}
  set lastTime [lindex $time 0]
  set last [expr {[lindex $values 0] - $level}]
  foreach t [lrange $time 1 end] value [lrange $values 1 end] {
    set now [expr {$value - $level}]
    if {($last < 0 && $now >= 0) || ($last >= 0 && $now < 0)} {
      set at [expr {$lastTime + ($t - $lastTime) * $last / ($last - $now)}]
      lappend found $at [expr {$now >= 0 ? 1 : -1}]
    }
    set lastTime $t
    set last $now
  }
  return $found
}

# Each window edge counts from the latest falling clock edge before it. Edges
# before the first falling clock edge come from the start-up and are left out.
proc window::delays {clockFalls edges} {
  set delays {}
  foreach {at direction} $edges {
    set launch ""
    foreach fall $clockFalls {
      if {$fall > $at} {
        break
      }
      set launch $fall
    }
    if {$launch ne ""} {
      lappend delays [expr {$at - $launch}]
    }
  }
  return $delays
}

wave::main window_delay {
  lassign [wave::options $argv {--clock --windows --supply}] options files
  if {[llength $files] != 1 || ![dict exists $options --clock] || ![dict exists $options --windows]} {
    error "usage: window_delay.tcl FILE --clock NODE --windows {NODE ...} \[--supply VOLTS\]"
  }
  set file [lindex $files 0]
  set vdd [wave::supply [expr {[dict exists $options --supply] ? [dict get $options --supply] : ""}]]
  if {$vdd eq ""} {
    error "no supply: give --supply or run under signoff"
  }
  set windows [dict get $options --windows]
  if {[llength $windows] == 0} {
    error "no windows given"
  }

  set data [wave::read $file]
  set time [wave::column $data time $file]
  wave::increasing $time "$file: time"
  set half [expr {$vdd / 2.0}]

  set clockFalls {}
  foreach {at direction} [window::crossings $time [wave::column $data [wave::vector [dict get $options --clock]] $file] $half] {
    if {$direction < 0} {
      lappend clockFalls $at
    }
  }
  if {[llength $clockFalls] == 0} {
    error "$file: the clock never falls through half the supply"
  }

  set figures {}
  set worst ""
  foreach window $windows {
    set column [wave::vector $window]
    set delays [window::delays $clockFalls [window::crossings $time [wave::column $data $column $file] $half]]
    if {[llength $delays] == 0} {
      error "$file: $window never switches after a falling clock edge"
    }
    set largest [tcl::mathfunc::max {*}$delays]
    regexp {^v\((.*)\)$} $column -> name
    lappend figures window_delay_${name}_ns [expr {1e9 * $largest}]
    if {$worst eq "" || $largest > $worst} {
      set worst $largest
    }
  }
  linsert $figures 0 window_delay_ns [expr {1e9 * $worst}]
}
