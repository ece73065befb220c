namespace eval dc {
    variable span 6
    variable steps 120

    # a local extreme is a turn once V(x) has left it by 1 mV, as in the nic_dc bench, so that the
    # kinks of the table interpolation are not taken for turns
    variable turn_tolerance 1e-3
    variable tables
    array set tables {}

    # the solver's bracket searches step past the tables, where the lookups below extend the end
    # intervals to give them a side; every point it returns is evaluated again with strict set, where
    # a lookup outside a table refuses
    variable strict 0
}

proc dc::outside {message} {
    return -code error -errorcode {RODNIC TABLE} $message
}

# device tables
# log current density over the Vgs grid for every Vsb column: the diode column and one list per fixed Vds
proc dc::device {kit device process temp l} {
    variable tables
    set key [list [dict get $kit name] $device $process $temp $l]
    if {[info exists tables($key)]} {
        return $tables($key)
    }
    lassign [kits::row $kit $device $process $temp $l 0] data l vsbs
    set grid [dict get $kit vgs]
    set fixed_grid [dict get $kit vgs_fixed]
    set fixed [lsort -real [dict get $data vds]]
    set diode {}
    set columns {}
    foreach vsb $vsbs {
        set row [dict get $data table $process $temp $l $vsb]
        set logs {}
        foreach value [dict get $row j] {
            lappend logs [expr {log($value)}]
        }
        lappend diode $logs
        set lists {}
        foreach vds $fixed {
            set logs {}
            foreach value [dict get $row jds $vds] {
                lappend logs [expr {log($value)}]
            }
            lappend lists $logs
        }
        lappend columns $lists
    }
    set first [lindex $grid 0]
    set step [expr {([lindex $grid end] - $first) / double([llength $grid] - 1)}]

    # a device with its body on its gate ends at the most forward Vsb of its table
    set count [llength $grid]
    set count_fixed [llength $fixed_grid]
    if {[dict exists $data vgs_max]} {
        set top [dict get $data vgs_max]
        set count [llength [lmap value $grid {expr {$value <= $top + 1e-9 ? 1 : [continue]}}]]
        set count_fixed [llength [lmap value $fixed_grid {expr {$value <= $top + 1e-9 ? 1 : [continue]}}]]
        set diode [lmap logs $diode {lrange $logs 0 $count-1}]
        set columns [lmap lists $columns {lmap logs $lists {lrange $logs 0 $count_fixed-1}}]
    }
    set tables($key) [dict create name $device vsb $vsbs first $first step $step count $count \
        first_fixed [lindex $fixed_grid 0] count_fixed $count_fixed \
        vds $fixed diode $diode fixed $columns]
    return $tables($key)
}

# Vsb column index and share, held to the end columns in a search
proc dc::vsb_share {data vsb} {
    variable strict
    set vsbs [dict get $data vsb]
    set last [expr {[llength $vsbs] - 1}]
    if {$strict && ($vsb < [lindex $vsbs 0] - 1e-9 || $vsb > [lindex $vsbs end] + 1e-9)} {
        outside "[dict get $data name] Vsb [format %.4g $vsb] V is outside the table ([lindex $vsbs 0] to [lindex $vsbs end])"
    }
    if {$vsb <= [lindex $vsbs 0]} {
        return {0 0.0}
    }
    if {$vsb >= [lindex $vsbs end]} {
        return [list [expr {$last - 1}] 1.0]
    }
    set index 0
    while {$vsb > [lindex $vsbs $index+1]} {
        incr index
    }
    return [list $index [expr {($vsb - [lindex $vsbs $index]) / ([lindex $vsbs $index+1] - [lindex $vsbs $index])}]]
}

