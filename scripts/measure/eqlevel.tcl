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

# Least time from EQ's fall through 10% of VDD to a word line's rise through
# 10%, over every rise. A word line that rises while EQ is still above 10%
# gives a negative gap, to EQ's next fall.
proc eqlevel::gap {time control wl vdd} {
  set threshold [expr {0.1 * $vdd}]
  set falls [eqlevel::crossings $time $control $threshold -1]
  set rises [eqlevel::crossings $time $control $threshold 1]
  set opens [eqlevel::crossings $time $wl $threshold 1]
  if {![llength $opens]} {
    error "the word line never rises through $threshold V"
  }
  set least ""
  foreach open $opens {
    set lastFall ""
    set lastRise ""
    set nextFall ""
    foreach fall $falls {
      if {$fall <= $open} {
        set lastFall $fall
      } elseif {$nextFall eq ""} {
        set nextFall $fall
      }
    }
    foreach rise $rises {
      if {$rise <= $open} {
        set lastRise $rise
      }
    }
    if {$lastFall ne "" && ($lastRise eq "" || $lastFall > $lastRise)} {
      set gap [expr {$open - $lastFall}]
    } elseif {$nextFall ne ""} {
      set gap [expr {$open - $nextFall}]
    } else {
      error "the word line rises at $open s while EQ stays above $threshold V"
    }
    if {$least eq "" || $gap < $least} {
      set least $gap
    }
  }
  return $least
}

# Level farthest from half over the pairs at one instant, and the largest split
proc eqlevel::level {time data pairs vdd t} {
  set worst 0.5
  set residual 0.0
  foreach {true complement} $pairs {
    set high [wave::at $time [dict get $data $true] $t]
    set low [wave::at $time [dict get $data $complement] $t]
    set level [expr {($high + $low) / 2.0 / $vdd}]
    if {abs($level - 0.5) > abs($worst - 0.5)} {
      set worst $level
    }
    set residual [expr {max($residual, abs($high - $low))}]
  }
  list $worst $residual
}

# The level of a pair is the mean of BL and BLB at the end of each
# equalize, as a fraction of VDD. We report the level farthest from 0.5
# over every equalize and every pair, and beside it the largest split
# between BL and BLB at those instants. With --after, only the equalizes
# that end after that time count, the last one before it is reported as the
# level before the reads, and the last one of all as the level after them.
wave::main eqlevel {
  lassign [wave::options $argv {--vdd --eq --wl --after}] options files
  if {[llength $files] != 1} {
    error "usage: eqlevel.tcl FILE \[--vdd VOLTS\] \[--eq NODE\] \[--wl NODE\] \[--after SECONDS\]"
  }
  set file [lindex $files 0]
  set vdd [wave::supply [expr {[dict exists $options --vdd] ? [dict get $options --vdd] : ""}]]
  if {$vdd eq ""} {
    error "no supply: give --vdd or set SIGNOFF_VDD"
  }
  set eq [wave::vector [expr {[dict exists $options --eq] ? [dict get $options --eq] : "eq"}]]
  set after ""
  if {[dict exists $options --after]} {
    set after [wave::number [dict get $options --after] "--after"]
  }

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
  set figures {}
  if {[dict exists $options --wl]} {
    set wl [wave::column $data [wave::vector [dict get $options --wl]] $file]
    set rises [eqlevel::crossings $time $control [expr {$vdd / 2.0}] 1]
    set opens [eqlevel::crossings $time $wl [expr {0.1 * $vdd}] 1]
    lassign [eqlevel::ends $falls $rises $opens [lindex $time 0]] ends early
    if {[catch {eqlevel::gap $time $control $wl $vdd} gap]} {
      error "$file: $gap"
    }
    lappend figures eq_wl_gap_ns [expr {1e9 * $gap}]
  }

  set judged $ends
  if {$after ne ""} {
    set before {}
    set judged {}
    foreach t $ends {
      if {$t <= $after} {
        lappend before $t
      } else {
        lappend judged $t
      }
    }
    if {![llength $before]} {
      error "$file: no equalize ends before $after s"
    }
    if {![llength $judged]} {
      error "$file: no equalize ends after $after s"
    }
    lappend figures eq_level_first_frac [lindex [eqlevel::level $time $data $pairs $vdd [lindex $before end]] 0]
    lappend figures eq_level_last_frac [lindex [eqlevel::level $time $data $pairs $vdd [lindex $judged end]] 0]
  }

  set worst 0.5
  set residual 0.0
  foreach t $judged {
    lassign [eqlevel::level $time $data $pairs $vdd $t] level split
    if {abs($level - 0.5) > abs($worst - 0.5)} {
      set worst $level
    }
    set residual [expr {max($residual, $split)}]
  }
  list eq_level_frac $worst eq_residual_mv [expr {1e3 * $residual}] eq_falls [llength $falls] \
      eq_ends_at_wl $early eq_judged [llength $judged] {*}$figures
}
