#!/usr/bin/env tclsh
# CPU and run time of each bench in a sign-off run folder

proc usage {} {
  puts stderr "usage: bench_cpu.tcl RUN_FOLDER CONFIG"
  exit 2
}

proc fail {message} {
  puts stderr "bench_cpu: $message"
  exit 1
}

if {[llength $argv] != 2} {
  usage
}
lassign $argv run config
foreach path [list $run $config] {
  if {![file exists $path]} {
    fail "$path is missing"
  }
}

# time limits of the configuration's benches
# A bench without minutes has sign-off's default of 30.
set limits [dict create]
set channel [open $config]
set bench ""
foreach line [split [read $channel] \n] {
  if {[regexp {^\s*\[\[?([\w.]+)\]} $line -> table]} {
    set bench [expr {$line eq "\[\[bench\]\]" ? "?" : ""}]
    continue
  }
  if {$bench eq ""} {
    continue
  }
  if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
    set bench $name
    dict set limits $bench 30
  } elseif {[regexp {^\s*minutes\s*=\s*(\S+)} $line -> minutes]} {
    if {$bench eq "?" || ![string is double -strict $minutes]} {
      fail "$config: cannot read the line '$line'"
    }
    dict set limits $bench $minutes
  }
}
close $channel
if {![dict size $limits]} {
  fail "$config has no \[\[bench\]\]"
}

proc files_under {folder} {
  set found [glob -nocomplain -types f -directory $folder *]
  foreach inner [glob -nocomplain -types d -directory $folder *] {
    lappend found {*}[files_under $inner]
  }
  return $found
}

# CPU seconds that every ngspice run under a run's folder printed at its end
proc cpu_seconds {folder} {
  set total 0.0
  set counted 0
  foreach file [files_under $folder] {
    if {[file extension $file] ne ".log"} {
      continue
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    foreach {line value} [regexp -all -inline -line {^ngspice_cpu_seconds = (.*)$} $text] {
      if {![string is double -strict [string trim $value]]} {
        fail "$file: cannot read '$line'"
      }
      set total [expr {$total + $value}]
      incr counted
    }
  }
  return [list $counted $total]
}

# one folder of spec runs, under a label for its fault
proc spec_folders {run} {
  set folders {}
  if {[file isdirectory [file join $run spec]]} {
    lappend folders [list "" [file join $run spec]]
  }
  foreach fault [lsort [glob -nocomplain -types d -directory [file join $run faults] *]] {
    if {[file isdirectory [file join $fault run spec]]} {
      lappend folders [list [file tail $fault] [file join $fault run spec]]
    }
  }
  return $folders
}

set rows {}
set all_seconds 0.0
foreach item [spec_folders $run] {
  lassign $item fault spec
  foreach folder [lsort [glob -nocomplain -types d -directory $spec *]] {
    set bench [file tail $folder]
    if {![dict exists $limits $bench]} {
      fail "$folder: no \[\[bench\]\] named $bench in $config"
    }
    set runs 0
    set counted 0
    set seconds 0.0
    set longest 0.0
    foreach point [lsort [glob -nocomplain -types d -directory $folder *]] {
      set log ""
      foreach name {run.log command.log} {
        if {[file exists [file join $point $name]] && [file exists [file join $point $name.cmd]]} {
          set log [file join $point $name]
        }
      }
      if {$log eq ""} {
        fail "$point has no run log and command line"
      }
      set minutes [expr {([file mtime $log] - [file mtime $log.cmd]) / 60.0}]
      set longest [expr {max($longest, $minutes)}]
      lassign [cpu_seconds $point] lines time
      if {$lines} {
        incr counted
      }
      set seconds [expr {$seconds + $time}]
      incr runs
    }
    if {!$runs} {
      fail "$folder holds no run"
    }
    if {$counted && $counted != $runs} {
      fail "$folder: [expr {$runs - $counted}] of $runs runs printed no CPU time"
    }
    set all_seconds [expr {$all_seconds + $seconds}]
    lappend rows [list $bench $fault $runs $counted $seconds $longest [dict get $limits $bench]]
  }
}
if {![llength $rows]} {
  fail "$run holds no spec runs"
}

puts "| Bench | Runs | ngspice CPU (min) | Share | Longest run (min) | Limit (min) | Longest over limit |"
puts "|---|---|---|---|---|---|---|"
foreach row $rows {
  lassign $row bench fault runs counted seconds longest limit
  set label [expr {$fault eq "" ? $bench : "$bench, fault $fault"}]
  if {$counted} {
    set cpu [format %.1f [expr {$seconds / 60.0}]]
    set share [format %.1f%% [expr {$all_seconds > 0 ? 100.0 * $seconds / $all_seconds : 0}]]
  } else {
    set cpu "none printed"
    set share -
  }
  set ratio [expr {$longest / $limit}]
  set flag [expr {$ratio >= 1.0 / 3 ? ", over a third" : ""}]
  puts "| $label | $runs | $cpu | $share | [format %.1f $longest] | [format %g $limit] | [format %.2f $ratio]$flag |"
}
puts "ngspice_cpu_minutes = [format %.1f [expr {$all_seconds / 60.0}]]"
