#!/usr/bin/env tclsh
# KERSA model: block runs at this corner, the model's read in Icarus, the same read on transistors
source [file join [file dirname [file normalize [info script]]] .. scripts measure model.tcl]

set bench model
source [file join [file dirname [file normalize [info script]]] .. scripts command_bench.tcl]
set stdcell $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
foreach file [list $header $netlist $stdcell [file join $root build cosim kersa_seq.vvp] \
    [file join $root build stim mc.vec] [file join $root benches mc.sp]] {
  if {![file readable $file]} {
    fail "$file is missing"
  }
}
set extracted [slice_extracted]

# The access edge of every block run is at 2 ns. The sequencer's windows
# start from CLK4's falling edge half a phase earlier and reach half swing at
# their bridges the routed delay later: 0.85 ns, the flow's bound at its slow
# corner, as in every bench, and at ff 0.15 ns, under the earliest window of
# the flow's fast corner, so that DOUT's delay there bounds the user's hold.
# bridge is their start from the access edge, with 50 ps edges.
set edge 2.0
set launch -1.25
set ramp 0.05
set routed [expr {[need SIGNOFF_PROCESS] eq "ff" ? 0.15 : 0.85}]
set bridge [expr {$launch + $routed - $ramp / 2}]
set period 10.0
set half [expr {$vdd / 2.0}]

# runs

