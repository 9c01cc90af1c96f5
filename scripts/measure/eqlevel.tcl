#!/usr/bin/env tclsh
# Bitline level at the end of every equalize
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval eqlevel {}

# Bitline pairs found by name: bl with blb, bl3 with blb3, x1.bl with x1.blb
proc eqlevel::pairs {data file} {
  set pairs {}
  foreach name [dict keys $data] {
    if {[regexp {^v\(((?:.*\.)?)bl(b?)([0-9]*)\)$} $name -> prefix bar index]} {
      set true "v(${prefix}bl$index)"
      set complement "v(${prefix}blb$index)"
      if {![dict exists $data $true] || ![dict exists $data $complement]} {
        error "$file: $name has no partner ($true with $complement)"
      }
      if {$bar eq ""} {
        lappend pairs $true $complement
      }
    }
  }
  if {![llength $pairs]} {
    error "$file: no bitline pair such as v(bl) with v(blb) or v(bl0) with v(blb0)"
  }
  return $pairs
}

# Times where the signal crosses the threshold, falling for a sign of -1 and
# rising for +1
proc eqlevel::crossings {time values threshold sign} {
  set crossings {}
  set lastTime [lindex $time 0]
  set last [lindex $values 0]
  foreach t [lrange $time 1 end] value [lrange $values 1 end] {
    if {$sign * ($threshold - $last) > 0 && $sign * ($value - $threshold) >= 0} {
      lappend crossings [expr {$lastTime + ($t - $lastTime) * ($threshold - $last) / ($value - $last)}]
    }
    set lastTime $t
    set last $value
  }
  return $crossings
}

# End of each equalize: its fall of EQ, or the first word line rise through
# 10% VDD after EQ last rose, where the read's cell takes the bitlines over
proc eqlevel::ends {falls rises opens start} {
  set ends {}
  set early 0
  foreach fall $falls {
    set begin $start
    foreach rise $rises {
      if {$rise < $fall} {
        set begin $rise
      }
    }
    set end $fall
    foreach open $opens {
      if {$open > $begin && $open < $end} {
        set end $open
      }
    }
    if {$end < $fall} {
      incr early
    }
    lappend ends $end
  }
  return [list $ends $early]
}

# The level of a pair is the mean of BL and BLB at the end of each
# equalize, as a fraction of VDD. We report the level farthest from 0.5
# over every equalize and every pair, and beside it the largest split
# between BL and BLB at those instants.
wave::main eqlevel {
  lassign [wave::options $argv {--vdd --eq --wl}] options files
  if {[llength $files] != 1} {
    error "usage: eqlevel.tcl FILE \[--vdd VOLTS\] \[--eq NODE\] \[--wl NODE\]"
  }
  set file [lindex $files 0]
  set vdd [wave::supply [expr {[dict exists $options --vdd] ? [dict get $options --vdd] : ""}]]
  if {$vdd eq ""} {
    error "no supply: give --vdd or set SIGNOFF_VDD"
  }
  set eq [wave::vector [expr {[dict exists $options --eq] ? [dict get $options --eq] : "eq"}]]

  set data [wave::read $file]
  set time [wave::column $data time $file]
  wave::increasing $time "$file: time"
  set control [wave::column $data $eq $file]
  set pairs [eqlevel::pairs $data $file]

  set falls [eqlevel::crossings $time $control [expr {$vdd / 2.0}] -1]
  if {![llength $falls]} {
    error "$file: $eq never falls through [expr {$vdd / 2.0}] V, so no equalize ends"
  }
  set ends $falls
  set early 0
  if {[dict exists $options --wl]} {
    set wl [wave::column $data [wave::vector [dict get $options --wl]] $file]
    set rises [eqlevel::crossings $time $control [expr {$vdd / 2.0}] 1]
    set opens [eqlevel::crossings $time $wl [expr {0.1 * $vdd}] 1]
    lassign [eqlevel::ends $falls $rises $opens [lindex $time 0]] ends early
  }

  set worst 0.5
  set residual 0.0
  foreach t $ends {
    foreach {true complement} $pairs {
      set high [wave::at $time [dict get $data $true] $t]
      set low [wave::at $time [dict get $data $complement] $t]
      set level [expr {($high + $low) / 2.0 / $vdd}]
      if {abs($level - 0.5) > abs($worst - 0.5)} {
        set worst $level
      }
      set residual [expr {max($residual, abs($high - $low))}]
    }
  }
  list eq_level_frac $worst eq_residual_mv [expr {1e3 * $residual}] eq_falls [llength $falls] \
      eq_ends_at_wl $early
}
