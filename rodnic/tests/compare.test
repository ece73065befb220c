package require tcltest
namespace import tcltest::*

# rodnic check on the signed-off sky130 sizing, against the headroom bench, the signed-off figures and hand calculations
set folder [makeDirectory compare_runs]
set out [file join $folder check]
exec tclsh rodnic/rodnic check --sizing tests/cases/rodnic/first_cell_sky130.tcl --iin 15e-6 --out $out

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# logged figures of one corner section
proc section {corner vdd} {
    global out
    set values {}
    set inside 0
    foreach line [split [file_text [file join $out nic_osc.log]] \n] {
        if {[regexp {^\s+corner (\S+) at (\S+) V} $line -> name supply]} {
            set inside [expr {$name eq $corner && $supply == $vdd}]
            continue
        }
        if {$inside && [regexp {^\s*\d+\s+(\S+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    if {[dict size $values] == 0} {
        error "no section $corner at $vdd V in the log"
    }
    return $values
}

proc prediction {name} {
    global out
    if {![regexp -line "^$name = (\\S+)\$" [file_text [file join $out nic_osc.pred]] -> value]} {
        error "no $name in the prediction"
    }
    return $value
}

proc within {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# headroom bench on the netlist typed from the same dict
set netlist [file join $folder nic_osc.spice]
exec tclsh schematic/sky130/attempts/netlist.tcl tests/cases/rodnic/first_cell_sky130.tcl schematic/sky130/attempts/baseline.tcl > $netlist
set bench [exec python3 benches/headroom.py $netlist --config tests/cases/rodnic/tt.limits.toml --iin 15u]
set header [lindex [split $bench \n] 0]
set row {}
foreach line [split $bench \n] {
    if {[lindex $line 0] eq "tt" && [lindex $line 1] == 1.80} {
        foreach name $header value $line {
            dict set row $name $value
        }
    }
}

test headroom-bench {rodnic's windows and rules at tt within 30 mV of the headroom bench} -body {
    set mine [section tt 1.8]
    set result {}
    dict set row m3_edge [expr {[dict get $row x_high] - [dict get $row y_high]}]
    foreach name {y_low y_high x_low x_high overlap m3_rule m4_rule} bench {y_low y_high x_low x_high overlap m3_edge m4} {
        lappend result [within [dict get $mine $name] [dict get $row $bench] 0.03]
    }
    set result
} -result {1 1 1 1 1 1 1}

# rate and current against the extracted cell at tt, clean-clone signoff run at 0a52249
test rate-extracted {the predicted rate within 25 % of the extracted 70.5 MHz} -body {
    within [expr {[prediction rate_mhz] / 70.46}] 1.0 0.25
} -result 1

test idd-extracted {the predicted current within 25 % of the extracted 112.8 uA} -body {
    within [expr {[prediction idd_ua] / 112.79}] 1.0 0.25
} -result 1

test sigma-monte-carlo {the predicted rate sigma within a factor 1.5 of 0.0332 over 30 samples with seed 1} -body {
    within [expr {log([prediction rate_sigma] / 0.0332)}] 0.0 [expr {log(1.5)}]
} -result 1

test sigma-monte-carlo-lvt {the earlier pfet-lvt variant's predicted rate sigma within a factor 1.5 of its 0.0514 over 30 samples with seed 1} -body {
    set lvt [file join $folder check_lvt]
    exec tclsh rodnic/rodnic check --sizing tests/cases/rodnic/pfet_lvt_variant.tcl --iin 15e-6 --out $lvt
    regexp -line {^rate_sigma = (\S+)$} [file_text [file join $lvt nic_osc.pred]] -> sigma
    within [expr {log($sigma / 0.0514)}] 0.0 [expr {log(1.5)}]
} -result 1

# timing capacitor against the cap bench at ff_cold, same run
test cap-bench {C at the low corner within 1 % of the cap bench's 258.7 fF} -body {
    regexp -line {^\s*\d+\s+c_low\s+=\s+(\S+)} [file_text [file join $out nic_osc.log]] -> c_low
    within [expr {$c_low / 258.7}] 1.0 0.01
} -result 1

# hand calculations
test r-eff {R_eff is the 2-segment string plus the 4 || 4 divider, 4 x (971.6 x 9.1 + 958.6) Ohm at tt} -body {
    within [dict get [section tt 1.8] r_eff] [expr {4 * (971.6 * 9.1 + 958.6) * 1e-3}] 0.01
} -result 1

test r-load {R at Y is R_eff in parallel with the Z output conductance} -body {
    set values [section tt 1.8]
    within [dict get $values r_load] [expr {1.0 / (1.0 / [dict get $values r_eff] + [dict get $values g_z_out] * 1e-3)}] 0.01
} -result 1

test gm-r {gm R at tt is k_eff r_load g_low, with k_eff between k = 3 and 1.5 k} -body {
    set values [section tt 1.8]
    list [within [dict get $values gm_r] [expr {[dict get $values k_eff] * [dict get $values r_load] * 1e3 * [dict get $values g_low] * 1e-6}] 0.05] \
        [expr {[dict get $values k_eff] >= 3 && [dict get $values k_eff] <= 4.5}]
} -result {1 1}

test slew {the flip time is max(c_g1, c_g2) x 0.9 V / 15 uA} -body {
    set values [section tt 1.8]
    set c [expr {max([dict get $values c_g1], [dict get $values c_g2]) * 1e-15}]
    within [dict get $values slew] [expr {$c * 0.9 / 15e-6 * 1e9}] 0.01
} -result 1

test settle-formula {each settling time is (C + C_x) r ln(1 + swing / (r |I_turn|)) of the logged inputs} -body {
    set values [section tt 1.8]
    set c [expr {([dict get $values c_plate] + [dict get $values c_x_parasitic]) * 1e-15}]
    set swing [expr {[dict get $values turn_a_v] - [dict get $values turn_b_v]}]
    set result [within $swing [dict get $values x_swing] 1e-3]
    foreach side {a b} {
        set r [expr {[dict get $values r_branch_$side] * 1e3}]
        set i [expr {abs([dict get $values turn_${side}_ua]) * 1e-6}]
        lappend result [within [dict get $values t_settle_$side] [expr {$c * $r * log(1 + $swing / ($r * $i)) * 1e9}] 0.01]
    }
    set result
} -result {1 1 1}

test rate-formula {the schematic rate is 1 / (t_settle_a + t_settle_b + 2 t_flip) of the logged inputs} -body {
    set values [section tt 1.8]
    set period [expr {([dict get $values t_settle_a] + [dict get $values t_settle_b] + 2 * [dict get $values t_flip]) * 1e-9}]
    within [dict get $values rate_schematic] [expr {1e-6 / $period}] 0.1
} -result 1

test idd-sum {the schematic supply current is the sum of its logged branches} -body {
    set values [section tt 1.8]
    set sum [expr {15 + [dict get $values i_mb2] + [dict get $values i_mb4] + [dict get $values i_divider] + [dict get $values i_z] + [dict get $values i_buffer]}]
    list [within [dict get $values idd_schematic] $sum 0.1] [within [dict get $values i_z] [expr {5 * [dict get $values i3_mean]}] 0.01]
} -result {1 1}

test mb4-bench {mb4's current at the rest point within 10 % of M1's current in the headroom bench at tt} -body {
    within [expr {[dict get [section tt 1.8] i_mb4] / [dict get $row i_m1_unit_ua]}] 1.0 0.1
} -result 1

# schematic runs of the cell rodnic sized for the build (signoff sim signoff/nic_osc_sky130.toml osc --corner tt --schematic,
# iin_nom 5, 15 and 50 uA, on the build of the clean-clone run at 2e490cd): 45.29, 87.40 and 236.41 MHz; 62.65, 107.53 and
# 250.65 uA
test rate-schematic {the schematic rate and current over the input decade within 25 % of the osc bench} -body {
    set result {}
    foreach iin {5e-6 15e-6 50e-6} rate {45.29 87.40 236.41} idd {62.65 107.53 250.65} {
        set folder [file join $::folder check_$iin]
        exec tclsh rodnic/rodnic check --sizing tests/cases/rodnic/cell_sky130.tcl --iin $iin --out $folder
        set text [file_text [file join $folder nic_osc.pred]]
        regexp -line {^schematic_rate_mhz = (\S+)$} $text -> predicted_rate
        regexp -line {^schematic_idd_ua = (\S+)$} $text -> predicted_idd
        lappend result [within [expr {$predicted_rate / $rate}] 1.0 0.25] [within [expr {$predicted_idd / $idd}] 1.0 0.25]
    }
    set result
} -result {1 1 1 1 1 1}

test least-gm-r {the least gm R is at ss_cold, where M3 is in triode at ib / 3 and gm R is not credited} -body {
    set text [file_text [file join $out nic_osc.log]]
    regexp {least margin[^\n]*\n(.*?)\n\n} $text -> least
    regexp -line {^\s+gm_r\s+(\S+)\s+(\S+)\s+(\S+)$} $least -> corner supply margin
    list $corner $supply $margin [dict get [section ss_cold 1.62] gm_r] [regexp {corner ss_cold at 1.62 V[^\n]*\n[^\n]*\n(.*\n)*?\s+M3 or M4 is in triode} $text]
} -result {ss_cold 1.62 -2 0 1}

test ft-floor {fT is held against 10 times the rate row where the rate estimate is below it (ss_cold, where the cell rests)} -body {
    set text [lindex [regexp -inline {corner ss_cold at 1.62 V.*?corner ss_cold at 1.5 V} [file_text [file join $out nic_osc.log]]] 0]
    regexp -line {ft_pair_n .*= ([0-9.]+) GHz} $text -> floor
    regexp -line {^\s*\d+\s+rate\s+=\s+(\S+)} $text -> rate
    list [expr {$rate < 50}] $floor
} -result {1 0.5}

cleanupTests