# Runs one deck in its own folder and returns the figures that it printed.
# Every name in wanted must come back as a number, or the bench fails.
proc simulate {name body wanted} {
  global dir header netlist stdcell
  set folder [file join $dir $name]
  file mkdir $folder
  spiceinit $folder
  set channel [open [file join $folder $name.sp] w]
  puts $channel "* KERSA model, $name"
  puts $channel ".include $header"
  puts $channel ".include $netlist"
  puts $channel $body
  puts $channel ".end"
  close $channel
  # line-buffered, as in the march
  if {[catch {exec sh -c "cd '$folder' && exec stdbuf -oL ngspice -b $name.sp > $name.log 2>&1"} message]} {
    fail "$name: ngspice failed ($message), see [file join $folder $name.log]"
  }
  set channel [open [file join $folder $name.log]]
  set text [read $channel]
  close $channel
  set figures [dict create]
  foreach item $wanted {
    if {![regexp -line "^$item\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
      fail "$name: no figure $item, see [file join $folder $name.log]"
    }
    dict set figures $item $value
  }
  return $figures
}

proc ns {seconds} {
  expr {$seconds * 1e9}
}

# PWL of a line that switches at the given times (ns), starting at level
proc pwl {start times {edge 0.05}} {
  global vdd
  set level $start
  set points [list 0 [expr {$level * $vdd}]]
  foreach time $times {
    lappend points ${time}n [expr {$level * $vdd}]
    set level [expr {1 - $level}]
    lappend points [format %.4fn [expr {$time + $edge}]] [expr {$level * $vdd}]
  }
  return "pwl([join $points { }])"
}

# loads of the control lines
# Taken from the mc deck, which carries one slice and three slices' worth of
# capacitance on each line; four thirds of the latter stand for four slices
# here. Its EQ line is named equ there.
proc line_loads {} {
  global root
  set channel [open [file join $root benches mc.sp]]
  set text [read $channel]
  close $channel
  set loads {}
  foreach line {EQ EQB SE SEB LE LEB RST RSTB OLE OLEB WEN WENB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3} {
    set node [expr {$line eq "EQ" ? "equ" : [string tolower $line]}]
    if {![regexp -line -nocase "^c\\w+ $node 0 (\\d+(?:\\.\\d+)?)f\\s*\$" $text -> femtofarads]} {
      fail "benches/mc.sp has no load on $node"
    }
    lappend loads $line [format %.1ff [expr {$femtofarads * 4.0 / 3.0}]]
  }
  return $loads
}

# ngspice reads bare eq and le as operators, so control lines get a suffix
proc lines {names} {
  set result {}
  foreach name $names {
    lappend result [string tolower $name]_line
  }
  return [join $result { }]
}

# 1. control block
# A read, a write and an idle cycle from the sequencer's bridges through
# buf_2 into kersa_ctrl, with the row decoder on WLEN and twelve equalizers
# besides the line loads, as in the transistor read.
set read_edge $edge
set write_edge [expr {$edge + $period}]
set idle_edge [expr {$edge + 2 * $period}]
set out [expr {$bridge}]
proc at {edge phase} {
  expr {$edge + 2.5 * $phase + $::bridge}
}
set lines {}
lappend lines "vdd vdd 0 {vdd}" "vhalf half 0 {vdd/2}"
lappend lines "veqs eqs 0 [pwl 1 [list [at $read_edge 0] [at $read_edge 3] [at $write_edge 0] [at $write_edge 3]]]"
lappend lines "vwlens wlens 0 [pwl 0 [list [at $read_edge 0] [at $read_edge 1] [at $write_edge 0] [at $write_edge 2]]]"
lappend lines "vses ses 0 [pwl 0 [list [at $read_edge 0] [at $read_edge 1]]]"
lappend lines "vsaens saens 0 [pwl 0 [list [at $read_edge 1] [at $read_edge 3]]]"
lappend lines "voles oles 0 [pwl 0 [list [at $read_edge 1] [at $read_edge 2]]]"
lappend lines "vwens wens 0 [pwl 0 [list [at $write_edge 0] [at $write_edge 2]]]"
lappend lines "vlow low 0 0"
foreach {bridge_node line} {eqs EQI wlens WLENI ses SEI saens SAENI oles OLEI wens WENI} {
  lappend lines "X$line $line $bridge_node vdd 0 sg13g2_buf_2"
}
lappend lines "Xctrl EQI WLENI SEI SAENI OLEI WENI low low [lines {EQ EQB WLEN SE SEB LE LEB RST RSTB OLE OLEB}]"
lappend lines "+ [lines {WEN WENB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3}] vdd 0 kersa_ctrl"
lappend lines "Xrowdec low low low low wlen_line WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15"
lappend lines "+ vdd 0 kersa_rowdec"
# the other rows' word lines, as in the mc deck
for {set row 0} {$row < 16} {incr row} {
  lappend lines "cwl$row WL$row 0 25f"
}
foreach {line load} [line_loads] {
  lappend lines "c$line [lines $line] 0 $load"
}
for {set column 4} {$column < 16} {incr column} {
  lappend lines "Xeq$column half half eq_line eqb_line half vdd 0 kersa_eq"
}
lappend lines ".include $root/spice/kersa_ctrl.sp" ".include $root/spice/kersa_rowdec.sp"
# The block runs step at most 10 ps, a step traded against 5 ps runs of the
# same decks (see the benchmark notes).
lappend lines ".option reltol=1e-3" ".control" "tran 10p [expr {$idle_edge + $period}]n"
set mid $half
set low10 [expr {0.1 * $vdd}]
set high90 [expr {0.9 * $vdd}]
set from "from=[expr {$read_edge + $launch}]n"
set wfrom "from=[expr {$write_edge + $launch}]n"
foreach measure [list \
    "t_bridge when v(ses)=$mid fall=1 $from" \
    "t_sei when v(sei)=$mid fall=1 $from" \
    "t_se when v(se_line)=$mid fall=1 $from" \
    "t_se10 when v(se_line)=$low10 fall=1 $from" \
    "t_se90 when v(se_line)=$high90 fall=1 $from" \
    "t_le when v(le_line)=$mid rise=1 $from" \
    "t_le10 when v(le_line)=$low10 rise=1 $from" \
    "t_le90 when v(le_line)=$high90 rise=1 $from" \
    "t_leb when v(leb_line)=$mid fall=1 $from" \
    "t_ole when v(ole_line)=$mid rise=1 $from" \
    "t_ole10 when v(ole_line)=$low10 rise=1 $from" \
    "t_ole90 when v(ole_line)=$high90 rise=1 $from" \
    "t_oleb when v(oleb_line)=$mid fall=1 $from" \
    "t_seb when v(seb_line)=$mid rise=1 $from" \
    "t_olei when v(olei)=$mid rise=1 $from" \
    "t_bridge_on when v(wlens)=$mid rise=1 $from" \
    "t_wlen when v(wlen_line)=$mid rise=1 $from" \
    "t_wlen10 when v(wlen_line)=$low10 rise=1 $from" \
    "t_wlen90 when v(wlen_line)=$high90 rise=1 $from" \
    "t_wlen_off when v(wlen_line)=$mid fall=1 $from" \
    "t_eq10 when v(eq_line)=$low10 fall=1 $from" \
    "t_wen when v(wen_line)=$mid rise=1 $wfrom" \
    "t_wlen_write when v(wlen_line)=$mid rise=1 $wfrom" \
    "t_wlen_write_off when v(wlen_line)=$mid fall=1 $wfrom" \
    "q_read integ i(vdd) from=[expr {$read_edge + $launch}]n to=[expr {$write_edge + $launch}]n" \
    "q_write integ i(vdd) from=[expr {$write_edge + $launch}]n to=[expr {$idle_edge + $launch}]n" \
    "q_idle integ i(vdd) from=[expr {$idle_edge + $launch}]n to=[expr {$idle_edge + $launch + $period}]n" \
    ] {
  lappend lines "meas tran $measure"
}
lappend lines "shell sh [file join $root scripts cpu_seconds.sh]" ".endc"
set control [simulate control [join $lines \n] {
  t_bridge t_sei t_se t_se10 t_se90 t_le t_le10 t_le90 t_leb t_ole t_ole10 t_ole90 t_oleb t_seb t_olei t_bridge_on t_wlen t_wlen10 t_wlen90
  t_wlen_off t_eq10 t_wen t_wlen_write t_wlen_write_off q_read q_write q_idle
}]
dict with control {}
puts "control: [dict map {k v} $control {format %.4g $v}]"

# edges of the control block, from the access edge (ns)
set bridge_delay [ns [expr {$t_bridge - ($read_edge + 2.5) * 1e-9}]]
set se_fall [ns [expr {$t_se - $read_edge * 1e-9}]]
set le_rise [ns [expr {$t_le - $read_edge * 1e-9}]]
set leb_fall [ns [expr {$t_leb - $read_edge * 1e-9}]]
set ole_rise [ns [expr {$t_ole - $read_edge * 1e-9}]]
set oleb_fall [ns [expr {$t_oleb - $read_edge * 1e-9}]]
set seb_rise [ns [expr {$t_seb - $read_edge * 1e-9}]]
set wlen_rise [ns [expr {$t_wlen - $read_edge * 1e-9}]]
set wlen_fall [ns [expr {$t_wlen_off - $read_edge * 1e-9}]]
set wlen_write_rise [ns [expr {$t_wlen_write - $write_edge * 1e-9}]]
set wlen_write_fall [ns [expr {$t_wlen_write_off - $write_edge * 1e-9}]]
set eq_fall [ns [expr {$t_eq10 - $read_edge * 1e-9}]]
set wen_rise [ns [expr {$t_wen - $write_edge * 1e-9}]]
# a 10-90% edge is 80% of a linear ramp
set se_edge [expr {[ns [expr {$t_se10 - $t_se90}]] / 0.8}]
set le_edge [expr {[ns [expr {$t_le90 - $t_le10}]] / 0.8}]
set ole_edge [expr {[ns [expr {$t_ole90 - $t_ole10}]] / 0.8}]
set wlen_edge [expr {[ns [expr {$t_wlen90 - $t_wlen10}]] / 0.8}]

# 2. decoder and word line
# WLEN with the control block's edge into the row decoder, row 0 selected
# and loaded by its 16 real cells, as in the transistor read.
set lines {}
lappend lines "vdd vdd 0 {vdd}" "vhalf half 0 {vdd/2}" "vlow low 0 0"
set on [expr {$edge + $wlen_rise - $wlen_edge / 2}]
set off [expr {$edge + $wlen_fall - $wlen_edge / 2}]
lappend lines "vwlen wlen 0 [pwl 0 [list $on $off] $wlen_edge]"
lappend lines "Xrowdec low low low low wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15"
lappend lines "+ vdd 0 kersa_rowdec" ".include $root/spice/kersa_rowdec.sp"
lappend lines "cwl0 wl0 0 10f"
for {set row 1} {$row < 16} {incr row} {
  lappend lines "cwl$row wl$row 0 25f"
}
for {set column 0} {$column < 16} {incr column} {
  lappend lines "Xcell$column half half wl0 vdd 0 kersa_cell"
}
lappend lines ".option reltol=1e-3" ".control" "tran 10p [expr {$edge + $period}]n"
foreach measure [list \
    "t_wlen when v(wlen)=$mid rise=1" \
    "t_wl when v(wl0)=$mid rise=1" \
    "t_wl10 when v(wl0)=$low10 rise=1" \
    "t_wl90 when v(wl0)=$high90 rise=1" \
    "t_wlen_off when v(wlen)=$mid fall=1" \
    "t_wl_off when v(wl0)=$mid fall=1" \
    "q_decoder integ i(vdd) from=0 to=[expr {$edge + $period}]n" \
    ] {
  lappend lines "meas tran $measure"
}
lappend lines "shell sh [file join $root scripts cpu_seconds.sh]" ".endc"
set decoder [simulate decoder [join $lines \n] {t_wlen t_wl t_wl10 t_wl90 t_wlen_off t_wl_off q_decoder}]
puts "decoder: [dict map {k v} $decoder {format %.4g $v}]"
set wl_rise [expr {$wlen_rise + [ns [expr {[dict get $decoder t_wl] - [dict get $decoder t_wlen]}]]}]
set wl_fall [expr {$wlen_fall + [ns [expr {[dict get $decoder t_wl_off] - [dict get $decoder t_wlen_off]}]]}]
set wl_write_rise [expr {$wlen_write_rise + [ns [expr {[dict get $decoder t_wl] - [dict get $decoder t_wlen]}]]}]
set wl_edge [expr {[ns [expr {[dict get $decoder t_wl90] - [dict get $decoder t_wl10]}]] / 0.8}]

# slice pins held for a read or a write of column 0
proc slice_pins {} {
  return [list \
    "Xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 half eq_line eqb_line cs0 low low low csb0 high high high" \
    "+ se_line seb_line le_line leb_line rst_line rstb_line ole_line oleb_line wen_line wenb_line d dout vdd 0 kersa_slice" \
    "Xflop nc_q nc_qn 0 dout vdd vdd 0 sg13g2_dfrbp_1" "cdout dout 0 10f" \
    "vcs0 cs0 0 {vdd}" "vcsb0 csb0 0 0" "vhigh high 0 {vdd}" \
    "cbl1 bl1 0 7.5f" "cblb1 blb1 0 7.5f" "cbl2 bl2 0 7.5f" "cblb2 blb2 0 7.5f" "cbl3 bl3 0 7.5f" "cblb3 blb3 0 7.5f"]
}

# Column 0's 16 real cells in a checkerboard, row 0 holding 0 on the given
# word line and the others off
proc column_cells {row0_word_line} {
  set lines {}
  for {set row 0} {$row < 16} {incr row} {
    set word_line [expr {$row ? "low" : $row0_word_line}]
    set q [expr {$row % 2 ? "{vdd}" : 0}]
    set qb [expr {$row % 2 ? 0 : "{vdd}"}]
    lappend lines "Xr${row} bl0 blb0 $word_line vdd 0 kersa_cell" ".ic v(xr${row}.q)=$q v(xr${row}.qb)=$qb"
  }
  return $lines
}

# 3. one column's read current and capacitance
# The read current is that of one cell holding 0, 1 ns after its word line
# rises, with both bitlines held at half VDD. The capacitance is that of BL0
# with its 16 cells, the mux leg, DL and the sense amplifier's input switch
# on, as during a read, charged by 10 uA once the equalizer lets go.
set lines {}
lappend lines "vdd vdd 0 {vdd}" "vhalf half 0 {vdd/2}" "vlow low 0 0"
lappend lines "vbl_read bl_read 0 {vdd/2}" "vblb_read blb_read 0 {vdd/2}"
lappend lines "vwl_read wl_read 0 [pwl 0 {0.5}]"
lappend lines "Xread bl_read blb_read wl_read vdd 0 kersa_cell"
lappend lines ".ic v(xread.q)=0 v(xread.qb)={vdd}"
lappend lines {*}[slice_pins]
lappend lines "veq eq_line 0 [pwl 1 {0.2}]" "veqb eqb_line 0 [pwl 0 {0.2}]"
lappend lines "vse se_line 0 {vdd}" "vseb seb_line 0 0" "vle le_line 0 0" "vleb leb_line 0 {vdd}"
lappend lines "vrst rst_line 0 0" "vrstb rstb_line 0 {vdd}" "vole ole_line 0 0" "voleb oleb_line 0 {vdd}"
lappend lines "vwen wen_line 0 0" "vwenb wenb_line 0 {vdd}" "vd d 0 0"
lappend lines "cbl0 bl0 0 6f" "cblb0 blb0 0 6f"
lappend lines {*}[column_cells low]
lappend lines "icharge 0 bl0 pwl(0 0 0.5n 0 0.51n 10u)"
set start [expr {$half + 0.025}]
set stop [expr {$half + 0.125}]
lappend lines ".control" "tran 2p 4n"
lappend lines "meas tran i_low find i(vbl_read) at=1.5n" "meas tran i_high find i(vblb_read) at=1.5n"
lappend lines "meas tran t_start when v(bl0)=$start rise=1 from=0.5n"
lappend lines "meas tran t_stop when v(bl0)=$stop rise=1 from=0.5n"
lappend lines "shell sh [file join $root scripts cpu_seconds.sh]" ".endc"
set column [simulate column [join $lines \n] {i_low i_high t_start t_stop}]
puts "column: [dict map {k v} $column {format %.4g $v}]"
# The low side's cell sinks current from its source, the high side's feeds it.
set cell_current_low [expr {-[dict get $column i_low]}]
set cell_current_high [dict get $column i_high]
set column_capacitance [model::capacitance 10e-6 [expr {[dict get $column t_stop] - [dict get $column t_start]}] 0.1]

# 4. sense latch and output stage
# The slice alone, its column 0 bitlines driven to a split from the word
# line's rise, and its control lines switched at the control block's times
# and edges. Reads alternate their data so that each follows opposite data in
# the latch and the output stage: 1 and 0 at the full split, then 0 and 1 at
# a quarter of it for the latch's regeneration time constant, then an idle
# cycle.
set split_full $half
set reads [list 1 $split_full 0 $split_full 1 $split_full 0 [expr {$split_full / 4}] 1 [expr {$split_full / 4}]]
set cycles [expr {[llength $reads] / 2 + 1}]
set lines {}
lappend lines "vdd vdd 0 {vdd}" "vhalf half 0 {vdd/2}" "vlow low 0 0"
lappend lines {*}[slice_pins]
foreach name {eq rst se seb le leb ole oleb} {
  set $name {}
}
set bl_points [list 0 $half]
set blb_points [list 0 $half]
for {set cycle 0} {$cycle < $cycles - 1} {incr cycle} {
  set start [expr {$edge + $cycle * $period}]
  lappend eq [expr {$start + $eq_fall - 0.1}] [expr {$start + 7.5 + $bridge + 0.1}]
  lappend rst [expr {$start + $bridge + 0.1}] [expr {$start + 7.5 + $bridge + 0.4}]
  lappend se [expr {$start + $bridge + 0.1}] [expr {$start + $se_fall - $se_edge / 2}]
  lappend seb [expr {$start + $bridge + 0.1}] [expr {$start + $seb_rise - $se_edge / 2}]
  lappend le [expr {$start + $le_rise - $le_edge / 2}] [expr {$start + 7.5 + $bridge + 0.2}]
  lappend leb [expr {$start + $leb_fall - $le_edge / 2}] [expr {$start + 7.5 + $bridge + 0.3}]
  lappend ole [expr {$start + $ole_rise - $ole_edge / 2}] [expr {$start + 5 + $bridge + 0.3}]
  lappend oleb [expr {$start + $oleb_fall - $ole_edge / 2}] [expr {$start + 5 + $bridge + 0.4}]
  lassign [lrange $reads [expr {2 * $cycle}] [expr {2 * $cycle + 1}]] data split
  set low [expr {$half - $split}]
  set on [expr {$start + $wl_rise}]
  set off [expr {$start + 7.5 + $bridge + 0.2}]
  foreach {points level} [list bl_points [expr {$data ? $half : $low}] blb_points [expr {$data ? $low : $half}]] {
    lappend $points ${on}n $half [format %.4fn [expr {$on + 0.5}]] $level ${off}n $level [format %.4fn [expr {$off + 0.3}]] $half
  }
}
lappend lines "vbl bl0 0 pwl([join $bl_points { }])" "vblb blb0 0 pwl([join $blb_points { }])"
lappend lines "veq eq_line 0 [pwl 1 $eq 0.1]" "veqb eqb_line 0 [pwl 0 $eq 0.1]"
lappend lines "vrst rst_line 0 [pwl 1 $rst 0.1]" "vrstb rstb_line 0 [pwl 0 $rst 0.1]"
lappend lines "vse se_line 0 [pwl 0 $se $se_edge]" "vseb seb_line 0 [pwl 1 $seb $se_edge]"
lappend lines "vle le_line 0 [pwl 0 $le $le_edge]" "vleb leb_line 0 [pwl 1 $leb $le_edge]"
lappend lines "vole ole_line 0 [pwl 0 $ole $ole_edge]" "voleb oleb_line 0 [pwl 1 $oleb $ole_edge]"
lappend lines "vwen wen_line 0 0" "vwenb wenb_line 0 {vdd}" "vd d 0 0"
lappend lines "elatch latch 0 xslice.sp xslice.sn 1"
lappend lines ".ic v(xslice.dl)={vdd/2} v(xslice.dlb)={vdd/2}"
lappend lines ".option reltol=1e-3" ".control" "tran 10p [expr {$edge + $cycles * $period}]n"
set wanted {}
set latch_level [expr {0.8 * $vdd}]
set dout_low [expr {0.2 * $vdd}]
set dout_high [expr {0.8 * $vdd}]
for {set cycle 1} {$cycle < $cycles - 1} {incr cycle} {
  set from [expr {$edge + $cycle * $period}]
  set data [lindex $reads [expr {2 * $cycle}]]
  if {$data} {
    lappend lines "meas tran t_latch$cycle when v(latch)=$latch_level rise=1 from=${from}n"
    lappend lines "meas tran t_dout$cycle when v(dout)=$dout_high rise=1 from=${from}n"
  } else {
    lappend lines "meas tran t_latch$cycle when v(latch)=-$latch_level fall=1 from=${from}n"
    lappend lines "meas tran t_dout$cycle when v(dout)=$dout_low fall=1 from=${from}n"
  }
  lappend wanted t_latch$cycle t_dout$cycle
}
set read_from [expr {$edge + $period}]
set idle_from [expr {$edge + ($cycles - 1) * $period}]
lappend lines "meas tran q_slice_read integ i(vdd) from=${read_from}n to=[expr {$read_from + $period}]n"
lappend lines "meas tran q_slice_idle integ i(vdd) from=${idle_from}n to=[expr {$idle_from + $period}]n"
lappend wanted q_slice_read q_slice_idle
lappend lines "shell sh [file join $root scripts cpu_seconds.sh]" ".endc"
set sense [simulate sense [join $lines \n] $wanted]
puts "sense: [dict map {k v} $sense {format %.4g $v}]"

# 5. a write
# The slice's write driver writes 1 through the mux into row 0 of column 0,
# whose 16 real cells hold a checkerboard, with the word line and the write
# enables at the control block's and the decoder's times and edges.
set lines {}
lappend lines "vdd vdd 0 {vdd}" "vhalf half 0 {vdd/2}" "vlow low 0 0"
lappend lines {*}[slice_pins]
set wl_on [expr {$edge + $wl_write_rise - $wl_edge / 2}]
set wl_off [expr {$edge + $wlen_write_fall + ($wl_fall - $wlen_fall) - $wl_edge / 2}]
lappend lines "vwl0 wl0 0 [pwl 0 [list $wl_on $wl_off] $wl_edge]"
set eq [list [expr {$edge + $eq_fall - 0.1}] [expr {$edge + 7.5 + $bridge + 0.1}]]
set wen [list [expr {$edge + $wen_rise - 0.05}] [expr {$edge + 5 + $bridge + 0.3}]]
lappend lines "veq eq_line 0 [pwl 1 $eq 0.1]" "veqb eqb_line 0 [pwl 0 $eq 0.1]"
lappend lines "vwen wen_line 0 [pwl 0 $wen 0.1]" "vwenb wenb_line 0 [pwl 1 $wen 0.1]"
lappend lines "vse se_line 0 0" "vseb seb_line 0 {vdd}" "vle le_line 0 0" "vleb leb_line 0 {vdd}"
lappend lines "vrst rst_line 0 [pwl 1 [list [expr {$edge + $bridge + 0.1}]] 0.1]"
lappend lines "vrstb rstb_line 0 [pwl 0 [list [expr {$edge + $bridge + 0.1}]] 0.1]"
lappend lines "vole ole_line 0 0" "voleb oleb_line 0 {vdd}" "vd d 0 {vdd}"
lappend lines "cbl0 bl0 0 6f" "cblb0 blb0 0 6f" "cwl0 wl0 0 10f"
lappend lines {*}[column_cells wl0]
lappend lines "ecell cell 0 xr0.q xr0.qb 1"
lappend lines ".ic v(bl0)={vdd/2} v(blb0)={vdd/2} v(xslice.dl)={vdd/2} v(xslice.dlb)={vdd/2}"
lappend lines ".option reltol=1e-3" ".control" "tran 10p [expr {$edge + $period}]n"
lappend lines "meas tran t_wl when v(wl0)=$mid rise=1"
lappend lines "meas tran t_flip when v(cell)=0 rise=1"
lappend lines "meas tran q_slice_write integ i(vdd) from=${edge}n to=[expr {$edge + $period}]n"
lappend lines "shell sh [file join $root scripts cpu_seconds.sh]" ".endc"
set write [simulate write [join $lines \n] {t_wl t_flip q_slice_write}]
puts "write: [dict map {k v} $write {format %.4g $v}]"

# model parameters
set read_le [expr {$edge + $le_rise}]
set read_ole [expr {$edge + $ole_rise}]
proc after_edge {seconds cycle} {
  expr {[ns $seconds] - $::edge - $cycle * $::period}
}
dict with sense {}
set latch_full [expr {([after_edge $t_latch1 1] + [after_edge $t_latch2 2]) / 2 - $le_rise}]
set latch_quarter [expr {([after_edge $t_latch3 3] + [after_edge $t_latch4 4]) / 2 - $le_rise}]
set out_fall [expr {[after_edge $t_dout1 1] - max([after_edge $t_latch1 1], $ole_rise)}]
set out_rise [expr {[after_edge $t_dout2 2] - max([after_edge $t_latch2 2], $ole_rise)}]
# The model's windows come from the RTL on the falling edge, so its sequencer
# delay counts from there and the block delays from the bridges.
set sequencer [expr {$bridge - $launch + $ramp / 2}]
set window [expr {$launch + $sequencer}]
set parameters [dict create \
  T_SEQUENCER_NS $sequencer \
  T_SE_FALL_NS [expr {$se_fall - 2.5 - $window}] \
  T_LE_NS [expr {$le_rise - $se_fall}] \
  T_OLE_NS [expr {$ole_rise - $le_rise}] \
  T_WL_RISE_NS [expr {$wl_rise - $window}] \
  T_WL_FALL_NS [expr {$wl_fall - 2.5 - $window}] \
  I_CELL_LOW_A $cell_current_low \
  I_CELL_HIGH_A $cell_current_high \
  C_COLUMN_F $column_capacitance \
  T_LATCH_NS $latch_full \
  TAU_LATCH_NS [model::regeneration $latch_full $latch_quarter 4] \
  SPLIT_REFERENCE_V $split_full \
  T_OUT_RISE_NS $out_rise \
  T_OUT_FALL_NS $out_fall \
  T_FLIP_NS [ns [expr {[dict get $write t_flip] - [dict get $write t_wl]}]] \
  Q_READ_C [expr {-($q_read + [dict get $decoder q_decoder] + 4 * $q_slice_read)}] \
  Q_WRITE_C [expr {-($q_write + [dict get $decoder q_decoder] + 4 * [dict get $write q_slice_write])}] \
  Q_IDLE_C [expr {-($q_idle + 4 * $q_slice_idle)}] \
]
dict for {name value} $parameters {
  if {![string is double -strict $value] || $value <= 0} {
    fail "parameter $name is $value"
  }
}
set channel [open [file join $dir kersa_model_parameters.svh] w]
set items {}
dict for {name value} $parameters {
  lappend items "  .$name\([format %.6g $value]\)"
}
puts $channel [join $items ",\n"]
close $channel
puts "parameters: $parameters"

# model read in Icarus
# The sequencer's clock gate comes from the kit's cell models, read as libraries.
set rtl [glob -directory [file join $root rtl] *.sv]
set cells $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# Icarus says sorry for the models' specify paths, which only its timing checks use.
if {[catch {exec -ignorestderr iverilog -g2012 -DVDD=$vdd -DMODEL_PARAMETERS -I $dir -I [file join $root benches] -o [file join $dir model_read.vvp] \
    [file join $root benches model_read.sv] [file join $root model kersa_macro.sv] {*}$rtl \
    -l $cells/sg13g2_udp.v -l $cells/sg13g2_stdcell.v 2> [file join $dir iverilog.log]} message]} {
  fail "iverilog: $message, see [file join $dir iverilog.log]"
}
if {[catch {exec vvp -n [file join $dir model_read.vvp] > [file join $dir model_read.log] 2>@1} message]} {
  fail "model read failed: $message, see [file join $dir model_read.log]"
}
set channel [open [file join $dir model_read.log]]
set text [read $channel]
close $channel
set model [dict create]
foreach name {t_access_zero_ns t_access_one_ns se_to_dout_zero_ns se_to_dout_one_ns reads writes} {
  if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
    fail "model read printed no $name, see [file join $dir model_read.log]"
  }
  dict set model $name $value
}

