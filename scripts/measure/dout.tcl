# DOUT sample checker
namespace eval dout {}

# Tcl takes Inf and NaN as doubles, and Inf would pass as a valid high
proc dout::finite {text} {
  expr {[string is double -strict $text] && ![catch {expr {abs($text) < Inf}} below] && $below}
}

# A sample counts as correct only at a valid level: above 0.8 VDD for a 1 and
# below 0.2 VDD for a 0. A DOUT stuck near mid-rail is a miss in both cases.
proc dout::correct {vdd expected volts} {
  if {![finite $vdd] || $vdd <= 0} {
    error "dout: supply '$vdd' is not a positive number"
  }
  if {$expected ni {0 1}} {
    error "dout: expected bit '$expected' is not 0 or 1"
  }
  if {![finite $volts]} {
    error "dout: sample '$volts' is not a number"
  }
  if {$expected} {
    return [expr {$volts >= 0.8 * $vdd}]
  }
  return [expr {$volts <= 0.2 * $vdd}]
}

# pairs: a flat list of expected bit and sampled volts
proc dout::count {vdd pairs} {
  if {[llength $pairs] == 0 || [llength $pairs] % 2} {
    error "dout: [llength $pairs] values do not make expected and sampled pairs"
  }
  set good 0
  foreach {expected volts} $pairs {
    incr good [correct $vdd $expected $volts]
  }
  return $good
}
