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
    kits::load_file [variant vds { jds {0.05 {5e-11 5e-10 5e-9 5e-8} 0.1 {8e-11 8e-10 8e-9 8e-8}}} {}]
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

test load-no-csb {a table without the source junction capacitance fails} -body {
    kits::load_file [variant no_csb {csb {5e-17 6e-17 7e-17} } {}]
} -returnCodes error -match glob -result {*garbled: no csb at nfet_tiny tt 27 0.15 0}

test load-no-cdb {a table without the drain junction capacitance fails} -body {
    kits::load_file [variant no_cdb {cdb {4e-17 5e-17 6e-17} } {}]
} -returnCodes error -match glob -result {*garbled: no cdb at nfet_tiny tt 27 0.15 0}

test load-no-geometry {a table without the swept diffusion geometry fails} -body {
    kits::load_file [variant no_geometry {geometry {ad 1.45 pd 10.58}} {}]
} -returnCodes error -match glob -result {*garbled: no geometry of nfet_tiny}

test load-no-wells {a table without the wells fails} -body {
    kits::load_file [variant no_wells "    wells \{" "    cells \{"]
} -returnCodes error -match glob -result {*garbled: no wells}

test load-no-pwell {a table without the isolated p-well fails} -body {
    kits::load_file [variant no_pwell "pwell_iso \{" "pwell_other \{"]
} -returnCodes error -match glob -result {*garbled: no well pwell_iso}

test load-well-short {a well coefficient list one voltage short fails} -body {
    kits::load_file [variant well_short {cp_ff_um {0.4 0.2}} {cp_ff_um {0.4}}]
} -returnCodes error -match glob -result {*garbled: no cp_ff_um of well nwell at tt 27}

test load-negative-cgg {a negative gate capacitance fails} -body {
    kits::load_file [variant negative_cgg {cgg {1e-16 2e-16 3e-16} csb {5e-17 6e-17 7e-17}} {cgg {1e-16 -2e-16 3e-16} csb {5e-17 6e-17 7e-17}}]
} -returnCodes error -match glob -result {*garbled: nfet_tiny tt 27 0.15 0 cgg -2e-16}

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

test at-vgs-outside {Vgs just past either end of the grid is not extrapolated} -body {
    list [catch {kits::at $tiny nfet_tiny tt 27 0.15 0 j 0.41} above] $above [catch {kits::at $tiny nfet_tiny tt 27 0.15 0 cgg 0.19} below] $below
} -result {1 {nfet_tiny Vgs 0.41 is outside the table (0.2 to 0.4)} 1 {nfet_tiny Vgs 0.19 is outside the table (0.2 to 0.4)}}

test at-vsb-outside {Vsb just past either end of the grid is not extrapolated, nor held at the end column} -body {
    list [catch {kits::at $tiny nfet_tiny tt 27 0.15 0.51 j 0.3} above] $above [catch {kits::at $tiny nfet_tiny tt 27 0.15 -0.01 csb 0.3} below] $below
} -result {1 {nfet_tiny Vsb 0.51 is outside the table (0 to 0.5)} 1 {nfet_tiny Vsb -0.01 is outside the table (0 to 0.5)}}

test at-length {a length off the grid is refused} -body {
    kits::at $tiny nfet_tiny tt 27 0.2 0 j 0.3
} -returnCodes error -result {nfet_tiny L 0.2 is outside the table (tables at 0.15 um)}

test at-temperature {a temperature just off the grid is refused} -body {
    kits::at $tiny nfet_tiny tt 28 0.15 0 j 0.3
} -returnCodes error -result {nfet_tiny temperature 28 C is outside the table (tables at 27 C)}

test at-process {a process with no table is refused} -body {
    kits::at $tiny nfet_tiny ss 27 0.15 0 j 0.3
} -returnCodes error -result {nfet_tiny has no table at process ss (tables at tt)}

test at-junction {csb and cdb are linear between Vgs points} -body {
    list [near [kits::at $tiny nfet_tiny tt 27 0.15 0 csb 0.25] 5.5e-17] [near [kits::at $tiny nfet_tiny tt 27 0.15 0.5 cdb 0.4] 6e-17]
} -result {1 1}

test point-sizing {the sizing's operating point refuses a density just past the table at Vsb past the grid} -body {
    list [catch {kits::point $tiny nfet_tiny tt 27 0.15 0 1.01e-7} above] $above [catch {kits::point $tiny nfet_tiny tt 27 0.15 0.51 1e-8} body] $body
} -result {1 {nfet_tiny density 1.01e-07 A/um is outside the table at tt 27 L = 0.15 Vsb = 0} 1 {nfet_tiny Vsb 0.51 is outside the table (0 to 0.5)}}

test well-at {a well's capacitance is Ca A + Cp P + C0, linear in the reverse voltage} -body {
    list [near [kits::well $tiny nwell tt 27 0 100 40] [expr {(0.2 * 100 + 0.4 * 40 + 1) * 1e-15}]] \
        [near [kits::well $tiny pwell_iso tt 27 0.5 100 40] [expr {(0.6 * 100 - 0.15 * 40) * 1e-15}]]
} -result {1 1}

