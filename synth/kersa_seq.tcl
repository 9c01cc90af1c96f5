# Yosys: tcl synth/kersa_seq.tcl <source.sv> <netlist.v>
yosys -import
lassign $argv source netlist

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# cells without a SPICE subcircuit
set channel [open $cells/spice/sg13g2_stdcell.spice]
set subckts [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read $channel]]
close $channel
set channel [open $liberty]
set libcells [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} [read $channel]]
close $channel
set spice_names {}
foreach {match name} $subckts { lappend spice_names $name }
set dont_use {}
foreach {match name} $libcells {
    if {$name ni $spice_names} { lappend dont_use -dont_use $name }
}
if {[llength $libcells] == 0 || [llength $spice_names] == 0} {
    error "no cells read from $liberty or the SPICE library"
}

read_liberty -lib $liberty
read_slang $source
hierarchy -check -top kersa_seq
synth -top kersa_seq -flatten

dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

# every cell must come from the kit and no input may float
check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
