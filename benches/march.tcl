#!/usr/bin/env tclsh
# KERSA march: checkerboard and inverse on all 64 words, four runs of four rows
source [file join [file dirname [file normalize [info script]]] .. scripts measure dout.tcl]

set bench march
source [file join [file dirname [file normalize [info script]]] .. scripts command_bench.tcl]
set image [file join $root build cosim kersa_seq.vvp]
foreach file [list $header $netlist $image] {
  if {![file readable $file]} {
    fail "$file is missing"
  }
}

set extracted [slice_extracted]

set sample_delay 5.0
set step 200p

# checkerboard word of row r, column c
proc pattern {row column inverse} {
  expr {(($row + $column) % 2 == 1) != $inverse ? 15 : 0}
}

# Rows step fastest, so each read follows a read of the opposite word on the
# same bitlines.
proc operations {rows} {
  set ops {}
  foreach inverse {0 1} {
    foreach op {w r} {
      for {set column 0} {$column < 4} {incr column} {
        foreach row $rows {
          set address [expr {$row * 4 + $column}]
          if {$op eq "w"} {
            lappend ops "w $address [pattern $row $column $inverse]"
          } else {
            lappend ops "r $address"
          }
        }
      }
    }
  }
  return $ops
}

proc read_schedule {file} {
  set channel [open $file]
  set reads {}
  set end ""
  foreach line [split [read $channel] \n] {
    if {[regexp {end_ns ([0-9.]+)} $line -> value]} {
      set end $value
    }
    if {[regexp {^\d+ ([0-9.]+) r (\d+) -$} $line -> edge address]} {
      lappend reads [list $edge $address]
    }
  }
  close $channel
  if {$end eq "" || [llength $reads] == 0} {
    error "$file has no reads or no end time"
  }
  return [list $end $reads]
}

proc deck {folder group rows end reads} {
  global header netlist root vdd step pdk_root
  set lines {}
  lappend lines "* KERSA march, rows [join $rows {, }]"
  lappend lines ".include $header"
  lappend lines ".include $netlist"
  lappend lines ".include $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  foreach block {kersa_harness kersa_ctrl kersa_rowdec kersa_dhold kersa_array kersa_macro} {
    lappend lines ".include $root/spice/$block.sp"
  }
  # A functional run: the trapezoidal rule, the relative tolerance, the 200 ps
  # step limit and the KLU solver are traded against tighter runs of this
  # deck at DOUT's crossings and samples (see the benchmark notes).
  lappend lines ".options trtol=1 reltol=7e-3 method=trap klu" ""
  lappend lines "vdd vdd 0 $vdd" "vhalf half 0 [expr {$vdd / 2.0}]" "rref half vref 5k"
  lappend lines "Xseq vdd 0 eqi wlen sei saeni olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 kersa_harness"
  lappend lines "+ supply=$vdd vectors=\"march.vec\" image=\"kersa_seq.vvp\""
  lappend lines "Xmacro eqi wlen sei saeni olei weni ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3"
  lappend lines "+ dout0 dout1 dout2 dout3 vref vdd 0 kersa_macro"
  for {set bit 0} {$bit < 4} {incr bit} {
    lappend lines "Xflop$bit q$bit qn$bit 0 dout$bit vdd vdd 0 sg13g2_dfrbp_1" "cdout$bit dout$bit 0 10f"
  }

  # Every cell starts at the inverse of the first pattern, so the first
  # writes must flip all of them.
  for {set row 0} {$row < 16} {incr row} {
    set items {}
    for {set physical 0} {$physical < 16} {incr physical} {
      set one [expr {[pattern $row [expr {$physical % 4}] 1] != 0}]
      set q [expr {$one ? $vdd : 0}]
      set qb [expr {$one ? 0 : $vdd}]
      lappend items "v(xmacro.xarray.xr${row}c${physical}.q)=$q v(xmacro.xarray.xr${row}c${physical}.qb)=$qb"
    }
    foreach {a b c d} $items {
      lappend lines ".ic $a $b $c $d"
    }
  }

  # The whole macro's operating point with the cell states held stalls in
  # gmin stepping, so the run starts from the states alone and the two reset
  # cycles settle the periphery before the first access.
  # VREF, the reservoir's inner node and the bitlines start equalized, as the
  # run has no operating point
  set items [list "v(vref)=[expr {$vdd / 2.0}]" "v(xmacro.xreservoir.1)=[expr {$vdd / 2.0}]"]
  foreach name {bl blb} {
    for {set column 0} {$column < 16} {incr column} {
      lappend items "v(xmacro.$name$column)=[expr {$vdd / 2.0}]"
    }
  }
  for {set i 0} {$i < [llength $items]} {incr i 6} {
    lappend lines ".ic [join [lrange $items $i [expr {$i + 5}]] { }]"
  }

  lappend lines "" ".control" "* sequencer inputs"
  lappend lines "shell sh [file join $root scripts link_inputs.sh] $::image march.vec" "source inputs_ready.ng"
  lappend lines "save dout0 dout1 dout2 dout3" "tran $step ${end}n uic"
  set index 0
  foreach item $reads {
    lassign $item edge
    set at [format %.3fn [expr {$edge + $::sample_delay}]]
    for {set bit 0} {$bit < 4} {incr bit} {
      lappend lines "meas tran s${index}_$bit find v(dout$bit) at=$at"
    }
    incr index
  }
  lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata march.dat v(dout0) v(dout1) v(dout2) v(dout3)"
  lappend lines "let timepoints = length(time)" "print timepoints" "shell sh [file join $root scripts cpu_seconds.sh]" ".endc" ".end"
  set channel [open [file join $folder march.sp] w]
  puts $channel [join $lines \n]
  close $channel
}

