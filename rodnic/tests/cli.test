package require tcltest
namespace import tcltest::*

# rodnic size and check from the command line: refusals, the limits just inside them, shortfalls and views
set rodnic [file normalize rodnic/rodnic]
set folder [makeDirectory cli_runs]
source [file join [file dirname [file normalize [info script]]] cli_procs.tcl]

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

cleanupTests
