package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. kits load.tcl]

set tiny_path tests/cases/rodnic/tiny.tcl
set tiny [kits::load_file $tiny_path]
set folder [makeDirectory kits_cases]

# a copy of the tiny table with one edit
proc variant {name from to} {
    global tiny_path folder
    set handle [open $tiny_path]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "edit $from not in the tiny table"
    }
    set text [string map [list $from $to "name tiny " "name tiny_$name "] $text]
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

# loading
test load-nokit {an unknown kit is refused} -body {
    kits::load nokit
} -returnCodes error -match glob -result {unknown kit nokit}

test load-missing {a missing table file fails} -body {
    kits::load_file [file join $folder absent.tcl]
} -returnCodes error -match glob -result {*is missing}

test load-word {a word in place of a number fails} -body {
    kits::load_file [variant word {gm_id {30 20 10}} {gm_id {30 twenty 10}}]
} -returnCodes error -match glob -result {*garbled*gm_id twenty}

test load-short {a list one point short fails} -body {
    kits::load_file [variant short {j {1e-9 1e-8 1e-7}} {j {1e-9 1e-8}}]
} -returnCodes error -match glob -result {*garbled*}

test load-vds {missing fixed-Vds currents fail} -body {
    kits::load_file [variant vds { jds {0.05 {5e-10 5e-9 5e-8} 0.1 {8e-10 8e-9 8e-8}}} {}]
} -returnCodes error -match glob -result {*garbled: no j at Vds 0.05*}

test load-cut {a table cut off inside the devices fails} -body {
    set handle [open $tiny_path]
    set lines [lrange [split [read $handle] \n] 0 12]
    close $handle
    set path [file join $folder cut.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    kits::load_file $path
} -returnCodes error -match glob -result {*garbled*}

test load-corner {a corner at a temperature with no table fails} -body {
    kits::load_file [variant corner {temp 27 vdd 1.8} {temp 85 vdd 1.8}]
} -returnCodes error -match glob -result {*garbled: corner tt}

test load-capacitor {a capacitor corner with no area term fails} -body {
    kits::load_file [variant capacitor {ca_ff_um2 1.8 cp} {ca 1.8 cp}]
} -returnCodes error -match glob -result {*garbled: capacitor low ca_ff_um2}

test load-committed {both committed kit tables load} -body {
    list [dict get [kits::load sky130] name] [dict get [kits::load sg13g2] name]
} -result {sky130 sg13g2}

# interpolation at and between grid points
test at-grid {a grid point returns the table value} -body {
    list [near [kits::at $tiny nfet_tiny tt 27 0.15 0 j 0.3] 1e-8] [near [kits::at $tiny nfet_tiny tt 27 0.15 0.5 gm_id 0.4] 12.0]
} -result {1 1}

test at-between-vgs {between Vgs points j is log-linear and gm/Id linear} -body {
    list [near [kits::at $tiny nfet_tiny tt 27 0.15 0 j 0.25] [expr {sqrt(1e-9 * 1e-8)}]] \
        [near [kits::at $tiny nfet_tiny tt 27 0.15 0 gm_id 0.25] 25.0]
} -result {1 1}

test at-between-vsb {between Vsb points j is log-linear and gm/Id linear} -body {
    list [near [kits::at $tiny nfet_tiny tt 27 0.15 0.25 j 0.3] [expr {sqrt(1e-8 * 1e-9)}]] \
        [near [kits::at $tiny nfet_tiny tt 27 0.15 0.25 gm_id 0.3] 21.0]
} -result {1 1}

test at-between-both {between both grids the blend is bilinear in log j} -body {
    near [kits::at $tiny nfet_tiny tt 27 0.15 0.125 j 0.35] [expr {10 ** ((1 - 0.25) * (-7.5) + 0.25 * (-8.5))}]
} -result 1

test at-vgs-outside {Vgs past the grid is not extrapolated} -body {
    kits::at $tiny nfet_tiny tt 27 0.15 0 j 0.41
} -returnCodes error -match glob -result {*outside the table*}

test at-vsb-outside {Vsb past the grid is not extrapolated} -body {
    kits::at $tiny nfet_tiny tt 27 0.15 0.51 j 0.3
} -returnCodes error -match glob -result {*outside the table*}

test at-length {a length off the grid is refused} -body {
    kits::at $tiny nfet_tiny tt 27 0.2 0 j 0.3
} -returnCodes error -match glob -result {*no table at L = 0.2}

test at-temperature {a temperature off the grid is refused} -body {
    kits::at $tiny nfet_tiny tt 85 0.15 0 j 0.3
} -returnCodes error -match glob -result {*no table at tt 85}

test vgs-grid {the inverse returns the grid Vgs of a grid density} -body {
    near [kits::vgs $tiny nfet_tiny tt 27 0.15 0 1e-8] 0.3 1e-6
} -result 1

test vgs-between {the inverse of a log-midpoint density is the Vgs midpoint} -body {
    near [kits::vgs $tiny nfet_tiny tt 27 0.15 0 [expr {sqrt(1e-8 * 1e-7)}]] 0.35 1e-6
} -result 1

test vgs-outside {a density past the table is refused, and clamped on request} -body {
    list [catch {kits::vgs $tiny nfet_tiny tt 27 0.15 0 2e-7}] [kits::vgs $tiny nfet_tiny tt 27 0.15 0 2e-7 1] \
        [kits::vgs $tiny nfet_tiny tt 27 0.15 0 1e-10 1]
} -result {1 1.4 0.2}

test vgs-zero {a zero density is refused} -body {
    kits::vgs $tiny nfet_tiny tt 27 0.15 0 0
} -returnCodes error -match glob -result {*must be positive}

test current-fixed {a fixed Vds returns its table} -body {
    near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.1] 8e-9
} -result 1

test current-between-fixed {between two fixed Vds j is log-linear} -body {
    near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.075] [expr {sqrt(5e-9 * 8e-9)}]
} -result 1

test current-diode {between the last fixed Vds and Vds = Vgs the diode point is used} -body {
    near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.2] [expr {sqrt(8e-9 * 1e-8)}]
} -result 1

test current-past {Vds past both the fixed points and the diode point is not extrapolated} -body {
    kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.35
} -returnCodes error -match glob -result {*Vds 0.35 is outside the table*}

test current-diode-top {Vds at Vgs, above the fixed points, returns the diode current} -body {
    near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.3] 1e-8
} -result 1

test current-triode {below the first fixed Vds the current falls linearly to zero} -body {
    list [near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.025] 2.5e-9] [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 -0.1]
} -result {1 1e-30}

test capacitance {C = Ca W L + Cp 2 (W + L) + C0} -body {
    near [kits::capacitance $tiny low 10 12] [expr {(1.8 * 120 + 0.1 * 44) * 1e-15}]
} -result 1

test resistance {R = R_length L + R_end} -body {
    near [kits::resistance $tiny high 27 9] 10400.0
} -result 1

cleanupTests
