#!/usr/bin/env tclsh
# Sequencer through the stock ORFS flow, timed at the slow and fast corners

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {file} {
    if {[catch {open $file} channel]} {
        fail "can't read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Reads "name = value" from a report and fails unless it is a number.
proc figure {text name file} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in $file"
    }
    return $value
}

# Endpoint and slack of every line of one group of a report in end format
proc endpoints {text kind group file} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^(max_delay/setup|min_delay/hold) group (\S+)} $line -> section name]} {
            set inside [expr {$section eq $kind && $name eq $group}]
        } elseif {$inside && [regexp {^(\S+)\s.*\s(-?[0-9.]+) \((MET|VIOLATED)\)\s*$} $line -> endpoint slack]} {
            lappend found $endpoint $slack
        }
    }
    if {[llength $found] == 0} {
        fail "no $kind endpoint of group $group in $file"
    }
    return $found
}

proc least {pairs {pattern *} {match 1}} {
    set least ""
    foreach {endpoint slack} $pairs {
        if {[string match $pattern $endpoint] == $match && ($least eq "" || $slack < $least)} {
            set least $slack
        }
    }
    if {$least eq ""} {
        fail "no endpoint [expr {$match ? {matches} : {outside}}] $pattern"
    }
    return $least
}

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir [file normalize $env(SIGNOFF_DIR)]
set work $dir/orfs
set results $work/results/ihp-sg13g2/kersa_seq/base
set logs $work/logs/ihp-sg13g2/kersa_seq/base
set reports $work/reports/ihp-sg13g2/kersa_seq/base
set libraries $env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# flow
# A make that runs this script passes its flags on in the environment, and
# the flow's own make must not take them.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
file delete -force $work
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work finish >& $dir/orfs.log}]} {
    fail "ORFS failed, see $dir/orfs.log"
}

# routing violations
# The router's last count must agree with the report it wrote.
set route_log $logs/5_2_route.log
set counts [regexp -all -inline {Number of violations = (\d+)} [slurp $route_log]]
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
set violations [lindex $counts end]
set listed [regexp -all {violation type:} [slurp $reports/5_route_drc.rpt]]
if {$listed != $violations} {
    fail "the router counted $violations violations and its report lists $listed"
}

