#!/usr/bin/env tclsh
# Write margin from the flip of a cell
source [file join [file dirname [file normalize [info script]]] wave.tcl]

wave::main flip {
  lassign [wave::options $argv {--edge --to --window}] options files
  if {[llength $files] != 1 || ![dict exists $options --edge] || ![dict exists $options --to]} {
    error "usage: flip.tcl FILE --edge SECONDS --to 0|1 \[--window SECONDS\]"
  }
  set file [lindex $files 0]
  set edge [wave::number [dict get $options --edge] "edge"]
  set to [dict get $options --to]
  if {$to ni {0 1}} {
    error "--to must be 0 or 1, not '$to'"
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
  set q [wave::column $data v(q) $file]
  set qb [wave::column $data v(qb) $file]
  if {$edge < [lindex $time 0] || $edge > [lindex $time end]} {
    error "$file: the edge at $edge s lies outside the simulated [lindex $time 0] to [lindex $time end] s"
  }

  # Difference signed so that the written value is positive
  set sign [expr {$to ? 1 : -1}]
  set split {}
  foreach high $q low $qb {
    lappend split [expr {$sign * ($high - $low)}]
  }

  set before [wave::at $time $split $edge]
  if {$before >= 0} {
    error "$file: the cell already holds $to at the edge, so nothing was written"
  }
  set lastTime $edge
  foreach t $time value $split {
    if {$t <= $edge} {
      continue
    }
    if {$value > 0} {
      set flip [expr {$lastTime + ($t - $lastTime) * $before / ($before - $value)}]
      break
    }
    set lastTime $t
    set before $value
  }
  if {![info exists flip]} {
    error "$file: the cell never reaches $to after the edge at $edge s"
  }
  list write_margin_ns [expr {1e9 * ($window - ($flip - $edge))}]
}
