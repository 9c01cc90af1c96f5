# Extraction or schematic of a cell in a netlist
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set leaf {.subckt kersa_eq BL BLB EQ EQB VREF VDD VSS
XMSN BL EQ BLB VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
}

# Known answers
test extracted-1 {a flat body of kit devices and capacitors is an extraction} -body {
  set file [makeFile "* kersa_slice\n.subckt kersa_slice BL BLB EQ VDD VSS\nX0 BL EQ BLB VSS sg13_lv_nmos ad=0.2p w=1u l=0.5u\nC0 BL VSS 1.2f\n.ends\n$leaf" flat.spice]
  measure::figure [measure::run extracted.tcl $file kersa_slice] slice_extracted
} -result 1

test extracted-2 {a body that instantiates a leaf cell is the schematic} -body {
  set file [makeFile "$leaf.subckt kersa_slice BL BLB EQ VDD VSS\nXeq0 BL BLB EQ EQB VREF VDD VSS kersa_eq\nCSP SP VSS 2f\n.ends\n" hierarchy.spice]
  measure::figure [measure::run extracted.tcl $file kersa_slice] slice_extracted
} -result 0

test extracted-3 {an instance whose cell name stands on a continuation line counts} -body {
  set file [makeFile ".subckt kersa_slice BL BLB EQ VDD VSS\nX0 BL EQ BLB VSS sg13_lv_nmos w=1u l=0.5u\nXeq0 BL BLB EQ EQB\n+ VREF VDD VSS kersa_eq\n.ends\n$leaf" continued.spice]
  measure::figure [measure::run extracted.tcl $file kersa_slice] slice_extracted
} -result 0

test extracted-4 {names are matched without regard to case} -body {
  set file [makeFile ".SUBCKT KERSA_SLICE BL BLB EQ VDD VSS\nXEQ0 BL BLB EQ EQB VREF VDD VSS KERSA_EQ\n.ENDS\n[string toupper $leaf]" upper.spice]
  measure::figure [measure::run extracted.tcl $file kersa_slice] slice_extracted
} -result 0

# Bad input
test extracted-5 {a netlist without the cell fails} -body {
  set file [makeFile $leaf nocell.spice]
  measure::fails [measure::run extracted.tcl $file kersa_slice] {*no subcircuit kersa_slice*}
} -result ok

test extracted-6 {an empty cell fails} -body {
  set file [makeFile ".subckt kersa_slice BL BLB\n* nothing drawn\n.ends\n" empty.spice]
  measure::fails [measure::run extracted.tcl $file kersa_slice] {*kersa_slice is empty*}
} -result ok

test extracted-7 {a cell defined twice fails} -body {
  set file [makeFile ".subckt kersa_slice A\nR1 A 0 1k\n.ends\n.subckt kersa_slice A\nR1 A 0 1k\n.ends\n" twice.spice]
  measure::fails [measure::run extracted.tcl $file kersa_slice] {*defined twice*}
} -result ok

test extracted-10 {a leaf defined twice does not matter} -body {
  set file [makeFile "$leaf$leaf.subckt kersa_slice BL BLB EQ VDD VSS\nXeq0 BL BLB EQ EQB VREF VDD VSS kersa_eq\n.ends\n" leaftwice.spice]
  measure::figure [measure::run extracted.tcl $file kersa_slice] slice_extracted
} -result 0

test extracted-8 {a missing file fails} -body {
  measure::fails [measure::run extracted.tcl [file join [temporaryDirectory] absent.spice] kersa_slice] {*cannot read*}
} -result ok

test extracted-9 {a missing argument fails} -body {
  set file [makeFile $leaf onearg.spice]
  measure::fails [measure::run extracted.tcl $file] {*usage*}
} -result ok

measure::finish
