package require tcltest
namespace import tcltest::*

set rodnic [file normalize rodnic/rodnic]
set folder [makeDirectory cli_runs]

# run rodnic, returning the exit code, the lines on stderr and whether the output folder exists
proc run {name args} {
    global rodnic folder
    set out [file join $folder $name]
    file delete -force $out
    set code [catch {exec tclsh $rodnic {*}[string map [list OUT $out] $args] 2>@stdout} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status -1
        }
    }
    set errors {}
    foreach line [split [string trim $output] \n] {
        if {$line eq "child process exited abnormally"} {
            continue
        }
        if {[string match "rodnic: no sizing*" $line] || [string match "rodnic: shortfall*" $line] || ($status == 2 && $line ne "")} {
            lappend errors $line
        }
    }
    return [list $status [llength $errors] [file exists $out] $errors]
}

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# refusals: exit 2, a message and nothing written
foreach {name arguments} {
    nokit {size --kit nokit --out OUT}
    rate-missing {size --rate --out OUT}
    rate-empty {size --rate {} --out OUT}
    rate-negative {size --rate -75e6 --out OUT}
    rate-zero {size --rate 0 --out OUT}
    rate-word {size --rate fast --out OUT}
    cap-below-unit {size --cap 1.97e-15 --out OUT}
    cap-zero {size --cap 0 --out OUT}
    option {size --speed 1 --out OUT}
    vdd-above {size --vdd 1.81 --out OUT}
    vdd-below {size --vdd 1.49 --out OUT}
    vdd-sg13g2 {size --kit sg13g2 --vdd 1.21 --out OUT}
    bias {size --bias diode --out OUT}
    pfet-sg13g2 {size --kit sg13g2 --pfet lvt --out OUT}
    command {grow --out OUT}
    check-missing {check --sizing tests/cases/rodnic/absent.tcl --iin 15e-6 --out OUT}
    check-garbled {check --sizing tests/cases/rodnic/garbled_sizing.tcl --iin 15e-6 --out OUT}
    check-iin {check --sizing tests/cases/rodnic/first_cell_sky130.tcl --iin 0 --out OUT}
} {
    test refuse-$name "rodnic $arguments is refused" -body {
        lrange [run $name {*}$arguments] 0 2
    } -result {2 1 0}
}

# just inside the refusals
test inside-cap-unit {a capacitance just above the smallest unit is not refused} -body {
    expr {[lindex [run cap-unit size --cap 1.98e-15 --out OUT] 0] != 2}
} -result 1

test inside-vdd-top {the top of the supply range is sized} -body {
    lrange [run vdd-top size --vdd 1.8 --out OUT] 0 2
} -result {0 0 1}

test inside-vdd-bottom {the bottom of the supply range is not refused} -body {
    expr {[lindex [run vdd-bottom size --vdd 1.5 --out OUT] 0] != 2}
} -result 1

# shortfalls at the tt target: exit 1, one line, nothing written
test past-cap {C just under 1.05 x 200 fF at the low corner is sized up to it, not stopped} -body {
    lassign [run cap-past size --cap 209e-15 --out OUT] status count exists
    set log [file_text [file join $folder cap-past nic_osc.log]]
    regexp -line {^\s*\d+\s+c_low\s+=\s+(\S+)} $log -> c_low
    list $status $exists [expr {$c_low >= 210 && $c_low < 215}] [regexp -line {^\s*\d+\s+cap_held\s+=\s+210 } $log]
} -result {0 1 1 1}

test inside-cap {C of 210 fF at the low corner is sized} -body {
    lrange [run cap-inside size --cap 210e-15 --out OUT] 0 2
} -result {0 0 1}

test past-idd {a target whose current passes 150 uA at tt in every topology stops the sizing} -body {
    lassign [run idd-past size --rate 170e6 --out OUT] status count exists errors
    list $status $count $exists [string match "*idd at tt 1.8 V -*uA*" [lindex $errors 0]]
} -result {1 1 0 1}

test inside-idd {a target that the standard topology meets at tt is sized in it} -body {
    lassign [run idd-inside size --rate 105e6 --out OUT] status count exists
    set log [file_text [file join $folder idd-inside nic_osc.log]]
    list $status $count $exists [string match "*A u1 with A = 2*" $log] [string match "*alternatives were sized*" $log]
} -result {0 0 1 1 0}

test alternative-idd {a target past 150 uA in the standard topology is sized in an alternative} -body {
    lassign [run idd-alternative size --rate 106e6 --out OUT] status count exists
    set log [file_text [file join $folder idd-alternative nic_osc.log]]
    list $status $count $exists [regexp -line {^\s+2, 3, 5, 4 .* short at tt: idd$} $log] [string match "*taken: 1, 2,*" $log]
} -result {0 0 1 1 1}

