# Routed netlist to SPICE, with the SPEF's wire loads and the clock supply
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root synth vlog2spice.tcl]
set cases [file join $root tests cases synth]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    kersa-vlog2spice-[pid]]
configure -tmpdir $scratch

# Converts the small routed netlist and returns its exit status, stdout,
# stderr and SPICE text
proc convert {spef {netlist wires.v}} {
    global script cases
    set out [file join [temporaryDirectory] wires.spice]
    file delete $out
    set status 0
    if {[catch {exec [info nameofexecutable] $script --spef $spef --clock CLK --clock-supply VCLK \
            [file join $cases $netlist] [file join $cases cells.spice] $out wires "CLK D0 Q VCLK VDD VSS"} \
            message options]} {
        set status [lindex [dict get $options -errorcode] 2]
        return [dict create status $status stdout "" stderr $message spice ""]
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    return [dict create status 0 stdout $message stderr "" spice $text]
}

proc line {result pattern} {
    return [lsearch -inline -glob [split [dict get $result spice] \n] $pattern]
}

# Known answers
test vlog2spice-1 {each net gets its D_NET total from the name map, in farads} -body {
    set result [convert [file join $cases wires.spef]]
    list [line $result "Cwire_clknet_0_CLK *"] [line $result "Cwire_data_0 *"] [line $result "Cwire_CLK *"]
} -result {{Cwire_clknet_0_CLK clknet_0_CLK VSS 4.2e-15} {Cwire_data_0 data_0 VSS 8e-16} {Cwire_CLK CLK VSS 1.25e-15}}

test vlog2spice-2 {a net named outright and a bus bit reach their port} -body {
    line [convert [file join $cases wires.spef]] "Cwire_D0 *"
} -result {Cwire_D0 D0 VSS 5e-16}

test vlog2spice-3 {a femtofarad unit scales the totals} -body {
    set text [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF" "*D_NET *2 0.0042" "*D_NET *2 4.2"} \
        [read [set channel [open [file join $cases wires.spef]]]]]
    close $channel
    line [convert [makeFile $text femto.spef]] "Cwire_clknet_0_CLK *"
} -result {Cwire_clknet_0_CLK clknet_0_CLK VSS 4.2e-15}

test vlog2spice-4 {the clock buffer and its dummy load go on VCLK, the rest on VDD} -body {
    set result [convert [file join $cases wires.spef]]
    list [line $result "Xclkbuf_0_CLK *"] [line $result "Xclkload0 *"] [line $result "Xinput1 *"]
} -result {{Xclkbuf_0_CLK clknet_0_CLK CLK VCLK VSS sg13g2_buf_2} {Xclkload0 nc_clkload0_X clknet_0_CLK VCLK VSS sg13g2_buf_1} {Xinput1 data_0 D0 VDD VSS sg13g2_buf_1}}

test vlog2spice-5 {fill cells are left out and the summary counts the loads} -body {
    set result [convert [file join $cases wires.spef]]
    list [line $result "*fill*"] [line $result "XFILLER*"] [dict get $result stdout]
} -match glob -result {{* sg13g2_fill_1 1 left out, no devices} {} {vlog2spice: 4 cells, 2 of them on VCLK, 4 wire loads, 1 nets without one in *}}

# Bad input
test vlog2spice-6 {a missing SPEF fails} -body {
    set result [convert [file join [temporaryDirectory] absent.spef]]
    list [dict get $result status] [string match "*can't read*" [dict get $result stderr]]
} -result {1 1}

test vlog2spice-7 {a garbled total fails} -body {
    set result [convert [file join $cases garbled.spef]]
    list [dict get $result status] [string match "*garbled line*4.2e-3x*" [dict get $result stderr]]
} -result {1 1}

test vlog2spice-8 {a SPEF cut inside a net fails} -body {
    set channel [open [file join $cases wires.spef]]
    set text [read $channel]
    close $channel
    set result [convert [makeFile [string range $text 0 [string last *END $text]-1] cut.spef]]
    list [dict get $result status] [string match "*ends inside a \\*D_NET*" [dict get $result stderr]]
} -result {1 1}

test vlog2spice-9 {a file that is not SPEF fails} -body {
    set result [convert [file join $cases wires.v]]
    list [dict get $result status] [string match "*not a SPEF file*" [dict get $result stderr]]
} -result {1 1}

test vlog2spice-10 {a SPEF net missing from the netlist fails} -body {
    set channel [open [file join $cases wires.spef]]
    set text [string map {"*4 Q" "*4 Q\n*9 stray"} [read $channel]]
    close $channel
    append text "\n*D_NET *9 0.001\n*END\n"
    set result [convert [makeFile $text stray.spef]]
    list [dict get $result status] [string match "*stray is not in*" [dict get $result stderr]]
} -result {1 1}

test vlog2spice-11 {a cell without a SPICE subcircuit fails} -body {
    set channel [open [file join $cases wires.v]]
    set text [string map {sg13g2_fill_1 sg13g2_fill_9} [read $channel]]
    close $channel
    makeFile $text unknown.v
    set result [convert [file join $cases wires.spef] [file join [temporaryDirectory] unknown.v]]
    list [dict get $result status] [string match "*sg13g2_fill_9 has no SPICE subcircuit*" [dict get $result stderr]]
} -result {1 1}

cleanupTests
file delete -force $scratch
