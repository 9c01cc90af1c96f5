#!/usr/bin/env tclsh
# Usage: vlog2spice.tcl [--spef <wires.spef>] [--clock <port> --clock-supply <port>]
#        <netlist.v> <cells.spice> <out.spice> <top> <port order>

proc usage {} {
    puts stderr "usage: vlog2spice.tcl ?--spef wires.spef? ?--clock port --clock-supply port?\
        netlist.v cells.spice out.spice top {ports}"
    exit 2
}

proc slurp {file} {
    if {[catch {open $file} channel]} {
        fail "can't read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc fail {message} {
    puts stderr "vlog2spice: $message"
    exit 1
}

# options
set spef_file ""
set clock ""
set clock_supply ""
while {[string match --* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        --spef { set spef_file $value }
        --clock { set clock $value }
        --clock-supply { set clock_supply $value }
        default { usage }
    }
    if {$value eq ""} { usage }
}
if {[llength $argv] != 5 || ($clock eq "") != ($clock_supply eq "")} {
    usage
}
lassign $argv netlist_file cells_file out_file top port_order
set supplies {VDD VSS}
if {$clock_supply ne ""} {
    lappend supplies $clock_supply
}
if {[lrange $port_order end-1 end] ne {VDD VSS}} {
    fail "the port order must end in VDD VSS"
}
if {$clock_supply ne "" && $clock_supply ni $port_order} {
    fail "$clock_supply is not in the port order"
}
set ports {}
foreach port $port_order {
    if {$port ni $supplies} { lappend ports $port }
}

# Ports keep their bit index (A[5] is A5), other buses get an underscore.
proc net_name {expression ports} {
    set expression [string trim $expression]
    if {[regexp {^1'b?h?([01])$} $expression -> bit]} {
        return [expr {$bit ? "VDD" : "VSS"}]
    }
    if {[string index $expression 0] eq "\\"} {
        set expression [string range $expression 1 end]
    }
    if {[regexp {^([A-Za-z_]\w*)\s*\[(\d+)\]$} $expression -> base index]} {
        if {"$base$index" in $ports} {
            return $base$index
        }
        return ${base}_$index
    }
    if {![regexp {^[A-Za-z_][\w$]*$} $expression]} {
        fail "can't map net '$expression'"
    }
    return $expression
}

# Total capacitance of each net in farads, from the *D_NET lines of a SPEF
proc spef_totals {file} {
    set text [slurp $file]
    if {![regexp {^\s*\*SPEF\s} $text]} {
        fail "$file is not a SPEF file"
    }
    set scales {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6}
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\w+)\s*$} $text -> number unit]
            || ![string is double -strict $number]
            || ![dict exists $scales [string toupper $unit]]} {
        fail "no capacitance unit in $file"
    }
    set scale [expr {$number * [dict get $scales [string toupper $unit]]}]

    set names [dict create]
    set totals [dict create]
    set section ""
    set open 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*([A-Z_]+)} $line -> keyword]} {
            set section $keyword
        }
        if {$section eq "NAME_MAP" && [regexp {^\*(\d+)\s+(\S+)$} $line -> index name]} {
            dict set names *$index $name
            continue
        }
        if {$section eq "D_NET"} {
            if {$open} {
                fail "*D_NET before the *END of the one above in $file"
            }
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> name total]
                    || ![string is double -strict $total] || $total < 0} {
                fail "garbled line in $file: $line"
            }
            if {[regexp {^\*\d+$} $name]} {
                if {![dict exists $names $name]} {
                    fail "$name is not in the name map of $file"
                }
                set name [dict get $names $name]
            }
            # SPEF escapes brackets and other characters in names
            regsub -all {\\(.)} $name {\1} name
            if {[dict exists $totals $name]} {
                fail "net $name appears twice in $file"
            }
            dict set totals $name [expr {$total * $scale}]
            set open 1
            set section D_NET_BODY
        } elseif {$section eq "END"} {
            set open 0
            set section ""
        }
    }
    if {$open} {
        fail "$file ends inside a *D_NET"
    }
    if {[dict size $totals] == 0} {
        fail "no *D_NET in $file"
    }
    return $totals
}