# the same read on transistors
# The mc deck's path, nominal, with the SE fall of each read measured as well.
set channel [open [file join $root benches mc.sp]]
set deck [read $channel]
close $channel
set marker "let timepoints = length(time)"
if {[string first $marker $deck] < 0} {
  fail "benches/mc.sp has no line '$marker'"
}
set extra {
meas tran se_zero when v(se)=$&mid fall=1 from=31.25n
meas tran se_one when v(se)=$&mid fall=1 from=61.25n
let t_zero_ns = 1e9 * t_zero
let t_one_ns = 1e9 * t_one
let se_to_dout_zero_ns = 1e9 * (ta_zero - se_zero)
let se_to_dout_one_ns = 1e9 * (ta_one - se_one)
print t_zero_ns t_one_ns se_to_dout_zero_ns se_to_dout_one_ns
}
set deck [string map [list $marker "$extra$marker" {$ROOT} $root] $deck]
set delay "delay=[format %.4g [expr {($routed - $ramp / 2) * 1e-9}]]"
if {[regsub -line {delay=\{[^\n]*\}$} $deck $delay deck] != 1} {
  fail "benches/mc.sp has no sequencer delay to set"
}
set body [join [lrange [split $deck \n] 1 end] \n]
set body [regsub -all -line {^\.end\s*$} $body {}]
set transistor [simulate transistor $body {t_access_ns read_correct t_zero_ns t_one_ns se_to_dout_zero_ns se_to_dout_one_ns}]

