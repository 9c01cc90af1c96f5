#!/usr/bin/env tclsh
# Waveform plots of ngspice wrdata files as PNG images
# Usage: plot.tcl IN.dat OUT.png ?--signals "v(a) v(b)"? ?--title TEXT?
#   ?--from SECONDS? ?--to SECONDS? ?--stacked? ?--width PIXELS? ?--height PIXELS?

source [file join [file dirname [file normalize [info script]]] measure wave.tcl]

namespace eval plot {
  # 5x9 cell keyed by character code. Each glyph is a string of hex rows
  # from the top, five bits wide with the left column in bit 4. Rows left
  # out at the bottom are blank, and rows 7 and 8 hold the descenders.
  variable font {
    32 {} 33 04040404040004 34 0a0a 35 0a0a1f0a1f0a0a 37 18190204081303
    38 0c12140815120d 39 040408 40 02040808080402 41 08040202020408
    42 0004150e1504 43 0004041f0404 44 000000000c0c0408 45 0000001f
    46 00000000000c0c 47 000102040810 48 0e11131519110e 49 040c040404040e
    50 0e11010204081f 51 1f02040201110e 52 02060a121f0202 53 1f101e0101110e
    54 0608101e11110e 55 1f010204080808 56 0e11110e11110e 57 0e11110f01020c
    58 000c0c000c0c 60 02040810080402 61 00001f001f 62 08040201020408
    63 0e110102040004 65 0e11111f111111 66 1e11111e11111e 67 0e11101010110e
    68 1c12111111121c 69 1f10101e10101f 70 1f10101e101010 71 0e11101711110f
    72 1111111f111111 73 0e04040404040e 74 0702020202120c 75 11121418141211
    76 1010101010101f 77 111b1515111111 78 11111915131111 79 0e11111111110e
    80 1e11111e101010 81 0e11111115120d 82 1e11111e141211 83 0f10100e01011e
    84 1f040404040404 85 1111111111110e 86 11111111110a04 87 1111111515150a
    88 11110a040a1111 89 11110a04040404 90 1f01020408101f 91 0e08080808080e
    93 0e02020202020e 95 000000000000001f 97 00000e010f110f 98 1010161911111e
    99 00000e1010110e 100 01010d1311110f 101 00000e111f100e
    102 0609081c080808 103 00000f1111110f010e 104 10101619111111
    105 04000c0404040e 106 02000602020202120c 107 10101214181412
    108 0c04040404040e 109 00001a15151515 110 00001619111111
    111 00000e1111110e 112 00001e1111111e1010 113 00000f1111110f0101
    114 00001619101010 115 00000e100e011e 116 08081c08080906
    117 0000111111130d 118 00001111110a04 119 0000111115150a
    120 0000110a040a11 121 0000111111110f010e 122 00001f0204081f
    124 04040404040404
  }
  variable colors {1f77b4 d62728 2ca02c ff7f0e 9467bd 8c564b e377c2 17becf 7f7f7f bcbd22}
  variable ink 000000
  variable grid e6e6e6
  variable paper ffffff
}

# Drawing surface
# An image is a list of rows, each a list of pixels as rrggbb hex strings.
proc plot::canvas {width height {color ffffff}} {
  return [lrepeat $height [lrepeat $width $color]]
}

proc plot::dot {imageName x y color} {
  upvar 1 $imageName image
  if {$y >= 0 && $y < [llength $image] && $x >= 0 && $x < [llength [lindex $image 0]]} {
    lset image $y $x $color
  }
}

# Filled rectangle, corners included
proc plot::box {imageName x0 y0 x1 y1 color} {
  upvar 1 $imageName image
  set width [llength [lindex $image 0]]
  set height [llength $image]
  set left [expr {max(0, min($x0, $x1))}]
  set right [expr {min($width - 1, max($x0, $x1))}]
  set top [expr {max(0, min($y0, $y1))}]
  set bottom [expr {min($height - 1, max($y0, $y1))}]
  if {$left > $right} {
    return
  }
  set fill [lrepeat [expr {$right - $left + 1}] $color]
  for {set y $top} {$y <= $bottom} {incr y} {
    lset image $y [lreplace [lindex $image $y] $left $right {*}$fill]
  }
}