# kit subcircuit pin orders, and whether each holds any device
set pins [dict create]
set empty [dict create]
set cells_text [string map {"\n+" " "} [slurp $cells_file]]
set cell ""
foreach line [split $cells_text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
        set cell_pins {}
        foreach word $rest {
            if {[string first = $word] < 0} { lappend cell_pins $word }
        }
        dict set pins $cell $cell_pins
        dict set empty $cell 1
    } elseif {[regexp -nocase {^\s*\.ends} $line]} {
        set cell ""
    } elseif {$cell ne "" && [regexp {^\s*[^*\s]} $line]} {
        dict set empty $cell 0
    }
}
if {[dict size $pins] == 0} {
    fail "no .subckt lines in $cells_file"
}

# netlist statements
set text [slurp $netlist_file]
regsub -all {/\*.*?\*/} $text {} text
regsub -all -line {//.*$} $text {} text
set found_module 0
set netlist_ports {}
set instances {}
foreach statement [split $text \;] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name]} {
        if {$name ne $top} { fail "module $name is not $top" }
        incr found_module
        continue
    }
    if {[regexp {^(input|output|inout) \[(\d+):(\d+)\] (\S+)$} $statement -> direction msb lsb base]} {
        for {set index [expr {min($msb, $lsb)}]} {$index <= max($msb, $lsb)} {incr index} {
            lappend netlist_ports [net_name "$base\[$index\]" $ports]
        }
        continue
    }
    if {[regexp {^(input|output|inout) (.*)$} $statement -> direction declared]} {
        if {[regexp {^\[} $declared]} { fail "unparsed bus port: $statement" }
        lappend netlist_ports [net_name $declared $ports]
        continue
    }
    if {[regexp {^wire } $statement]} {
        continue
    }
    if {[regexp {^(sg13g2_\w+) (\S+) ?\((.*)\)$} $statement -> cell instance body]} {
        lappend instances [list $cell $instance $body]
        continue
    }
    fail "unparsed statement: $statement"
}
if {$found_module != 1} {
    fail "expected one module $top in $netlist_file"
}
if {[lsort $netlist_ports] ne [lsort $ports]} {
    fail "netlist ports {[lsort $netlist_ports]} differ from {[lsort $ports]}"
}

# connections by pin name
# Cells with an empty subcircuit, the fill cells, are left out. Decap and
# antenna cells hold devices on the supply or on a net, so they stay.
set cells {}
set dropped [dict create]
foreach item $instances {
    lassign $item cell instance body
    if {![dict exists $pins $cell]} {
        fail "$cell has no SPICE subcircuit"
    }
    if {[dict get $empty $cell]} {
        dict incr dropped $cell
        continue
    }
    set connections [dict create]
    foreach {match pin expression} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        if {[string trim $expression] ne ""} {
            dict set connections $pin [net_name $expression $ports]
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $pins $cell]} {
            fail "$cell $instance: pin $pin is not in the subcircuit"
        }
    }
    set instance [string map {\\ "" \[ _ \] _ $ _} [string trim $instance]]
    lappend cells [list $cell $instance $connections]
}

# clock tree
# A kit buffer or inverter belongs to the tree when its input is on the
# clock's net or on the tree's outputs, and everything its output drives is a
# clock pin or another such cell; cells that drive nothing are the tree's
# dummy loads. A clock gate's output carries the tree on, while the gate
# itself is the sequencer's own logic and stays on VDD.
proc tree_cell {cell} {
    return [regexp {^sg13g2_(buf|inv)_\d+$} $cell]
}

proc drives_clocks_only {instance} {
    global sinks outputs ports
    if {![dict exists $outputs $instance]} {
        return 1
    }
    set net [dict get $outputs $instance]
    if {$net in $ports} {
        return 0
    }
    foreach sink [dict get $sinks $net] {
        lassign $sink other cell pin
        if {$other eq $instance || $pin eq "CLK"} {
            continue
        }
        if {![tree_cell $cell] || $pin ne "A" || ![drives_clocks_only $other]} {
            return 0
        }
    }
    return 1
}