# log density of one Vsb column, as kits::current: log-linear in Vgs and over the fixed Vds samples and
# the diode point, linear to zero current at Vds = 0 below the first sample. In a search, Vgs off the
# grid is extended from the end interval (linearly in the current above it, as in strong inversion)
# and Vds past the last sample is held there.
proc dc::log_column {data column vgs vds} {
    variable strict
    set first [dict get $data first]
    set step [dict get $data step]
    if {$strict} {
        set last [expr {$first + $step * ([dict get $data count] - 1)}]
        set bottom [dict get $data first_fixed]
        if {$vgs < $bottom - 1e-9 || $vgs > $last + 1e-9} {
            outside "[dict get $data name] Vgs [format %.4g $vgs] V is outside the table ([format %.4g $bottom] to [format %.4g $last])"
        }
        set top [lindex [dict get $data vds] end]
        if {$vds < 0 || $vds > $top + 1e-9} {
            outside "[dict get $data name] Vds [format %.4g $vds] V is outside the table (0 to $top)"
        }
    }
    set position [expr {($vgs - $first) / $step}]
    set index [expr {min([dict get $data count] - 2, max(0, int(floor($position))))}]
    set fraction [expr {$position - $index}]
    set position [expr {($vgs - [dict get $data first_fixed]) / $step}]
    set fixed_index [expr {min([dict get $data count_fixed] - 2, max(0, int(floor($position))))}]
    set fixed_fraction [expr {$position - $fixed_index}]
    set diode [expr {$vgs >= $first - 1e-9}]

    # the samples either side of vds, the diode point among them
    set below ""
    set above ""
    set number 0
    foreach fixed [dict get $data vds] {
        if {!$diode || abs($fixed - $vgs) > 1e-6} {
            if {$fixed <= $vds} {
                set below $number
                set v_below $fixed
            } else {
                set above $number
                set v_above $fixed
                break
            }
        }
        incr number
    }
    if {$diode && $vgs <= $vds && ($below eq "" || $vgs > $v_below)} {
        set below diode
        set v_below $vgs
    } elseif {$diode && $vgs > $vds && ($above eq "" || $vgs < $v_above)} {
        set above diode
        set v_above $vgs
    }

    foreach side {below above} {
        set sample [set $side]
        if {$sample eq ""} {
            continue
        }
        if {$sample eq "diode"} {
            set logs [lindex [dict get $data diode] $column]
            set at $index
            set part $fraction
        } else {
            set logs [lindex [dict get $data fixed] $column $sample]
            set at $fixed_index
            set part $fixed_fraction
        }
        set low [lindex $logs $at]
        set high [lindex $logs $at+1]
        if {$part > 1} {
            set value_$side [expr {log(exp($high) + ($part - 1) * (exp($high) - exp($low)))}]
        } else {
            set value_$side [expr {$low + $part * ($high - $low)}]
        }
    }
    if {$below eq ""} {
        return [expr {$vds > 0 ? $value_above + log($vds / $v_above) : log(1e-30)}]
    }
    if {$above eq ""} {
        return $value_below
    }
    return [expr {$value_below + ($vds - $v_below) / ($v_above - $v_below) * ($value_above - $value_below)}]
}

# current density (A/um) at Vsb, Vgs and Vds, log-linear in Vsb
proc dc::density {data vsb vgs vds} {
    lassign [vsb_share $data $vsb] column share
    set low [log_column $data $column $vgs $vds]
    if {$share == 0} {
        return [expr {exp($low)}]
    }
    set high [log_column $data [expr {$column + 1}] $vgs $vds]
    return [expr {exp($low + $share * ($high - $low))}]
}

