# PNG waveform plotter
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts plot.tcl]
source $script

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kersa-plot-[pid]]
configure -tmpdir $scratch

# Images go in a folder of their own, out of the way of makeFile
set images [file join $scratch images]
file mkdir $images

# Runs the plotter and returns its exit status and stderr
proc run {args} {
  set err [file join $::images run.err]
  set status 0
  if {[catch {exec [info nameofexecutable] $::script {*}$args 2>$err} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
      return -options $options $message
    }
    set status [lindex $code 2]
  }
  set channel [open $err]
  set text [string trim [read $channel]]
  close $channel
  file delete $err
  return [list $status $text]
}

# Synthetic wrdata file in the ngspice single-scale layout. v(a) rises
# from 0 to 1.2 V between 2 and 3 ns, v(b) stays at 0.6 V.
proc waves {name} {
  set text " time                v(a)                v(b)\n"
  for {set step 0} {$step <= 100} {incr step} {
    set time [expr {$step * 1e-10}]
    set a [expr {$time < 2e-9 ? 0.0 : $time > 3e-9 ? 1.2 : 1.2 * ($time - 2e-9) / 1e-9}]
    append text [format " %.10e  %.10e  %.10e\n" $time $a 0.6]
  }
  return [makeFile $text $name]
}

# Chunks of a PNG file, with the CRC of each checked
proc decode {file} {
  set channel [open $file rb]
  set bytes [read $channel]
  close $channel
  if {[string range $bytes 0 7] ne "\x89PNG\r\n\x1a\n"} {
    error "no PNG signature"
  }
  set offset 8
  set png [dict create size [string length $bytes] types {} idat ""]
  while {$offset < [string length $bytes]} {
    binary scan $bytes @${offset}Iua4 length type
    set body [string range $bytes [expr {$offset + 4}] [expr {$offset + 7 + $length}]]
    binary scan $bytes @[expr {$offset + 8 + $length}]Iu crc
    if {$crc != [zlib crc32 $body]} {
      error "bad CRC on $type"
    }
    set data [string range $body 4 end]
    dict lappend png types $type
    switch $type {
      IHDR {
        binary scan $data IuIuccccc width height depth color compression filter interlace
        dict set png width $width
        dict set png height $height
        dict set png depth $depth
        dict set png color $color
      }
      IDAT {
        dict append png idat $data
      }
    }
    incr offset [expr {12 + $length}]
  }
  dict set png raw [zlib decompress [dict get $png idat]]
  return $png
}

proc pixel {png x y} {
  set offset [expr {$y * (1 + 3 * [dict get $png width]) + 1 + 3 * $x}]
  binary scan [dict get $png raw] @${offset}H6 color
  return $color
}

# Rows of one column that hold the given colour
proc rows {png x color} {
  set found {}
  for {set y 0} {$y < [dict get $png height]} {incr y} {
    if {[pixel $png $x $y] eq $color} {
      lappend found $y
    }
  }
  return $found
}

set blue [lindex $plot::colors 0]
set red [lindex $plot::colors 1]

# Image file
# The default plot is shared by the first tests
run [waves two.dat] [file join $images two.png]

test plot-1 {signature, chunk order and header of a default plot} -body {
  set png [decode [file join $images two.png]]
  list [dict get $png types] [dict get $png width] [dict get $png height] \
      [dict get $png depth] [dict get $png color]
} -result {{IHDR IDAT IEND} 900 500 8 2}

test plot-2 {image data inflates to one filter byte and three bytes a pixel on each row} -body {
  set png [decode [file join $images two.png]]
  set raw [dict get $png raw]
  set filters {}
  for {set y 0} {$y < 500} {incr y} {
    binary scan $raw @[expr {$y * 2701}]c filter
    lappend filters $filter
  }
  list [string length $raw] [lsort -unique $filters]
} -result {1350500 0}

test plot-3 {a default plot is well under 100 kB} -body {
  expr {[dict get [decode [file join $images two.png]] size] < 100000}
} -result 1

test plot-4 {background corners are white} -body {
  set png [decode [file join $images two.png]]
  list [pixel $png 0 0] [pixel $png 899 0] [pixel $png 0 499] [pixel $png 899 499]
} -result {ffffff ffffff ffffff ffffff}

test plot-5 {both traces cross the middle column in their colours, v(a) above v(b)} -body {
  set png [decode [file join $images two.png]]
  set high [rows $png 450 $blue]
  set middle [rows $png 450 $red]
  list [llength $high] [llength $middle] [expr {[lindex $high end] < [lindex $middle 0]}]
} -result {2 2 1}