set tree {}
if {$clock ne ""} {
    set sinks [dict create]
    set outputs [dict create]
    foreach item $cells {
        lassign $item cell instance connections
        dict for {pin net} $connections {
            dict lappend sinks $net [list $instance $cell $pin]
            if {$pin in {X Y GCLK}} {
                dict set outputs $instance $net
            }
        }
    }
    set clock_nets [list $clock]
    for {set next 0} {$next < [llength $clock_nets]} {incr next} {
        set net [lindex $clock_nets $next]
        if {![dict exists $sinks $net]} {
            continue
        }
        foreach sink [dict get $sinks $net] {
            lassign $sink instance cell pin
            if {[tree_cell $cell] && $pin eq "A" && $instance ni $tree && [drives_clocks_only $instance]} {
                lappend tree $instance
            } elseif {$pin ne "CLK" || "GCLK" ni [dict get $pins $cell]} {
                continue
            }
            if {[dict exists $outputs $instance] && [dict get $outputs $instance] ni $clock_nets} {
                lappend clock_nets [dict get $outputs $instance]
            }
        }
    }
    if {[llength $tree] == 0} {
        fail "no clock tree found on $clock"
    }
}

# instances in the kit's pin order
set lines {}
set counts [dict create]
set nets [dict create]
foreach item $cells {
    lassign $item cell instance connections
    set supply [expr {$instance in $tree ? $clock_supply : "VDD"}]
    set nodes {}
    foreach pin [dict get $pins $cell] {
        if {$pin eq "VDD"} {
            lappend nodes $supply
        } elseif {$pin eq "VSS"} {
            lappend nodes VSS
        } elseif {[dict exists $connections $pin]} {
            set net [dict get $connections $pin]
            lappend nodes $net
            if {$net ni $supplies} { dict set nets $net 1 }
        } else {
            # Unused outputs are left out of the netlist, and Yosys's check
            # pass and the flow's own checks rule out floating inputs.
            lappend nodes nc_${instance}_$pin
        }
    }
    lappend lines "X$instance [join $nodes] $cell"
    dict incr counts $cell
}

# wire loads
# Coupling is lumped to ground: each net gets one capacitor to VSS of its
# total in the SPEF, which counts coupling capacitance in that total.
set wires {}
set unloaded 0
if {$spef_file ne ""} {
    dict for {name farads} [spef_totals $spef_file] {
        set net [net_name $name $ports]
        if {![dict exists $nets $net] && $net ni $ports} {
            fail "SPEF net $name is not in $netlist_file"
        }
        dict set wires $net $farads
    }
    foreach net [dict keys $nets] {
        if {![dict exists $wires $net]} { incr unloaded }
    }
}

set channel [open $out_file w]
set sources [file tail $netlist_file]
if {$spef_file ne ""} {
    append sources " and [file tail $spef_file]"
}
puts $channel "* Generated by synth/vlog2spice.tcl from $sources, do not edit"
dict for {cell count} [lsort -stride 2 $counts] {
    puts $channel "* $cell $count"
}
dict for {cell count} [lsort -stride 2 $dropped] {
    puts $channel "* $cell $count left out, no devices"
}
if {$clock ne ""} {
    puts $channel "* clock tree on $clock_supply: [lsort $tree]"
}
puts $channel ".subckt $top $port_order"
puts $channel [join $lines \n]
if {[dict size $wires] > 0} {
    puts $channel "* wire loads, coupling lumped to ground"
    dict for {net farads} [lsort -stride 2 $wires] {
        puts $channel [format "Cwire_%s %s VSS %.6g" $net $net $farads]
    }
}
puts $channel ".ends $top"
close $channel

set summary "[llength $cells] cells"
if {$clock ne ""} {
    append summary ", [llength $tree] of them on $clock_supply"
}
if {$spef_file ne ""} {
    append summary ", [dict size $wires] wire loads, $unloaded nets without one"
}
puts "vlog2spice: $summary in $out_file"