# Vgs of a diode at density j, extended past the grid from the end intervals in a search
proc dc::diode_vgs {data vsb j} {
    variable strict
    lassign [vsb_share $data $vsb] column share
    set logs [lindex [dict get $data diode] $column]
    if {$share > 0} {
        set blended {}
        foreach low $logs high [lindex [dict get $data diode] $column+1] {
            lappend blended [expr {$low + $share * ($high - $low)}]
        }
        set logs $blended
    }
    if {$strict && !($j > 0 && log($j) <= [lindex $logs end] + 1e-9)} {
        outside "[dict get $data name] diode density [format %.3g $j] A/um is outside the table\
(0 to [format %.3g [expr {exp([lindex $logs end])}]])"
    }
    set first [dict get $data first]
    if {$j > 0 && log($j) < [lindex $logs 0]} {
        # below the first grid point the diode's current falls linearly to zero at 0 V, where Vds is zero too
        return [expr {$first * $j / exp([lindex $logs 0])}]
    }
    set target [expr {log($j)}]
    set low 0
    set high [expr {[llength $logs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $logs $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $logs $low]
    set b [lindex $logs $high]
    set step [dict get $data step]
    if {$target > $b} {
        return [expr {$first + $step * ($high + ($j - exp($b)) / (exp($b) - exp($a)))}]
    }
    return [expr {$first + $step * ($low + ($target - $a) / ($b - $a))}]
}

# root finding
# Illinois regula falsi between two points of opposite sign
proc dc::root {function low high tolerance {f_low ""} {f_high ""}} {
    if {$f_low eq ""} {
        set f_low [{*}$function $low]
    }
    if {$f_high eq ""} {
        set f_high [{*}$function $high]
    }
    if {$f_low == 0} {
        return $low
    }
    if {$f_high == 0} {
        return $high
    }
    if {($f_low > 0) == ($f_high > 0)} {
        error "no root of [lindex $function 0] between [format %.4g $low] and [format %.4g $high]"
    }
    set side 0
    for {set step 0} {$step < 100 && abs($high - $low) > $tolerance} {incr step} {
        set middle [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        set f [{*}$function $middle]
        if {$f == 0} {
            return $middle
        }
        if {($f > 0) == ($f_high > 0)} {
            set high $middle
            set f_high $f
            if {$side == -1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side -1
        } else {
            set low $middle
            set f_low $f
            if {$side == 1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side 1
        }
    }
    return [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
}

# root near a guess, widening the bracket within the limits until the sign changes
proc dc::root_near {function guess step limit_low limit_high tolerance} {
    set low [expr {max($limit_low, $guess - $step)}]
    set high [expr {min($limit_high, $guess + $step)}]
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    while {($f_low > 0) == ($f_high > 0) && $f_low != 0 && $f_high != 0} {
        if {$low <= $limit_low && $high >= $limit_high} {
            error "no root of [lindex $function 0] between [format %.4g $limit_low] and [format %.4g $limit_high]"
        }
        set step [expr {$step * 3}]
        if {$low > $limit_low} {
            set low [expr {max($limit_low, $guess - $step)}]
            set f_low [{*}$function $low]
        }
        if {$high < $limit_high} {
            set high [expr {min($limit_high, $guess + $step)}]
            set f_high [{*}$function $high]
        }
    }
    return [root $function $low $high $tolerance $f_low $f_high]
}

# the cell at one process, temperature and supply
proc dc::passive {kit process temp} {
    set fallback ""
    dict for {name corner} [dict get $kit corners] {
        if {[dict get $corner process] eq $process} {
            if {[dict get $corner temp] == $temp} {
                return [dict get $corner rc]
            }
            set fallback [dict get $corner rc]
        }
    }
    if {$fallback eq ""} {
        error "kit [dict get $kit name] has no corner of process $process"
    }
    return $fallback
}

proc dc::cell {kit sizing process temp vdd} {
    set w [dict get $sizing unit_w]
    set rc [passive $kit $process $temp]
    set corner [dict create process $process temp $temp rc $rc]
    set ib [size::bias_at $kit $sizing $corner $vdd]
    set n [device $kit [size::loop_device $sizing n] $process $temp [dict get $sizing l_n]]
    set p [device $kit [size::loop_device $sizing p] $process $temp [dict get $sizing l_p]]
    set bias_n [device $kit [dict get $sizing n] $process $temp [dict get $sizing bias_l]]
    set bias_p [device $kit [dict get $sizing p] $process $temp [dict get $sizing bias_l]]
    set wb_n [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set wb_p [expr {[dict get $sizing bias_units] * [dict get $sizing bias_p_w]}]
    variable strict
    set strict 1
    set failed [catch {size::bias_chain $kit $sizing $process $temp $vdd $ib} diodes options]
    set strict 0
    if {$failed} {
        return -options $options $diodes
    }
    lassign $diodes vgs_sink vsg_source
    set cell [dict create vdd $vdd ib $ib r [size::r_eff $kit $sizing $rc $temp] n $n p $p bias_n $bias_n bias_p $bias_p \
        wb_n $wb_n wb_p $wb_p vgs_sink $vgs_sink vsg_source $vsg_source \
        body_n [expr {[size::n_vsb $sizing 1.0] != 0 ? 1.0 : 0.0}]]
    foreach name {m1 m2 m3 m4 zp zn} key {m1_units m2_units m3_units m4_units zp_units zn_units} {
        dict set cell w_$name [expr {[dict get $sizing $key] * $w}]
    }
    dict set cell w_zp_out [expr {[dict get $sizing zp_out] * $w}]
    dict set cell w_zn_out [expr {[dict get $sizing zn_out] * $w}]
    return $cell
}

# gates
# g1 where the bias source (mb4, its Vsd set by g1) and M1 carry the same current, g2 likewise with mb1 and M2
proc dc::g1_balance {cell y g1} {
    set current [expr {[dict get $cell wb_p] * [density [dict get $cell bias_p] 0 [dict get $cell vsg_source] [expr {[dict get $cell vdd] - $g1}]]}]
    return [expr {$g1 - $y - [diode_vgs [dict get $cell n] [expr {[dict get $cell body_n] * $y}] [expr {$current / [dict get $cell w_m1]}]] - [size::shift m1]}]
}

proc dc::g2_balance {cell y g2} {
    set current [expr {[dict get $cell wb_n] * [density [dict get $cell bias_n] 0 [dict get $cell vgs_sink] $g2]}]
    return [expr {$g2 - $y + [diode_vgs [dict get $cell p] 0 [expr {$current / [dict get $cell w_m2]}]] + [size::shift m2]}]
}

proc dc::gates {cell y} {
    set vdd [dict get $cell vdd]
    # a shifted threshold can leave no root next to a rail, where the gate then sits on Y
    set g1 $y
    if {[g1_balance $cell $y $y] < 0} {
        set g1 $vdd
        if {[g1_balance $cell $y $vdd] > 0} {
            set g1 [root [list g1_balance $cell $y] $y $vdd 1e-7]
        }
    }
    set g2 $y
    if {[g2_balance $cell $y $y] > 0} {
        set g2 0.0
        if {[g2_balance $cell $y 0.0] < 0} {
            set g2 [root [list g2_balance $cell $y] 0.0 $y 1e-7]
        }
    }
    set i1 [expr {[dict get $cell wb_p] * [density [dict get $cell bias_p] 0 [dict get $cell vsg_source] [expr {$vdd - $g1}]]}]
    set i2 [expr {[dict get $cell wb_n] * [density [dict get $cell bias_n] 0 [dict get $cell vgs_sink] $g2]}]
    return [list $g1 $g2 $i1 $i2]
}

# M3 and M4
# Z diode gate voltages, never past their own rail
proc dc::vsg_zp {cell current} {
    return [expr {max(0.0, [diode_vgs [dict get $cell p] 0 [expr {max(1e-30, $current) / [dict get $cell w_zp]}]] + [size::shift pz])}]
}

proc dc::vgs_zn {cell current} {
    return [expr {max(0.0, [diode_vgs [dict get $cell n] 0 [expr {max(1e-30, $current) / [dict get $cell w_zn]}]] + [size::shift nz])}]
}

# M3 current at a trial current through the p Z diode that sets its drain, as a log ratio
proc dc::m3_trial {cell g1 x log_current} {
    set nd3 [expr {[dict get $cell vdd] - [vsg_zp $cell [expr {exp($log_current)}]]}]
    return [expr {log([dict get $cell w_m3] * [density [dict get $cell n] [expr {[dict get $cell body_n] * $x}] [expr {$g1 - $x - [size::shift m3]}] [expr {$nd3 - $x}]]) - $log_current}]
}

proc dc::m4_trial {cell g2 x log_current} {
    set nd4 [vgs_zn $cell [expr {exp($log_current)}]]
    return [expr {log([dict get $cell w_m4] * [density [dict get $cell p] 0 [expr {$x - $g2 - [size::shift m4]}] [expr {$x - $nd4}]]) - $log_current}]
}

# the current of a device whose drain is set by its own Z diode: bracketed between the current with the
# drain at the rail and the current with the drain where that first current puts it
proc dc::self_consistent {function} {
    set top [expr {[{*}$function -69.0] - 69.0}]
    set f_top [{*}$function $top]
    if {$f_top >= -1e-9} {
        return [expr {exp($top)}]
    }
    set bottom [expr {$top + $f_top}]
    set f_bottom [{*}$function $bottom]

    # past the Vgs grid the extrapolated current need not fall with Vds everywhere
    for {set widen 1} {$f_bottom < 0 && $widen < 1000} {set widen [expr {$widen * 2}]} {
        set bottom [expr {$bottom - $widen}]
        set f_bottom [{*}$function $bottom]
    }
    return [expr {exp([root $function $bottom $top 1e-9 $f_bottom $f_top])}]
}

proc dc::i3 {cell g1 x} {
    return [self_consistent [list m3_trial $cell $g1 $x]]
}

proc dc::i4 {cell g2 x} {
    return [self_consistent [list m4_trial $cell $g2 $x]]
}

# KCL at X for a forced current, falling as X rises
proc dc::x_balance {cell g1 g2 current x} {
    return [expr {[i3 $cell $g1 $x] - [i4 $cell $g2 $x] + $current}]
}

# currents into Y from the bias path, the Z outputs and R_eff to vdd / 2
proc dc::y_current {cell y gates i3 i4} {
    set vdd [dict get $cell vdd]
    lassign $gates g1 g2 i1 i2
    set ip [output $cell p [vsg_zp $cell $i3] $i3 [dict get $cell w_zp] [dict get $cell w_zp_out] [expr {$vdd - $y}]]
    set in [output $cell n [vgs_zn $cell $i4] $i4 [dict get $cell w_zn] [dict get $cell w_zn_out] $y]
    return [expr {$i1 - $i2 + $ip - $in - ($y - $vdd / 2.0) / [dict get $cell r]}]
}

# a Z output at its diode's gate voltage; with the diode below the first grid point the output keeps the
# ratio to it that it has there
proc dc::output {cell side vgs current w_diode w_out vds} {
    set data [dict get $cell $side]
    set first [dict get $data first]
    if {$vgs >= $first} {
        return [expr {$w_out * [density $data 0 $vgs $vds]}]
    }
    set floor [expr {exp([lindex [dict get $data diode] [lsearch -real [dict get $data vsb] 0] 0])}]
    return [expr {$w_out * [density $data 0 $first $vds] * $current / ($w_diode * $floor)}]
}

# KCL at Y with X solved inside
proc dc::y_balance {cell current y} {
    variable state
    set vdd [dict get $cell vdd]
    set gates [gates $cell $y]
    lassign $gates g1 g2

    # where X has no solution between the rails, Y is out of reach on the side the sign gives
    set low [x_balance $cell $g1 $g2 $current 0.0]
    set high [x_balance $cell $g1 $g2 $current $vdd]
    if {$low < 0} {
        return 1.0
    }
    if {$high > 0} {
        return -1.0
    }
    set x [root_near [list x_balance $cell $g1 $g2 $current] [dict get $state x] 0.02 0.0 $vdd 1e-7]
    set i3 [i3 $cell $g1 $x]
    set i4 [i4 $cell $g2 $x]
    set state [dict create x $x y $y i3 $i3 i4 $i4]
    return [y_current $cell $y $gates $i3 $i4]
}

# currents into X, Y, g1, g2, nd3 and nd4 at given node voltages
proc dc::node_currents {cell x y g1 g2 nd3 nd4} {
    set vdd [dict get $cell vdd]
    set n [dict get $cell n]
    set p [dict get $cell p]
    set i3 [expr {[dict get $cell w_m3] * [density $n [expr {[dict get $cell body_n] * $x}] [expr {$g1 - $x - [size::shift m3]}] [expr {max(0.0, $nd3 - $x)}]]}]
    set i4 [expr {[dict get $cell w_m4] * [density $p 0 [expr {$x - $g2 - [size::shift m4]}] [expr {max(0.0, $x - $nd4)}]]}]
    set pz [expr {[dict get $cell w_zp] * [density $p 0 [expr {$vdd - $nd3 - [size::shift pz]}] [expr {max(0.0, $vdd - $nd3)}]]}]
    set nz [expr {[dict get $cell w_zn] * [density $n 0 [expr {$nd4 - [size::shift nz]}] [expr {max(0.0, $nd4)}]]}]
    set ip [expr {[dict get $cell w_zp_out] * [density $p 0 [expr {$vdd - $nd3}] [expr {max(0.0, $vdd - $y)}]]}]
    set in [expr {[dict get $cell w_zn_out] * [density $n 0 $nd4 [expr {max(0.0, $y)}]]}]
    set m1 [expr {[dict get $cell w_m1] * [density $n [expr {[dict get $cell body_n] * $y}] [expr {$g1 - $y - [size::shift m1]}] [expr {max(0.0, $g1 - $y)}]]}]
    set m2 [expr {[dict get $cell w_m2] * [density $p 0 [expr {$y - $g2 - [size::shift m2]}] [expr {max(0.0, $y - $g2)}]]}]
    set source [expr {[dict get $cell wb_p] * [density [dict get $cell bias_p] 0 [dict get $cell vsg_source] [expr {$vdd - $g1}]]}]
    set sink [expr {[dict get $cell wb_n] * [density [dict get $cell bias_n] 0 [dict get $cell vgs_sink] $g2]}]
    return [list [expr {$i3 - $i4}] [expr {$m1 - $m2 + $ip - $in - ($y - $vdd / 2.0) / [dict get $cell r]}] \
        [expr {$source - $m1}] [expr {$m2 - $sink}] [expr {$pz - $i3}] [expr {$i4 - $nz}]]
}

# both KCL residuals at a trial X and Y
proc dc::residuals {cell current x y gates} {
    lassign $gates g1 g2
    set i3 [i3 $cell $g1 $x]
    set i4 [i4 $cell $g2 $x]
    return [list [expr {$i3 - $i4 + $current}] [y_current $cell $y $gates $i3 $i4] $i3 $i4]
}

# Newton steps on X and Y together from a nearby point, empty when they do not settle
proc dc::newton {cell current x y} {
    set vdd [dict get $cell vdd]
    set h 1e-5
    set norm Inf
    set misses 0
    for {set step 0} {$step < 12} {incr step} {
        if {$y < 0.01 || $y > $vdd - 0.01 || $x < 0 || $x > $vdd} {
            return {}
        }
        set gates [gates $cell $y]
        lassign [residuals $cell $current $x $y $gates] f_x f_y i3 i4
        set size [expr {max(abs($f_x), abs($f_y))}]
        if {$step > 0 && abs($dx) < 1e-7 && abs($dy) < 1e-7 && $size < 1e-9} {
            return [dict create x $x y $y i3 $i3 i4 $i4]
        }
        if {$size >= $norm && [incr misses] > 2} {
            return {}
        }
        set norm $size
        lassign [residuals $cell $current [expr {$x + $h}] $y $gates] x_x y_x
        lassign [residuals $cell $current $x [expr {$y + $h}] [gates $cell [expr {$y + $h}]]] x_y y_y
        set a [expr {($x_x - $f_x) / $h}]
        set b [expr {($x_y - $f_x) / $h}]
        set c [expr {($y_x - $f_y) / $h}]
        set d [expr {($y_y - $f_y) / $h}]
        set det [expr {$a * $d - $b * $c}]
        if {$det == 0} {
            return {}
        }
        set dx [expr {($b * $f_y - $d * $f_x) / $det}]
        set dy [expr {($c * $f_x - $a * $f_y) / $det}]
        set scale [expr {max(1.0, max(abs($dx), abs($dy)) / 0.05)}]
        set dx [expr {$dx / $scale}]
        set dy [expr {$dy / $scale}]
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
    }
    return {}
}

# operating point with a DC current forced into X
proc dc::point {kit sizing process temp vdd current} {
    return [solve [cell $kit $sizing $process $temp $vdd] $current]
}

# every lookup of a solved point again, strictly: the gate balances, the M3 and M4 currents with their
# Z diodes and the currents into Y
proc dc::verify {cell current point} {
    variable strict
    dict with point {}
    lassign [gates $cell $y] g1 g2
    set strict 1
    set failed [catch {
        g1_balance $cell $y $g1
        g2_balance $cell $y $g2
        set i1 [expr {[dict get $cell wb_p] * [density [dict get $cell bias_p] 0 [dict get $cell vsg_source] [expr {[dict get $cell vdd] - $g1}]]}]
        set i2 [expr {[dict get $cell wb_n] * [density [dict get $cell bias_n] 0 [dict get $cell vgs_sink] $g2]}]
        m3_trial $cell $g1 $x [expr {log($i3)}]
        m4_trial $cell $g2 $x [expr {log($i4)}]
        y_current $cell $y [list $g1 $g2 $i1 $i2] $i3 $i4
    } message options]
    set strict 0
    if {$failed} {
        return -options $options $message
    }
    return $point
}

# Newton from a guess where there is one, else Y by regula falsi with X solved inside; the point
# evaluated again strictly
proc dc::solve {cell current {guess {}}} {
    return [verify $cell $current [search $cell $current $guess]]
}

proc dc::search {cell current {guess {}}} {
    variable state
    set vdd [dict get $cell vdd]
    if {$guess ne ""} {
        set result [newton $cell $current [dict get $guess x] [dict get $guess y]]
        if {$result ne ""} {
            return $result
        }
    } else {
        set guess [dict create x [expr {$vdd / 2.0}] y [expr {$vdd / 2.0}]]
    }
    set state [dict create x [expr {max(0.0, min($vdd, [dict get $guess x]))}]]
    set start [expr {max(0.01, min($vdd - 0.01, [dict get $guess y]))}]
    set y [root_near [list y_balance $cell $current] $start 0.02 1e-3 [expr {$vdd - 1e-3}] 1e-7]
    y_balance $cell $current $y
    return $state
}

# the curve over a list of currents at a kit corner, swept in the order given with each point started
# from the two before it. Y can have three solutions for one current near a fold (at ff_hot above
# 20 uA), so the sweep keeps to the branch it is on until that ends, as a DC sweep in ngspice does.
# The curve runs over the currents whose points lie inside the tables: it starts at the first such
# point and ends before the next point that a table refuses; the variable ends names the refusals
# at both ends.
proc dc::curve {kit sizing corner_name vdd currents {ends ""}} {
    if {$ends ne ""} {
        upvar 1 $ends end_notes
    }
    set end_notes {}
    set corner [dict get $kit corners $corner_name]
    set cell [cell $kit $sizing [dict get $corner process] [dict get $corner temp] $vdd]
    set points {}
    set guess {}
    foreach current $currents {
        if {[catch {solve $cell $current $guess} point options]} {
            set where "at $corner_name, [format %.3g [expr {$current * 1e6}]] uA"
            if {[dict get $options -errorcode] ne {RODNIC TABLE}} {
                error "$where: $point"
            }
            if {[llength $points] > 0} {
                lappend end_notes "$where: $point"
                break
            }
            set end_notes [list "$where: $point"]
            continue
        }
        dict set point i $current
        if {[llength $points] == 0} {
            set guess [dict filter $point key x y]
        } else {
            set before [lindex $points end]
            foreach key {x y} {
                dict set guess $key [expr {2 * [dict get $point $key] - [dict get $before $key]}]
            }
        }
        lappend points $point
    }
    return $points
}

# figures
# slope through zero current, its sign, the voltage there and the turning points
proc dc::figures {points} {
    variable turn_tolerance
    set pairs {}
    foreach point $points {
        lappend pairs [list [dict get $point i] [dict get $point x]]
    }
    set currents {}
    set voltages {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair current voltage
        if {[llength $currents] > 0 && $current == [lindex $currents end]} {
            error "two points at [format %.4g $current] A"
        }
        lappend currents $current
        lappend voltages $voltage
    }
    set count [llength $currents]
    if {$count < 3 || !([lindex $currents 0] < 0 && [lindex $currents end] > 0)} {
        error "the curve does not run across zero current"
    }

    # slope: across the two neighbours of a point at zero, else over the interval that holds zero
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $currents $index] == 0} {
            set left [expr {$index - 1}]
            set right [expr {$index + 1}]
            break
        }
        if {[lindex $currents $index] > 0} {
            set left [expr {$index - 1}]
            set right $index
            break
        }
    }
    set slope [expr {([lindex $voltages $right] - [lindex $voltages $left]) / ([lindex $currents $right] - [lindex $currents $left])}]
    set share [expr {-[lindex $currents $left] / ([lindex $currents $right] - [lindex $currents $left])}]
    set x_zero [expr {[lindex $voltages $left] + $share * ([lindex $voltages $right] - [lindex $voltages $left])}]
    if {[lindex $currents $index] == 0} {
        set x_zero [lindex $voltages $index]
    }

    # turns, each moved to the vertex of the parabola through it and its neighbours
    set turns {}
    set rising ""
    set extreme 0
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $voltages $index]
        set peak [lindex $voltages $extreme]
        if {$rising eq ""} {
            if {abs($value - [lindex $voltages 0]) > $turn_tolerance} {
                set rising [expr {$value > [lindex $voltages 0]}]
                set extreme $index
            }
        } elseif {$rising ? $value > $peak : $value < $peak} {
            set extreme $index
        } elseif {abs($value - $peak) > $turn_tolerance} {
            lappend turns [vertex $currents $voltages $extreme]
            set rising [expr {!$rising}]
            set extreme $index
        }
    }
    return [dict create slope_kohm [expr {$slope * 1e-3}] negative_at_zero [expr {$slope < 0}] x_zero $x_zero turns $turns]
}

# current (uA) and voltage of the vertex through three points around an extreme, held to their span
proc dc::vertex {currents voltages index} {
    set i [lindex $currents $index]
    set v [lindex $voltages $index]
    if {$index == 0 || $index == [llength $currents] - 1} {
        return [list [expr {$i * 1e6}] $v]
    }
    lassign [lrange $currents $index-1 $index+1] i0 i1 i2
    lassign [lrange $voltages $index-1 $index+1] v0 v1 v2
    set d01 [expr {($v1 - $v0) / ($i1 - $i0)}]
    set d12 [expr {($v2 - $v1) / ($i2 - $i1)}]
    set curvature [expr {($d12 - $d01) / ($i2 - $i0)}]
    if {$curvature == 0} {
        return [list [expr {$i * 1e6}] $v]
    }
    set top [expr {($i0 + $i1) / 2.0 - $d01 / (2 * $curvature)}]
    set top [expr {max($i0, min($i2, $top))}]
    set value [expr {$v1 + $d01 * ($top - $i1) + $curvature * ($top - $i0) * ($top - $i1)}]
    return [list [expr {$top * 1e6}] $value]
}

# command line
proc dc::refuse {message} {
    puts stderr "rodnic: $message"
    exit 2
}

proc dc::options {arguments} {
    if {[lindex $arguments 0] eq "dc"} {
        set arguments [lrange $arguments 1 end]
    }
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni {--sizing --iin --vdd --corner --out}} {
            refuse "unknown option '$option'"
        }
        if {[llength $arguments] == 0 || [string match --* [lindex $arguments 0]]} {
            refuse "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set given [string range $option 2 end] $value
    }
    foreach option {sizing iin out} {
        if {![dict exists $given $option]} {
            refuse "dc needs --$option"
        }
    }

    # the sizing dict, read as rodnic check reads it
    set path [dict get $given sizing]
    if {[catch {open $path} handle]} {
        refuse "cannot read sizing $path"
    }
    set text [read $handle]
    close $handle
    if {[catch {namespace eval ::sizing_file $text} layout] || [catch {dict get $layout kit} kit_name]} {
        refuse "sizing $path is garbled"
    }
    if {[catch {kits::load $kit_name} table]} {
        refuse $table
    }
    set iin [dict get $given iin]
    if {![string is double -strict $iin] || !($iin > 0) || $iin > 1e300} {
        refuse "--iin must be a positive number, not '$iin'"
    }
    set vdd [expr {[dict exists $given vdd] ? [dict get $given vdd] : [dict get $table supply nominal]}]
    if {![string is double -strict $vdd] || $vdd < [dict get $table supply min] || $vdd > [dict get $table supply max]} {
        refuse "--vdd $vdd V is outside the range of $kit_name ([dict get $table supply min] V to [dict get $table supply max] V)"
    }
    set names [dict keys [dict get $table corners]]
    set corner [expr {[dict exists $given corner] ? [dict get $given corner] : "all"}]
    if {$corner ne "all" && $corner ni $names} {
        refuse "--corner must be all or one of [join $names {, }], not '$corner'"
    }
    if {[catch {size::from_dict $layout [expr {double($iin)}] [expr {double($vdd)}] 0} sizing]} {
        refuse "sizing $path is garbled: $sizing"
    }
    return [dict create kit_name $kit_name sizing $sizing iin [expr {double($iin)}] vdd [expr {double($vdd)}] \
        corners [expr {$corner eq "all" ? $names : [list $corner]}] out [dict get $given out]]
}

# the currents of one trace, zero among them
proc dc::currents {iin} {
    variable span
    variable steps
    set result {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend result [expr {$span * $iin * (2 * $step - $steps) / double($steps)}]
    }
    return $result
}

proc dc::main {arguments} {
    variable span
    variable steps
    set settings [options $arguments]
    dict with settings {}
    set started [clock milliseconds]
    set kit [size::scaled [kits::load $kit_name] $vdd]
    set lines [list "# generated by rodnic dc, the DC characteristic of nic_osc at x for a current forced into x from -$span to $span times iin in $steps steps" \
        "iin_ua = [format %.4g [expr {$iin * 1e6}]]"]
    set negative 0
    foreach name $corners {
        set supply [dict get $kit corners $name vdd]

        # up and back down, as the nic_dc bench sweeps, with the turns taken from the upward sweep
        set currents [currents $iin]
        if {[catch {
            set up_points [curve $kit $sizing $name $supply $currents ends]
            set up [figures $up_points]
            set down [figures [curve $kit $sizing $name $supply [lreverse $currents]]]
        } message]} {
            puts stderr "rodnic: no DC curve: $message"
            exit 1
        }
        foreach note $ends {
            lappend lines "# the tables end $note"
        }
        lappend lines "$name.i_from_ua = [format %.4g [expr {[dict get [lindex $up_points 0] i] * 1e6}]]" \
            "$name.i_to_ua = [format %.4g [expr {[dict get [lindex $up_points end] i] * 1e6}]]"
        set slopes {}
        foreach result [list $up $down] {
            if {[dict get $result negative_at_zero]} {
                lappend slopes [dict get $result slope_kohm]
            }
        }
        lappend lines "$name.vdd = [format %.4g $supply]" \
            "$name.x_zero_v = [format %.4f [dict get $up x_zero]]" \
            "$name.slope_kohm = [format %.4g [dict get $up slope_kohm]]" \
            "$name.slope_down_kohm = [format %.4g [dict get $down slope_kohm]]" \
            "$name.negative_at_zero = [expr {[llength $slopes] > 0}]"
        if {[llength $slopes] > 0} {
            incr negative
            lappend lines "$name.r_neg_kohm = [format %.4g [tcl::mathfunc::max {*}$slopes]]"
        }
        lappend lines "$name.turns = [llength [dict get $up turns]]"
        foreach turn [dict get $up turns] {
            lassign $turn current voltage
            lappend lines "$name.i_turn_ua = [format %.3g $current]" "$name.v_turn_v = [format %.4f $voltage]"
        }
    }
    file mkdir $out
    set handle [open [file join $out nic_dc.pred] w]
    puts $handle [join $lines \n]
    close $handle
    puts "rodnic: nic_dc of nic_osc on $kit_name in $out, negative slope at zero current at $negative of [llength $corners] corners\
([format %.2f [expr {([clock milliseconds] - $started) / 1000.0}]] s)"
    exit 0
}
