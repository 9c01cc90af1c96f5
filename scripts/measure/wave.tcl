# Shared reader for ngspice wrdata files
namespace eval wave {
  # Plain decimal only, so nan, inf and hex never pass as data
  variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Relative paths are taken from the signoff run folder when there is one
proc wave::path {name} {
  if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
      && [file pathtype $name] eq "relative"} {
    return [file join $::env(SIGNOFF_DIR) $name]
  }
  return $name
}

proc wave::number {text what} {
  variable number
  if {![regexp $number $text] || [scan $text %g value] != 1 || !(abs($value) < Inf)} {
    error "$what '$text' is not a number"
  }
  return $value
}

# Supply from the command line, else from the signoff corner, else empty
proc wave::supply {given} {
  if {$given eq "" && [info exists ::env(SIGNOFF_VDD)]} {
    set given $::env(SIGNOFF_VDD)
  }
  if {$given eq ""} {
    return ""
  }
  set vdd [number $given "supply"]
  if {$vdd <= 0} {
    error "supply $given V is not above zero"
  }
  return $vdd
}

# Splits arguments into a dict of --name value options and a list of the rest
proc wave::options {arguments allowed} {
  set options [dict create]
  set rest {}
  while {[llength $arguments]} {
    set arguments [lassign $arguments word]
    if {![string match --* $word]} {
      lappend rest $word
      continue
    }
    if {$word ni $allowed} {
      error "unknown option $word"
    }
    if {[dict exists $options $word]} {
      error "$word is given twice"
    }
    if {![llength $arguments]} {
      error "$word needs a value"
    }
    set arguments [lassign $arguments value]
    dict set options $word $value
  }
  return [list $options $rest]
}

# Column name of a node given as q, Q or v(q)
proc wave::vector {node} {
  set name [string tolower $node]
  regexp {^v\((.*)\)$} $name -> name
  if {![regexp {^[^\s()]+$} $name]} {
    error "'$node' is not a node name"
  }
  return "v($name)"
}

# Accepts set wr_vecnames output, with set wr_singlescale or in scale and value pairs
proc wave::read {file} {
  variable number
  if {[catch {open [path $file]} channel]} {
    error "cannot read $file: $channel"
  }
  set text [::read $channel]
  close $channel

  # ngspice keeps the case and the quotes the deck typed. A bare v(eq) is
  # a syntax error in ngspice, so decks write V(EQ) or "v(eq)", and the
  # names are folded here to match either way.
  set lines [split [string trimright $text] \n]
  set names {}
  foreach name [regexp -all -inline {\S+} [lindex $lines 0]] {
    lappend names [string tolower [string trim $name \"]]
  }
  if {[llength $names] < 2} {
    error "$file: no header line with a scale and at least one vector"
  }
  if {[regexp $number [lindex $names 0]]} {
    error "$file: the first line holds numbers, not vector names (set wr_vecnames)"
  }
  set width [llength $names]
  set scale [lindex $names 0]

  # Pairs repeat the scale in every even column
  set paired 0
  if {$width > 2 && [lindex $names 2] eq $scale} {
    set paired 1
    if {$width % 2} {
      error "$file: $width columns do not make scale and value pairs"
    }
    foreach {repeat name} $names {
      if {$repeat ne $scale} {
        error "$file: column $repeat stands where the scale $scale should repeat"
      }
    }
  }
  set kept {}
  foreach name $names {
    if {$paired && $name eq $scale} {
      continue
    }
    lappend kept $name
  }
  foreach name $kept {
    if {[incr seen($name)] > 1} {
      error "$file: column $name appears twice (write real vectors only, once each)"
    }
  }

  set columns [lrepeat $width {}]
  set row 1
  foreach line [lrange $lines 1 end] {
    incr row
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
      error "$file line $row: [llength $fields] fields where the header has $width"
    }
    set index 0
    foreach field $fields {
      if {![regexp $number $field] || [scan $field %g value] != 1 || !(abs($value) < Inf)} {
        error "$file line $row: '$field' is not a number"
      }
      lset columns $index end+1 $value
      incr index
    }
  }
  if {$row < 3} {
    error "$file: [expr {$row - 1}] data rows, at least 2 are needed"
  }

  set data [dict create $scale [lindex $columns 0]]
  set index 0
  foreach name $names values $columns {
    if {$index > 0 && $paired && $name eq $scale} {
      if {$values ne [dict get $data $scale]} {
        error "$file: the scale in column [expr {$index + 1}] differs from the first"
      }
    } elseif {$index > 0} {
      dict set data $name $values
    }
    incr index
  }
  return $data
}

proc wave::column {data name file} {
  set key [string tolower $name]
  if {![dict exists $data $key]} {
    error "$file: no column $name (found [join [dict keys $data] {, }])"
  }
  return [dict get $data $key]
}

proc wave::increasing {values what} {
  set previous [lindex $values 0]
  foreach value [lrange $values 1 end] {
    if {$value <= $previous} {
      error "$what does not increase at $value"
    }
    set previous $value
  }
}

# Linear interpolation in a strictly increasing scale
proc wave::at {scale values x} {
  set last [expr {[llength $scale] - 1}]
  if {$x < [lindex $scale 0] || $x > [lindex $scale $last]} {
    error "$x lies outside [lindex $scale 0] to [lindex $scale $last]"
  }
  set low 0
  set high $last
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $scale $middle] <= $x} {
      set low $middle
    } else {
      set high $middle
    }
  }
  set x0 [lindex $scale $low]
  set x1 [lindex $scale $high]
  set y0 [lindex $values $low]
  set y1 [lindex $values $high]
  return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

# Runs a script body that returns name and value pairs. Nothing reaches
# stdout unless every figure is a finite number, and any error exits with 1.
proc wave::main {script body} {
  if {[catch {uplevel #0 $body} figures] ni {0 2}} {
    puts stderr "$script: $figures"
    exit 1
  }
  if {[llength $figures] == 0 || [llength $figures] % 2} {
    puts stderr "$script: no figures"
    exit 1
  }
  foreach {name value} $figures {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
      puts stderr "$script: $name came out as '$value'"
      exit 1
    }
  }
  foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
  }
  exit 0
}
