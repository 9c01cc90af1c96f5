# CPU and run time table of a sign-off run
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kersa-bench-cpu-[pid]]
configure -tmpdir $scratch

set config [makeFile {
[[bench]]
name = "mc"
deck = "benches/mc.sp"
minutes = 10

[[bench]]
name = "march"
command = "tclsh benches/march.tcl"
minutes = 120

[[bench]]
name = "logic"
command = "tclsh benches/logic.tcl"

[[spec]]
name = "read_margin"
figure = "mc.margin_mv"
} kersa.toml]

# One run: its command line written at start, its log minutes later, and
# ngspice logs that print the given CPU seconds
proc point {folder log minutes seconds} {
  file mkdir $folder
  set start 1700000000
  set command [file join $folder $log.cmd]
  set channel [open $command w]
  puts $channel "cd $folder && ngspice -b run.sp"
  close $channel
  set channel [open [file join $folder $log] w]
  if {$log eq "run.log"} {
    foreach value $seconds {
      puts $channel "ngspice_cpu_seconds = $value"
    }
  }
  close $channel
  if {$log eq "command.log"} {
    set index 0
    foreach value $seconds {
      file mkdir [file join $folder rows$index]
      set channel [open [file join $folder rows$index march.log] w]
      puts $channel "timepoints = 1.0e+04\nngspice_cpu_seconds = $value"
      close $channel
      incr index
    }
  }
  file mtime $command $start
  file mtime [file join $folder $log] [expr {$start + round($minutes * 60)}]
}

proc table {run} {
  global root config
  set status [catch {exec [info nameofexecutable] [file join $root scripts bench_cpu.tcl] $run $config 2>@1} output]
  list $status $output
}

proc row {output bench} {
  foreach line [split $output \n] {
    if {[string match "| $bench |*" $line]} {
      return [string trim [join [lrange [split $line |] 2 end-1] |]]
    }
  }
  return "no row"
}

# Known answers
test cpu-1 {deck runs add up their seconds, the longest run counts against its limit} -body {
  set run [file join [temporaryDirectory] one]
  point [file join $run spec mc ss_1] run.log 1.5 {30}
  point [file join $run spec mc ss_2] run.log 4.0 {90}
  lassign [table $run] status output
  list $status [row $output mc] [regexp -line -inline {^ngspice_cpu_minutes = .*$} $output]
} -result {0 {2 | 2.0 | 100.0% | 4.0 | 10 | 0.40, over a third} {{ngspice_cpu_minutes = 2.0}}}

test cpu-2 {the longest run is found in either order} -body {
  set run [file join [temporaryDirectory] two]
  point [file join $run spec mc ss_1] run.log 2.0 {60}
  point [file join $run spec mc ss_2] run.log 0.5 {60}
  lassign [table $run] status output
  list $status [row $output mc]
} -result {0 {2 | 2.0 | 100.0% | 2.0 | 10 | 0.20}}

test cpu-3 {a command bench sums the ngspice logs inside its run, shares split the whole} -body {
  set run [file join [temporaryDirectory] three]
  point [file join $run spec march tt] command.log 12.0 {300 360 240 300}
  point [file join $run spec mc ss_1] run.log 1.0 {120}
  lassign [table $run] status output
  list $status [row $output march] [row $output mc]
} -result {0 {1 | 20.0 | 90.9% | 12.0 | 120 | 0.10} {1 | 2.0 | 9.1% | 1.0 | 10 | 0.10}}

test cpu-4 {a bench without ngspice and without minutes takes the default limit} -body {
  set run [file join [temporaryDirectory] four]
  point [file join $run spec logic tt] command.log 0.5 {}
  lassign [table $run] status output
  list $status [row $output logic]
} -result {0 {1 | none printed | - | 0.5 | 30 | 0.02}}

test cpu-5 {fault runs are listed under their fault} -body {
  set run [file join [temporaryDirectory] five]
  point [file join $run spec mc ss_1] run.log 1.0 {60}
  point [file join $run faults cell_min_pullup run spec mc ss_1] run.log 1.0 {30}
  lassign [table $run] status output
  list $status [row $output {mc, fault cell_min_pullup}]
} -result {0 {1 | 0.5 | 33.3% | 1.0 | 10 | 0.10}}

# Bad input
test cpu-6 {a run without its log fails} -body {
  set run [file join [temporaryDirectory] six]
  file mkdir [file join $run spec mc ss_1]
  lassign [table $run] status output
  list $status [string match "*has no run log*" $output]
} -result {1 1}

test cpu-7 {a garbled CPU time fails} -body {
  set run [file join [temporaryDirectory] seven]
  point [file join $run spec mc ss_1] run.log 1.0 {12x}
  lassign [table $run] status output
  list $status [string match "*cannot read*" $output]
} -result {1 1}

test cpu-8 {a run that printed no CPU time beside runs that did fails} -body {
  set run [file join [temporaryDirectory] eight]
  point [file join $run spec mc ss_1] run.log 1.0 {60}
  point [file join $run spec mc ss_2] run.log 1.0 {}
  lassign [table $run] status output
  list $status [string match "*1 of 2 runs printed no CPU time*" $output]
} -result {1 1}

test cpu-9 {a bench that the configuration lacks fails} -body {
  set run [file join [temporaryDirectory] nine]
  point [file join $run spec drift ss] run.log 1.0 {60}
  lassign [table $run] status output
  list $status [string match "*no \\\[\\\[bench\\\]\\\] named drift*" $output]
} -result {1 1}

test cpu-10 {an empty run folder fails} -body {
  set run [file join [temporaryDirectory] ten]
  file mkdir $run
  lassign [table $run] status output
  list $status [string match "*holds no spec runs*" $output]
} -result {1 1}

test cpu-11 {a missing run folder fails} -body {
  lassign [table [file join [temporaryDirectory] missing]] status output
  list $status [string match "*is missing*" $output]
} -result {1 1}

# The run folders were made here, not by makeDirectory
foreach folder [glob -nocomplain -types d -directory $scratch *] {
  file delete -force $folder
}
cleanupTests
file delete -force $scratch