test lvt-m4-rest {under the rest-point M4 rule the pfet-lvt variant meets tt and falls short on the rule at 1.5 V} -body {
    lassign [run lvt size --pfet lvt --out OUT] status count exists
    set text [file_text [file join $folder lvt shortfall.txt]]
    list $status $count $exists [regexp -line {^saturation_m4\s+tt\s+1.5\s+-} $text] [regexp -line {^saturation_m4\s+tt\s+1.8\s} $text]
} -result {0 0 1 1 0}

# --best writes the sizing where plain sizing stops
test best-idd {--best writes shortfall.txt with the current at tt} -body {
    lassign [run idd-best size --rate 170e6 --best --out OUT] status count exists
    set text [file_text [file join $folder idd-best shortfall.txt]]
    list $status $exists [regexp -line {^idd\s+tt\s+1.8\s+-} $text] [file exists [file join $folder idd-best sizing.tcl]]
} -result {0 1 1 1}

test best-corner {corner shortfalls of a sizing that meets tt are written without --best} -body {
    lassign [run corners size --out OUT] status
    set text [file_text [file join $folder corners shortfall.txt]]
    list $status [regexp -line {^headroom\s+ss_cold\s+1.62\s+-} $text] [regexp -line {^(?!rate_sigma)\S+\s+tt\s+1.8\s} $text]
} -result {0 1 0}

test startup-nominal {with the nominal supply at the start-up supply each tt check is listed once} -body {
    run once size --vdd 1.5 --best --out OUT
    set lines [lrange [split [string trim [file_text [file join $folder once shortfall.txt]]] \n] 1 end]
    set keys {}
    foreach line $lines {
        lappend keys [lrange $line 0 2]
    }
    expr {[llength $keys] == [llength [lsort -unique $keys]]}
} -result 1

# the views
test views {the log, prediction and sizing dict of the default sizing} -body {
    run views size --out OUT
    set out [file join $folder views]
    set numbers [regexp -all -inline -line {^\s*(\d+)  } [file_text [file join $out nic_osc.log]]]
    set ordered 1
    set previous 0
    foreach {-> number} $numbers {
        if {$number != $previous + 1} {
            set ordered 0
        }
        set previous $number
    }
    set prediction [file_text [file join $out nic_osc.pred]]
    set fields {}
    foreach name {rate_mhz idd_ua rate_sigma} {
        lappend fields [regexp -line "^$name = \[0-9.e+-\]+\$" $prediction]
    }
    set mine [eval [file_text [file join $out sizing.tcl]]]
    set drawn [eval [file_text tests/cases/rodnic/first_cell_sky130.tcl]]
    list $ordered [expr {$previous > 100}] $fields [lsort [dict keys $mine]] \
        [expr {[lsort [dict keys [dict get $mine groups]]] eq [lsort [dict keys [dict get $drawn groups]]]}] \
        [string match "# generated by rodnic*" [file_text [file join $out sizing.tcl]]]
} -result {1 1 {1 1 1} {capacitor cell groups kit ports resistors} 1 1}

test views-operating {size writes the schematic, the symbol and the bench operating point at the prediction's figures} -body {
    run operating size --rate 70.23e6 --cap 258e-15 --out OUT
    set out [file join $folder operating]
    set prediction [file_text [file join $out nic_osc.pred]]
    regexp -line {^rate_mhz = (\S+)$} $prediction -> rate
    regexp -line {^iin_ua = (\S+)$} $prediction -> iin
    set operating [split [string trim [file_text [file join $out operating.spice]]] \n]
    list [string match "\* generated by rodnic size*" [lindex $operating 0]] \
        [expr {[lindex $operating 1] eq ".param iin_nom=${iin}u"}] [expr {[lindex $operating 2] eq ".param rate_pred=${rate}e6"}] \
        [file exists [file join $out nic_osc.sch]] [file exists [file join $out nic_osc.sym]] $iin
} -result {1 1 1 1 1 14.99}

test check-rests {check on a sizing that rests at tt writes a rate of 0 and no rate sigma instead of stopping} -body {
    set out [file join $folder check-rests]
    file delete -force $out
    exec tclsh $rodnic check --sizing tests/cases/rodnic/cell_sky130.tcl --iin 15e-6 --vdd 1.5 --out $out
    set prediction [file_text [file join $out nic_osc.pred]]
    list [regexp -line {^rate_mhz = 0$} $prediction] [regexp -line {^# rate_sigma not taken} $prediction] \
        [regexp -line {^rate\s+tt\s+1.5\s+-} [file_text [file join $out shortfall.txt]]]
} -result {1 1 1}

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