# Bresenham line, thick 2 adds a pixel across its main direction
proc plot::line {imageName x0 y0 x1 y1 color {thick 1}} {
  upvar 1 $imageName image
  set x0 [expr {round($x0)}]
  set y0 [expr {round($y0)}]
  set x1 [expr {round($x1)}]
  set y1 [expr {round($y1)}]
  set dx [expr {abs($x1 - $x0)}]
  set dy [expr {-abs($y1 - $y0)}]
  set sx [expr {$x0 < $x1 ? 1 : -1}]
  set sy [expr {$y0 < $y1 ? 1 : -1}]
  set steep [expr {-$dy > $dx}]
  set error [expr {$dx + $dy}]
  while 1 {
    dot image $x0 $y0 $color
    if {$thick > 1} {
      if {$steep} {
        dot image [expr {$x0 + 1}] $y0 $color
      } else {
        dot image $x0 [expr {$y0 + 1}] $color
      }
    }
    if {$x0 == $x1 && $y0 == $y1} {
      break
    }
    set twice [expr {2 * $error}]
    if {$twice >= $dy} {
      incr error $dy
      incr x0 $sx
    }
    if {$twice <= $dx} {
      incr error $dx
      incr y0 $sy
    }
  }
}

# Text
proc plot::glyph {char} {
  variable font
  scan $char %c code
  if {[dict exists $font $code]} {
    set rows {}
    foreach {high low} [split [dict get $font $code] ""] {
      lappend rows [expr 0x$high$low]
    }
    return $rows
  }

  # Unknown characters show as an open box
  return {31 17 17 17 17 17 31}
}

proc plot::textWidth {text {scale 2}} {
  if {$text eq ""} {
    return 0
  }
  return [expr {([string length $text] * 6 - 1) * $scale}]
}

# Top left corner of the cell at x y, cap height is 7 * scale
proc plot::text {imageName x y text color {scale 2}} {
  upvar 1 $imageName image
  foreach char [split $text ""] {
    set top $y
    foreach bits [glyph $char] {
      for {set column 0} {$column < 5} {incr column} {
        if {$bits & (16 >> $column)} {
          set left [expr {$x + $column * $scale}]
          box image $left $top [expr {$left + $scale - 1}] [expr {$top + $scale - 1}] $color
        }
      }
      incr top $scale
    }
    incr x [expr {6 * $scale}]
  }
}

# PNG file, 8-bit RGB without interlace, filter type 0 on every row
proc plot::png {width height image file} {
  if {[llength $image] != $height} {
    error "image has [llength $image] rows, not $height"
  }
  set raw ""
  set index 0
  foreach row $image {
    set hex [join $row ""]
    if {[llength $row] != $width || [string length $hex] != 6 * $width || ![string is xdigit $hex]} {
      error "image row $index is not $width rrggbb pixels"
    }
    append raw \x00 [binary format H* $hex]
    incr index
  }
  set png "\x89PNG\r\n\x1a\n"
  append png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
  append png [chunk IDAT [zlib compress $raw 9]]
  append png [chunk IEND ""]
  set channel [open $file wb]
  puts -nonewline $channel $png
  close $channel
}

