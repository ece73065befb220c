package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. size.tcl]
source [file join [file dirname [file normalize [info script]]] .. dc.tcl]

set kit [size::scaled [kits::load sky130] 1.8]

# the sky130 cell as the build sizes it
set cell_folder [makeDirectory dc_cell]
exec tclsh [file normalize rodnic/rodnic] size --kit sky130 --rate 70.23e6 --cap 258e-15 --out $cell_folder
set cell_path [file join $cell_folder sizing.tcl]
set layout [namespace eval ::sizing_file [list source $cell_path]]

# the nic_dc bench on the schematic of that cell at tt, 1.8 V, 27 C and 15 uA
set simulated_slope_kohm -15.3
set simulated_turns_ua {-9.4 8.4}

proc traced {layout {corner tt}} {
    global kit
    set sizing [size::from_dict $layout 15e-6 [dict get $kit corners $corner vdd] 0]
    return [dc::figures [dc::curve $kit $sizing $corner [dict get $kit corners $corner vdd] [dc::currents 15e-6]]]
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# the table interpolation against kits:: inside the table
test density-kits {current density as kits::current on and between grid points, and below the first Vds} -body {
    set data [dc::device $kit nfet_01v8 tt 27 0.15]
    set result {}
    foreach {vsb vgs vds} {0 0.7 0.4 0.3 0.63 0.17 0.45 0.8 1.0 0.9 0.33 0.03 0 1.1 1.2 1.2 0.52 0.52 0.1 0.05 0.07} {
        set mine [dc::density $data $vsb $vgs $vds]
        set theirs [kits::current $kit nfet_01v8 tt 27 0.15 $vsb $vgs $vds]
        lappend result [expr {abs($mine / $theirs - 1) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test diode-kits {diode Vgs as kits::vgs on and between Vsb columns} -body {
    set data [dc::device $kit pfet_01v8 ss -40 0.15]
    set result {}
    foreach {vsb j} {0 1e-6 0.45 3e-7 0.9 5e-6} {
        lappend result [close_to [dc::diode_vgs $data $vsb $j] [kits::vgs $kit pfet_01v8 ss -40 0.15 $vsb $j] 1e-6]
    }
    set result
} -result {1 1 1}

# every lookup of a solved point is strict: just past each range it refuses and names the quantity
proc strictly {script} {
    set dc::strict 1
    set code [catch {uplevel 1 $script} result options]
    set dc::strict 0
    return [list $code $result [expr {$code ? [dict get $options -errorcode] : ""}]]
}

test strict-vsb {a Vsb just past either end of the n table is refused, not held at the end column} -body {
    set data [dc::device $kit nfet_01v8 tt 27 0.15]
    list [strictly {dc::density $data 2.01 0.7 0.4}] [lindex [strictly {dc::density $data -0.61 0.7 0.4}] 1] \
        [lindex [strictly {dc::diode_vgs $data 2.01 1e-6}] 1]
} -result {{1 {nfet_01v8 Vsb 2.01 V is outside the table (-0.6 to 2.0)} {RODNIC TABLE}} {nfet_01v8 Vsb -0.61 V is outside the table (-0.6 to 2.0)} {nfet_01v8 Vsb 2.01 V is outside the table (-0.6 to 2.0)}}

test strict-vgs {a Vgs just past either end of the fixed-Vds grid is refused; below the diode's grid it is read} -body {
    set data [dc::device $kit pfet_01v8 tt 27 0.15]
    list [lindex [strictly {dc::density $data 0 -0.201 0.4}] 1] [lindex [strictly {dc::density $data 0 2.001 0.4}] 1] \
        [lindex [strictly {dc::density $data 0 0.049 0.4}] 0]
} -result {{pfet_01v8 Vgs -0.201 V is outside the table (-0.2 to 2)} {pfet_01v8 Vgs 2.001 V is outside the table (-0.2 to 2)} 0}

test below-diode-grid {below the diode's grid a fixed-Vds current is log-linear between the fixed-Vds samples} -body {
    set data [dc::device $kit nfet_01v8 tt 27 0.15]
    set row [dict get $kit devices nfet_01v8 table tt 27 0.15 0]
    set low [lindex [dict get $row jds 0.4] 3]
    set high [lindex [dict get $row jds 0.4] 4]
    expr {abs([dc::density $data 0 -0.025 0.4] / sqrt($low * $high) - 1) < 1e-9}
} -result 1

test strict-vds {a negative Vds and one just past the last sample are refused; zero Vds carries no current} -body {
    set data [dc::device $kit nfet_01v8 tt 27 0.15]
    list [lindex [strictly {dc::density $data 0 0.7 -0.001}] 1] [lindex [strictly {dc::density $data 0 0.7 2.001}] 1] \
        [expr {[lindex [strictly {dc::density $data 0 0.7 0}] 1] < 1e-29}]
} -result {{nfet_01v8 Vds -0.001 V is outside the table (0 to 2.0)} {nfet_01v8 Vds 2.001 V is outside the table (0 to 2.0)} 1}

test strict-diode {a diode density just past the top of its column or not positive is refused; below it the Vgs falls linearly to zero} -body {
    set data [dc::device $kit nfet_01v8 tt 27 0.15]
    set row [dict get $kit devices nfet_01v8 table tt 27 0.15 0]
    set first [lindex [dict get $row j] 0]
    set last [lindex [dict get $row j] end]
    list [lindex [strictly {dc::diode_vgs $data 0 [expr {$last * 1.01}]}] 0] [lindex [strictly {dc::diode_vgs $data 0 0}] 0] \
        [lindex [strictly {dc::diode_vgs $data 0 [expr {$first * 1.01}]}] 0] \
        [expr {abs([lindex [strictly {dc::diode_vgs $data 0 [expr {$first / 4}]}] 1] - 0.0125) < 1e-9}]
} -result {1 1 0 1}

test strict-length-temperature {a length or a temperature off the tables is refused when the cell's tables are taken} -body {
    list [catch {dc::device $kit nfet_01v8 tt 27 0.2} length] $length [catch {dc::device $kit nfet_01v8 tt 28 0.15} temperature] $temperature
} -result {1 {nfet_01v8 L 0.2 is outside the table (tables at 0.15, 0.25, 0.5, 1 um)} 1 {nfet_01v8 temperature 28 C is outside the table (tables at -40, 27, 125 C)}}

test search-not-strict {outside the solver's verification the lookups extend the end intervals for its brackets} -body {
    set data [dc::device $kit nfet_01v8 tt 27 0.15]
    expr {[dc::density $data 0 0.0 1.0] < [dc::density $data 0 0.05 1.0]}
} -result 1

# the cell against the simulated sweep
set cell [traced $layout]

test cell-slope {slope through zero current at tt within 35 % of the simulated one} -body {
    set ratio [expr {[dict get $cell slope_kohm] / $simulated_slope_kohm}]
    expr {$ratio > 0.65 && $ratio < 1.35}
} -result 1

test cell-turns {the two turning currents at tt within 3 uA of the simulated ones} -body {
    set result [llength [dict get $cell turns]]
    foreach turn [dict get $cell turns] expected $simulated_turns_ua {
        lappend result [close_to [lindex $turn 0] $expected 3]
    }
    set result
} -result {2 1 1}

test cell-sign {the cell as sized has a negative slope through zero current at tt} -body {
    dict get $cell negative_at_zero
} -result 1

test cell-corner-signs {the slope through zero is negative at every corner but ss_cold, where the simulated one is +67 kOhm} -body {
    set result {}
    foreach corner {ss_cold ss_hot ff_cold ff_hot} {
        lappend result $corner [dict get [traced $layout $corner] negative_at_zero]
    }
    set result
} -result {ss_cold 0 ss_hot 1 ff_cold 1 ff_hot 1}

test mzn0-16-sign {an n Z diode of 16 units moves the rest point past the negative region at tt} -body {
    set variant $layout
    dict set variant groups zmirror_n devices mzn0 units 16
    set figures [traced $variant]
    list [dict get $figures negative_at_zero] [expr {[dict get $figures slope_kohm] > 0}]
} -result {0 1}

# ngspice sweeps of the typed netlist in 0.5 uA steps give +0.12 kOhm at ff_cold with the n Z diode at 16 units, and
# the first turn at 11.0 uA at tt with 30 units
test mzn0-16-ff_cold {an n Z diode of 16 units moves the rest point past the negative region at ff_cold} -body {
    set variant $layout
    dict set variant groups zmirror_n devices mzn0 units 16
    dict get [traced $variant ff_cold] negative_at_zero
} -result 0

test mzn0-30-turn {with an n Z diode of 30 units the first turn at tt lies within 3 uA of the simulated one} -body {
    set variant $layout
    dict set variant groups zmirror_n devices mzn0 units 30
    close_to [lindex [dict get [traced $variant] turns] 0 0] 11.0 3
} -result 1

# the osc bench oscillates on the cell's schematic at tt and 15 uA (87.40 MHz) and nowhere at ss_cold
# (signoff/pending, the rate row)
test stable-cell {the rest point is unstable at tt and stable at ss_cold, as the osc bench finds} -body {
    set result {}
    foreach corner {tt ss_cold} {
        set data [dict get $kit corners $corner]
        set vdd [dict get $data vdd]
        set sizing [size::from_dict $layout 15e-6 $vdd 0]
        set cell [dc::cell $kit $sizing [dict get $data process] [dict get $data temp] $vdd]
        set rest [dc::solve $cell 0.0]
        set window [size::window $kit $sizing [dict get $data process] [dict get $data temp] $vdd 15e-6]
        lappend result $corner [size::stable $kit $sizing $data $cell $rest $window]
    }
    set result
} -result {tt 0 ss_cold 1}

test node-currents {the currents into the six nodes vanish at the solved rest point} -body {
    set sizing [size::from_dict $layout 15e-6 1.8 0]
    set cell [dc::cell $kit $sizing tt 27 1.8]
    set rest [dc::solve $cell 0.0]
    lassign [dc::gates $cell [dict get $rest y]] g1 g2
    set nd3 [expr {1.8 - [dc::vsg_zp $cell [dict get $rest i3]]}]
    set nd4 [dc::vgs_zn $cell [dict get $rest i4]]
    set result {}
    foreach current [dc::node_currents $cell [dict get $rest x] [dict get $rest y] $g1 $g2 $nd3 $nd4] {
        lappend result [expr {abs($current) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1}

test point-kcl {a point solved on its own meets KCL at X and matches the traced curve} -body {
    set sizing [size::from_dict $layout 15e-6 1.8 0]
    set point [dc::point $kit $sizing tt 27 1.8 4.5e-6]
    set traced [lindex [dc::curve $kit $sizing tt 1.8 {0 1.5e-6 3e-6 4.5e-6}] end]
    list [close_to [expr {[dict get $point i3] - [dict get $point i4] + 4.5e-6}] 0 1e-10] \
        [close_to [dict get $point x] [dict get $traced x] 1e-5] [close_to [dict get $point y] [dict get $traced y] 1e-5]
} -result {1 1 1}

# figures of hand-made curves, currents from -30 to 30 uA in 1 uA steps
proc synthetic {formula} {
    set points {}
    for {set step -30} {$step <= 30} {incr step} {
        set i [expr {$step * 1e-6}]
        lappend points [dict create i $i x [expr $formula]]
    }
    return $points
}

proc rounded {figures} {
    set turns {}
    foreach turn [dict get $figures turns] {
        lappend turns [list [format %.3f [lindex $turn 0]] [format %.4f [lindex $turn 1]]]
    }
    return [list [format %.3f [dict get $figures slope_kohm]] [dict get $figures negative_at_zero] $turns]
}

set pi [expr {acos(-1)}]

test figures-max-first {an S curve that peaks at -10 uA and dips at +10 uA} -body {
    rounded [dc::figures [synthetic {0.9 - 0.1 * sin($::pi * $i / 20e-6)}]]
} -result [list [format %.3f [expr {-0.1 * sin($pi / 20) / 1e-6 * 1e-3}]] 1 {{-10.000 1.0000} {10.000 0.8000}}]

test figures-min-first {the mirrored curve dips first and rises through zero} -body {
    rounded [dc::figures [synthetic {0.9 + 0.1 * sin($::pi * $i / 20e-6)}]]
} -result [list [format %.3f [expr {0.1 * sin($pi / 20) / 1e-6 * 1e-3}]] 0 {{-10.000 0.8000} {10.000 1.0000}}]

test figures-descending {points in falling current give the same figures} -body {
    set points [synthetic {0.9 - 0.1 * sin($::pi * $i / 20e-6)}]
    expr {[rounded [dc::figures [lreverse $points]]] eq [rounded [dc::figures $points]]}
} -result 1

test figures-vertex {a turn between samples is placed at the vertex} -body {
    rounded [dc::figures [synthetic {1.0 - 1e8 * ($i - 2.5e-6) ** 2}]]
} -result {0.500 0 {{2.500 1.0000}}}

test figures-monotone {a rising curve has no negative region and no turns} -body {
    rounded [dc::figures [synthetic {0.9 + 1e3 * $i}]]
} -result {1.000 0 {}}

test figures-small-wiggle {a wiggle of 0.8 mV from sample to sample is not a turn} -body {
    rounded [dc::figures [synthetic {0.9 + 1e2 * $i + 4e-4 * cos($::pi * $i / 1e-6)}]]
} -result {0.100 0 {}}

test figures-between {zero current between samples takes the slope of the interval that holds it} -body {
    set points {}
    foreach i {-3e-6 -1e-6 2e-6 4e-6} x {0.93 0.91 0.85 0.83} {
        lappend points [dict create i $i x $x]
    }
    set figures [dc::figures $points]
    list [format %.3f [dict get $figures slope_kohm]] [format %.4f [dict get $figures x_zero]]
} -result {-20.000 0.8900}

test figures-above-zero {a curve of positive currents alone does not span zero} -body {
    dc::figures [lrange [synthetic {0.9 + 1e3 * $i}] 31 end]
} -returnCodes error -result {the curve does not run across zero current}

test figures-below-zero {a curve ending at zero current does not span it} -body {
    dc::figures [lrange [synthetic {0.9 + 1e3 * $i}] 0 30]
} -returnCodes error -result {the curve does not run across zero current}

# command line
set folder [makeDirectory dc_runs]
set driver [makeFile "source [list [file normalize rodnic/size.tcl]]\nsource [list [file normalize rodnic/dc.tcl]]\ndc::main \$argv\n" dc_main.tcl $folder]
set handle [open $cell_path]
set text [read $handle]
close $handle
set nokit [makeFile [string map {"kit sky130" "kit nokit"} $text] nokit_sizing.tcl $folder]

# run the command line, returning the exit code, the lines on stderr and whether the output folder exists
proc run {name args} {
    global driver folder
    set out [file join $folder $name]
    file delete -force $out
    set code [catch {exec tclsh $driver {*}[string map [list OUT $out] $args] 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status -1
        }
    }
    set errors {}
    foreach line [split [string trim $output] \n] {
        if {$line ne "" && $line ne "child process exited abnormally" && $status != 0} {
            lappend errors $line
        }
    }
    return [list $status [llength $errors] [file exists $out] $errors]
}

foreach {name arguments} [list \
    sizing-missing {dc --iin 15e-6 --out OUT} \
    sizing-absent {dc --sizing tests/cases/rodnic/absent.tcl --iin 15e-6 --out OUT} \
    sizing-garbled {dc --sizing tests/cases/rodnic/garbled_sizing.tcl --iin 15e-6 --out OUT} \
    nokit [list dc --sizing $nokit --iin 15e-6 --out OUT] \
    iin-zero [list dc --sizing $cell_path --iin 0 --out OUT] \
    iin-negative [list dc --sizing $cell_path --iin -15e-6 --out OUT] \
    iin-word [list dc --sizing $cell_path --iin much --out OUT] \
    corner [list dc --sizing $cell_path --iin 15e-6 --corner nocorner --out OUT] \
    vdd [list dc --sizing $cell_path --iin 15e-6 --vdd 2.5 --out OUT] \
    option [list dc --sizing $cell_path --iin 15e-6 --steps 10 --out OUT] \
    out-missing [list dc --sizing $cell_path --iin 15e-6]] {
    test refuse-$name "rodnic $arguments is refused" -body {
        lrange [run $name {*}$arguments] 0 2
    } -result {2 1 0}
}

test refuse-nokit-message {the unknown kit is named} -body {
    lindex [run nokit-message dc --sizing $nokit --iin 15e-6 --out OUT] 3
} -result {{rodnic: unknown kit nokit}}

test prediction {one corner written as name = value lines after a comment} -body {
    lassign [run tt dc --sizing $cell_path --iin 15e-6 --corner tt --out OUT] status
    set handle [open [file join $folder tt nic_dc.pred]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values {}
    set parsed 1
    set ends 0
    foreach line [lrange $lines 1 end] {
        if {[string match "# the tables end at tt, * uA: * is outside the table (*)" $line]} {
            incr ends
            continue
        }
        if {![regexp {^([a-z_]+\.)?([a-z_]+) = (-?[0-9.]+(e[-+]?[0-9]+)?)$} $line -> prefix key value]} {
            set parsed 0
        }
        dict lappend values $prefix$key $value
    }
    lassign [dict get $values tt.i_turn_ua] first second
    list $status [string match "# generated by rodnic dc*" [lindex $lines 0]] $parsed [expr {$ends <= 2}] \
        [dict get $values iin_ua] [dict get $values tt.vdd] [dict get $values tt.negative_at_zero] [dict get $values tt.turns] \
        [llength [dict get $values tt.i_turn_ua]] [llength [dict get $values tt.v_turn_v]] \
        [expr {[dict get $values tt.slope_kohm] < 0}] [expr {[dict get $values tt.i_from_ua] < $first && $second < [dict get $values tt.i_to_ua]}]
} -result {0 1 1 1 15 1.8 1 2 2 2 1 1}

cleanupTests