# runs
set runs {}
for {set group 0} {$group < 4} {incr group} {
  set rows [list [expr {4 * $group}] [expr {4 * $group + 1}] [expr {4 * $group + 2}] [expr {4 * $group + 3}]]
  set folder [file join $dir rows$group]
  file mkdir $folder
  set ops [operations $rows]
  if {[catch {exec tclsh [file join $root scripts stimulus.tcl] --reset-cycles 2 \
      [file join $folder march.vec] [file join $folder march.sched] {*}$ops} message]} {
    fail "stimulus of rows $rows: $message"
  }
  lassign [read_schedule [file join $folder march.sched]] end reads
  spiceinit $folder
  deck $folder $group $rows $end $reads
  lappend runs [list $group $folder $ops $reads $end]
}

set pending 0
set started [clock milliseconds]
foreach run $runs {
  lassign $run group folder
  # Line-buffered, so that the CPU line that the run's shell prints at its end
  # cannot land inside one of ngspice's own lines.
  set channel [open "|sh -c {cd \"$folder\" && exec stdbuf -oL ngspice -b march.sp > march.log 2>&1}" r]
  fconfigure $channel -blocking 0
  set ::pipe($group) $channel
  fileevent $channel readable [list finish $group]
  incr pending
}

proc finish {group} {
  set channel $::pipe($group)
  read $channel
  if {![eof $channel]} {
    return
  }
  fconfigure $channel -blocking 1
  set ::status($group) [expr {[catch {close $channel} message] ? $message : "ok"}]
  incr ::pending -1
}

while {$pending > 0} {
  vwait pending
}
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

# count correct bits
set pairs {}
set failed 0
set timepoints 0
foreach run $runs {
  lassign $run group folder ops reads
  set log [file join $folder march.log]
  if {$::status($group) ne "ok"} {
    puts stderr "march: rows$group: ngspice failed: $::status($group)"
    incr failed
    continue
  }
  set channel [open $log]
  set text [read $channel]
  close $channel
  if {![regexp -line {^timepoints\s*=\s*(\S+)} $text -> count]} {
    puts stderr "march: rows$group: the simulation did not finish, see $log"
    incr failed
    continue
  }
  set timepoints [expr {$timepoints + $count}]

  # expected words of the reads, in order
  set expected {}
  set word [dict create]
  foreach op $ops {
    lassign $op kind address data
    if {$kind eq "w"} {
      dict set word $address $data
    } else {
      lappend expected [dict get $word $address]
    }
  }
  set index 0
  foreach data $expected {
    for {set bit 0} {$bit < 4} {incr bit} {
      if {![regexp -line "^s${index}_$bit\\s*=\\s*(\\S+)" $text -> volts]} {
        puts stderr "march: rows$group: no sample s${index}_$bit"
        incr failed
        continue
      }
      lappend pairs [expr {($data >> $bit) & 1}] $volts
    }
    incr index
  }
}
if {$failed} {
  fail "$failed runs or samples failed"
}
set end [lindex $runs 0 4]
puts "bits_correct = [dout::count $vdd $pairs]"
puts $extracted
puts "timepoints_per_ns = [format %.1f [expr {$timepoints / 4.0 / $end}]]"
puts "run_minutes = [format %.1f $minutes]"