test plot-6 {stacked traces sit in separate bands, the first on top} -body {
  run [waves stacked.dat] [file join $images stacked.png] --stacked --width 600 --height 400
  set png [decode [file join $images stacked.png]]
  set top [rows $png 300 $blue]
  set under [rows $png 300 $red]
  list [dict get $png width] [dict get $png height] [expr {[llength $top] > 0 && [llength $under] > 0}] \
      [expr {[lindex $top end] + 10 < [lindex $under 0]}]
} -result {600 400 1 1}

test plot-7 {only the named signal is drawn, in the first colour} -body {
  run [waves one.dat] [file join $images one.png] --signals V(B) --title "v(b) only"
  set png [decode [file join $images one.png]]
  list [llength [rows $png 450 $blue]] [llength [rows $png 450 $red]]
} -result {2 0}

test plot-8 {a window on the ramp puts its start at the left edge and its end at the right} -body {
  run [waves window.dat] [file join $images window.png] --signals v(a) --from 2e-9 --to 3e-9
  set png [decode [file join $images window.png]]
  set left [rows $png 100 $blue]
  set right [rows $png 860 $blue]
  expr {[llength $left] > 0 && [llength $right] > 0 && [lindex $left 0] - [lindex $right end] > 250}
} -result 1

# Failures
test plot-9 {a missing input fails} -body {
  set result [run [file join $images none.dat] [file join $images none.png]]
  list {*}$result [file exists [file join $images none.png]]
} -match glob -result {1 {plot: cannot read*} 0}

test plot-10 {a file without a header and data rows fails} -body {
  set result [run [makeFile "garbage that is no wrdata file" garbled.dat] [file join $images garbled.png]]
  list {*}$result [file exists [file join $images garbled.png]]
} -match glob -result {1 {plot:*} 0}

test plot-11 {a value that is not a number fails} -body {
  run [makeFile "time v(a)\n0 0\n1e-9 nan\n" nan.dat] [file join $images nan.png]
} -match glob -result {1 {*'nan' is not a number}}

test plot-12 {an unknown signal fails} -body {
  run [waves unknown.dat] [file join $images unknown.png] --signals "v(a) v(c)"
} -match glob -result {1 {*no signal v(c)*}}

test plot-13 {a time window outside the file fails} -body {
  run [waves late.dat] [file join $images late.png] --from 20e-9
} -match glob -result {1 {plot: empty time range*}}

test plot-14 {a window that ends before it starts fails} -body {
  run [waves reversed.dat] [file join $images reversed.png] --from 5e-9 --to 2e-9
} -match glob -result {1 {plot: empty time range*}}

test plot-15 {an image too small for its labels fails} -body {
  run [waves small.dat] [file join $images small.png] --width 20
} -match glob -result {1 {plot: --width*}}

test plot-16 {a time scale that goes back fails} -body {
  run [makeFile "time v(a)\n0 0\n2e-9 1\n1e-9 0\n" back.dat] [file join $images back.png]
} -match glob -result {1 {*goes back*}}

# Library use
test plot-17 {sourcing the script defines the procedures without plotting} -body {
  list [llength [info commands plot::png]] [llength [info commands plot::chart]]
} -result {1 1}

test plot-18 {a line drawn on a canvas lands on its pixels} -body {
  set image [plot::canvas 20 10]
  plot::line image 2 3 17 3 123456 2
  set file [file join $images line.png]
  plot::png 20 10 $image $file
  set png [decode $file]
  list [pixel $png 2 3] [pixel $png 10 3] [pixel $png 17 4] [pixel $png 18 3] [pixel $png 10 6]
} -result {123456 123456 123456 ffffff ffffff}

test plot-19 {text uses the built-in font} -body {
  set image [plot::canvas 20 10]
  plot::text image 0 0 1 000000 1
  list [lindex $image 0 2] [lindex $image 0 0] [lindex $image 6 1] [lindex $image 6 4]
} -result {000000 ffffff 000000 ffffff}

test plot-20 {an image with a wrong row length is refused} -body {
  plot::png 4 2 [list [lrepeat 4 ffffff] [lrepeat 3 ffffff]] [file join $images short.png]
} -returnCodes error -match glob -result {*row 1*}

# cleanupTests clears the counts, so the status is taken first
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0 || $total == 0}]
