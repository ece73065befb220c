namespace eval kits {
    variable folder [file dirname [file normalize [info script]]]
    variable loaded {}
    variable columns
    array set columns {}
}

# kit table by name, errors on an unknown, missing or garbled kit
proc kits::load {name} {
    variable folder
    variable loaded
    if {[dict exists $loaded $name]} {
        return [dict get $loaded $name]
    }
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "unknown kit $name"
    }
    set path [file join $folder $name.tcl]
    if {![file exists $path] || $name in {load sweep}} {
        error "unknown kit $name"
    }
    set kit [load_file $path]
    dict set loaded $name $kit
    return $kit
}

# kit table from a file, checked for every key, grid point and value
proc kits::load_file {path} {
    if {![file readable $path]} {
        error "kit table $path is missing"
    }
    if {[catch {namespace eval ::kits::table [list source $path]} kit]} {
        error "kit table $path is garbled: $kit"
    }
    foreach key {name supply corners temps processes vgs vgs_fixed capacitor resistor wells devices} {
        if {[catch {dict exists $kit $key} present] || !$present} {
            error "kit table $path is garbled: no $key"
        }
    }
    set number {value {expr {[string is double -strict $value]}}}
    dict for {corner data} [dict get $kit corners] {
        if {[catch {dict get $data process} process] || $process ni [dict get $kit processes]
                || [catch {dict get $data temp} temp] || $temp ni [dict get $kit temps]
                || [catch {dict get $data rc} rc] || $rc ni {typical low high}
                || [catch {dict get $data vdd} vdd] || ![apply $number $vdd]} {
            error "kit table $path is garbled: corner $corner"
        }
    }
    foreach {key fields} {capacitor {ca_ff_um2 cp_ff_um c0_ff} resistor {rl_ohm_um rend_ohm}} {
        if {[catch {lindex [dict get $kit $key] 1} data] || [catch {dict get $data corners} corners]} {
            error "kit table $path is garbled: $key"
        }
        foreach rc {typical low high} {
            if {![dict exists $corners $rc]} {
                error "kit table $path is garbled: no $key at $rc"
            }
            set rows [expr {$key eq "capacitor" ? [list x [dict get $corners $rc]] : [dict get $corners $rc]}]
            foreach {temp row} $rows {
                foreach field $fields {
                    if {[catch {dict get $row $field} value] || ![apply $number $value]} {
                        error "kit table $path is garbled: $key $rc $field"
                    }
                }
            }
        }
    }
    foreach well {nwell pwell_iso} {
        if {[catch {dict get $kit wells $well} data]} {
            error "kit table $path is garbled: no well $well"
        }
        foreach key {device to reverse corners} {
            if {![dict exists $data $key]} {
                error "kit table $path is garbled: no $key of well $well"
            }
        }
        set reverse [dict get $data reverse]
        if {[llength $reverse] < 2 || [lsort -real -unique $reverse] ne $reverse} {
            error "kit table $path is garbled: reverse voltages of well $well"
        }
        foreach process [dict get $kit processes] {
            foreach temp [dict get $kit temps] {
                foreach field {ca_ff_um2 cp_ff_um c0_ff} {
                    if {[catch {dict get $data corners $process $temp $field} values] || [llength $values] != [llength $reverse]} {
                        error "kit table $path is garbled: no $field of well $well at $process $temp"
                    }
                    foreach value $values {
                        if {![apply $number $value]} {
                            error "kit table $path is garbled: well $well $field $value"
                        }
                    }
                }
            }
        }
    }
    set count [llength [dict get $kit vgs]]
    set fixed_count [llength [dict get $kit vgs_fixed]]
    foreach key {vgs vgs_fixed} {
        set grid [dict get $kit $key]
        if {[llength $grid] < 2 || ![string is list $grid]} {
            error "kit table $path is garbled: $key"
        }
        foreach value $grid {
            if {![apply $number $value]} {
                error "kit table $path is garbled: $key $value"
            }
        }
    }
    set step [expr {[lindex [dict get $kit vgs] 1] - [lindex [dict get $kit vgs] 0]}]
    set offset [expr {$fixed_count - $count}]
    if {$offset < 0 || abs([lindex [dict get $kit vgs_fixed] $offset] - [lindex [dict get $kit vgs] 0]) > 1e-9
            || abs([lindex [dict get $kit vgs_fixed] 1] - [lindex [dict get $kit vgs_fixed] 0] - $step) > 1e-9} {
        error "kit table $path is garbled: vgs_fixed does not extend the Vgs grid downwards"
    }
    dict for {device data} [dict get $kit devices] {
        foreach key {polarity width lengths vsb vds geometry mismatch table} {
            if {![dict exists $data $key]} {
                error "kit table $path is garbled: no $key of $device"
            }
        }
        foreach process [dict get $kit processes] {
            foreach temp [dict get $kit temps] {
                foreach l [dict get $data lengths] {
                    foreach vsb [dict get $data vsb] {
                        if {[catch {dict get $data table $process $temp $l $vsb} row]} {
                            error "kit table $path is garbled: no $device $process $temp $l $vsb"
                        }
                        set lists {}
                        foreach quantity {j gm_id cgg csb cdb vdsat} {
                            if {[catch {dict get $row $quantity} values]} {
                                error "kit table $path is garbled: no $quantity at $device $process $temp $l $vsb"
                            }
                            lappend lists $quantity $values
                        }
                        foreach vds [dict get $data vds] {
                            if {[catch {dict get $row jds $vds} values]} {
                                error "kit table $path is garbled: no j at Vds $vds at $device $process $temp $l $vsb"
                            }
                            lappend lists "j at Vds $vds" $values
                        }
                        foreach {quantity values} $lists {
                            if {[llength $values] != ([string match "j at Vds*" $quantity] ? $fixed_count : $count)} {
                                error "kit table $path is garbled: $device $process $temp $l $vsb $quantity"
                            }
                            foreach value $values {
                                if {![string is double -strict $value] || ($value <= 0 && $quantity ne "vdsat")} {
                                    error "kit table $path is garbled: $device $process $temp $l $vsb $quantity $value"
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    return $kit
}

proc kits::row {kit device process temp l vsb} {
    if {![dict exists $kit devices $device]} {
        error "no device $device in kit [dict get $kit name]"
    }
    set data [dict get $kit devices $device]
    if {$process ni [dict get $kit processes]} {
        error "$device has no table at process $process (tables at [join [dict get $kit processes] {, }])"
    }
    if {[lsearch -real [dict get $kit temps] $temp] < 0} {
        error "$device temperature $temp C is outside the table (tables at [join [dict get $kit temps] {, }] C)"
    }
    set temp [lindex [dict get $kit temps] [lsearch -real [dict get $kit temps] $temp]]
    if {[lsearch -real [dict get $data lengths] $l] < 0} {
        error "$device L $l is outside the table (tables at [join [dict get $data lengths] {, }] um)"
    }
    set l [lindex [dict get $data lengths] [lsearch -real [dict get $data lengths] $l]]
    set vsbs [dict get $data vsb]
    if {$vsb < [lindex $vsbs 0] - 1e-9 || $vsb > [lindex $vsbs end] + 1e-9} {
        error "$device Vsb $vsb is outside the table ([lindex $vsbs 0] to [lindex $vsbs end])"
    }
    return [list $data $l $vsbs $temp]
}

# bracketing index and fraction of x in an ascending list that holds it (the callers refuse any other x)
proc kits::bracket {values x} {
    set last [expr {[llength $values] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        if {$x <= [lindex $values $index+1] + 1e-12} {
            break
        }
    }
    set index [expr {min($index, $last - 1)}]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    set fraction [expr {($x - $low) / double($high - $low)}]
    return [list $index [expr {max(0.0, min(1.0, $fraction))}]]
}

proc kits::blend {values index fraction quantity} {
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    if {$quantity eq "j"} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# one quantity over the Vgs grid, blended between the two Vsb columns around vsb (log-linear for currents)
proc kits::column {kit device process temp l vsb quantity {vds ""}} {
    variable columns
    set key [list [dict get $kit name] $device $process $temp $l $vsb $quantity $vds]
    if {[info exists columns($key)]} {
        return $columns($key)
    }
    lassign [row $kit $device $process $temp $l $vsb] data l vsbs temp
    lassign [bracket $vsbs $vsb] body share
    set path [list table $process $temp $l]
    set key_low [expr {$vds eq "" ? [list $quantity] : [list jds $vds]}]
    set low [dict get $data {*}$path [lindex $vsbs $body] {*}$key_low]
    set high [dict get $data {*}$path [lindex $vsbs $body+1] {*}$key_low]
    set result {}
    foreach a $low b $high {
        if {[string match j* $quantity]} {
            lappend result [expr {exp(log($a) + $share * (log($b) - log($a)))}]
        } else {
            lappend result [expr {$a + $share * ($b - $a)}]
        }
    }
    set columns($key) $result
    return $result
}

# index and fraction of vgs on the uniform Vgs grid, or on the longer grid of the fixed-Vds currents
proc kits::grid_index {kit device vgs {key vgs}} {
    set grid [dict get $kit $key]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {[dict exists $kit devices $device vgs_max]} {
        set last [dict get $kit devices $device vgs_max]
    }
    if {$vgs < $first - 1e-9 || $vgs > $last + 1e-9} {
        error "$device Vgs $vgs is outside the table ($first to $last)"
    }
    set step [expr {([lindex $grid end] - $first) / double([llength $grid] - 1)}]
    set index [expr {min([llength $grid] - 2, max(0, int(floor(($vgs - $first) / $step))))}]
    set fraction [expr {max(0.0, min(1.0, ($vgs - $first) / $step - $index))}]
    return [list $index $fraction]
}

# quantity (j, gm_id, cgg, csb, cdb, vdsat) at Vgs: linear in Vgs and Vsb, log-linear for j, no extrapolation
proc kits::at {kit device process temp l vsb quantity vgs} {
    lassign [grid_index $kit $device $vgs] index fraction
    return [blend [column $kit $device $process $temp $l $vsb $quantity] $index $fraction $quantity]
}

# Vgs that carries current density j (A/um): grid interval by bisection, then log-linear within it
proc kits::vgs {kit device process temp l vsb j {bound 0}} {
    if {!($j > 0)} {
        error "$device current density $j must be positive"
    }
    return [invert [list at $kit $device $process $temp $l $vsb j] $j $device "at $process $temp L = $l Vsb = $vsb" $bound]
}

# Vgs at which the function (a command taking Vgs) reaches j, within a Vgs grid. A bracket search may
# ask for bound: a density past the table then gives the grid end it passes, or 1 V beyond the top, as
# a side for the search alone; the caller evaluates its root again without bound, which refuses.
proc kits::invert {function j device where {bound 0} {key vgs}} {
    set grid [dict get [lindex $function 1] $key]
    if {[dict exists [lindex $function 1] devices $device vgs_max]} {
        set top [dict get [lindex $function 1] devices $device vgs_max]
        set grid [lmap value $grid {expr {$value <= $top + 1e-9 ? $value : [continue]}}]
    }
    set low 0
    set high [expr {[llength $grid] - 1}]
    set j_low [{*}$function [lindex $grid $low]]
    set j_high [{*}$function [lindex $grid $high]]
    if {$bound && $j <= $j_low} {
        return [lindex $grid 0]
    }
    if {$bound && $j >= $j_high} {
        return [expr {[lindex $grid end] + 1.0}]
    }
    if {$j < $j_low * (1 - 1e-9) || $j > $j_high * (1 + 1e-9)} {
        error "$device density [format %.3g $j] A/um is outside the table $where"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set j_middle [{*}$function [lindex $grid $middle]]
        if {$j_middle < $j} {
            set low $middle
            set j_low $j_middle
        } else {
            set high $middle
            set j_high $j_middle
        }
    }
    set v_low [lindex $grid $low]
    set v_high [lindex $grid $high]
    for {set step 0} {$step < 6} {incr step} {
        set v [expr {$v_low + (log($j) - log($j_low)) / (log($j_high) - log($j_low)) * ($v_high - $v_low)}]
        if {$step == 5 || $v - $v_low < 1e-5 || $v_high - $v < 1e-5} {
            return $v
        }
        set j_v [{*}$function $v]
        if {abs(log($j_v / $j)) < 1e-6} {
            return $v
        }
        if {$j_v < $j} {
            set v_low $v
            set j_low $j_v
        } else {
            set v_high $v
            set j_high $j_v
        }
    }
    return $v
}

# device operating point at density j: vgs, gm_id, cgg, csb, cdb, vdsat
proc kits::point {kit device process temp l vsb j} {
    set vgs [vgs $kit $device $process $temp $l $vsb $j]
    set result [list vgs $vgs j $j]
    foreach quantity {gm_id cgg csb cdb vdsat} {
        dict set result $quantity [at $kit $device $process $temp $l $vsb $quantity $vgs]
    }
    return $result
}

# capacitance (F) of a w by l plate at a passive corner
proc kits::capacitance {kit corner w l} {
    dict for {name data} [dict get $kit capacitor] {
        set row [dict get $data corners $corner]
        set fF [expr {[dict get $row ca_ff_um2] * $w * $l + [dict get $row cp_ff_um] * 2 * ($w + $l) + [dict get $row c0_ff]}]
        return [expr {$fF * 1e-15}]
    }
}

# resistance (ohm) of one segment of length l at a passive corner and temperature
proc kits::resistance {kit corner temp l} {
    dict for {name data} [dict get $kit resistor] {
        set row [dict get $data corners $corner $temp]
        return [expr {[dict get $row rl_ohm_um] * $l + [dict get $row rend_ohm]}]
    }
}

# junction capacitance (F) of a well of area (um2) and perimeter (um) at a reverse voltage, linear
# between the table's voltages
proc kits::well {kit well process temp reverse area perimeter} {
    if {[catch {dict get $kit wells $well} data]} {
        error "no well $well in kit [dict get $kit name]"
    }
    if {[catch {dict get $data corners $process} rows]} {
        error "well $well has no table at process $process (tables at [join [dict keys [dict get $data corners]] {, }])"
    }
    set temps [dict keys $rows]
    if {[lsearch -real $temps $temp] < 0} {
        error "well $well temperature $temp C is outside the table (tables at [join $temps {, }] C)"
    }
    set row [dict get $rows [lindex $temps [lsearch -real $temps $temp]]]
    set voltages [dict get $data reverse]
    if {$reverse < [lindex $voltages 0] - 1e-9 || $reverse > [lindex $voltages end] + 1e-9} {
        error "well $well reverse voltage $reverse is outside the table ([lindex $voltages 0] to [lindex $voltages end])"
    }
    lassign [bracket $voltages $reverse] index fraction
    set fF [expr {[blend [dict get $row ca_ff_um2] $index $fraction c] * $area + [blend [dict get $row cp_ff_um] $index $fraction c] * $perimeter
        + [blend [dict get $row c0_ff] $index $fraction c]}]
    return [expr {$fF * 1e-15}]
}

# current density (A/um) at Vgs and Vds: log-linear over the fixed-Vds tables, whose grid reaches below
# the diode's, and the diode point at Vds = Vgs where the diode's grid holds Vgs; linear to zero current
# at Vds = 0 below the first sample
proc kits::current {kit device process temp l vsb vgs vds} {
    if {$vds < 0} {
        error "$device Vds $vds is outside the table (0 to [lindex [dict get $kit devices $device vds] end])"
    }
    lassign [grid_index $kit $device $vgs vgs_fixed] index fraction
    set samples {}
    set diode_point [expr {$vgs >= [lindex [dict get $kit vgs] 0] - 1e-9}]
    if {$diode_point} {
        lassign [grid_index $kit $device $vgs] diode diode_fraction
        lappend samples [list $vgs [blend [column $kit $device $process $temp $l $vsb j] $diode $diode_fraction j]]
    }
    foreach fixed [dict get $kit devices $device vds] {
        if {!$diode_point || abs($fixed - $vgs) > 1e-6} {
            lappend samples [list $fixed [blend [column $kit $device $process $temp $l $vsb j $fixed] $index $fraction j]]
        }
    }
    set points {}
    set values {}
    foreach sample [lsort -real -index 0 $samples] {
        lassign $sample point value
        lappend points $point
        lappend values $value
    }
    if {$vds < [lindex $points 0]} {
        # triode towards Vds = 0, where the current is zero
        return [expr {max(1e-30, [lindex $values 0] * $vds / [lindex $points 0])}]
    }
    if {$vds > [lindex $points end] + 1e-9} {
        error "$device Vds $vds is outside the table (up to [lindex $points end])"
    }
    lassign [bracket $points $vds] at part
    return [blend $values $at $part j]
}

# Vgs that carries density j at a given Vds
proc kits::vgs_at {kit device process temp l vsb j vds {bound 0}} {
    if {!($j > 0)} {
        error "$device current density $j must be positive"
    }
    return [invert [list current_vgs $kit $device $process $temp $l $vsb $vds] $j $device "at $process $temp L = $l Vsb = $vsb Vds = $vds" $bound vgs_fixed]
}

proc kits::current_vgs {kit device process temp l vsb vds vgs} {
    return [current $kit $device $process $temp $l $vsb $vgs $vds]
}

# a device with its body on its gate, as a table of its own (DEVICE@gate): at each grid Vgs the values of
# the table at Vsb = -Vgs, blended between the Vsb columns as every lookup blends them, and gm/Id from the
# slope of that diode column, since the body moves with the gate. It has one body column, Vsb = 0 (held
# twice so that a lookup can bracket it), and refuses Vgs above the most forward Vsb of its table.
proc kits::with_gate {kit device} {
    set name $device@gate
    if {[dict exists $kit devices $name]} {
        return $kit
    }
    set data [dict get $kit devices $device]
    set vsbs [dict get $data vsb]
    set top [expr {-[lindex $vsbs 0]}]
    set grid [dict get $kit vgs]
    set fixed_grid [dict get $kit vgs_fixed]
    set table {}
    foreach process [dict get $kit processes] {
        foreach temp [dict get $kit temps] {
            foreach l [dict get $data lengths] {
                set rows [dict get $data table $process $temp $l]
                set row {}
                foreach quantity {j gm_id cgg csb cdb vdsat} {
                    set values {}
                    foreach vgs $grid {
                        lappend values [gate_value $vsbs $rows $quantity {} $grid [expr {min($vgs, $top)}]]
                    }
                    dict set row $quantity $values
                }
                set logs [lmap value [dict get $row j] {expr {log($value)}}]
                set last [expr {[llength $grid] - 1}]
                set gm_id {}
                for {set index 0} {$index <= $last} {incr index} {
                    set before [expr {max(0, $index - 1)}]
                    set after [expr {min($last, $index + 1)}]
                    if {[lindex $grid $after] > $top} {
                        set after $index
                        set before [expr {max(0, $index - 1)}]
                    }
                    set slope [expr {([lindex $logs $after] - [lindex $logs $before]) / ([lindex $grid $after] - [lindex $grid $before])}]
                    lappend gm_id [expr {max(1e-3, $slope)}]
                }
                dict set row gm_id $gm_id
                foreach vds [dict get $data vds] {
                    set values {}
                    foreach vgs $fixed_grid {
                        lappend values [gate_value $vsbs $rows jds $vds $fixed_grid [expr {min($vgs, $top)}]]
                    }
                    dict set row jds $vds $values
                }
                dict set table $process $temp $l 0 $row
                dict set table $process $temp $l 1 $row
            }
        }
    }
    dict set kit devices $name [dict create polarity [dict get $data polarity] width [dict get $data width] \
        lengths [dict get $data lengths] vsb {0 1} vds [dict get $data vds] geometry [dict get $data geometry] \
        mismatch [dict get $data mismatch] table $table vgs_max $top body_of $device]
    return $kit
}

# one value of a Vsb row set at Vsb = -vgs, at the grid point of vgs (the lists' index), log-linear in
# Vsb for currents
proc kits::gate_value {vsbs rows quantity vds grid vgs} {
    lassign [bracket $vsbs [expr {-$vgs}]] index share
    set index_vgs [lsearch -real $grid $vgs]
    if {$index_vgs < 0} {
        error "Vgs $vgs is not a point of the grid"
    }
    set path [expr {$vds eq "" ? [list $quantity] : [list jds $vds]}]
    set low [lindex [dict get $rows [lindex $vsbs $index] {*}$path] $index_vgs]
    set high [lindex [dict get $rows [lindex $vsbs $index+1] {*}$path] $index_vgs]
    return [blend [list $low $high] 0 $share [expr {$vds eq "" ? $quantity : "j"}]]
}
