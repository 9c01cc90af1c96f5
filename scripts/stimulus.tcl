#!/usr/bin/env tclsh
# Usage: stimulus.tcl ?--reset-cycles N? ?--ops FILE? out.vec out.sched ?OP ...?
#   OP is "w ADDR DATA", "r ADDR", "n" (CE low for one access) or
#   "reset NS" (RST_N falls NS ns after the edge of the access before it)

set period 2.5
set access 10.0
set reset_cycles 2
set ops_file ""

proc fail {message} {
    puts stderr "stimulus: $message"
    exit 1
}

# Decimal or 0x hex. Tcl would read a leading zero as octal, so scan does it.
proc number {text low high what} {
    if {[regexp {^0[xX]([0-9a-fA-F]+)$} $text -> digits]} {
        scan $digits %x value
    } elseif {[regexp {^[0-9]+$} $text]} {
        scan $text %d value
    } else {
        set value -1
    }
    if {$value < $low || $value > $high} {
        fail "$what '$text' is not an integer in $low..$high"
    }
    return $value
}

proc bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# options
set positional {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --reset-cycles {
            set reset_cycles [number [lindex $argv [incr i]] 1 1000 "reset cycle count"]
        }
        --ops {
            set ops_file [lindex $argv [incr i]]
            if {$ops_file eq ""} { fail "--ops needs a file" }
        }
        default {
            lappend positional $word
        }
    }
}
if {[llength $positional] < 2} {
    puts stderr "usage: stimulus.tcl ?--reset-cycles N? ?--ops FILE? out.vec out.sched ?OP ...?"
    exit 2
}
set positional [lassign $positional vec_file sched_file]

# operations
set words {}
if {$ops_file ne ""} {
    if {[catch {open $ops_file} channel]} { fail $channel }
    foreach line [split [read $channel] \n] {
        regsub {#.*$} $line {} line
        lappend words {*}[regexp -all -inline {\S+} $line]
    }
    close $channel
}
foreach word $positional {
    lappend words {*}[regexp -all -inline {\S+} $word]
}

set accesses {}
set resets [dict create]
while {[llength $words] > 0} {
    set words [lassign $words op]
    switch -- $op {
        w {
            if {[llength $words] < 2} { fail "write needs an address and data" }
            set words [lassign $words address data]
            lappend accesses [list w [number $address 0 63 address] [number $data 0 15 data]]
        }
        r {
            if {[llength $words] < 1} { fail "read needs an address" }
            set words [lassign $words address]
            lappend accesses [list r [number $address 0 63 address] -]
        }
        n {
            lappend accesses [list n - -]
        }
        reset {
            if {[llength $words] < 1} { fail "reset needs a time in ns" }
            set words [lassign $words offset]
            set index [expr {[llength $accesses] - 1}]
            if {$index < 0} { fail "reset needs an access before it" }
            if {[dict exists $resets $index]} { fail "two resets in access $index" }
            # RST_N must rise a quarter period before the next command edge
            set latest [expr {$access - $period - $period / 4}]
            if {![string is double -strict $offset] || $offset <= 0 || $offset >= $latest} {
                fail "reset time '$offset' is not between 0 and $latest ns"
            }
            dict set resets $index $offset
        }
        default {
            fail "unknown operation '$op'"
        }
    }
}
if {[llength $accesses] == 0} {
    fail "no accesses given"
}

# timeline
# The count parks in P2 during reset, so the first CLK4 edge after RST_N rises
# opens P3 and the second is the P0 edge of access 0. RST_N rises in the middle
# of a CLK4 low phase, and the command for access i changes in the middle of P1
# of access i-1, which keeps both well away from any rising edge.
set release [expr {$reset_cycles * $access}]
set reset_rise [expr {$release - $period / 4}]
set first_edge [expr {$release + $period}]

set events [dict create]
proc event {time column value} {
    global events
    dict set events [format %.4f $time] $column $value
}

set count [llength $accesses]
set end [expr {$first_edge + ($count + 1) * $access}]
event 0 clock 0
for {set edge 1} {$edge * $period < $end} {incr edge} {
    event [expr {$edge * $period}] clock 1
    event [expr {$edge * $period + $period / 2}] clock 0
}
event 0 reset 0
event $reset_rise reset 1
event 0 command {0 0 0 0}

# resets within the run
# RST_N rises as it does after the first reset, a quarter period before the
# edge that registers the next command, so the accesses keep their edges.
set reset_lines {}
dict for {index offset} $resets {
    set edge [expr {$first_edge + $index * $access}]
    set fall [expr {$edge + $offset}]
    set rise [expr {$edge + $access - $period - $period / 4}]
    event $fall reset 0
    event $rise reset 1
    lappend reset_lines [format "# reset %d %.3f %.3f" $index $fall $rise]
}

# An idle access follows the last one, so the last access runs to its P3 edge.
set schedule {}
set index 0
foreach item [concat $accesses {{n - -}}] {
    lassign $item op address data
    set edge [expr {$first_edge + $index * $access}]
    switch -- $op {
        w { set command [list 1 1 $address $data] }
        r { set command [list 1 0 $address 0] }
        n { set command [list 0 0 0 0] }
    }
    event [expr {$edge - $access + 1.5 * $period}] command $command
    if {$index < $count} {
        lappend schedule [format "%d %.3f %s %s %s" $index $edge $op $address $data]
    }
    incr index
}

# vector file
set state [dict create clock 0 reset 0 command {0 0 0 0}]
set lines {}
foreach time [lsort -real [dict keys $events]] {
    set state [dict merge $state [dict get $events $time]]
    lassign [dict get $state command] enable write address data
    set row [list [dict get $state clock] [dict get $state reset] $enable $write]
    lappend row {*}[bits $address 6] {*}[bits $data 4]
    lappend lines "[format %.4fn $time] [join $row "s "]s"
}

if {[catch {
    set channel [open $vec_file w]
    puts $channel "* time CLK4 RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3"
    puts $channel [join $lines \n]
    close $channel

    set channel [open $sched_file w]
    puts $channel "# clock_ns $period reset_release_ns $reset_rise end_ns [format %.3f $end]"
    if {[llength $reset_lines] > 0} {
        puts $channel "# reset index fall_ns rise_ns"
        puts $channel [join $reset_lines \n]
    }
    puts $channel "# index edge_ns op address data"
    puts $channel [join $schedule \n]
    close $channel
} message]} {
    fail $message
}
