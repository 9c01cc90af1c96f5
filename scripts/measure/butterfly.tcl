#!/usr/bin/env tclsh
# Read noise margin from DC butterflies
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval butterfly {
  variable root2 [expr {sqrt(2.0)}]

  # Crossings of the rotated curves that stay within this gap (volts along
  # the diagonal) are taken as solver noise, not as a lobe edge.
  variable noise 1e-3
}

# Points of a curve turned by 45 degrees, returned as increasing u then v
proc butterfly::rotate {xs ys file} {
  variable root2
  set us {}
  set vs {}
  foreach x $xs y $ys {
    lappend us [expr {($x - $y) / $root2}]
    lappend vs [expr {($x + $y) / $root2}]
  }
  if {[lindex $us 0] > [lindex $us end]} {
    set us [lreverse $us]
    set vs [lreverse $vs]
  }
  wave::increasing $us "$file: a curve folds back in the rotated frame, its u"
  return [list $us $vs]
}

# Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC 1987
proc butterfly::margin {file vdd} {
  variable root2
  variable noise

  set data [wave::read $file]
  set sweep [wave::column $data v-sweep $file]
  set left [wave::column $data v(outl) $file]
  set right [wave::column $data v(outr) $file]
  wave::increasing $sweep "$file: v-sweep"

  # Check both ends, because a DC sweep that gives up halfway still writes
  # the rows it has.
  if {abs([lindex $sweep 0]) > 1e-3} {
    error "$file: the sweep starts at [lindex $sweep 0] V, not at 0"
  }
  if {abs([lindex $sweep end] - $vdd) > 1e-3} {
    error "$file: the sweep ends at [lindex $sweep end] V, not at the supply of $vdd V"
  }

  # Curve 1 is (x, outl(x)) and curve 2 the mirrored (outr(y), y)
  lassign [rotate $sweep $left $file] u1 v1
  lassign [rotate $right $sweep $file] u2 v2

  set low [expr {max([lindex $u1 0], [lindex $u2 0])}]
  set high [expr {min([lindex $u1 end], [lindex $u2 end])}]
  if {$low >= 0 || $high <= 0} {
    error "$file: the curves do not overlap on both sides of the diagonal"
  }
  set grid [list $low 0.0 $high]
  foreach u [concat $u1 $u2] {
    if {$u > $low && $u < $high} {
      lappend grid $u
    }
  }
  set grid [lsort -real -unique $grid]

  # Gap along each 45 degree line, positive where curve 1 lies above
  set gaps {}
  foreach u $grid {
    lappend gaps [expr {[wave::at $u1 $v1 $u] - [wave::at $u2 $v2 $u]}]
  }

  # The lobes meet at the metastable point, where the gap turns from
  # positive to negative. When one lobe has collapsed there is no such
  # point, and we split at the diagonal instead. The missing lobe then
  # comes out as minus the closest approach of the curves on its side, so a
  # collapsed cell always scores zero or below.
  set split 0.0
  set sign 0
  foreach u $grid gap $gaps {
    if {$gap > $noise} {
      set sign 1
      set upperU $u
      set upperGap $gap
    } elseif {$gap < -$noise} {
      if {$sign == 1} {
        set crossing [expr {$upperU + ($u - $upperU) * $upperGap / ($upperGap - $gap)}]
        if {![info exists metastable] || abs($crossing) < abs($metastable)} {
          set metastable $crossing
        }
      }
      set sign -1
    }
  }
  if {[info exists metastable]} {
    set split $metastable
    lappend grid $split
    lappend gaps 0.0
  }

  # Largest square of each lobe, negative for a collapsed lobe
  set upper -Inf
  set lower -Inf
  foreach u $grid gap $gaps {
    if {$u <= $split} {
      set upper [expr {max($upper, $gap)}]
    }
    if {$u >= $split} {
      set lower [expr {max($lower, -$gap)}]
    }
  }
  return [expr {min($upper, $lower) / $root2}]
}

wave::main butterfly {
  lassign [wave::options $argv {--vdd}] options files
  if {[llength $files] == 0} {
    error "usage: butterfly.tcl \[--vdd VOLTS\] FILE..."
  }
  set vdd [wave::supply [expr {[dict exists $options --vdd] ? [dict get $options --vdd] : ""}]]
  if {$vdd eq ""} {
    error "no supply: give --vdd or set SIGNOFF_VDD"
  }
  set worst Inf
  foreach file $files {
    set worst [expr {min($worst, [butterfly::margin $file $vdd])}]
  }
  list rnm_mv [expr {1e3 * $worst}]
}