# timing, one corner a session
# The derates come with the SDC. The SPEF is the flow's own extraction.
foreach {corner library} $corners {
    set report $dir/timing_$corner.rpt
    file delete $report
    set script $dir/timing_$corner.tcl
    set channel [open $script w]
    puts $channel [string map [list @LIBRARY@ $libraries/$library @RESULTS@ $results \
        @SDC@ $root/flow/kersa_seq.sdc @REPORT@ $report] {
read_liberty @LIBRARY@
read_db @RESULTS@/6_final.odb
read_sdc @SDC@
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]

set registers [llength [all_registers]]
set clocked [llength [all_registers -clock CLK4]]
set clean [check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
  -loops -generated_clocks]
set channel [open @REPORT@ w]
puts $channel "registers = $registers"
puts $channel "unclocked_registers = [expr {$registers - $clocked}]"
puts $channel "setup_checks_clean = $clean"
close $channel

report_worst_slack -max -digits 3 >> @REPORT@
report_worst_slack -min -digits 3 >> @REPORT@
report_checks -to [all_outputs] -path_delay max -group_path_count 100 \
  -endpoint_path_count 1 -format end -digits 3 >> @REPORT@
report_checks -to [all_outputs] -path_delay min -group_path_count 100 \
  -endpoint_path_count 1 -format end -digits 3 >> @REPORT@
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> @REPORT@
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width \
  -violators >> @REPORT@

# pin to window, launched by the falling edge that moves the phase count
foreach window {EQ WLEN SE SAEN OLE WEN CYC} {
  report_checks -fall_from [get_clocks CLK4] -to [get_ports $window] -path_delay max \
    -format full -digits 3 > @REPORT@.$window
  report_checks -fall_from [get_clocks CLK4] -to [get_ports $window] -path_delay min \
    -format full -digits 3 > @REPORT@.$window.min
}

# pin timing: every input, the clock's low half and each input's load
foreach {group ports} {A {A[*]} DIN {DIN[*]} WE WE CE CE RST_N RST_N} {
  foreach check {max min} {
    report_checks -from [get_ports $ports] -path_delay $check -format end -digits 3 \
      -group_path_count 100 -endpoint_path_count 1 > @REPORT@.in_$group.$check
  }
}
report_checks -fall_from [get_clocks CLK4] -rise_to [get_clocks CLK4] -path_delay max \
  -format end -digits 3 > @REPORT@.low_half
foreach port [get_ports -filter "direction == input"] {
  set name [get_full_name $port]
  report_net -digits 4 $name > "@REPORT@.net_$name"
}
set channel [open @REPORT@ a]
puts $channel "session = 1"
close $channel
}]
    close $channel
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script \
            >& $dir/timing_$corner.log}]} {
        fail "timing at $corner failed, see $dir/timing_$corner.log"
    }

    set text [slurp $report]
    figure $text session $report
    if {[figure $text registers $report] == 0} {
        fail "no registers found at $corner"
    }
    if {[figure $text unclocked_registers $report] != 0} {
        fail "unclocked registers at $corner, see $report"
    }
    if {[figure $text setup_checks_clean $report] != 1} {
        fail "unconstrained endpoints or unclocked pins at $corner, see $dir/timing_$corner.log"
    }
    foreach check {max min} {
        if {![regexp -line "^worst slack $check (\\S+)\$" $text -> slack($check)]
                || ![string is double -strict $slack($check)]} {
            fail "no worst $check slack in $report"
        }
    }
    set worst($corner) [expr {min($slack(max), $slack(min))}]

    # The falling edge leaves the CLK4 pin half a period after the rising one.
    set window_delay($corner) ""
    set window_early($corner) ""
    foreach window {EQ WLEN SE SAEN OLE WEN CYC} {
        foreach {file bound} [list $report.$window late $report.$window.min early] {
            set text [slurp $file]
            if {![regexp {clock CLK4 \(fall edge\)} $text]
                    || ![regexp -line {^\s*(\S+)\s+data arrival time\s*$} $text -> arrival]
                    || ![string is double -strict $arrival]} {
                fail "no arrival from the falling edge at $window in $file"
            }
            set delay [expr {$arrival - 1.25}]
            if {$bound eq "late" && ($window_delay($corner) eq "" || $delay > $window_delay($corner))} {
                set window_delay($corner) $delay
            }
            if {$bound eq "early" && ($window_early($corner) eq "" || $delay < $window_early($corner))} {
                set window_early($corner) $delay
            }
        }
    }

    # pin timing
    # The SDC sets the command inputs 1.25 ns after a rising edge and RST_N's
    # release 1.875 ns after it, so each slack turns into a requirement at
    # the pins: setup and recovery before the capturing edge, hold and
    # removal after the launching one.
    foreach group {A DIN WE CE} {
        set file $report.in_$group.max
        set setup [least [endpoints [slurp $file] max_delay/setup CLK4 $file]]
        set file $report.in_$group.min
        set hold [least [endpoints [slurp $file] min_delay/hold CLK4 $file]]
        lappend pins($corner) setup_$group ns [expr {1.25 - $setup}] hold_$group ns [expr {1.25 - $hold}]
    }
    set file $report.in_RST_N.max
    set pairs [endpoints [slurp $file] max_delay/setup asynchronous $file]
    lappend pins($corner) recovery_fall ns [expr {1.875 - [least $pairs phase*]}] \
        recovery_rise ns [expr {0.625 - [least $pairs phase* 0]}]
    set file $report.in_RST_N.min
    set pairs [endpoints [slurp $file] min_delay/hold asynchronous $file]
    lappend pins($corner) removal_fall ns [expr {0.625 - [least $pairs phase*]}] \
        removal_rise ns [expr {1.875 - [least $pairs phase* 0]}]
    set file $report.low_half
    lappend pins($corner) clock_low_min ns [expr {1.25 - [least [endpoints [slurp $file] max_delay/setup CLK4 $file]]}]

    # input load, pin and wire, the larger of its two extraction bounds
    foreach group {CLK4 A DIN WE CE RST_N} {
        set largest ""
        foreach file [glob -nocomplain $report.net_$group*] {
            if {![regexp -line {Total capacitance: ([0-9.]+)-([0-9.]+)} [slurp $file] -> low high]} {
                fail "no capacitance in $file"
            }
            if {$largest eq "" || $high > $largest} {
                set largest $high
            }
        }
        if {$largest eq ""} {
            fail "no net report of $group at $corner"
        }
        lappend pins($corner) input_cap_$group ff [expr {1000 * $largest}]
    }
}

puts "route_violations = $violations"
puts "slack_slow_ns = $worst(slow)"
puts "slack_fast_ns = $worst(fast)"
puts "window_delay_slow_ns = [format %.3f $window_delay(slow)]"
puts "window_delay_fast_ns = [format %.3f $window_delay(fast)]"
puts "window_early_fast_ns = [format %.3f $window_early(fast)]"
foreach corner {slow fast} {
    foreach {name unit value} $pins($corner) {
        puts "[string tolower $name]_${corner}_$unit = [format %.3f $value]"
    }
}
