# Sequencer co-simulation from a clone whose path has capital letters
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kersa-cosim-[pid]]

# A clone of links to the harness, the scripts and, if given, the image, with
# the vectors of one write and one read in its own build folder
proc clone {name image} {
  global root scratch
  set folder [file join $scratch $name]
  file mkdir [file join $folder build cosim] [file join $folder build stim]
  file link -symbolic [file join $folder spice] [file join $root spice]
  file link -symbolic [file join $folder scripts] [file join $root scripts]
  if {$image} {
    file link -symbolic [file join $folder build cosim kersa_seq.vvp] [file join $root build cosim kersa_seq.vvp]
  }
  exec tclsh [file join $root scripts stimulus.tcl] --reset-cycles 1 \
      [file join $folder build stim harness.vec] [file join $folder build stim harness.sched] w 37 10 r 37
  return $folder
}

proc slurp {file} {
  set channel [open $file]
  set text [read $channel]
  close $channel
  return $text
}

# Runs the harness deck in a run folder of the clone, with $ROOT set to the
# clone as sign-off sets it, and returns the exit status, seconds and log
proc simulate {clone} {
  global root pdk_root
  set folder [file join $clone Run.Folder]
  file mkdir $folder
  set deck [string map [list {$ROOT} $clone] [slurp [file join $root tests cases cosim harness.sp]]]
  set channel [open [file join $folder harness.sp] w]
  puts -nonewline $channel $deck
  close $channel
  set channel [open [file join $folder .spiceinit] w]
  puts $channel "setcs sourcepath = ( \$sourcepath $pdk_root/ihp-sg13g2/libs.tech/ngspice/models $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"
  foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi '$pdk_root/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
  }
  puts $channel "set num_threads=1"
  close $channel

  # A run that hangs in the co-simulation is stopped after a minute
  set started [clock milliseconds]
  set status 0
  if {[catch {exec sh -c "cd '$folder' && exec timeout 60 ngspice -b harness.sp > harness.log 2>&1"} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
      return -options $options $message
    }
    set status [lindex $code 2]
  }
  set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
  return [dict create status $status seconds $seconds log [slurp [file join $folder harness.log]]]
}

# Value of a measure in the log, empty when it is missing
proc figure {result name} {
  if {[regexp -line "^$name\\s+=\\s+(\\S+)" [dict get $result log] -> value]} {
    return $value
  }
  return ""
}

test clone_path-1 {the sequencer runs from Clone.Case and its outputs swing} -body {
  set result [simulate [clone Clone.Case 1]]
  set swings {}
  foreach name {eqi_min eqi_max wlen_max weni_max saeni_max} {
    set value [figure $result $name]
    if {![string is double -strict $value]} {
      return "no $name, status [dict get $result status], log:\n[dict get $result log]"
    }
    lappend swings [expr {$name eq "eqi_min" ? $value < 0.12 : $value > 1.08}]
  }
  list [dict get $result status] $swings
} -result {0 {1 1 1 1 1}}

test clone_path-2 {a missing image stops the run before the transient} -body {
  set result [simulate [clone Missing.Image 0]]
  list [dict get $result status] [expr {[dict get $result seconds] < 20}] \
      [regexp -line {^Error: input file .*/Missing\.Image/build/cosim/kersa_seq\.vvp is missing} [dict get $result log]] \
      [regexp {Doing analysis} [dict get $result log]]
} -result {1 1 1 0}

file delete -force $scratch
cleanupTests
