package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. .. scripts stimulus.tcl]]
set workdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] stimulus-[pid]]
file mkdir $workdir

proc stimulus {args} {
    global script workdir
    exec tclsh $script [file join $workdir seq.vec] [file join $workdir seq.sched] {*}$args
}

proc slurp {name} {
    global workdir
    set channel [open [file join $workdir $name]]
    set text [read $channel]
    close $channel
    return $text
}

# data lines of the schedule
proc schedule {} {
    lsearch -all -inline -not [split [string trim [slurp seq.sched]] \n] {#*}
}

# vector row at a time given in ns
proc row {time} {
    foreach line [split [slurp seq.vec] \n] {
        if {[lindex $line 0] eq [format %.4fn $time]} {
            return [lrange $line 1 end]
        }
    }
    error "no row at $time ns"
}

test stimulus-1 {access edges follow the reset by one CLK4 period} -body {
    stimulus w 5 0xA r 5 n r 63
    schedule
} -result {{0 22.500 w 5 10} {1 32.500 r 5 -} {2 42.500 n - -} {3 52.500 r 63 -}}

test stimulus-2 {RST_N rises in the CLK4 low phase before the P3 edge} -body {
    stimulus r 0
    list [lrange [row 18.75] 0 1] [lrange [row 19.375] 0 1] [lrange [row 20] 0 1]
} -result {{0s 0s} {0s 1s} {1s 1s}}

test stimulus-3 {a command is applied in P1 of the access before, LSB first} -body {
    stimulus w 37 10 r 22
    list [row 16.25] [lrange [row 26.25] 2 end]
} -result {{0s 0s 1s 1s 1s 0s 1s 0s 0s 1s 0s 1s 0s 1s} {1s 0s 0s 1s 1s 0s 1s 0s 0s 0s 0s 0s}}

test stimulus-4 {CE is low for an idle access and after the last one} -body {
    stimulus r 1 n
    list [lrange [row 26.25] 2 3] [lrange [row 36.25] 2 3]
} -result {{0s 0s} {0s 0s}}

test stimulus-5 {more reset cycles move every access} -body {
    stimulus --reset-cycles 3 r 7
    schedule
} -result {{0 32.500 r 7 -}}

test stimulus-6 {operations come from a file with comments} -body {
    set channel [open [file join $workdir seq.ops] w]
    puts $channel "# fill\nw 1 1\nw 2 2  # second\nr 1"
    close $channel
    stimulus --ops [file join $workdir seq.ops] r 2
    schedule
} -result {{0 22.500 w 1 1} {1 32.500 w 2 2} {2 42.500 r 1 -} {3 52.500 r 2 -}}

test stimulus-7 {a leading zero is decimal} -body {
    stimulus r 010
    schedule
} -result {{0 22.500 r 10 -}}

test stimulus-8 {an address beyond the array is an error} -body {
    stimulus r 64
} -returnCodes error -match glob -result {*address '64'*}

test stimulus-9 {data wider than four bits is an error} -body {
    stimulus w 0 16
} -returnCodes error -match glob -result {*data '16'*}

test stimulus-10 {an unknown operation is an error} -body {
    stimulus x 1
} -returnCodes error -match glob -result {*unknown operation 'x'*}

test stimulus-11 {a write without data is an error} -body {
    stimulus w 3
} -returnCodes error -match glob -result {*address and data*}

test stimulus-12 {no accesses is an error} -body {
    stimulus
} -returnCodes error -match glob -result {*no accesses*}

test stimulus-13 {a missing operations file is an error} -body {
    stimulus --ops [file join $workdir none.ops] r 1
} -returnCodes error -match glob -result {*none.ops*}

test stimulus-14 {a reset falls after its access edge and rises before the next command edge} -body {
    stimulus w 63 15 reset 0.6 n r 0
    list [lrange [row 22.5] 0 1] [lrange [row 23.1] 0 1] [lrange [row 29.375] 0 1] \
        [lsearch -inline [split [slurp seq.sched] \n] {# reset [0-9]*}] [lindex [schedule] 2]
} -result {{1s 1s} {1s 0s} {0s 1s} {# reset 0 23.100 29.375} {2 42.500 r 0 -}}

test stimulus-15 {a reset too late for the next command is an error} -body {
    stimulus w 63 15 reset 7
} -returnCodes error -match glob -result {*reset time '7'*}

test stimulus-16 {a reset before any access is an error} -body {
    stimulus reset 1 r 0
} -returnCodes error -match glob -result {*access before it*}

file delete -force $workdir
cleanupTests
