# Shared setup for the measurement tests
package require tcltest 2
namespace import ::tcltest::*

namespace eval measure {
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
  variable scripts [file join $root scripts measure]
  variable cases [file join $root tests cases measure]
}

# Every test file writes its inputs into its own scratch folder
set measure::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    kersa-measure-[pid]-[file rootname [file tail [info script]]]]
configure -tmpdir $measure::scratch

proc measure::finish {} {
  variable scratch
  cleanupTests
  file delete -force $scratch
}

# Runs a measurement script and returns its exit status, stdout and stderr
proc measure::run {script args} {
  variable scripts
  set out [file join [temporaryDirectory] run.out]
  set err [file join [temporaryDirectory] run.err]
  set status 0
  if {[catch {exec [info nameofexecutable] [file join $scripts $script] {*}$args >$out 2>$err} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
      return -options $options $message
    }
    set status [lindex $code 2]
  }
  set result [dict create status $status stdout [slurp $out] stderr [slurp $err]]
  file delete $out $err
  return $result
}

proc measure::slurp {file} {
  set channel [open $file]
  set text [read $channel]
  close $channel
  return [string trim $text]
}

# Value of one "name = value" line, empty when the figure is missing
proc measure::figure {result name} {
  foreach line [split [dict get $result stdout] \n] {
    if {[regexp "^$name = (\\S+)\$" $line -> value]} {
      return $value
    }
  }
  return ""
}

# Passes when the figure is within tolerance of the expected value
proc measure::near {result name expected tolerance} {
  set value [figure $result $name]
  if {[dict get $result status] != 0 || ![string is double -strict $value]} {
    return "status [dict get $result status], stdout '[dict get $result stdout]', stderr '[dict get $result stderr]'"
  }
  if {abs($value - $expected) > $tolerance} {
    return "$name = $value, expected $expected"
  }
  return ok
}

# Failure with exit status 1, nothing on stdout and a message on stderr
proc measure::fails {result pattern} {
  if {[dict get $result status] != 1 || [dict get $result stdout] ne ""
      || ![string match -nocase $pattern [dict get $result stderr]]} {
    return "status [dict get $result status], stdout '[dict get $result stdout]', stderr '[dict get $result stderr]'"
  }
  return ok
}

# Writes a wrdata file the way ngspice does with wr_singlescale and wr_vecnames
proc measure::wave {name names rows} {
  set text [format " %-17s" [lindex $names 0]]
  foreach column [lrange $names 1 end] {
    append text [format " %-17s" $column]
  }
  append text \n
  foreach row $rows {
    foreach value $row {
      # Anything but a number goes in as it is, for the garbled cases
      if {[catch {format " %.10e " $value} field]} {
        set field " $value "
      }
      append text $field
    }
    append text \n
  }
  return [makeFile $text $name]
}

# Value at time t of a piecewise-linear signal given as t v t v ...
proc measure::pwl {points t} {
  set lastTime ""
  foreach {time value} $points {
    if {$t <= $time} {
      if {$lastTime eq ""} {
        return $value
      }
      return [expr {$lastValue + ($value - $lastValue) * ($t - $lastTime) / ($time - $lastTime)}]
    }
    set lastTime $time
    set lastValue $value
  }
  return $lastValue
}

# Samples piecewise-linear signals on a uniform grid plus every breakpoint
proc measure::transient {name stop step signals} {
  set times {}
  set count [expr {round($stop / $step)}]
  for {set index 0} {$index <= $count} {incr index} {
    lappend times [expr {$index * $step}]
  }
  foreach {node points} $signals {
    foreach {time value} $points {
      if {$time >= 0 && $time <= $stop} {
        lappend times $time
      }
    }
  }
  set times [lsort -real -unique $times]

  # Neighbours closer than the print format resolves would come out equal
  set kept {}
  foreach time $times {
    if {![llength $kept] || $time - [lindex $kept end] > 1e-15} {
      lappend kept $time
    }
  }

  set rows {}
  foreach time $kept {
    set row [list $time]
    foreach {node points} $signals {
      lappend row [pwl $points $time]
    }
    lappend rows $row
  }
  set names [list time]
  foreach {node points} $signals {
    lappend names $node
  }
  return [wave $name $names $rows]
}
