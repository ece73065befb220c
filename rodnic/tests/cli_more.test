package require tcltest
namespace import tcltest::*

# rodnic size, dc and check from the command line: the dc command, the kits' own devices, the R_bias string,
# the body connections and the low-threshold n devices (the refusals and limits are in cli.test)
set rodnic [file normalize rodnic/rodnic]
set folder [makeDirectory cli_more_runs]
source [file join [file dirname [file normalize [info script]]] cli_procs.tcl]

test dc-command {rodnic dc runs from the command line and refuses the unknown kit nokit} -body {
    set out [file join $folder dc]
    file delete -force $out
    run dc-cell size --rate 70.23e6 --cap 258e-15 --out OUT
    set cell [file join $folder dc-cell sizing.tcl]
    exec tclsh $rodnic dc --sizing $cell --iin 15e-6 --corner tt --out $out
    set prediction [file_text [file join $out nic_dc.pred]]
    regexp -line {^tt.slope_kohm = (\S+)$} $prediction -> slope
    set nokit [makeFile [string map {"kit sky130" "kit nokit"} [file_text $cell]] nokit_sizing.tcl $folder]
    set refused [lrange [run dc-nokit dc --sizing $nokit --iin 15e-6 --out OUT] 0 2]
    list [expr {$slope < -10 && $slope > -20}] [regexp -line {^tt.negative_at_zero = 1$} $prediction] $refused
} -result {1 1 {2 1 0}}

test views-sg13g2 {the sg13g2 sizing names the kit's own devices} -body {
    run sg13g2 size --kit sg13g2 --best --out OUT
    set mine [eval [file_text [file join $folder sg13g2 sizing.tcl]]]
    list [dict get $mine groups pair_n model] [dict get $mine groups pair_p2 model] \
        [lindex [dict get $mine resistors] 1] [lindex [dict get $mine capacitor] 1]
} -result {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}

test rbias {the free-running cell gets an R_bias string from vdd into iin} -body {
    run rbias size --bias rbias --out OUT
    set mine [eval [file_text [file join $folder rbias sizing.tcl]]]
    set string [dict get [dict get $mine resistors] strings rbias]
    list [dict get $string from] [dict get $string to] [expr {[dict get $string units] >= 1}]
} -result {vdd iin 1}

# body connection
test body-garbled {an unknown body connection is refused} -body {
    lrange [run body-bad size --body well --out OUT] 0 2
} -result {2 1 0}

test body-sg13g2 {sg13g2's default sizing has the bodies on the gates, meets tt and writes its wells} -body {
    lassign [run sg13g2-default size --kit sg13g2 --out OUT] status count exists
    set out [file join $folder sg13g2-default]
    set schematic [file_text [file join $out nic_osc.sch]]
    list $status $count [string match "*--body gate*" [file_text [file join $out nic_osc.log]]] \
        [regexp -all {sg13g2_pr/isolbox.sym} $schematic] [regexp -all -line {^c_well_\w+ } [file_text [file join $out junctions.spice]]] \
        [string match "*m1 \{d g1 g g1 s y b g1*" [file_text [file join $out sizing.tcl]]]
} -result {0 0 1 2 2 1}

test body-source-sg13g2 {sg13g2 with the bodies on their sources stops on the headroom at tt} -body {
    lassign [run sg13g2-source size --kit sg13g2 --body source --out OUT] status count exists errors
    list $status $count $exists [string match "*headroom at tt 1.2 V -*" [lindex $errors 0]]
} -result {1 1 0 1}

test body-isolated-sg13g2 {--body isolated is refused on sg13g2, which has no deep n-well} -body {
    lrange [run isolated-sg13g2 size --kit sg13g2 --body isolated --out OUT] 0 2
} -result {2 1 0}

test body-isolated-check {check on the isolated sky130 cell finds the bodies on y and x and repeats its size prediction} -body {
    set out [file join $folder isolated-check]
    file delete -force $out
    exec tclsh $rodnic check --sizing tests/cases/rodnic/isolated_sky130.tcl --iin 14.99e-6 --out $out
    set log [file_text [file join $out nic_osc.log]]
    regexp -line {^rate_mhz = (\S+)$} [file_text [file join $out nic_osc.pred]] -> rate
    list [regexp {Vgs of M1 at i_source / W1, body on y} $log] [expr {abs($rate - 54.65) < 0.1}]
} -result {1 1}

# low-threshold n devices for the pair and the n Z mirror
test nfet-sg13g2 {--nfet lvt is refused on sg13g2} -body {
    lrange [run nfet-sg13g2 size --kit sg13g2 --nfet lvt --out OUT] 0 2
} -result {2 1 0}

test nfet-groups {--nfet lvt puts the low-threshold nfet on the pair and the n Z mirror alone} -body {
    run nfet-lvt size --pfet lvt --nfet lvt --best --out OUT
    set mine [eval [file_text [file join $folder nfet-lvt sizing.tcl]]]
    set result {}
    foreach group {pair_n zmirror_n bias_n buffer_n} {
        lappend result [dict get $mine groups $group model]
    }
    set result
} -result {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 nfet_01v8}

cleanupTests
