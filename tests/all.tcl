#!/usr/bin/env tclsh
# Runs every test file under tests and totals the results

# Each file runs in its own tclsh so that a crash or an exit in one of them
# shows up as a failure here instead of ending the whole run. A file that
# never prints its tcltest summary counts as one failure.
set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder */*.test]]

set passed 0
set failed 0
foreach file $files {
  set name [file join [file tail [file dirname $file]] [file tail $file]]
  set status [catch {exec [info nameofexecutable] $file 2>@1} output options]
  if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
    puts "$name: cannot run: $output"
    incr failed
    continue
  }
  set summary [regexp -line -inline {^[^:\n]+:\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} $output]
  if {![llength $summary]} {
    puts $output
    puts "$name: no tcltest summary"
    incr failed
    continue
  }
  lassign $summary line total good skipped bad
  if {$bad > 0 || $status} {
    puts $output
  } else {
    puts $line
  }
  if {$status && $bad == 0} {
    puts "$name: exited abnormally"
    set bad 1
  }

  # A skipped test is a check that did not run
  if {$skipped > 0} {
    puts "$name: $skipped skipped, counted as failed"
    incr bad $skipped
  }
  incr passed $good
  incr failed $bad
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
