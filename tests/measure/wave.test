# wrdata reader
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $measure::scripts wave.tcl]

# Exact contents, which makeFile would end with a newline
proc rawFile {name text} {
  set file [makeFile "" $name]
  set channel [open $file w]
  puts -nonewline $channel $text
  close $channel
  return $file
}

# ngspice output
test wave-1 {single-scale ngspice file, V(OUT) one time constant after the step} -body {
  set data [wave::read [file join $measure::cases rc_step_single.dat]]
  set time [wave::column $data time rc]
  set out [wave::column $data v(out) rc]
  format %.2f [wave::at $time $out 2.001e-9]
} -result 0.63

test wave-2 {paired ngspice file reads the same as the single-scale one} -body {
  set single [wave::read [file join $measure::cases rc_step_single.dat]]
  set pairs [wave::read [file join $measure::cases rc_step_pairs.dat]]
  list [dict keys $pairs] [expr {$single eq $pairs}]
} -result {{time v(in) v(out)} 1}

test wave-3 {column names are found in either case} -body {
  set data [wave::read [file join $measure::cases rc_step_single.dat]]
  llength [wave::column $data V(OUT) rc]
} -result 63

# Written here
test wave-24 {quoted and capital names as ngspice writes them} -body {
  set file [rawFile quoted.dat " time \"v(eq)\" V(BL)\n 0 1 2\n 1 3 4\n"]
  dict keys [wave::read $file]
} -result {time v(eq) v(bl)}

test wave-4 {values come back in their columns} -body {
  set file [measure::wave four.dat {time v(a) v(b)} {{0 1 -2} {1e-9 3 4.5e-3}}]
  wave::read $file
} -result {time {0.0 1e-9} v(a) {1.0 3.0} v(b) {-2.0 0.0045}}

test wave-5 {pairs with a scale that differs from the first fail} -body {
  set file [rawFile skew.dat "time v(a) time v(b)\n0 1 0 2\n1 1 2 2\n"]
  wave::read $file
} -returnCodes error -match glob -result {*scale in column 3 differs*}

test wave-6 {pairs with an odd column count fail} -body {
  set file [rawFile odd.dat "time v(a) time\n0 1 0\n1 1 1\n"]
  wave::read $file
} -returnCodes error -match glob -result {*3 columns do not make*pairs*}

test wave-7 {a row with a missing field fails} -body {
  set file [rawFile short.dat "time v(a) v(b)\n0 1 2\n1 1\n2 1 2\n"]
  wave::read $file
} -returnCodes error -match glob -result {*line 3: 2 fields where the header has 3*}

test wave-8 {an empty file fails} -body {
  wave::read [rawFile empty.dat ""]
} -returnCodes error -match glob -result {*no header line*}

test wave-9 {a file of blank lines fails} -body {
  wave::read [rawFile blank.dat "\n  \n\n"]
} -returnCodes error -match glob -result {*no header line*}

test wave-10 {a header without data fails} -body {
  wave::read [rawFile header.dat "time v(a)\n"]
} -returnCodes error -match glob -result {*0 data rows*}

test wave-11 {a single data row fails} -body {
  wave::read [rawFile one.dat "time v(a)\n0 1\n"]
} -returnCodes error -match glob -result {*1 data rows*}

test wave-12 {nan, inf and stray words fail} -body {
  set messages {}
  foreach token {nan -inf 1.0.0 abc 0x1 1e400} {
    set file [rawFile token.dat "time v(a)\n0 1\n1 $token\n"]
    if {[catch {wave::read $file} message]} {
      lappend messages [string match "*'$token' is not a number*" $message]
    } else {
      lappend messages passed
    }
  }
  set messages
} -result {1 1 1 1 1 1}

test wave-13 {a file without vector names fails} -body {
  wave::read [rawFile bare.dat "0 1\n1 2\n"]
} -returnCodes error -match glob -result {*first line holds numbers*wr_vecnames*}

test wave-14 {a column written twice fails} -body {
  wave::read [rawFile twice.dat "time v(a) v(A)\n0 1 1\n1 2 2\n"]
} -returnCodes error -match glob -result {*v(a) appears twice*}

test wave-15 {a missing file fails} -body {
  wave::read [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {cannot read *absent.dat*}

test wave-16 {a missing column fails and names the ones found} -body {
  set data [wave::read [file join $measure::cases rc_step_single.dat]]
  wave::column $data v(q) rc
} -returnCodes error -result {rc: no column v(q) (found time, v(in), v(out))}

test wave-17 {relative names are taken from SIGNOFF_DIR} -setup {
  set saved [array get ::env SIGNOFF_DIR]
  set ::env(SIGNOFF_DIR) [temporaryDirectory]
  rawFile relative.dat "time v(a)\n0 1\n1 2\n"
} -body {
  dict get [wave::read relative.dat] v(a)
} -cleanup {
  unset ::env(SIGNOFF_DIR)
  array set ::env $saved
} -result {1.0 2.0}

# Interpolation and helpers
test wave-18 {interpolation between samples and at both ends} -body {
  set scale {0 1 3}
  set values {0 10 -10}
  list [wave::at $scale $values 0.25] [wave::at $scale $values 2] \
      [wave::at $scale $values 0] [wave::at $scale $values 3]
} -result {2.5 0.0 0.0 -10.0}

test wave-19 {interpolation outside the scale fails} -body {
  wave::at {0 1} {0 1} 1.5
} -returnCodes error -match glob -result {*outside*}

test wave-20 {a scale that stalls fails} -body {
  wave::increasing {0 1 1 2} time
} -returnCodes error -result {time does not increase at 1}

test wave-21 {node names in every spelling} -body {
  list [wave::vector Q] [wave::vector v(x1.QB)] [catch {wave::vector "a b"}] [catch {wave::vector ""}]
} -result {v(q) v(x1.qb) 1 1}

test wave-22 {supply from the command line, then from SIGNOFF_VDD} -setup {
  set saved [array get ::env SIGNOFF_VDD]
  set ::env(SIGNOFF_VDD) 1.08
} -body {
  list [wave::supply 1.32] [wave::supply ""] [catch {wave::supply -1.2}] [catch {wave::supply nan}]
} -cleanup {
  unset ::env(SIGNOFF_VDD)
  array set ::env $saved
} -result {1.32 1.08 1 1}

test wave-23 {options split from files, unknown or repeated ones fail} -body {
  list [wave::options {a --vdd 1.2 b} {--vdd}] [catch {wave::options {--x 1} {--vdd}}] \
      [catch {wave::options {--vdd 1 --vdd 2} {--vdd}}] [catch {wave::options {--vdd} {--vdd}}]
} -result {{{--vdd 1.2} {a b}} 1 1 1}

measure::finish
