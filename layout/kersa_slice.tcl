# KERSA output-bit slice, in um

# Gates connect upwards and drains and sources downwards, on Metal2 stubs to
# Metal3 tracks between the rows. Metal4 carries the nets that span rows and
# Metal5 the control lines from the far side.

# Start from an empty cell: Magic would otherwise read the last build and draw over it.
file delete -force kersa_slice.mag
drc off
load kersa_slice
snap internal

# drawing primitives
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc hw {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - 0.15}] [expr {$y - $h}] [expr {max($x1,$x2) + 0.15}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - 0.15}] [expr {$x + $h}] [expr {max($y1,$y2) + 0.15}]
}
proc cut {n x y} { rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Via stack from metal lo to metal hi. Pads between meet the minimum metal areas.
proc stack {x y lo hi {m2w 0.3} {dy 0}} {
    for {set n $lo} {$n < $hi} {incr n} {
        cut $n $x $y
        if {$n > $lo} {
            set w [expr {$n == 2 ? $m2w : ($n == 4 ? 0.2 : 0.3)}]
            set h [expr {0.16 / $w}]
            rect metal$n [expr {$x - $w/2}] [expr {$y + $dy - $h/2}] [expr {$x + $w/2}] [expr {$y + $dy + $h/2}]
        }
    }
}

# Devices. T(name,L|R|G) hold the left and right diffusion terminals and the
# gate pad as {x y}; the diffusion centre is placed at (x, y).
array set T {}
array set cells {}
proc dev {name model w l x y {contacts top}} {
    global T cells
    set key [list $model $w $l $contacts]
    set opts [expr {$contacts eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {![info exists cells($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sg13g2::sg13_lv_$model gen w $w l $l nf 1 {*}$opts viasrc 0 viadrn 0 viagate 0
        select cell gen
        set cells($key) [instance list celldef gen]
        delete
    }
    set bone [expr {$w < 0.3}]
    set shift [expr {$bone ? 0.1 : 0.095}]
    set oy [expr {$contacts eq "top" ? $y + $shift : $y - $shift}]
    box [um $x] [um $oy] [um $x] [um $oy]
    getcell $cells($key) child 0 0 parent [um $x] [um $oy]
    identify $name
    select clear
    set xs [expr {$l / 2.0 + ($bone ? 0.22 : 0.19)}]
    set half [expr {$bone ? 0.08 : $w / 2.0 - 0.07}]
    set pad [expr {$bone ? 0.305 : $w / 2.0 + 0.22}]
    set T($name,L) [list [expr {$x - $xs}] $y]
    set T($name,R) [list [expr {$x + $xs}] $y]
    set T($name,G) [list $x [expr {$contacts eq "top" ? $y + $pad : $y - $pad}]]
    set T($name,half) $half
    set T($name,gw) [expr {max(0.13, $l / 2.0 - 0.02)}]
}
proc tx {name side} { global T; return [lindex $T($name,$side) 0] }

# Source or drain down to level yv in Metal1, then a via to Metal2
proc drop {name side yv {via 1}} {
    global T
    lassign $T($name,$side) x y
    rect metal1 [expr {$x - 0.13}] [expr {$y - $T($name,half)}] [expr {$x + 0.13}] [expr {$yv - 0.15}]
    if {$via} { cut 1 $x $yv }
    return $x
}
# Source or drain to Metal2 in the middle of its strip
proc mid {name side} { global T; lassign $T($name,$side) x y; cut 1 $x $y; return $x }

# Gate pad grown upwards for a via; returns the via height
proc gate {name} {
    global T
    lassign $T($name,G) x y
    set gw $T($name,gw)
    rect metal1 [expr {$x - $gw}] [expr {$y - 0.08}] [expr {$x + $gw}] [expr {$y + 0.27}]
    cut 1 $x [expr {$y + 0.12}]
    return [expr {$y + 0.12}]
}
# Gate up to a Metal3 track
proc gup {name yt} {
    global T
    set yg [gate $name]
    set x [lindex $T($name,G) 0]
    vw metal2 $x $yg $yt 0.26
    cut 2 $x $yt
    return $x
}
# Drain or source down to a Metal3 track
proc sdown {name side yv yt} {
    set x [drop $name $side $yv]
    vw metal2 $x $yv $yt 0.26
    cut 2 $x $yt
    return $x
}

# Dummy: gate, drain and source shorted on Metal1 and taken to the rail
proc dummy {name model w l x y yr} {
    global T
    dev $name $model $w $l $x $y
    set xl [tx $name L]
    set xr [tx $name R]
    set top [expr {$y + $w / 2.0}]
    rect metal1 [expr {$xl - 0.13}] [expr {$top - 0.2}] [expr {$xr + 0.13}] [expr {$top + 0.30}]
    foreach side {L R} { drop $name $side $yr 0 }
}

# Rails with substrate or well taps, tied to the edge straps in Metal5
set width 12.8
set xvss 0.35
set xvdd 12.45
proc rail {net yr {x1 0.8} {x2 12.0} {tie 1}} {
    global xvss xvdd
    set tap [expr {$net eq "VSS" ? "ptap" : "ntap"}]
    rect $tap $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
    rect ${tap}c [expr {$x1 + 0.07}] [expr {$yr - 0.08}] [expr {$x2 - 0.07}] [expr {$yr + 0.08}]
    if {$net eq "VSS"} {
        rect metal1 [expr {$tie ? 0.15 : $x1}] [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
        if {$tie} { stack $xvss $yr 1 5 }
    } else {
        rect metal1 $x1 [expr {$yr - 0.15}] [expr {$tie ? 12.65 : $x2}] [expr {$yr + 0.15}]
        if {$tie} { stack $xvdd $yr 1 5 }
    }
}

# Control line taps: Metal5 line at x down to a Metal3 track at y
proc tap {x y} { stack $x $y 3 5 }

# Via1 on a gate bar, which is narrower than the via
proc barcut {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    cut 1 $x $y
}
proc pad3 {x y} { rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] }

# Metal5 control lines, placed clear of the Metal4 spines over the sense amplifier
array set line {
    CS0 1.35 CSB0 1.85 LE 2.3 RST 2.75 VREF 3.2 OLE 3.65 SE 4.1 CS1 4.55 CSB1 5.05
    WEN 5.95 EQ 6.4 WENB 6.85 CS2 7.75 CSB2 8.25 SEB 8.7 OLEB 9.15 EQB 9.6
    RSTB 10.05 LEB 10.5 CS3 10.95 CSB3 11.45 D 11.9
}
array set top {}
proc ctl {net x y} {
    global line top
    tap $line($net) $y
    if {![info exists top($net)] || $y > $top($net)} { set top($net) $y }
}

set xc 6.4
set pitch 3.2

# ---------------------------------------------------------------- dout
# clear pairs, row DOC
set yc 1.6
set yv 1.15
rail VSS 0.55
dev mcb nmos 0.15 1.0 3.22 $yc
dev mca nmos 0.15 1.0 4.66 $yc
dev mda nmos 0.15 1.0 8.14 $yc
dev mdb nmos 0.15 1.0 9.58 $yc
foreach d {mcb} { drop $d L 0.55 0 }
foreach d {mdb} { drop $d R 0.55 0 }
drop mca R $yv
stack 5.38 $yv 1 4
drop mda L $yv
stack 7.42 $yv 1 4
foreach x {3.94 8.86} { rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.38}] [expr {$x + 0.13}] [expr {$yc + 0.08}] }
set yoleb1 2.6
set yleb1 3.1
foreach d {mcb mdb} { gup $d $yoleb1 }
foreach d {mca mda} { gup $d $yleb1 }
hw metal3 $yoleb1 3.22 9.58
hw metal3 $yleb1 4.66 10.5
ctl OLEB 0 $yoleb1
ctl LEB 0 $yleb1

# first inverters, pass gates and keepers, row DON
set yc 4.55
set yv 3.75
rail VSS 3.15
dev mkxn nmos 0.15 0.5 3.85 $yc
dev mtxn nmos 1.0 0.13 5.125 $yc
dev man nmos 1.0 0.13 5.635 $yc
dev maf nmos 1.0 0.13 6.145 $yc
dev mbf nmos 1.0 0.13 6.655 $yc
dev mbn nmos 1.0 0.13 7.165 $yc
dev mtyn nmos 1.0 0.13 7.675 $yc
dev mkyn nmos 0.15 0.5 8.95 $yc
dev mon nmos 1.0 0.13 11.2 $yc
foreach {d s} {mkxn L maf R mkyn R mon R} { drop $d $s 3.15 0 }
drop mkxn R $yv 0
drop mtxn L $yv 0
rect metal1 4.19 [expr {$yv - 0.15}] 5.0 [expr {$yv + 0.15}]
stack 4.32 $yv 1 4
drop mtxn R $yv
stack 5.38 $yv 1 4
drop mtyn L $yv
stack 7.42 $yv 1 4
drop mtyn R $yv 0
drop mkyn L $yv 0
rect metal1 7.8 [expr {$yv - 0.15}] 8.61 [expr {$yv + 0.15}]
stack 8.48 $yv 1 4
drop mon L $yv
stack 10.945 $yv 1 4

set yle1 5.8
set yole 6.3
set ysp1 6.8
set yx1 7.3
set yxb1 7.8
gup mkxn $yxb1
foreach d {mtxn mtyn} { gup $d $yole }
gup man $ysp1
gup mbn $ysp1
foreach d {maf mbf} { gup $d $yle1 }
foreach d {mkyn mon} { gup $d $yx1 }
hw metal3 $yle1 2.3 6.655
hw metal3 $yole 3.65 7.675
hw metal3 $ysp1 5.635 6.06 0.26
hw metal3 $ysp1 6.74 7.165 0.26
hw metal3 $yx1 4.32 11.2
hw metal3 $yxb1 2.8 8.48
ctl LE 0 $yle1
ctl OLE 0 $yole

# second half of the first inverters and pass gates, row DOP
set yc 9.75
set yv 8.45
rail VDD 7.85
dev mkxp pmos 0.15 0.5 3.38 $yc
dev mtxp pmos 1.0 0.13 4.615 $yc
dev map pmos 2.0 0.13 5.635 $yc
dev mah pmos 2.0 0.13 6.145 $yc
dev mbh pmos 2.0 0.13 6.655 $yc
dev mbp pmos 2.0 0.13 7.165 $yc
dev mtyp pmos 1.0 0.13 8.185 $yc
dev mkyp pmos 0.15 0.5 9.42 $yc
dev mop pmos 2.0 0.13 11.2 $yc
foreach {d s} {mkxp L mah R mkyp R mop R} { drop $d $s 7.85 0 }
drop mkxp R $yv 0
drop mtxp L $yv 0
rect metal1 3.72 [expr {$yv - 0.15}] 4.49 [expr {$yv + 0.15}]
cut 1 4.32 $yv
vw metal2 4.32 $yv $yx1 0.26
cut 2 4.32 $yx1
drop mtxp R $yv 0
drop map L $yv
rect metal1 4.74 [expr {$yv - 0.15}] 5.51 [expr {$yv + 0.15}]
stack 5.38 $yv 1 4
drop mbp R $yv
drop mtyp L $yv 0
rect metal1 7.29 [expr {$yv - 0.15}] 8.06 [expr {$yv + 0.15}]
stack 7.42 $yv 1 4
drop mtyp R $yv 0
drop mkyp L $yv 0
rect metal1 8.31 [expr {$yv - 0.15}] 9.08 [expr {$yv + 0.15}]
cut 1 8.48 $yv
vw metal2 8.48 $yv $yxb1 0.26
cut 2 8.48 $yxb1
drop mop L $yv
stack 10.945 $yv 1 4

set yleb2 11.6
set yoleb2 12.1
set ysp2 12.6
set yx2 13.1
set yxb2 13.6
gup mkxp $yxb2
foreach d {mtxp mtyp} { gup $d $yoleb2 }
gup map $ysp2
gup mbp $ysp2
foreach d {mah mbh} { gup $d $yleb2 }
foreach d {mkyp mop} { gup $d $yx2 }
hw metal3 $yleb2 6.145 10.5
hw metal3 $yoleb2 4.615 9.15
hw metal3 $ysp2 5.635 6.06 0.26
hw metal3 $ysp2 6.74 7.165 0.26
hw metal3 $yx2 9.42 11.2
hw metal3 $yxb2 2.8 3.38
ctl LEB 0 $yleb2
ctl OLEB 0 $yoleb2

# dout nodes that span rows
vw metal4 4.32 3.75 $yx1
vw metal4 8.48 3.75 $yxb1
vw metal4 10.0 $yx1 $yx2
vw metal4 2.8 $yxb1 $yxb2
foreach {x y} [list 4.32 $yx1 8.48 $yxb1 10.0 $yx1 10.0 $yx2 2.8 $yxb1 2.8 $yxb2] { cut 3 $x $y }
vw metal4 5.38 1.15 8.45
vw metal4 7.42 1.15 8.45
vw metal4 10.945 0.15 8.45
set ydout 0.3

# ---------------------------------------------------------------- sense amplifier
# head switch, row SAHD
set yc 15.5
rail VDD 13.6
dev mhda pmos 2.0 0.13 6.145 $yc
dev mhdb pmos 2.0 0.13 6.655 $yc
drop mhda L 13.6 0
drop mhdb R 13.6 0
set ybar [lindex $T(mhda,G) 1]
rect metal1 6.015 [expr {$ybar - 0.08}] 10.6 [expr {$ybar + 0.08}]
barcut 10.5 $ybar
stack 10.5 $ybar 1 5
ctl LEB 0 $ybar
mid mhda R

# latch PMOS, row SALP
set yc 18.8
set yr 17.17
rail VDD $yr
dummy dlp0 pmos 2.0 0.3 4.85 $yc $yr
dev mlp1 pmos 2.0 0.3 6.06 $yc
dev mlp2 pmos 2.0 0.3 6.74 $yc bot
dummy dlp1 pmos 2.0 0.3 7.95 $yc $yr

# Cross-coupled gates close on Metal1: MLP1 above the row, MLP2 below it.
proc crosscouple {a b yc w} {
    global T
    lassign $T($a,G) xa ya
    lassign $T($b,G) xb yb
    set xsn [tx $b R]
    set xsp [tx $a L]
    rect metal1 [expr {$xa - 0.13}] [expr {$ya - 0.08}] [expr {$xsn + 0.13}] [expr {$ya + 0.08}]
    rect metal1 [expr {$xsn - 0.13}] [expr {$yc + $w/2 - 0.2}] [expr {$xsn + 0.13}] [expr {$ya + 0.08}]
    rect metal1 [expr {$xsp - 0.13}] [expr {$yb - 0.08}] [expr {$xb + 0.13}] [expr {$yb + 0.08}]
    rect metal1 [expr {$xsp - 0.13}] [expr {$yb - 0.08}] [expr {$xsp + 0.13}] [expr {$yc - $w/2 + 0.2}]
}
crosscouple mlp1 mlp2 $yc 2.0
foreach {x to} {5.72 6.06 7.08 6.74} {
    stack $x $yc 1 3
    hw metal3 $yc $x $to 0.26
    cut 3 $to $yc
}
mid mlp1 R
vw metal2 6.4 15.5 $yc

# Input switch rows: SP and SN join the reset switch on Metal1, and DL and
# DLB jog on Metal3 to their spines.
proc inputs {yc} {
    foreach {x to} {4.87 5.38 7.93 7.42} {
        stack $x $yc 1 3
        hw metal3 $yc $x $to 0.26
        cut 3 $to $yc
    }
    rect metal1 5.42 [expr {$yc - 0.13}] 6.19 [expr {$yc + 0.13}]
    rect metal1 6.61 [expr {$yc - 0.13}] 7.38 [expr {$yc + 0.13}]
    foreach x {6.06 6.74} { stack $x $yc 1 4 0.3 -0.15 }
}

# input switches PMOS, row SAIP
set yc 22.4
set yr 20.5
rail VDD $yr
dummy dip0 pmos 2.0 0.3 4.0 $yc $yr
dev mip1 pmos 2.0 0.3 5.21 $yc
dev mrp pmos 1.0 0.3 6.4 $yc
dev mip2 pmos 2.0 0.3 7.59 $yc
dummy dip1 pmos 2.0 0.3 8.8 $yc $yr
inputs $yc
set yseb 24.3
set yrstb 24.8
gup mip1 $yseb
gup mip2 $yseb
gup mrp $yrstb
hw metal3 $yseb 5.21 8.7
hw metal3 $yrstb 6.4 10.05
ctl SEB 0 $yseb
ctl RSTB 0 $yrstb

# input switches NMOS, row SAIN
set yc 25.6
set yr 24.35
rail VSS $yr
dummy din0 nmos 1.0 0.3 4.0 $yc $yr
dev min1 nmos 1.0 0.3 5.21 $yc
dev mrn nmos 0.5 0.3 6.4 $yc
dev min2 nmos 1.0 0.3 7.59 $yc
dummy din1 nmos 1.0 0.3 8.8 $yc $yr
inputs $yc
set yse 26.9
set yrst 27.4
gup min1 $yse
gup min2 $yse
gup mrn $yrst
hw metal3 $yse 4.1 7.59
hw metal3 $yrst 2.75 6.4
ctl SE 0 $yse
ctl RST 0 $yrst

# latch NMOS, row SALN
set yc 28.8
set yr 27.17
rail VSS $yr
dummy dln0 nmos 2.0 0.3 4.85 $yc $yr
dev mln1 nmos 2.0 0.3 6.06 $yc
dev mln2 nmos 2.0 0.3 6.74 $yc bot
dummy dln1 nmos 2.0 0.3 7.95 $yc $yr
crosscouple mln1 mln2 $yc 2.0
foreach {x to} {5.72 6.06 7.08 6.74} {
    stack $x $yc 1 3
    hw metal3 $yc $x $to 0.26
    cut 3 $to $yc
}
mid mln1 R
set ysaln $yc

# foot switch, row SAFT
set yc 32.4
set yr 30.5
rail VSS $yr
dev mfta nmos 2.0 0.13 6.145 $yc
dev mftb nmos 2.0 0.13 6.655 $yc
drop mfta L $yr 0
drop mftb R $yr 0
mid mfta R
vw metal2 6.4 $ysaln $yc
set yle2 34.2
gup mfta $yle2
gup mftb $yle2
hw metal3 $yle2 2.3 6.655
ctl LE 0 $yle2

# sense latch nodes
vw metal4 6.06 $ysp1 $ysaln
vw metal4 6.74 $ysp1 $ysaln
foreach y [list $ysp1 $ysp2] { cut 3 6.06 $y; cut 3 6.74 $y }

# ---------------------------------------------------------------- write driver
# NMOS legs, the DL equalizer NMOS and the data inverter, row WDN
set yc 36.3
set yv 35.0
rail VSS 34.4
dev mln1w nmos 2.0 0.13 4.615 $yc
dev mln2w nmos 2.0 0.13 5.125 $yc
dev men nmos 0.5 0.5 6.4 $yc
dev mrn2w nmos 2.0 0.13 7.675 $yc
dev mrn1w nmos 2.0 0.13 8.185 $yc
dev minw nmos 0.3 0.13 10.8 $yc
foreach {d s} {mln1w L mrn1w R minw R} { drop $d $s 34.4 0 }
foreach {d s} {mln2w R men L} { drop $d $s $yv 0 }
rect metal1 5.25 [expr {$yv - 0.15}] 6.09 [expr {$yv + 0.15}]
stack 5.38 $yv 1 4
foreach {d s} {men R mrn2w L} { drop $d $s $yv 0 }
rect metal1 6.71 [expr {$yv - 0.15}] 7.55 [expr {$yv + 0.15}]
stack 7.42 $yv 1 4
drop minw L $yv 0
stack 10.545 $yv 1 4
set ydb1 38.1
set ywen 38.6
set yeqw 39.1
set yd1 39.6
gup mln1w $ydb1
foreach d {mln2w mrn2w} { gup $d $ywen }
gup men $yeqw
foreach d {mrn1w minw} { gup $d $yd1 }
hw metal3 $ydb1 4.0 10.545
hw metal3 $ywen 5.125 7.675
hw metal3 $yd1 8.185 11.9
pad3 6.4 $yeqw
ctl WEN 0 $ywen
ctl EQ 0 $yeqw
ctl D 0 $yd1

# PMOS legs, the DL equalizer PMOS and the data inverter, row WDP
set yc 42.6
set yv 40.3
rail VDD 39.7
dev mlp1w pmos 4.0 0.13 4.615 $yc
dev mlp2w pmos 4.0 0.13 5.125 $yc
dev mep pmos 1.0 0.5 6.4 $yc
dev mrp2w pmos 4.0 0.13 7.675 $yc
dev mrp1w pmos 4.0 0.13 8.185 $yc
dev mipw pmos 0.6 0.13 10.8 $yc
foreach {d s} {mlp1w L mrp1w R mipw R} { drop $d $s 39.7 0 }
foreach {d s} {mlp2w R mep L} { drop $d $s $yv 0 }
rect metal1 5.25 [expr {$yv - 0.15}] 6.09 [expr {$yv + 0.15}]
stack 5.38 $yv 1 4
foreach {d s} {mep R mrp2w L} { drop $d $s $yv 0 }
rect metal1 6.71 [expr {$yv - 0.15}] 7.55 [expr {$yv + 0.15}]
stack 7.42 $yv 1 4
drop mipw L $yv 0
stack 10.545 $yv 1 4
vw metal4 10.545 35.0 $yv
cut 3 10.545 $ydb1
set ydb2 45.6
set ywenb 46.1
set yeqb 46.6
set yd2 47.1
gup mlp1w $ydb2
foreach d {mlp2w mrp2w} { gup $d $ywenb }
gup mep $yeqb
foreach d {mrp1w mipw} { gup $d $yd2 }
hw metal3 $ydb2 4.0 4.615
hw metal3 $ywenb 5.125 7.675
hw metal3 $yeqb 6.4 9.6
hw metal3 $yd2 8.185 11.9
vw metal4 4.0 $ydb1 $ydb2
cut 3 4.0 $ydb1
cut 3 4.0 $ydb2
ctl WENB 0 $ywenb
ctl EQB 0 $yeqb
ctl D 0 $yd2

# ---------------------------------------------------------------- column mux
set ydlb 47.7
set ydl 48.2
set ymuxp 50.0
set ymuxn 53.1
# The bitlines and DL0 and DLB3 pass the slice's edges here, so these rails
# reach the straps through the write driver's VDD rail and a Metal3 jog.
rail VDD 48.5 0.8 12.0 0
rect metal1 12.45 39.7 12.65 48.5
rail VSS 51.75 0.8 12.0 0
stack 3.2 51.75 1 3
hw metal3 51.75 0.35 3.2
stack 0.35 51.75 3 5
for {set i 0} {$i < 4} {incr i} {
    set c [expr {1.6 + $pitch * $i}]
    dev mtp$i pmos 2.0 0.3 [expr {$c - 0.78}] $ymuxp
    dev mbp$i pmos 2.0 0.3 [expr {$c + 0.78}] $ymuxp
    dev mtn$i nmos 1.0 0.3 [expr {$c - 0.78}] $ymuxn
    dev mbn$i nmos 1.0 0.3 [expr {$c + 0.78}] $ymuxn
    foreach d [list mtp$i mbp$i mtn$i mbn$i] { mid $d L; mid $d R }
    vw metal2 [expr {$c - 1.12}] $ydl $ymuxn
    cut 2 [expr {$c - 1.12}] $ydl
    vw metal2 [expr {$c + 1.12}] $ydlb $ymuxn
    cut 2 [expr {$c + 1.12}] $ydlb

    # select gates joined on Metal1, then a Metal3 jog to the control line
    foreach {row d net dx} [list p mtp CSB$i 0.25 n mtn CS$i -0.25] {
        set yb [lindex $T($d$i,G) 1]
        rect metal1 [expr {$c - 0.91}] [expr {$yb - 0.08}] [expr {$c + 0.91}] [expr {$yb + 0.08}]
        barcut $c $yb
        rect metal2 [expr {$c - 0.1}] [expr {$yb - 0.36}] [expr {$c + 0.1}] [expr {$yb + 0.36}]
        cut 2 $c $yb
        hw metal3 $yb $c [expr {$c + $dx}] 0.3
        ctl $net 0 $yb
    }
}
hw metal3 $ydl 0.48 10.08
hw metal3 $ydlb 2.22 12.32
vw metal4 5.38 $ydl 22.4
vw metal4 7.42 $ydlb 22.4
cut 3 5.38 $ydl
cut 3 7.42 $ydlb

# ---------------------------------------------------------------- equalizers
set ybl0 $ymuxp
set yeqn 55.6
set yeqp 57.9
set yvref 54.3
for {set i 0} {$i < 4} {incr i} {
    set c [expr {1.6 + $pitch * $i}]
    dev mrl$i nmos 1.0 0.5 [expr {$c - 0.88}] $yeqn
    dev msn$i nmos 1.0 0.5 $c $yeqn
    dev mrr$i nmos 1.0 0.5 [expr {$c + 0.88}] $yeqn
    dev msp$i pmos 2.0 0.5 $c $yeqp
    foreach d [list msn$i msp$i] { mid $d L; mid $d R }
    sdown mrl$i L 54.8 $yvref
    sdown mrr$i R 54.8 $yvref
    vw metal2 [expr {$c - 0.44}] $ybl0 60.2
    vw metal2 [expr {$c + 0.44}] $ybl0 60.2
}
hw metal3 $yvref 0.28 12.52
ctl VREF 0 $yvref
foreach {d net x} {msn EQ 6.4 msp EQB 9.6} {
    set yb [lindex $T(${d}0,G) 1]
    rect metal1 0.5 [expr {$yb - 0.08}] 12.3 [expr {$yb + 0.08}]
    barcut $x $yb
    rect metal2 [expr {$x - 0.1}] [expr {$yb - 0.36}] [expr {$x + 0.1}] [expr {$yb + 0.36}]
    cut 2 $x $yb
    rect metal3 [expr {$x - 0.15}] [expr {$yb - 0.25}] [expr {$x + 0.15}] [expr {$yb + 0.25}]
    ctl $net 0 $yb
}
rail VDD 59.65 0.8 12.0
set height 60.35

# ---------------------------------------------------------------- wells
rect nwell 0 7.3 $width 23.75
rect nwell 0 39.2 $width 51.31
rect nwell 0 56.45 $width $height

# ---------------------------------------------------------------- control lines and power straps
foreach net [array names top] {
    vw metal5 $line($net) 0.15 $top($net)
}
rect metal5 0.15 0 0.55 $height
rect metal5 12.25 0 12.65 $height

# ---------------------------------------------------------------- labels
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
for {set i 0} {$i < 4} {incr i} {
    set c [expr {1.6 + $pitch * $i}]
    pin BL$i metal2 [expr {$c - 0.44}] [expr {$height - 0.3}]
    pin BLB$i metal2 [expr {$c + 0.44}] [expr {$height - 0.3}]
}
foreach net [lsort [array names top]] { pin $net metal5 $line($net) 0.3 }
pin DOUT metal4 10.945 $ydout
pin VDD metal5 12.45 0.3
pin VSS metal5 0.35 0.3
pin DL metal4 5.38 30.0
pin DLB metal4 7.42 30.0
pin SP metal4 6.06 20.6
pin SN metal4 6.74 20.6

save kersa_slice
gds write kersa_slice.gds
puts "slice: $width x $height um"
quit -noprompt
