#!/usr/bin/env tclsh
# Whether a netlist holds a cell as an extraction or as its schematic
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval extracted {}

# Subcircuit bodies by name, with continuation lines joined
proc extracted::bodies {file} {
  if {[catch {open $file} channel]} {
    error "cannot read $file"
  }
  set text [read $channel]
  close $channel
  set lines {}
  foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines]} {
      lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
      lappend lines $line
    }
  }
  set bodies [dict create]
  set twice [dict create]
  set current ""
  foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    switch -glob -- [lindex $words 0] {
      .subckt {
        set current [lindex $words 1]
        if {[dict exists $bodies $current]} {
          dict set twice $current 1
        }
        dict set bodies $current {}
      }
      .ends {
        set current ""
      }
      default {
        if {$current ne "" && [llength $words] && ![string match {\**} [lindex $words 0]]} {
          dict lappend bodies $current $words
        }
      }
    }
  }
  return [list $bodies $twice]
}

# An extraction is flat: its body instantiates no subcircuit of the same
# netlist, only the kit's devices. The schematic instantiates leaf cells.
wave::main extracted {
  if {[llength $argv] != 2} {
    error "usage: extracted.tcl NETLIST CELL"
  }
  lassign $argv file cell
  set cell [string tolower $cell]
  lassign [extracted::bodies [wave::path $file]] bodies twice
  if {![dict exists $bodies $cell]} {
    error "$file: no subcircuit $cell"
  }
  if {[dict exists $twice $cell]} {
    error "$file: $cell is defined twice"
  }
  set devices 0
  set instances 0
  foreach words [dict get $bodies $cell] {
    set element [lindex $words 0]
    if {![string match x* $element]} {
      incr devices
      continue
    }
    set name ""
    foreach word [lrange $words 1 end] {
      if {[string first = $word] >= 0} {
        break
      }
      set name $word
    }
    if {[dict exists $bodies $name]} {
      incr instances
    } else {
      incr devices
    }
  }
  if {$devices + $instances == 0} {
    error "$file: $cell is empty"
  }
  list slice_extracted [expr {$instances == 0 ? 1 : 0}]
}