test well-outside {a reverse voltage just past either end, a forward bias, an unknown well and a temperature off the grid are refused} -body {
    list [catch {kits::well $tiny nwell tt 27 1.01 100 40} above] $above [catch {kits::well $tiny nwell tt 27 -0.01 100 40} below] $below \
        [catch {kits::well $tiny dwell tt 27 0.5 100 40}] [catch {kits::well $tiny nwell tt 28 0.5 100 40}]
} -result {1 {well nwell reverse voltage 1.01 is outside the table (0 to 1)} 1 {well nwell reverse voltage -0.01 is outside the table (0 to 1)} 1 1}

test vgs-grid {the inverse returns the grid Vgs of a grid density} -body {
    near [kits::vgs $tiny nfet_tiny tt 27 0.15 0 1e-8] 0.3 1e-6
} -result 1

test vgs-between {the inverse of a log-midpoint density is the Vgs midpoint} -body {
    near [kits::vgs $tiny nfet_tiny tt 27 0.15 0 [expr {sqrt(1e-8 * 1e-7)}]] 0.35 1e-6
} -result 1

test vgs-outside {a density past the table is refused, and bounded for a bracket search on request} -body {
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

test current-below {below the diode's grid the fixed-Vds currents carry on, log-linear in Vgs} -body {
    list [near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.15 0.1] [expr {sqrt(8e-11 * 8e-10)}]] \
        [near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.1 0.075] [expr {sqrt(5e-11 * 8e-11)}]]
} -result {1 1}

test current-below-outside {a Vgs just below the fixed-Vds grid is refused} -body {
    kits::current $tiny nfet_tiny tt 27 0.15 0 0.09 0.1
} -returnCodes error -result {nfet_tiny Vgs 0.09 is outside the table (0.1 to 0.4)}

test load-fixed-grid {a fixed-Vds grid that does not extend the Vgs grid downwards fails} -body {
    kits::load_file [variant fixed_grid {vgs_fixed {0.1 0.2 0.3 0.4}} {vgs_fixed {0.15 0.25 0.35 0.45}}]
} -returnCodes error -match glob -result {*garbled: vgs_fixed does not extend the Vgs grid downwards}

test load-fixed-short {fixed-Vds currents on the diode's grid alone fail} -body {
    kits::load_file [variant fixed_short {0.1 {8e-11 8e-10 8e-9 8e-8}} {0.1 {8e-10 8e-9 8e-8}}]
} -returnCodes error -match glob -result {*garbled: nfet_tiny tt 27 0.15 0 j at Vds 0.1}

test current-past {Vds past both the fixed points and the diode point is not extrapolated} -body {
    kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.35
} -returnCodes error -match glob -result {*Vds 0.35 is outside the table*}

test current-diode-top {Vds at Vgs, above the fixed points, returns the diode current} -body {
    near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.3] 1e-8
} -result 1

test current-triode {below the first fixed Vds the current falls linearly to zero, and a negative Vds is refused} -body {
    list [near [kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 0.025] 2.5e-9] [catch {kits::current $tiny nfet_tiny tt 27 0.15 0 0.3 -0.01} message] $message
} -result {1 1 {nfet_tiny Vds -0.01 is outside the table (0 to 0.1)}}

test capacitance {C = Ca W L + Cp 2 (W + L) + C0} -body {
    near [kits::capacitance $tiny low 10 12] [expr {(1.8 * 120 + 0.1 * 44) * 1e-15}]
} -result 1

test resistance {R = R_length L + R_end} -body {
    near [kits::resistance $tiny high 27 9] 10400.0
} -result 1

# bodies on the gates: ngspice diode voltages of W 5 / L 0.13 um devices at ss and -40 C with the body on
# the gate, 10 nA, 100 nA and 1 uA per um (the plan, Headroom, sg13g2 table)
test gate-diodes {the body-on-gate tables within 3 mV of the ngspice diodes} -body {
    set kit [kits::with_gate [kits::with_gate [kits::load sg13g2] sg13_lv_nmos] sg13_lv_pmos]
    set result {}
    foreach {device measured} {sg13_lv_nmos {0.334 0.387 0.447} sg13_lv_pmos {0.346 0.401 0.463}} {
        foreach j {10e-9 100e-9 1e-6} volts $measured {
            lappend result [expr {abs([kits::vgs $kit $device@gate ss -40 0.13 0 $j] - $volts) < 3e-3}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test gate-diagonal {a body-on-gate lookup at a grid point is the table at Vsb = -Vgs} -body {
    set kit [kits::with_gate [kits::load sg13g2] sg13_lv_nmos]
    list [near [kits::at $kit sg13_lv_nmos@gate tt 27 0.13 0 j 0.4] [kits::at $kit sg13_lv_nmos tt 27 0.13 -0.4 j 0.4] 1e-9] \
        [near [kits::at $kit sg13_lv_nmos@gate tt 27 0.13 0 cgg 0.2] [kits::at $kit sg13_lv_nmos tt 27 0.13 -0.2 cgg 0.2] 1e-9]
} -result {1 1}

test gate-refuses {a body-on-gate lookup above the most forward Vsb of the table refuses} -body {
    set kit [kits::with_gate [kits::load sg13g2] sg13_lv_nmos]
    list [catch {kits::at $kit sg13_lv_nmos@gate tt 27 0.13 0 j 0.65} message] $message \
        [catch {kits::at $kit sg13_lv_nmos@gate tt 27 0.13 0 j 0.6}]
} -result {1 {sg13_lv_nmos@gate Vgs 0.65 is outside the table (0.05 to 0.6)} 0}

cleanupTests