proc plot::chunk {type data} {
  set body $type$data
  return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

# Axis helpers
proc plot::step {span count} {
  set raw [expr {$span / max(1, $count)}]
  set magnitude [expr {10.0 ** floor(log10($raw))}]
  set fraction [expr {$raw / $magnitude}]
  foreach limit {1.5 3 7} nice {1 2 5} {
    if {$fraction < $limit} {
      return [expr {$nice * $magnitude}]
    }
  }
  return [expr {10 * $magnitude}]
}

proc plot::ticks {low high count} {
  set step [step [expr {$high - $low}] $count]
  set ticks {}
  for {set k [expr {ceil($low / $step - 1e-9)}]} {$k * $step <= $high + 1e-9 * $step} {set k [expr {$k + 1}]} {
    lappend ticks [expr {$k * $step}]
  }
  return [list $step $ticks]
}

proc plot::label {value step} {
  set places [expr {$step >= 1 ? 0 : int(ceil(-log10($step) - 1e-9))}]
  if {abs($value) < 1e-6 * $step} {
    set value 0.0
  }
  return [format %.*f $places $value]
}

# Low and high end of an axis with a little room around the values
proc plot::range {values} {
  set low [tcl::mathfunc::min {*}$values]
  set high [tcl::mathfunc::max {*}$values]
  set margin [expr {0.05 * ($high - $low)}]
  if {$margin == 0} {
    set margin [expr {abs($high) > 0 ? 0.1 * abs($high) : 0.1}]
  }
  return [list [expr {$low - $margin}] [expr {$high + $margin}]]
}

# Time and value pairs inside from..to, with the ends interpolated
proc plot::window {times values from to} {
  set points {}
  set lastTime ""
  foreach time $times value $values {
    if {$lastTime ne "" && $time > $lastTime} {
      foreach edge [list $from $to] {
        if {$lastTime < $edge && $time > $edge} {
          lappend points $edge [expr {$lastValue + ($value - $lastValue) * ($edge - $lastTime) / ($time - $lastTime)}]
        }
      }
    }
    if {$time >= $from && $time <= $to} {
      lappend points $time $value
    }
    set lastTime $time
    set lastValue $value
  }
  return $points
}

# Whole chart
# Options: title, from, to (in the scale's own unit, empty for the whole
# file), stacked, width, height.
proc plot::chart {data signals options} {
  variable colors
  variable ink
  variable grid
  variable paper
  set width [dict get $options width]
  set height [dict get $options height]
  set title [dict get $options title]
  set stacked [dict get $options stacked]

  # Time window
  set scale [lindex [dict keys $data] 0]
  set times [dict get $data $scale]
  set previous [lindex $times 0]
  foreach time $times {
    if {$time < $previous} {
      error "$scale goes back from $previous to $time"
    }
    set previous $time
  }
  set first [lindex $times 0]
  set last [lindex $times end]
  set from [dict get $options from]
  set to [dict get $options to]
  if {$from eq ""} {
    set from $first
  }
  if {$to eq ""} {
    set to $last
  }
  if {max($from, $first) >= min($to, $last)} {
    error "empty time range: $from to $to holds none of $scale $first to $last"
  }
  set from [expr {max($from, $first)}]
  set to [expr {min($to, $last)}]
  if {$scale eq "time"} {
    set factor 1e9
    set caption "time (ns)"
  } else {
    set factor 1.0
    set caption $scale
  }
  set unit V
  if {[llength [lsearch -all -not -glob $signals i(*)]] == 0} {
    set unit A
  }

  # Visible points of each signal
  set traces {}
  foreach name $signals {
    set points [window $times [dict get $data $name] $from $to]
    if {[llength $points] < 4} {
      error "$name has fewer than two points in $from to $to"
    }
    lappend traces $points
  }

  # Layout
  set image [canvas $width $height $paper]
  set y 10
  text image [expr {max(10, ($width - [textWidth $title]) / 2)}] $y $title $ink
  incr y 28
  set x 10
  set index 0
  foreach name $signals {
    set color [lindex $colors [expr {$index % [llength $colors]}]]
    set item [expr {28 + [textWidth $name]}]
    if {$x > 10 && $x + $item > $width - 10} {
      set x 10
      incr y 22
    }
    box image $x [expr {$y + 6}] [expr {$x + 19}] [expr {$y + 8}] $color
    text image [expr {$x + 26}] $y $name $ink
    incr x [expr {$item + 24}]
    incr index
  }
  set top [expr {$y + 44}]
  set bottom [expr {$height - 60}]
  set bands [expr {$stacked ? [llength $signals] : 1}]
  set gap 12
  set band [expr {($bottom - $top - ($bands - 1) * $gap) / $bands}]
  if {$band < 30} {
    error "the image is too small for [llength $signals] signals"
  }

  # Value axes, widest label sets the left edge
  set axes {}
  for {set index 0} {$index < $bands} {incr index} {
    if {$stacked} {
      set values [lmap {time value} [lindex $traces $index] {set value}]
    } else {
      set values {}
      foreach points $traces {
        foreach {time value} $points {
          lappend values $value
        }
      }
    }
    lassign [range $values] low high
    lassign [ticks $low $high [expr {max(2, $band / 50)}]] step marks

    # Narrow bands keep every other mark or fewer, so the labels stay apart
    set spacing [expr {$step / ($high - $low) * $band}]
    set every [expr {int(ceil(22 / $spacing))}]
    set kept {}
    for {set mark 0} {$mark < [llength $marks]} {incr mark $every} {
      lappend kept [lindex $marks $mark]
    }
    lappend axes [list $low $high $step $kept]
  }
  set labelWidth 0
  foreach axis $axes {
    lassign $axis low high step marks
    foreach mark $marks {
      set labelWidth [expr {max($labelWidth, [textWidth [label $mark $step]])}]
    }
  }
  set left [expr {20 + $labelWidth}]
  set right [expr {$width - 20}]
  if {$right - $left < 100} {
    error "the image is too narrow for the value labels"
  }
  set span [expr {($to - $from) * $factor}]
  lassign [ticks [expr {$from * $factor}] [expr {$to * $factor}] [expr {max(2, ($right - $left) / 110)}]] timeStep timeMarks

  # Grid, traces, frames and labels for each band
  text image [expr {$left - 6}] [expr {$top - 22}] $unit $ink
  for {set index 0} {$index < $bands} {incr index} {
    lassign [lindex $axes $index] low high step marks
    set upper [expr {$top + $index * ($band + $gap)}]
    set lower [expr {$upper + $band - 1}]
    set toX [list apply {{left right from span t} {
      expr {$left + ($t - $from) / $span * ($right - $left)}
    }} $left $right [expr {$from * $factor}] $span]
    set toY [list apply {{upper lower low high v} {
      expr {$lower - ($v - $low) / ($high - $low) * ($lower - $upper)}
    }} $upper $lower $low $high]

    foreach mark $timeMarks {
      set x [expr {round([{*}$toX $mark])}]
      box image $x $upper $x $lower $grid
    }
    foreach mark $marks {
      set y [expr {round([{*}$toY $mark])}]
      box image $left $y $right $y $grid
    }

    if {$stacked} {
      set members [list $index]
    } else {
      set members [lsearch -all -glob $signals *]
    }
    foreach member $members {
      set color [lindex $colors [expr {$member % [llength $colors]}]]
      set lastX ""
      foreach {time value} [lindex $traces $member] {
        set x [expr {round([{*}$toX [expr {$time * $factor}]])}]
        set y [expr {round([{*}$toY $value])}]
        if {$lastX ne "" && ($x != $lastX || $y != $lastY)} {
          line image $lastX $lastY $x $y $color 2
        }
        set lastX $x
        set lastY $y
      }
    }

    box image $left $upper $right $upper $ink
    box image $left $lower $right $lower $ink
    box image $left $upper $left $lower $ink
    box image $right $upper $right $lower $ink
    foreach mark $marks {
      set y [expr {round([{*}$toY $mark])}]
      box image [expr {$left - 5}] $y [expr {$left - 1}] $y $ink
      set text [label $mark $step]
      text image [expr {$left - 8 - [textWidth $text]}] [expr {$y - 7}] $text $ink
    }
    foreach mark $timeMarks {
      set x [expr {round([{*}$toX $mark])}]
      box image $x [expr {$lower + 1}] $x [expr {$lower + 5}] $ink
    }
  }

  # Time labels under the last band
  foreach mark $timeMarks {
    set x [expr {round([{*}$toX $mark])}]
    set text [label $mark $timeStep]
    set x [expr {min($width - 2 - [textWidth $text], max(2, $x - [textWidth $text] / 2))}]
    text image $x [expr {$lower + 10}] $text $ink
  }
  text image [expr {($left + $right - [textWidth $caption]) / 2}] [expr {$lower + 34}] $caption $ink
  return $image
}

# Command line
proc plot::main {arguments} {
  set usage {usage: plot.tcl IN.dat OUT.png ?--signals "v(a) ..."? ?--title TEXT? ?--from SECONDS? ?--to SECONDS? ?--stacked? ?--width PIXELS? ?--height PIXELS?}
  set stacked [llength [lsearch -all -exact $arguments --stacked]]
  if {$stacked > 1} {
    error "--stacked is given twice"
  }
  set arguments [lsearch -all -inline -not -exact $arguments --stacked]
  lassign [wave::options $arguments {--signals --title --from --to --width --height}] options files
  if {[llength $files] != 2} {
    error $usage
  }
  lassign $files input output

  set size [dict create --width 900 --height 500]
  foreach {option low high} {--width 200 4000 --height 150 4000} {
    if {[dict exists $options $option]} {
      set value [dict get $options $option]
      if {![string is integer -strict $value] || $value < $low || $value > $high} {
        error "$option '$value' is not a whole number of pixels in $low..$high"
      }
      dict set size $option [expr {int($value)}]
    }
  }
  set window [dict create from "" to ""]
  foreach option {from to} {
    if {[dict exists $options --$option]} {
      dict set window $option [wave::number [dict get $options --$option] "--$option"]
    }
  }

  set data [wave::read $input]
  set columns [lrange [dict keys $data] 1 end]
  set signals {}
  if {[dict exists $options --signals]} {
    foreach name [regexp -all -inline {\S+} [dict get $options --signals]] {
      set key [string tolower $name]
      if {![dict exists $data $key] && [regexp {^[^\s()]+$} $key]} {
        set key "v($key)"
      }
      if {![dict exists $data $key]} {
        error "$input: no signal $name (found [join $columns {, }])"
      }
      if {$key in $signals} {
        error "signal $name is given twice"
      }
      lappend signals $key
    }
    if {![llength $signals]} {
      error "--signals names no signal"
    }
  } else {
    set signals $columns
  }
  set title [expr {[dict exists $options --title] ? [dict get $options --title] : [file tail $input]}]

  set image [chart $data $signals [dict create title $title stacked $stacked \
      width [dict get $size --width] height [dict get $size --height] \
      from [dict get $window from] to [dict get $window to]]]
  png [dict get $size --width] [dict get $size --height] $image $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[catch {plot::main $::argv} message]} {
    puts stderr "plot: $message"
    exit 1
  }
}
