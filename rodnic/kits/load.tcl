namespace eval kits {
    variable folder [file dirname [file normalize [info script]]]
    variable loaded {}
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
    if {[catch {source $path} kit]} {
        error "kit table $path is garbled: $kit"
    }
    foreach key {name supply corners temps processes vgs capacitor resistor devices} {
        if {[catch {dict exists $kit $key} present] || !$present} {
            error "kit table $path is garbled: no $key"
        }
    }
    set count [llength [dict get $kit vgs]]
    dict for {device data} [dict get $kit devices] {
        foreach process [dict get $kit processes] {
            foreach temp [dict get $kit temps] {
                foreach l [dict get $data lengths] {
                    foreach vsb [dict get $data vsb] {
                        if {[catch {dict get $data table $process $temp $l $vsb} row]} {
                            error "kit table $path is garbled: no $device $process $temp $l $vsb"
                        }
                        foreach quantity {j gm_id cgg vdsat} {
                            if {[catch {dict get $row $quantity} values] || [llength $values] != $count} {
                                error "kit table $path is garbled: $device $process $temp $l $vsb $quantity"
                            }
                            foreach value $values {
                                if {![string is double -strict $value]} {
                                    error "kit table $path is garbled: $device $process $temp $l $vsb $quantity $value"
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    dict set loaded $name $kit
    return $kit
}

proc kits::row {kit device process temp l vsb} {
    if {![dict exists $kit devices $device]} {
        error "no device $device in kit [dict get $kit name]"
    }
    set data [dict get $kit devices $device]
    if {$process ni [dict get $kit processes] || $temp ni [dict get $kit temps]} {
        error "$device has no table at $process $temp"
    }
    if {[lsearch -real [dict get $data lengths] $l] < 0} {
        error "$device has no table at L = $l"
    }
    set l [lindex [dict get $data lengths] [lsearch -real [dict get $data lengths] $l]]
    set vsbs [dict get $data vsb]
    if {$vsb < [lindex $vsbs 0] - 1e-9 || $vsb > [lindex $vsbs end] + 1e-9} {
        error "$device Vsb $vsb is outside the table ([lindex $vsbs 0] to [lindex $vsbs end])"
    }
    return [list $data $l $vsbs]
}

# bracketing index and fraction of x in an ascending list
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

# quantity (j, gm_id, cgg, vdsat) at Vgs: linear in Vgs and Vsb, log-linear for j, no extrapolation
proc kits::at {kit device process temp l vsb quantity vgs} {
    lassign [row $kit $device $process $temp $l $vsb] data l vsbs
    set grid [dict get $kit vgs]
    if {$vgs < [lindex $grid 0] - 1e-9 || $vgs > [lindex $grid end] + 1e-9} {
        error "$device Vgs $vgs is outside the table ([lindex $grid 0] to [lindex $grid end])"
    }
    lassign [bracket $grid $vgs] index fraction
    lassign [bracket $vsbs $vsb] body share
    set results {}
    foreach column [list $body [expr {$body + 1}]] {
        set values [dict get $data table $process $temp $l [lindex $vsbs $column] $quantity]
        lappend results [blend $values $index $fraction $quantity]
    }
    return [blend $results 0 $share $quantity]
}

# Vgs that carries current density j (A/um), by bisection on the interpolated table
proc kits::vgs {kit device process temp l vsb j} {
    set grid [dict get $kit vgs]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$j <= 0} {
        error "$device current density $j must be positive"
    }
    if {$j < [at $kit $device $process $temp $l $vsb j $low] || $j > [at $kit $device $process $temp $l $vsb j $high]} {
        error "$device density [format %.3g $j] A/um is outside the table at $process $temp L = $l Vsb = $vsb"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[at $kit $device $process $temp $l $vsb j $middle] < $j} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# device operating point at density j: vgs, gm_id, cgg, vdsat
proc kits::point {kit device process temp l vsb j} {
    set vgs [vgs $kit $device $process $temp $l $vsb $j]
    set result [list vgs $vgs j $j]
    foreach quantity {gm_id cgg vdsat} {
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