# figures
set model_access [expr {max([dict get $model t_access_zero_ns], [dict get $model t_access_one_ns])}]
set transistor_access [dict get $transistor t_access_ns]
set model_se [expr {max([dict get $model se_to_dout_zero_ns], [dict get $model se_to_dout_one_ns])}]
set transistor_se [expr {max([dict get $transistor se_to_dout_zero_ns], [dict get $transistor se_to_dout_one_ns])}]
set se_error [model::worst_error_pct [list \
  [dict get $model se_to_dout_zero_ns] [dict get $transistor se_to_dout_zero_ns] \
  [dict get $model se_to_dout_one_ns] [dict get $transistor se_to_dout_one_ns]]]
set flip [expr {$window + [dict get $parameters T_WL_RISE_NS] + [dict get $parameters T_FLIP_NS]}]
puts "t_access_ns = [format %.4f $model_access]"
puts "t_access_transistor_ns = [format %.4f $transistor_access]"
puts "dout_delay_ns = [format %.4f [expr {min([dict get $transistor t_zero_ns], [dict get $transistor t_one_ns])}]]"
puts "read_correct_transistor = [dict get $transistor read_correct]"
puts "access_error_pct = [format %.3f [model::error_pct $model_access $transistor_access]]"
puts "se_to_dout_ns = [format %.4f $model_se]"
puts "se_to_dout_transistor_ns = [format %.4f $transistor_se]"
puts "se_to_dout_error_pct = [format %.3f $se_error]"
puts "write_margin_ns = [format %.4f [expr {2.5 - $flip}]]"
puts "energy_read_pj = [format %.4f [expr {1e12 * $vdd * [dict get $parameters Q_READ_C]}]]"
puts "energy_write_pj = [format %.4f [expr {1e12 * $vdd * [dict get $parameters Q_WRITE_C]}]]"
puts "energy_idle_pj = [format %.5f [expr {1e12 * $vdd * [dict get $parameters Q_IDLE_C]}]]"
puts $extracted
