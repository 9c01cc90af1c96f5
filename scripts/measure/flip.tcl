#!/usr/bin/env tclsh
# Write margin from the flip of a cell
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval flip {}

# Partner of a storage node: q and qb, x1.q and x1.qb
proc flip::partner {column} {
  regexp {^v\((.*)\)$} $column -> name
  if {[string match *b $name]} {
    return "v([string range $name 0 end-1])"
  }
  return "v(${name}b)"
}

# The flip is where the node being written high crosses its partner. A
# crossing only counts when the pair stays crossed until the write window
# closes, so a cell that is tipped over and falls back is not written.
proc flip::crossing {time split edge close} {
  set before [wave::at $time $split $edge]
  set lastTime $edge
  set flip ""
  foreach t $time value $split {
    if {$t <= $edge} {
      continue
    }
    if {$value >= 0 && $before < 0} {
      set flip [expr {$lastTime + ($t - $lastTime) * $before / ($before - $value)}]
    } elseif {$value < 0} {
      set flip ""
    }
    if {$flip ne "" && $t >= $close} {
      break
    }
    set lastTime $t
    set before $value
  }
  return $flip
}

wave::main flip {
  lassign [wave::options $argv {--edge --to --from --window}] options files
  if {[llength $files] != 1 || ![dict exists $options --edge] || ![dict exists $options --to]} {
    error "usage: flip.tcl FILE --edge SECONDS --to NODE|0|1 \[--from NODE\] \[--window SECONDS\]"
  }
  set file [lindex $files 0]
  set edge [wave::number [dict get $options --edge] "edge"]

  # --to 1 and --to 0 stand for q and qb
  set to [dict get $options --to]
  if {$to in {0 1}} {
    set to [lindex {qb q} $to]
  }
  set rising [wave::vector $to]
  if {[dict exists $options --from]} {
    set falling [wave::vector [dict get $options --from]]
  } else {
    set falling [flip::partner $rising]
  }
  if {$rising eq $falling} {
    error "--to and --from name the same node $rising"
  }
  set window 2.5e-9
  if {[dict exists $options --window]} {
    set window [wave::number [dict get $options --window] "window"]
    if {$window <= 0} {
      error "window $window is not above zero"
    }
  }

  set data [wave::read $file]
  set time [wave::column $data time $file]
  wave::increasing $time "$file: time"
  set high [wave::column $data $rising $file]
  set low [wave::column $data $falling $file]
  set close [expr {$edge + $window}]
  if {$edge < [lindex $time 0] || $close > [lindex $time end]} {
    error "$file: the edge at $edge s and the window to $close s must lie within the simulated [lindex $time 0] to [lindex $time end] s"
  }

  set split {}
  foreach up $high down $low {
    lappend split [expr {$up - $down}]
  }
  if {[wave::at $time $split $edge] >= 0} {
    error "$file: $rising is already above $falling at the edge, so nothing was written"
  }

  # A cell that never flips scores minus the window, as if the flip had
  # taken twice the window. The figure stays finite, so the statistics of a
  # Monte Carlo run still count the sample, and it is always a failure.
  set flip [flip::crossing $time $split $edge $close]
  if {$flip eq ""} {
    puts stderr "flip: $file: $rising never stays above $falling after the edge at $edge s, write margin set to minus the window"
    return [list write_margin_ns [expr {-1e9 * $window}]]
  }
  list write_margin_ns [expr {1e9 * ($window - ($flip - $edge))}]
}
