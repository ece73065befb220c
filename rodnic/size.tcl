source [file join [file dirname [file normalize [info script]]] kits load.tcl]

namespace eval size {
    variable log {}
    variable count 0

    # topologies in the order tried: the standard one of the first sky130 cell, then lower gains, a
    # larger divider and narrower units
    variable topologies {
        {pair_ratio 2 z_gain 3 unit_w 5 r_divider 4}
        {pair_ratio 1 z_gain 2 unit_w 5 r_divider 8}
        {pair_ratio 1 z_gain 2 unit_w 3 r_divider 8}
        {pair_ratio 1 z_gain 2 unit_w 2 r_divider 8}
    }
    variable m1_units 1
    variable m2_units 2
    variable bias_l 0.5
    variable bias_n_w 4
    variable bias_p_w 8
    variable bias_density 3e-6
    variable decade 3.3333333333
    variable r_unit 10e3
    variable r_string 2

    # grids, margins and estimates
    variable cap_step 0.1
    variable cap_margin 1.05
    variable gm_r_margin 2.0
    variable ft_ratio 10.0
    variable load_ff 10
    variable route_x_ff 50
    variable route_gate_ff 22
    variable motion_step 0.1
    variable motion_past 3
    variable motion_span 0.2
    variable wire_ff_um 0.2
    variable sigma_shift 5e-3

    # drawn well of a row of units, an estimate: source and drain length per unit, well enclosure of the
    # diffusion, and the tap strip inside the well
    variable well_rules {
        sky130 {diffusion 0.5 enclosure 0.18 tap 0.8}
        sg13g2 {diffusion 0.5 enclosure 0.31 tap 0.8}
    }
    variable devices {
        sky130 {n nfet_01v8 n_lvt nfet_01v8_lvt std pfet_01v8 lvt pfet_01v8_lvt}
        sg13g2 {n sg13_lv_nmos std sg13_lv_pmos}
    }
}

# threshold offsets (V) of single devices, set while the mismatch sensitivities are taken
proc size::shift {name} {
    variable offsets
    if {[info exists offsets] && [dict exists $offsets $name]} {
        return [dict get $offsets $name]
    }
    return 0.0
}

proc size::reset {} {
    variable log {}
    variable count 0
}

# one logged equation: name, value, unit, formula, then input name value pairs
proc size::eq {name value unit formula args} {
    variable log
    variable count
    incr count
    set inputs {}
    foreach {input number} $args {
        lappend inputs "$input = [format %.4g $number]"
    }
    set line [format "%4d  %-22s = %-11s %-6s %s" $count $name [format %.4g $value] $unit $formula]
    if {[llength $inputs] > 0} {
        append line " with [join $inputs {, }]"
    }
    lappend log $line
    return $value
}

proc size::note {text} {
    variable log
    lappend log "      $text"
}

interp alias {} size::point {} kits::point

# timing capacitor: smallest square on the step grid that holds the asked capacitance at the low corner
proc size::capacitor {kit cap} {
    variable cap_step
    set min [dict get [lindex [dict get $kit capacitor] 1] min_w_um]
    set side $min
    while {[kits::capacitance $kit low $side $side] < $cap} {
        set side [expr {round(($side + $cap_step) / $cap_step) * $cap_step}]
        if {$side > 100} {
            error "no capacitor up to 100 um holds [format %.4g $cap]"
        }
    }
    return [format %.4g $side]
}

proc size::smallest_cap {kit} {
    set min [dict get [lindex [dict get $kit capacitor] 1] min_w_um]
    return [kits::capacitance $kit low $min $min]
}

# resistor segment length for the unit value at tt and 27 C, on a 0.1 um grid
proc size::segment {kit} {
    variable r_unit
    set row [dict get [lindex [dict get $kit resistor] 1] corners typical 27]
    set l [expr {round(($r_unit - [dict get $row rend_ohm]) / [dict get $row rl_ohm_um] * 10) / 10.0}]
    return [format %.4g $l]
}

# effective resistance at Y: the string plus the Thevenin resistance of the reference divider
proc size::r_eff {kit sizing rc temp} {
    set segment [kits::resistance $kit $rc $temp [dict get $sizing r_l]]
    return [expr {$segment * ([dict get $sizing r_string] + [dict get $sizing r_divider] / 2.0)}]
}

# pair device names (the tables with the body on the gate for --body gate), unit width and lengths
proc size::pair_devices {sizing} {
    return [list [loop_device $sizing n] [loop_device $sizing p] [dict get $sizing unit_w] [dict get $sizing l_n] [dict get $sizing l_p]]
}

# table of a device of the translinear loop or a Z mirror: with --body gate its body sits on its gate
proc size::loop_device {sizing side} {
    set device [dict get $sizing $side]
    if {$side eq "n" && [dict exists $sizing n_pair]} {
        set device [dict get $sizing n_pair]
    }
    if {[dict exists $sizing body] && [dict get $sizing body] eq "gate"} {
        return $device@gate
    }
    return $device
}

# Vsb of a loop n device whose body is on vss with its source at v, or 0 with its body on its gate or on
# its source in an isolated p-well
proc size::n_vsb {sizing v} {
    if {[dict exists $sizing body] && [dict get $sizing body] in {gate isolated}} {
        return 0
    }
    return $v
}

proc size::body_isolated {sizing} {
    return [expr {[dict exists $sizing body] && [dict get $sizing body] eq "isolated"}]
}

# area (um2) and perimeter (um) of the well under a row of units of width w and length l
proc size::well_shape {kit_name units w l} {
    variable well_rules
    dict with well_rules $kit_name {}
    set length [expr {$units * ($l + $diffusion) + $diffusion + 2 * $enclosure}]
    set width [expr {$w + 2 * $enclosure + $tap}]
    return [list [expr {$length * $width}] [expr {2 * ($length + $width)}] $length $width]
}

# with --body gate, the wells on the gate nodes: g1 (the isolated p-well of M1 and M3 to the buried layer
# at vdd), g2 (the n-well of M2 and M4 to the substrate), nd3 (the p Z mirror's n-well) and nd4 (the n Z
# mirror's isolated p-well), each with its area, perimeter and junction capacitance at the rest voltage
proc size::wells {kit sizing process temp vdd g1 g2 nd3 nd4} {
    set w [dict get $sizing unit_w]
    set kit_name [dict get $sizing kit]
    set result {}
    foreach {node well units l reverse} [list \
            g1 pwell_iso [expr {[dict get $sizing m1_units] + [dict get $sizing m3_units]}] [dict get $sizing l_n] [expr {$vdd - $g1}] \
            g2 nwell [expr {[dict get $sizing m2_units] + [dict get $sizing m4_units]}] [dict get $sizing l_p] $g2 \
            nd3 nwell [expr {2 * [dict get $sizing zp_units] + [dict get $sizing zp_out]}] [dict get $sizing l_p] $nd3 \
            nd4 pwell_iso [expr {2 * [dict get $sizing zn_units] + [dict get $sizing zn_out]}] [dict get $sizing l_n] [expr {$vdd - $nd4}]] {
        lassign [well_shape $kit_name $units $w $l] area perimeter length width
        set reverse [expr {max(0.0, $reverse)}]
        dict set result $node [dict create well $well area $area perimeter $perimeter length $length width $width reverse $reverse \
            c [kits::well $kit $well $process $temp $reverse $area $perimeter]]
    }
    return $result
}

# whether the loop devices and Z mirrors have their bodies on their gates
proc size::body_gate {sizing} {
    return [expr {[dict exists $sizing body] && [dict get $sizing body] eq "gate"}]
}

# device and wiring capacitance on X, as added to the timing capacitor
proc size::cx_parasitic {sizing window} {
    variable wire_ff_um
    set w3 [expr {[dict get $sizing m3_units] * [dict get $sizing unit_w]}]
    set w4 [expr {[dict get $sizing m4_units] * [dict get $sizing unit_w]}]
    return [expr {2.0 / 3.0 * ([dict get $window m3 cgg] * $w3 + [dict get $window m4 cgg] * $w4) + [dict get $window m3 csb] * $w3
        + [dict get $window m4 csb] * $w4 + $wire_ff_um * 1e-15 * ($w3 + $w4)}]
}

# rest point, headroom windows, saturation rules and gate capacitance at one bias current (X = Y = vdd / 2)
proc size::window {kit sizing process temp vdd ib} {
    variable wire_ff_um
    lassign [pair_devices $sizing] n p w l_n l_p
    set y [expr {$vdd / 2.0}]
    set w1 [expr {[dict get $sizing m1_units] * $w}]
    set w2 [expr {[dict get $sizing m2_units] * $w}]
    set w3 [expr {[dict get $sizing m3_units] * $w}]
    set w4 [expr {[dict get $sizing m4_units] * $w}]
    set wb_n [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set wb_p [expr {[dict get $sizing bias_units] * [dict get $sizing bias_p_w]}]
    # M1 and the source carry what mb3 copies from mb2 at mb2's own drain voltage
    set i_source [lindex [bias_chain $kit $sizing $process $temp $vdd $ib] 2]
    set m1 [point $kit $n $process $temp $l_n [n_vsb $sizing $y] [expr {$i_source / $w1}]]
    set m2 [point $kit $p $process $temp $l_p 0 [expr {$ib / $w2}]]
    lassign [rest $kit $sizing $process $temp $vdd $ib] i_rest vds3 vsd4
    set m3 [point $kit $n $process $temp $l_n [n_vsb $sizing $y] [expr {$i_rest / $w3}]]
    set m4 [point $kit $p $process $temp $l_p 0 [expr {$i_rest / $w4}]]
    set pz [point $kit $p $process $temp $l_p 0 [expr {$i_rest / ([dict get $sizing zp_units] * $w)}]]
    set nz [point $kit $n $process $temp $l_n 0 [expr {$i_rest / ([dict get $sizing zn_units] * $w)}]]
    set source [point $kit [dict get $sizing p] $process $temp [dict get $sizing bias_l] 0 [expr {$i_source / $wb_p}]]
    set sink [point $kit [dict get $sizing n] $process $temp [dict get $sizing bias_l] 0 [expr {$ib / $wb_n}]]
    foreach name {m1 m2 m3 m4 pz nz} {
        dict set $name vgs [expr {[dict get [set $name] vgs] + [shift $name]}]
    }
    set y_low [expr {[dict get $m2 vgs] + [dict get $sink vdsat]}]
    set y_high [expr {$vdd - [dict get $m1 vgs] - [dict get $source vdsat]}]
    set x_low [expr {[dict get $nz vgs] + [dict get $m4 vdsat]}]
    set x_high [expr {$vdd - [dict get $pz vgs] - [dict get $m3 vdsat]}]
    set cg1 [expr {[dict get $m1 cgg] * $w1 + [dict get $m3 cgg] * $w3 + [dict get $source cdb] * $wb_p + $wire_ff_um * ($w1 + $w3 + $wb_p) * 1e-15}]
    set cg2 [expr {[dict get $m2 cgg] * $w2 + [dict get $m4 cgg] * $w4 + [dict get $sink cdb] * $wb_n + $wire_ff_um * ($w2 + $w4 + $wb_n) * 1e-15}]

    # with the bodies on the gates, the wells and the source and drain junctions of the loop load g1 and g2
    set wells {}
    set junction_g1 0.0
    set junction_g2 0.0
    if {[body_gate $sizing]} {
        set g1 [expr {$y + [dict get $m1 vgs]}]
        set g2 [expr {$y - [dict get $m2 vgs]}]
        set wells [wells $kit $sizing $process $temp $vdd $g1 $g2 [expr {$vdd - [dict get $pz vgs]}] [dict get $nz vgs]]
        set junction_g1 [expr {[dict get $m1 csb] * $w1 + ([dict get $m3 csb] + [dict get $m3 cdb]) * $w3 + [dict get $wells g1 c]}]
        set junction_g2 [expr {[dict get $m2 csb] * $w2 + ([dict get $m4 csb] + [dict get $m4 cdb]) * $w4 + [dict get $wells g2 c]}]
        set cg1 [expr {$cg1 + $junction_g1}]
        set cg2 [expr {$cg2 + $junction_g2}]
    }
    return [dict create ib $ib i_source $i_source i_rest $i_rest vds3 $vds3 vsd4 $vsd4 m1 $m1 m2 $m2 m3 $m3 m4 $m4 pz $pz nz $nz source $source sink $sink \
        y_low $y_low y_high $y_high x_low $x_low x_high $x_high \
        overlap [expr {min($y_high, $x_high) - max($y_low, $x_low)}] \
        m3_rule [expr {$x_high - $y_high}] \
        m4_rule [expr {$vsd4 - [dict get $m4 vdsat]}] \
        span [expr {$x_high - $x_low}] cg1 $cg1 cg2 $cg2 wells $wells junction_g1 $junction_g1 junction_g2 $junction_g2 \
        flip [expr {max($cg1, $cg2) * $vdd / 2.0 / $ib}] vdd $vdd]
}

# the relaxation at X from the DC characteristic of the cell (rodnic dc): the two turning points, the
# slope of the branch beyond each, and M3's current at the rest point and at each turn
proc size::motion {kit sizing corner vdd ib} {
    variable motion_step
    variable motion_past
    variable motion_span
    set cell [dc::cell $kit [dict replace $sizing ib $ib bias iin] [dict get $corner process] [dict get $corner temp] $vdd]
    set rest [dc::solve $cell 0.0]
    set result [dict create rest_y [dict get $rest y] rest_x [dict get $rest x] i_rest [dict get $rest i3] \
        gates [dc::gates $cell [dict get $rest y]] turns 0 stable 0]

    # a stable rest point rests, whatever the characteristic's turns
    set window [window $kit $sizing [dict get $corner process] [dict get $corner temp] $vdd $ib]
    if {[stable $kit $sizing $corner $cell $rest $window]} {
        dict set result stable 1
        return $result
    }

    # each side walked out from zero current until the branch beyond the turn is read
    foreach side {a b} direction {-1 1} {
        set currents [list 0.0]
        set voltages [list [dict get $rest x]]
        set inner [list [dict get $rest i3]]
        set ys [list [dict get $rest y]]
        set previous [dict filter $rest key x y]
        set before {}
        set turn ""
        for {set step 1} {$step <= 80} {incr step} {
            set current [expr {$direction * $step * $motion_step * $ib}]
            set guess $previous
            if {$before ne ""} {
                foreach key {x y} {
                    dict set guess $key [expr {2 * [dict get $previous $key] - [dict get $before $key]}]
                }
            }
            if {[catch {dc::solve $cell $current $guess} point options]} {
                if {[dict get $options -errorcode] ne {RODNIC TABLE}} {
                    return -options $options $point
                }
                break
            }
            lappend currents $current
            lappend voltages [dict get $point x]
            lappend inner [dict get $point i3]
            lappend ys [dict get $point y]
            set before $previous
            set previous [dict filter $point key x y]

            # a turn: X stops moving away from its rest value by 1 mV
            set last [expr {[llength $voltages] - 1}]
            if {$turn eq ""} {
                set extreme [expr {$direction < 0 ? [tcl::mathfunc::max {*}$voltages] : [tcl::mathfunc::min {*}$voltages]}]
                set at [lsearch -exact $voltages $extreme]
                if {$at > 0 && $at < $last && abs([dict get $point x] - $extreme) > $dc::turn_tolerance} {
                    set turn $at
                }
            }
            if {$turn ne "" && $last - $turn > $motion_past} {
                break
            }
        }
        if {$turn eq "" || [llength $currents] - 1 - $turn < 2} {
            return $result
        }

        # the turn by successive parabolic steps from the extreme and its neighbours, each step solved and
        # added to the samples; the branch slope over 0.2 ib beyond it and M3's current there are read off
        # the samples by linear interpolation in the current
        set sign [expr {-$direction}]
        for {set pass 0} {$pass < 3} {incr pass} {
            set turn [extreme $voltages $sign]
            set triple [lrange $currents $turn-1 $turn+1]
            set values [lrange $voltages $turn-1 $turn+1]
            if {$direction < 0} {
                set triple [lreverse $triple]
                set values [lreverse $values]
            }
            lassign [dc::vertex $triple $values 1] turn_ua turn_v
            set turn_i [expr {$turn_ua * 1e-6}]
            if {abs($turn_i - [lindex $currents $turn]) < 1e-3 * $motion_step * $ib} {
                break
            }
            set guess [dict create x [lindex $voltages $turn] y [lindex $ys $turn]]
            if {[catch {dc::solve $cell $turn_i $guess} point]} {
                break
            }
            set at [expr {abs($turn_i) > abs([lindex $currents $turn]) ? $turn + 1 : $turn}]
            set currents [linsert $currents $at $turn_i]
            set voltages [linsert $voltages $at [dict get $point x]]
            set inner [linsert $inner $at [dict get $point i3]]
            set ys [linsert $ys $at [dict get $point y]]
        }
        set beyond [expr {$turn_i + $direction * $motion_span * $ib}]
        if {abs($beyond) > abs([lindex $currents end])} {
            return $result
        }
        dict set result i_$side $turn_i
        dict set result v_$side $turn_v
        dict set result r_$side [expr {([sample $currents $voltages $beyond] - $turn_v) / ($beyond - $turn_i)}]
        dict set result i3_$side [sample $currents $inner $turn_i]
    }
    dict set result turns 2
    return $result
}

# whether the rest point is stable: the Routh array of det(s C - J) over X, Y, g1, g2, nd3 and nd4, with
# J the conductances at the rest point and C the capacitances of the schematic: 2/3 of cgg between a
# gate and its source, the rest of it, the drains and the junctions to ground
proc size::stable {kit sizing corner cell rest window} {
    set w [dict get $sizing unit_w]
    foreach name {m1 m2 m3 m4} {
        set width_$name [expr {[dict get $sizing ${name}_units] * $w}]
        set gate_$name [expr {[dict get $window $name cgg] * [set width_$name]}]
    }
    set wb_n [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set wb_p [expr {[dict get $sizing bias_units] * [dict get $sizing bias_p_w]}]
    set zp [expr {[dict get $sizing zp_units] * $w}]
    set zn [expr {[dict get $sizing zn_units] * $w}]
    set zp_out [expr {[dict get $sizing zp_out] * $w}]
    set zn_out [expr {[dict get $sizing zn_out] * $w}]
    set plate [kits::capacitance $kit [dict get $corner rc] [dict get $sizing cap_w] [dict get $sizing cap_w]]

    # nodes x y g1 g2 nd3 nd4: to ground, then between pairs
    set ground [list \
        [expr {$plate + [dict get $window m3 csb] * $width_m3}] \
        [expr {[dict get $window pz cdb] * $zp_out + [dict get $window nz cdb] * $zn_out + [dict get $window m1 csb] * $width_m1}] \
        [expr {[dict get $window source cdb] * $wb_p + ($gate_m1 + $gate_m3) / 3.0}] \
        [expr {[dict get $window sink cdb] * $wb_n + ($gate_m2 + $gate_m4) / 3.0}] \
        [expr {[dict get $window pz cgg] * (2 * $zp + $zp_out) + [dict get $window pz cdb] * $zp + [dict get $window m3 cdb] * $width_m3}] \
        [expr {[dict get $window nz cgg] * (2 * $zn + $zn_out) + [dict get $window nz cdb] * $zn + [dict get $window m4 cdb] * $width_m4}]]
    set count [llength $ground]
    set c [lrepeat $count [lrepeat $count 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        lset c $i $i [lindex $ground $i]
    }
    set couplings [list 2 0 [expr {2 * $gate_m3 / 3.0}] 3 0 [expr {2 * $gate_m4 / 3.0}] \
            2 1 [expr {2 * $gate_m1 / 3.0}] 3 1 [expr {2 * $gate_m2 / 3.0}]]

    # with the bodies on the gates the source and drain junctions of the loop and the Z mirrors couple to
    # their gate nodes instead of ground, and each well adds its junction to ground (vdd or vss)
    if {[body_gate $sizing]} {
        set wells [dict get $window wells]
        foreach {node junction} [list 0 [expr {-[dict get $window m3 csb] * $width_m3}] \
                1 [expr {-[dict get $window m1 csb] * $width_m1 - [dict get $window pz cdb] * $zp_out - [dict get $window nz cdb] * $zn_out}] \
                2 [dict get $wells g1 c] 3 [dict get $wells g2 c] \
                4 [expr {[dict get $wells nd3 c] + [dict get $window pz csb] * (2 * $zp + $zp_out) - [dict get $window pz cdb] * $zp}] \
                5 [expr {[dict get $wells nd4 c] + [dict get $window nz csb] * (2 * $zn + $zn_out) - [dict get $window nz cdb] * $zn}]] {
            lset c $node $node [expr {[lindex $c $node $node] + $junction}]
        }
        lappend couplings 2 0 [expr {[dict get $window m3 csb] * $width_m3}] 2 1 [expr {[dict get $window m1 csb] * $width_m1}] \
            2 4 [expr {[dict get $window m3 cdb] * $width_m3}] 3 0 [expr {[dict get $window m4 csb] * $width_m4}] \
            3 1 [expr {[dict get $window m2 csb] * $width_m2}] 3 5 [expr {[dict get $window m4 cdb] * $width_m4}] \
            4 1 [expr {[dict get $window pz cdb] * $zp_out}] 5 1 [expr {[dict get $window nz cdb] * $zn_out}]
    }
    foreach {i j value} $couplings {
        lset c $i $i [expr {[lindex $c $i $i] + $value}]
        lset c $j $j [expr {[lindex $c $j $j] + $value}]
        lset c $i $j [expr {[lindex $c $i $j] - $value}]
        lset c $j $i [expr {[lindex $c $j $i] - $value}]
    }

    # conductances by central differences
    set x [dict get $rest x]
    set y [dict get $rest y]
    lassign [dc::gates $cell $y] g1 g2
    set nd3 [expr {[dict get $cell vdd] - [dc::vsg_zp $cell [dict get $rest i3]]}]
    set nd4 [dc::vgs_zn $cell [dict get $rest i4]]
    set point [list $x $y $g1 $g2 $nd3 $nd4]
    set step 1e-4
    set j [lrepeat $count [lrepeat $count 0.0]]
    for {set column 0} {$column < $count} {incr column} {
        set up $point
        set down $point
        lset up $column [expr {[lindex $point $column] + $step}]
        lset down $column [expr {[lindex $point $column] - $step}]
        set plus [dc::node_currents $cell {*}$up]
        set minus [dc::node_currents $cell {*}$down]
        for {set row 0} {$row < $count} {incr row} {
            lset j $row $column [expr {([lindex $plus $row] - [lindex $minus $row]) / (2 * $step)}]
        }
    }

    # det(s C - J) at count + 1 points of s = u / 1 ns, its polynomial in u, and the Routh array
    set rows {}
    set values {}
    for {set u [expr {-$count / 2}]} {[llength $values] <= $count} {incr u} {
        set m {}
        for {set row 0} {$row < $count} {incr row} {
            set line {}
            for {set column 0} {$column < $count} {incr column} {
                lappend line [expr {$u * 1e9 * [lindex $c $row $column] - [lindex $j $row $column]}]
            }
            lappend m $line
        }
        lappend values [determinant $m]
        set powers {}
        for {set k 0} {$k <= $count} {incr k} {
            lappend powers [expr {double($u) ** $k}]
        }
        lappend rows $powers
    }
    set coefficients [lreverse [linear $rows $values]]
    return [routh $coefficients]
}

# solution of a square linear system by Gaussian elimination with partial pivoting
proc size::linear {matrix vector} {
    set n [llength $vector]
    for {set row 0} {$row < $n} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set row [expr {$k + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $row
            }
        }
        set line [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $line
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $k} {
                continue
            }
            set factor [expr {double([lindex $matrix $row $k]) / [lindex $matrix $k $k]}]
            for {set column $k} {$column <= $n} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $k $column]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $n} {incr row} {
        lappend result [expr {double([lindex $matrix $row $n]) / [lindex $matrix $row $row]}]
    }
    return $result
}

# whether every root of the polynomial (coefficients from the highest power) lies in the left half-plane
proc size::routh {coefficients} {
    if {[lindex $coefficients 0] < 0} {
        set coefficients [lmap value $coefficients {expr {-$value}}]
    }
    set first {}
    set second {}
    foreach {a b} $coefficients {
        lappend first $a
        lappend second [expr {$b eq "" ? 0.0 : $b}]
    }
    set column [list [lindex $first 0]]
    while {[llength $second] > 0 && [lindex $second 0] != 0} {
        lappend column [lindex $second 0]
        set next {}
        for {set k 0} {$k < [llength $first] - 1} {incr k} {
            set b [expr {$k + 1 < [llength $second] ? [lindex $second $k+1] : 0.0}]
            lappend next [expr {double([lindex $second 0] * [lindex $first $k+1] - [lindex $first 0] * $b) / [lindex $second 0]}]
        }
        set first $second
        set second $next
    }
    if {[llength $column] < [llength $coefficients]} {
        return 0
    }
    foreach value $column {
        if {$value <= 0} {
            return 0
        }
    }
    return 1
}

# determinant by Gaussian elimination with partial pivoting
proc size::determinant {m} {
    set n [llength $m]
    set result 1.0
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set row [expr {$k + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $m $row $k]) > abs([lindex $m $pivot $k])} {
                set pivot $row
            }
        }
        if {[lindex $m $pivot $k] == 0} {
            return 0.0
        }
        if {$pivot != $k} {
            set line [lindex $m $k]
            lset m $k [lindex $m $pivot]
            lset m $pivot $line
            set result [expr {-$result}]
        }
        set result [expr {$result * [lindex $m $k $k]}]
        for {set row [expr {$k + 1}]} {$row < $n} {incr row} {
            set factor [expr {double([lindex $m $row $k]) / [lindex $m $k $k]}]
            for {set column $k} {$column < $n} {incr column} {
                lset m $row $column [expr {[lindex $m $row $column] - $factor * [lindex $m $k $column]}]
            }
        }
    }
    return $result
}

# index of the greatest (sign 1) or least (sign -1) value, away from the ends
proc size::extreme {values sign} {
    set best 1
    for {set index 1} {$index < [llength $values] - 1} {incr index} {
        if {$sign * ([lindex $values $index] - [lindex $values $best]) > 0} {
            set best $index
        }
    }
    return $best
}

# value at a current on a sampled curve whose currents run monotonically away from zero
proc size::sample {currents values current} {
    for {set index 1} {$index < [llength $currents]} {incr index} {
        set low [lindex $currents $index-1]
        set high [lindex $currents $index]
        if {($current - $low) * ($current - $high) <= 0} {
            set share [expr {($current - $low) / double($high - $low)}]
            return [expr {[lindex $values $index-1] + $share * ([lindex $values $index] - [lindex $values $index-1])}]
        }
    }
    error "current [format %.4g $current] A is off the sampled curve"
}

# rate: after each jump X settles along the branch beyond a turn towards that branch's zero-current
# voltage, with the time constant (C + C_x) r, until it reaches the turn; then the gates g1 and g2 flip
proc size::timing {kit sizing corner window motion {layout 0}} {
    variable route_x_ff
    variable route_gate_ff
    set c [kits::capacitance $kit [dict get $corner rc] [dict get $sizing cap_w] [dict get $sizing cap_w]]
    set cp [cx_parasitic $sizing $window]
    set route [expr {$layout ? $route_gate_ff * 1e-15 : 0.0}]
    if {$layout} {
        set cp [expr {$cp + $route_x_ff * 1e-15}]
    }
    set flip [expr {(max([dict get $window cg1], [dict get $window cg2]) + $route) * [dict get $window vdd] / 2.0 / [dict get $window ib]}]
    set result [dict create c $c cp $cp flip $flip swing 0.0 settle Inf f 0.0]
    if {[dict get $motion turns] < 2} {
        return $result
    }
    set swing [expr {[dict get $motion v_a] - [dict get $motion v_b]}]
    dict set result swing $swing
    set settle 0.0
    foreach side {a b} {
        set r [dict get $motion r_$side]
        set i [expr {abs([dict get $motion i_$side])}]
        if {$swing <= 0 || $r <= 0} {
            return $result
        }
        dict set result t_$side [expr {($c + $cp) * $r * log(1 + $swing / ($r * $i))}]
        set settle [expr {$settle + [dict get $result t_$side]}]
    }
    dict set result settle $settle
    dict set result f [expr {1.0 / ($settle + 2 * $flip)}]
    return $result
}

proc size::rate {kit sizing corner vdd window motion {logged 0}} {
    variable route_x_ff
    variable route_gate_ff
    set ib [dict get $window ib]
    set schematic [timing $kit $sizing $corner $window $motion]
    set timing [timing $kit $sizing $corner $window $motion 1]
    dict with schematic {}
    if {$logged} {
        eq c_plate [expr {$c * 1e15}] fF "C at the corner's capacitance" w_um [dict get $sizing cap_w]
        eq c_x_parasitic [expr {$cp * 1e15}] fF "2/3 (cgg3 W3 + cgg4 W4) + csb3 W3 + csb4 W4 + c_wire (W3 + W4)" c_wire_ff_um $size::wire_ff_um
        if {[body_gate $sizing]} {
            eq c_g1 [expr {[dict get $window cg1] * 1e15}] fF "cgg1 W1 + cgg3 W3 + cdb_source Wb + c_wire (W1 + W3 + Wb) + c_junction_g1" \
                cdb_source_ff_um [expr {[dict get $window source cdb] * 1e15}] c_junction_g1_ff [expr {[dict get $window junction_g1] * 1e15}]
            eq c_g2 [expr {[dict get $window cg2] * 1e15}] fF "cgg2 W2 + cgg4 W4 + cdb_sink Wb + c_wire (W2 + W4 + Wb) + c_junction_g2" \
                cdb_sink_ff_um [expr {[dict get $window sink cdb] * 1e15}] c_junction_g2_ff [expr {[dict get $window junction_g2] * 1e15}]
        } else {
            eq c_g1 [expr {[dict get $window cg1] * 1e15}] fF "cgg1 W1 + cgg3 W3 + cdb_source Wb + c_wire (W1 + W3 + Wb)" \
                cdb_source_ff_um [expr {[dict get $window source cdb] * 1e15}]
            eq c_g2 [expr {[dict get $window cg2] * 1e15}] fF "cgg2 W2 + cgg4 W4 + cdb_sink Wb + c_wire (W2 + W4 + Wb)" \
                cdb_sink_ff_um [expr {[dict get $window sink cdb] * 1e15}]
        }
        if {[dict get $motion stable]} {
            note "the rest point is stable (Routh array of det(s C - J) over x, y, g1, g2, nd3 and nd4), so the cell is taken to rest"
        } elseif {[dict get $motion turns] < 2} {
            note "the DC characteristic at X has no two turning points inside the tables, so the cell is taken to rest"
        } else {
            eq turn_a_ua [expr {[dict get $motion i_a] * 1e6}] uA "current into X at the upper turning point of the DC characteristic"
            eq turn_a_v [dict get $motion v_a] V "X there"
            eq turn_b_ua [expr {[dict get $motion i_b] * 1e6}] uA "current into X at the lower turning point"
            eq turn_b_v [dict get $motion v_b] V "X there"
            eq x_swing $swing V "turn_a_v - turn_b_v, the swing of X"
            eq r_branch_a [expr {[dict get $motion r_a] * 1e-3}] kOhm "dV/dI of the branch beyond the upper turn"
            eq r_branch_b [expr {[dict get $motion r_b] * 1e-3}] kOhm "dV/dI of the branch beyond the lower turn"
            if {$settle < Inf} {
                eq t_settle_a [expr {$t_a * 1e9}] ns "(c_plate + c_x_parasitic) r_branch_a ln(1 + x_swing / (r_branch_a |turn_a|))"
                eq t_settle_b [expr {$t_b * 1e9}] ns "the same on the lower branch"
            }
        }
        eq t_flip [expr {$flip * 1e9}] ns "max(c_g1, c_g2) (vdd / 2) / ib"
        eq rate_schematic [expr {$f * 1e-6}] MHz "1 / (t_settle_a + t_settle_b + 2 t_flip), the schematic" ib_ua [expr {$ib * 1e6}]
        if {[dict get $timing settle] < Inf} {
            eq t_settle_layout [expr {([dict get $timing t_a] + [dict get $timing t_b]) * 1e9}] ns "t_settle_a + t_settle_b with c_route_x on X" \
                c_route_x_ff $route_x_ff
            eq t_flip_layout [expr {[dict get $timing flip] * 1e9}] ns "t_flip with c_route_gate on g1 and g2" c_route_gate_ff $route_gate_ff
        }
        eq rate [expr {[dict get $timing f] * 1e-6}] MHz "1 / (t_settle_layout + 2 t_flip_layout), with the layout's routing"
    }
    return [list [dict get $timing f] $f]
}

# bias current that gives the target rate at tt, by secant steps on log rate against log current
proc size::bias_for_rate {kit sizing corner vdd target} {
    set ib 10e-6
    set previous {}
    set low ""
    set high ""
    for {set step 0} {$step < 40 && $ib >= 10e-9} {incr step} {
        set window [window $kit $sizing [dict get $corner process] [dict get $corner temp] $vdd $ib]
        set f [lindex [rate $kit $sizing $corner $vdd $window [motion $kit $sizing $corner $vdd $ib]] 0]
        if {$f > 0 && abs(log($f / $target)) < 1e-6} {
            return [expr {$ib * 1.0001}]
        }

        # bracket: a resting cell counts as past the target, as the window closes with a rising current;
        # where the bracket closes on a cell that rests, the target is out of reach and the fastest
        # running current below it is taken
        if {$f > 0 && $f < $target} {
            if {$low eq "" || $ib > $low} {
                set low $ib
            }
        } elseif {$high eq "" || $ib < $high} {
            set high $ib
            set high_rests [expr {$f <= 0}]
        }
        if {$low ne "" && $high ne "" && $high / $low < 1 + 1e-5} {
            return [expr {$high_rests ? $low : $high * 1.0001}]
        }

        # secant steps on log rate against log current, then bisection of the bracket
        set next [expr {$ib / 4}]
        if {$f > 0} {
            set slope 1.0
            if {$previous ne ""} {
                lassign $previous ib_before f_before
                if {abs(log($ib / $ib_before)) > 1e-12} {
                    set slope [expr {log($f / $f_before) / log($ib / $ib_before)}]
                }
            }
            set slope [expr {max(0.2, min(2.0, $slope))}]
            set previous [list $ib $f]
            set next [expr {max($ib / 4, min($ib * exp(log($target / $f) / $slope), 4 * $ib))}]
        }
        if {$low ne "" && $high ne "" && ($step >= 12 || $next <= $low || $next >= $high)} {
            set next [expr {sqrt($low * $high)}]
        }
        set ib $next
    }
    if {$low eq ""} {
        error "the cell rests at tt at every bias current tried, down to [format %.3g [expr {$ib * 1e6}]] uA"
    }
    error "no bias current gives [format %.4g [expr {$target * 1e-6}]] MHz at tt"
}

# supply current: iin, the two bias paths at their own drain voltages, the divider, the p Z mirror at
# M3's mean current over the cycle, and the buffer's switched capacitance with the load on out
proc size::idd {kit sizing corner vdd ib window motion layout {logged 0}} {
    variable load_ff
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set rc [dict get $corner rc]
    set segment [kits::resistance $kit $rc $temp [dict get $sizing r_l]]
    set divider [expr {$vdd / (2 * [dict get $sizing r_divider] * $segment)}]

    # bias: mb2 into the p diode mb3, and the source mb4 with its drain on g1 at the rest point
    set n [dict get $sizing n]
    set p [dict get $sizing p]
    set bias_l [dict get $sizing bias_l]
    set wb_n [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set wb_p [expr {[dict get $sizing bias_units] * [dict get $sizing bias_p_w]}]
    lassign [bias_chain $kit $sizing $process $temp $vdd $ib] vgs_mb0 vsg_mb3 mb2
    lassign [dict get $motion gates] g1 g2 mb4

    # Z mirrors: M3's current at the rest point through the flips and at each turn while X settles
    set timing [timing $kit $sizing $corner $window $motion $layout]
    set f [dict get $timing f]
    set i3 [dict get $motion i_rest]
    if {$f > 0} {
        set i3 [expr {([dict get $timing t_a] * [dict get $motion i3_a] + [dict get $timing t_b] * [dict get $motion i3_b]
            + 2 * [dict get $timing flip] * [dict get $motion i_rest]) * $f}]
    }
    set k [dict get $sizing z_gain]
    set z [expr {(2 + $k) * $i3}]
    set switched [expr {[dict get $sizing buffer_cap] + $load_ff * 1e-15}]
    set buffer [expr {$switched * $vdd * $f}]
    set total [expr {$ib + $mb2 + $mb4 + $divider + $z + $buffer}]
    if {$logged && $layout} {
        eq idd [expr {$total * 1e6}] uA "the same at the layout's rate" i3_mean_ua [expr {$i3 * 1e6}] i_buffer_ua [expr {$buffer * 1e6}]
    } elseif {$logged} {
        eq i_mb2 [expr {$mb2 * 1e6}] uA "mb2 at Vgs(mb0) and Vds = vdd - Vsg(mb3), Vsg(mb3) at i_mb2" vsg_mb3 $vsg_mb3
        eq i_mb4 [expr {$mb4 * 1e6}] uA "mb4 at Vsg(mb3) with its drain on g1 at the rest point" g1_v $g1
        eq i_divider [expr {$divider * 1e6}] uA "vdd / (2 n_div R_seg)" R_seg $segment
        if {$f > 0} {
            eq i3_mean [expr {$i3 * 1e6}] uA "(t_settle_a I3_a + t_settle_b I3_b + 2 t_flip I3_rest) rate" \
                i3_a_ua [expr {[dict get $motion i3_a] * 1e6}] i3_b_ua [expr {[dict get $motion i3_b] * 1e6}] \
                i3_rest_ua [expr {[dict get $motion i_rest] * 1e6}]
        } else {
            eq i3_mean [expr {$i3 * 1e6}] uA "M3's current at the rest point, where the cell rests"
        }
        eq i_z [expr {$z * 1e6}] uA "(2 + k) i3_mean, the p Z diode and its two outputs" k $k
        eq i_buffer [expr {$buffer * 1e6}] uA "(C_buffer + C_load) vdd rate" C_buffer_ff [expr {[dict get $sizing buffer_cap] * 1e15}] C_load_ff $load_ff
        eq idd_schematic [expr {$total * 1e6}] uA "ib + i_mb2 + i_mb4 + i_divider + i_z + i_buffer" ib_ua [expr {$ib * 1e6}]
    }
    return $total
}

# the bias chain: mb0 takes ib, mb2 copies it at Vds = vdd - Vsg(mb3) into the p diode mb3, whose Vsg
# then drives the source mb4; returns Vgs(mb0), Vsg(mb3) and mb2's current, the current by bisection
# in its logarithm between ib / 100 and 4 ib
proc size::bias_chain {kit sizing process temp vdd ib} {
    set n [dict get $sizing n]
    set p [dict get $sizing p]
    set bias_l [dict get $sizing bias_l]
    set wb_n [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set wb_p [expr {[dict get $sizing bias_units] * [dict get $sizing bias_p_w]}]
    set vgs_mb0 [kits::vgs $kit $n $process $temp $bias_l 0 [expr {$ib / $wb_n}]]
    set low [expr {log($ib / 100.0)}]
    set high [expr {log(4.0 * $ib)}]
    for {set step 0} {$step < 60 && $high - $low > 1e-7} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set vsg [kits::vgs $kit $p $process $temp $bias_l 0 [expr {exp($middle) / $wb_p}] 1]
        set vds [expr {$vdd - $vsg}]
        set copy [expr {$vds > 0 ? $wb_n * [kits::current $kit $n $process $temp $bias_l 0 $vgs_mb0 $vds] : 0.0}]
        if {$copy > exp($middle)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set mb2 [expr {exp(($low + $high) / 2)}]
    set vsg_mb3 [kits::vgs $kit $p $process $temp $bias_l 0 [expr {$mb2 / $wb_p}]]
    return [list $vgs_mb0 $vsg_mb3 $mb2]
}

# bias current at a corner: iin is fixed, R_bias sets it through the iin diode
proc size::bias_at {kit sizing corner vdd} {
    if {[dict get $sizing bias] eq "iin"} {
        return [dict get $sizing ib]
    }
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set r [expr {[kits::resistance $kit [dict get $corner rc] $temp [dict get $sizing r_l]] * [dict get $sizing rbias_units]}]
    set w [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set ib [dict get $sizing ib]
    for {set step 0} {$step < 60} {incr step} {
        set vgs [dict get [point $kit [dict get $sizing n] $process $temp [dict get $sizing bias_l] 0 [expr {$ib / $w}]] vgs]
        set next [expr {0.5 * $ib + 0.5 * ($vdd - $vgs) / $r}]
        if {abs($next - $ib) < 1e-6 * $ib} {
            break
        }
        set ib $next
    }
    return $ib
}

# rest current of M3 and M4 from the translinear loop, with the drain voltages that the Z diodes leave them
proc size::rest {kit sizing process temp vdd ib} {
    lassign [pair_devices $sizing] n p w l_n l_p
    set y [expr {$vdd / 2.0}]
    set loop [expr {[kits::vgs $kit $n $process $temp $l_n [n_vsb $sizing $y] [expr {$ib / ([dict get $sizing m1_units] * $w)}]] + [shift m1]
        + [kits::vgs $kit $p $process $temp $l_p 0 [expr {$ib / ([dict get $sizing m2_units] * $w)}]] + [shift m2]}]
    set low [expr {log($ib * 1e-3)}]
    set high [expr {log($ib * 2 * [dict get $sizing pair_ratio])}]
    set g_low [expr {[loop_sum $kit $sizing $process $temp $vdd $low] - $loop}]
    set g_high [expr {[loop_sum $kit $sizing $process $temp $vdd $high] - $loop}]
    if {$g_low >= 0} {
        set high $low
    } elseif {$g_high > 0} {
        # regula falsi, Illinois variant
        set side 0
        for {set step 0} {$step < 40 && $high - $low > 1e-6} {incr step} {
            set middle [expr {($low * $g_high - $high * $g_low) / ($g_high - $g_low)}]
            set g [expr {[loop_sum $kit $sizing $process $temp $vdd $middle] - $loop}]
            if {$g > 0} {
                set high $middle
                set g_high $g
                if {$side == -1} {
                    set g_low [expr {$g_low / 2.0}]
                }
                set side -1
            } else {
                set low $middle
                set g_low $g
                if {$side == 1} {
                    set g_high [expr {$g_high / 2.0}]
                }
                set side 1
            }
        }
    }
    set current [expr {exp($high)}]

    # the root again with every lookup inside the tables
    loop_sum $kit $sizing $process $temp $vdd $high 0
    lassign [drains $kit $sizing $process $temp $vdd $current] vds3 vsd4
    return [list $current $vds3 $vsd4]
}

proc size::drains {kit sizing process temp vdd current {bound 0}} {
    set w [dict get $sizing unit_w]
    set y [expr {$vdd / 2.0}]
    set vds3 [expr {$vdd - [kits::vgs $kit [loop_device $sizing p] $process $temp [dict get $sizing l_p] 0 [expr {$current / ([dict get $sizing zp_units] * $w)}] $bound] - [shift pz] - $y}]
    set vsd4 [expr {$y - [kits::vgs $kit [loop_device $sizing n] $process $temp [dict get $sizing l_n] 0 [expr {$current / ([dict get $sizing zn_units] * $w)}] $bound] - [shift nz]}]
    return [list $vds3 $vsd4]
}

# Vgs3 + Vsg4 that carries exp(log_current) in M3 and M4 at the drain voltages the Z diodes leave. The
# bracket search of the rest point passes bound (see kits::invert): a device with no drain voltage
# left then gives the top of the grid plus 1 V as its side.
proc size::loop_sum {kit sizing process temp vdd log_current {bound 1}} {
    set current [expr {exp($log_current)}]
    set w [dict get $sizing unit_w]
    lassign [drains $kit $sizing $process $temp $vdd $current $bound] vds3 vsd4
    set w3 [expr {[dict get $sizing m3_units] * $w}]
    set w4 [expr {[dict get $sizing m4_units] * $w}]
    set sum 0.0
    foreach device [list [loop_device $sizing n] [loop_device $sizing p]] l [list [dict get $sizing l_n] [dict get $sizing l_p]] \
            vsb [list [n_vsb $sizing [expr {$vdd / 2.0}]] 0] j [list [expr {$current / $w3}] [expr {$current / $w4}]] vds [list $vds3 $vsd4] name {m3 m4} {
        if {$bound && $vds <= 0} {
            set sum [expr {$sum + [lindex [dict get $kit vgs] end] + 1.0}]
        } else {
            set sum [expr {$sum + [kits::vgs_at $kit $device $process $temp $l $vsb $j $vds $bound] + [shift $name]}]
        }
    }
    return $sum
}

# current gain of the Z outputs over their diodes and their output conductance, with Y at vdd / 2
proc size::z_outputs {kit sizing process temp vdd window} {
    set w [dict get $sizing unit_w]
    set vds [expr {$vdd / 2.0}]
    set result {}
    set g_out 0.0
    foreach {device l diode out} [list [loop_device $sizing p] [dict get $sizing l_p] pz [dict get $sizing zp_out] \
            [loop_device $sizing n] [dict get $sizing l_n] nz [dict get $sizing zn_out]] {
        set point [dict get $window $diode]
        set vgs [dict get $point vgs]
        set j [kits::current $kit $device $process $temp $l 0 $vgs $vds]
        set above [kits::current $kit $device $process $temp $l 0 $vgs [expr {$vds + 0.05}]]
        set below [kits::current $kit $device $process $temp $l 0 $vgs [expr {$vds - 0.05}]]
        lappend result [expr {$j / [dict get $point j]}]
        set g_out [expr {$g_out + ($above - $below) / 0.1 * $out * $w}]
    }
    return [list {*}$result $g_out]
}

# figures of one corner and supply at the rest point
proc size::corner {kit sizing name vdd full {logged 0}} {
    variable ft_ratio
    variable gm_r_margin
    variable decade
    set corner [dict get $kit corners $name]
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set k [dict get $sizing z_gain]
    set ib [bias_at $kit $sizing $corner $vdd]
    set window [window $kit $sizing $process $temp $vdd $ib]
    dict with window {}
    set result [dict create corner $name vdd $vdd ib $ib y_low $y_low y_high $y_high x_low $x_low x_high $x_high \
        overlap $overlap m3_rule $m3_rule m4_rule $m4_rule]
    if {$logged} {
        note "corner $name at [format %.3g $vdd] V ($process, $temp C, [dict get $corner rc] R and C)"
        eq ib [expr {$ib * 1e6}] uA "bias current at the corner"
        eq i_source [expr {$i_source * 1e6}] uA "mb2's current at its own drain voltage, which mb3 and the source mb4 copy"
        eq vgs_m1 [dict get $m1 vgs] V "Vgs of M1 at i_source / W1, [expr {[body_gate $sizing] ? {body on g1} : [body_isolated $sizing] ? {body on y} : {Vsb = vdd / 2}}]" j_ua_um [expr {[dict get $m1 j] * 1e6}]
        eq vsg_m2 [dict get $m2 vgs] V "Vsg of M2 at ib / W2, well on [expr {[body_gate $sizing] ? {g2} : {its source}}]" j_ua_um [expr {[dict get $m2 j] * 1e6}]
        eq i_rest [expr {$i_rest * 1e6}] uA "I3 = I4 with vgs_m1 + vsg_m2 = Vgs3(I3, Vds3) + Vsg4(I4, Vsd4), X = Y"
        eq vsg_pz [dict get $pz vgs] V "Vsg of the p Z diode at i_rest / (zp W)" j_ua_um [expr {[dict get $pz j] * 1e6}]
        eq vgs_nz [dict get $nz vgs] V "Vgs of the n Z diode at i_rest / (zn W)" j_ua_um [expr {[dict get $nz j] * 1e6}]
        eq vds_m3 $vds3 V "vdd - vsg_pz - vdd / 2, against Vdsat(M3) = [format %.3g [dict get $m3 vdsat]]"
        eq vsd_m4 $vsd4 V "vdd / 2 - vgs_nz, against Vdsat(M4) = [format %.3g [dict get $m4 vdsat]]"
        eq y_low $y_low V "vsg_m2 + Vdsat(sink)" vdsat [dict get $sink vdsat]
        eq y_high $y_high V "vdd - vgs_m1 - Vdsat(source)" vdsat [dict get $source vdsat]
        eq x_low $x_low V "vgs_nz + Vdsat(M4)"
        eq x_high $x_high V "vdd - vsg_pz - Vdsat(M3)"
        eq overlap $overlap V "min(y_high, x_high) - max(y_low, x_low)"
        eq m3_rule $m3_rule V "vgs_m1 + Vdsat(source) - vsg_pz - Vdsat(M3) = x_high - y_high, M3 saturated while the source is"
        eq m4_rule $m4_rule V "vsg_m2 + Vds(sink) - vgs_nz - Vdsat(M4) = vsd_m4 - Vdsat(M4), with Vds(sink) = vdd / 2 - vsg_m2 at the rest point"
        if {[body_gate $sizing]} {
            note "bodies on the gates: Vgs and Vsg above with Vsb = -Vgs; the forward source junctions carry no current in the model"
            dict for {node well} $wells {
                eq well_$node [expr {[dict get $well c] * 1e15}] fF "Ca(Vr) A + Cp(Vr) P + C0(Vr) of the [dict get $well well] on $node, A and P of a row of units (estimate)" \
                    area_um2 [dict get $well area] perimeter_um [dict get $well perimeter] reverse_v [dict get $well reverse]
            }
            eq c_junction_g1 [expr {$junction_g1 * 1e15}] fF "csb1 W1 + (csb3 + cdb3) W3 + well_g1, at Vsb = -Vgs"
            eq c_junction_g2 [expr {$junction_g2 * 1e15}] fF "csb2 W2 + (csb4 + cdb4) W4 + well_g2, at Vsb = -Vsg"
        }
    }

    # gm R and regime at the bottom of the input decade, with the Z outputs at Vds = vdd / 2 loading Y
    set low [expr {$ib / $decade}]
    set bottom [window $kit $sizing $process $temp $vdd $low]
    set i_low [dict get $bottom i_rest]
    set g [expr {([dict get $bottom m3 gm_id] + [dict get $bottom m4 gm_id]) * $i_low}]
    set r [r_eff $kit $sizing [dict get $corner rc] $temp]
    lassign [z_outputs $kit $sizing $process $temp $vdd $bottom] gain_p gain_n g_out
    set k_eff [expr {$k * ($gain_p + $gain_n) / 2.0}]
    set r_load [expr {1.0 / (1.0 / $r + $g_out)}]
    set triode [expr {[dict get $bottom vds3] < [dict get $bottom m3 vdsat] || [dict get $bottom vsd4] < [dict get $bottom m4 vdsat]}]
    set gm_r [expr {$triode ? 0.0 : $k_eff * $r_load * $g}]
    set excursion [expr {$k_eff * $r_load * $low}]
    set regime [expr {$excursion >= [dict get $bottom span] ? "bias-limited" : "RC-limited"}]
    dict set result gm_r $gm_r
    dict set result regime $regime
    if {$logged} {
        eq g_low [expr {$g * 1e6}] uS "(gm/Id3 + gm/Id4) i_rest at ib / 3" ib_low_ua [expr {$low * 1e6}] i_rest_ua [expr {$i_low * 1e6}]
        eq r_eff [expr {$r * 1e-3}] kOhm "R_seg (n_string + n_div / 2)"
        eq g_z_out [expr {$g_out * 1e6}] uS "gds of the p and n Z outputs into Y at Vds = vdd / 2"
        eq r_load [expr {$r_load * 1e-3}] kOhm "r_eff in parallel with 1 / g_z_out"
        eq k_eff $k_eff "" "k times the mean output-to-diode current ratio at Vds = vdd / 2" gain_p $gain_p gain_n $gain_n
        if {$triode} {
            note "M3 or M4 is in triode at the rest point of ib / 3, so gm R is not credited"
        }
        eq gm_r $gm_r "" "k_eff r_load g_low, at least $gm_r_margin"
        eq excursion_y $excursion V "k_eff r_load ib / 3, against x_span = [format %.3g [dict get $bottom span]] V at ib / 3"
        note "regime at the bottom of the decade: $regime"
    }
    if {!$full} {
        return $result
    }

    # rate, current, gate slew and fT at the corner's own supply
    set motion [motion $kit $sizing $corner $vdd $ib]
    lassign [rate $kit $sizing $corner $vdd $window $motion $logged] f f_schematic
    set current_schematic [idd $kit $sizing $corner $vdd $ib $window $motion 0 $logged]
    set current [idd $kit $sizing $corner $vdd $ib $window $motion 1 $logged]
    dict set result rate_schematic $f_schematic
    dict set result idd_schematic $current_schematic
    dict set result rate $f
    dict set result idd $current
    set limit [expr {[dict get $kit rows rate_mhz] * 1e6}]
    set quarter [expr {0.25 / $limit}]
    dict set result slew [expr {$quarter - $flip}]
    if {$logged} {
        eq slew [expr {$flip * 1e9}] ns "max(c_g1, c_g2) (vdd / 2) / ib, against a quarter period at [dict get $kit rows rate_mhz] MHz ([format %.3g [expr {$quarter * 1e9}]] ns)"
    }
    foreach {group data} [list pair_n $m3 pair_p $m4 zmirror_p $pz zmirror_n $nz] {
        set ft [expr {[dict get $data gm_id] * [dict get $data j] / (2 * acos(-1) * [dict get $data cgg])}]
        set floor [expr {$ft_ratio * max($f, $limit)}]
        dict set result ft_$group [expr {$ft - $floor}]
        if {$logged} {
            eq ft_$group [expr {$ft * 1e-9}] GHz "gm/Id j / (2 pi cgg), against ft_ratio max(rate, row limit) = [format %.3g [expr {$floor * 1e-9}]] GHz" ft_ratio $ft_ratio
        }
    }
    return $result
}

# rate sigma/mean at tt: the rate model's sensitivity to the threshold of each pair and Z diode device
# and to the bias current, times their mismatch from the kit's slopes
proc size::sigma {kit sizing {logged 0}} {
    variable offsets
    variable sigma_shift
    set corner [dict get $kit corners tt]
    set vdd [dict get $corner vdd]
    set ib [dict get $sizing ib]
    set w [dict get $sizing unit_w]
    set window [window $kit $sizing tt 27 $vdd $ib]
    set i_rest [dict get $window i_rest]
    set total 0.0
    foreach {name device l units current} [list \
            m1 [loop_device $sizing n] [dict get $sizing l_n] [dict get $sizing m1_units] $ib \
            m2 [loop_device $sizing p] [dict get $sizing l_p] [dict get $sizing m2_units] $ib \
            m3 [loop_device $sizing n] [dict get $sizing l_n] [dict get $sizing m3_units] $i_rest \
            m4 [loop_device $sizing p] [dict get $sizing l_p] [dict get $sizing m4_units] $i_rest \
            pz [loop_device $sizing p] [dict get $sizing l_p] [dict get $sizing zp_units] $i_rest \
            nz [loop_device $sizing n] [dict get $sizing l_n] [dict get $sizing zn_units] $i_rest] {
        set rates {}
        foreach shift [list $sigma_shift -$sigma_shift] {
            set offsets [list $name $shift]
            lappend rates [lindex [rate $kit $sizing $corner $vdd [window $kit $sizing tt 27 $vdd $ib] [motion $kit $sizing $corner $vdd $ib]] 0]
        }
        set offsets {}
        lassign $rates up down
        if {!($up > 0 && $down > 0)} {
            if {$logged} {
                note "the cell rests at tt with $name shifted by [expr {$sigma_shift * 1e3}] mV, so the rate sigma is not taken"
            }
            return Inf
        }
        set slope [expr {log($up / $down) / (2 * $sigma_shift)}]
        set vt [threshold_sigma $kit $device tt $l [expr {$units * $w}] [expr {$current / ($units * $w)}]]
        set total [expr {$total + ($slope * $vt) ** 2}]
        if {$logged} {
            eq sens_$name $slope 1/V "d ln(rate) / dVt of $name at tt, central difference over +-[expr {$sigma_shift * 1e3}] mV" sigma_vt_mv [expr {$vt * 1e3}]
        }
    }

    # bias current: the sink copies mb0 once, the source through mb2 and the p mirror mb3 to mb4
    set rates {}
    foreach factor {1.02 0.98} {
        set trial [expr {$ib * $factor}]
        lappend rates [lindex [rate $kit $sizing $corner $vdd [window $kit $sizing tt 27 $vdd $trial] [motion $kit $sizing $corner $vdd $trial]] 0]
    }
    lassign $rates up down
    if {!($up > 0 && $down > 0)} {
        return Inf
    }
    set slope_ib [expr {log($up / $down) / log(1.02 / 0.98)}]
    set bias_l [dict get $sizing bias_l]
    set wb_n [expr {[dict get $sizing bias_units] * [dict get $sizing bias_n_w]}]
    set wb_p [expr {[dict get $sizing bias_units] * [dict get $sizing bias_p_w]}]
    set g_n [dict get [point $kit [dict get $sizing n] tt 27 $bias_l 0 [expr {$ib / $wb_n}]] gm_id]
    set g_p [dict get [point $kit [dict get $sizing p] tt 27 $bias_l 0 [expr {$ib / $wb_p}]] gm_id]
    set vt_n [threshold_sigma $kit [dict get $sizing n] tt $bias_l $wb_n [expr {$ib / $wb_n}]]
    set vt_p [threshold_sigma $kit [dict get $sizing p] tt $bias_l $wb_p [expr {$ib / $wb_p}]]
    set bias [expr {sqrt(1.5 * ($g_n * $vt_n) ** 2 + 0.5 * ($g_p * $vt_p) ** 2)}]
    set total [expr {$total + ($slope_ib * $bias) ** 2}]
    set result [expr {sqrt($total)}]
    if {$logged} {
        eq sens_ib $slope_ib "" "d ln(rate) / d ln(ib) at tt, central difference over +-2 %"
        eq sigma_ib $bias "" "sqrt(1.5 (gm/Id_n sigma_n)^2 + 0.5 (gm/Id_p sigma_p)^2), the mean of source and sink errors"
        eq rate_sigma $result "" "sqrt(sum (sens_i sigma_vt_i)^2 + (sens_ib sigma_ib)^2)"
    }
    return $result
}

# threshold sigma (V) of one device of area w l, with the current factor term referred to the gate
proc size::threshold_sigma {kit device process l w j} {
    set mismatch [dict get $kit devices $device mismatch]
    set gm_id [dict get [point $kit $device $process 27 $l 0 $j] gm_id]
    set area [expr {$w * $l}]
    set vt [expr {[dict get $mismatch avt_mv_um] * 1e-3 / sqrt(2 * $area)}]
    set beta [expr {[dict get $mismatch abeta_pct_um] * 1e-2 / sqrt(2 * $area) / $gm_id}]
    return [expr {sqrt($vt ** 2 + $beta ** 2)}]
}

# least margin of a list of {row corner vdd margin unit} entries
proc size::worst {entries} {
    if {[llength $entries] == 0} {
        error "no entries to choose from"
    }
    set least [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 3] < [lindex $least 3]} {
            set least $entry
        }
    }
    return $least
}

# the entries of a margin list that fall short
proc size::shortfalls {margins} {
    set entries {}
    foreach entry $margins {
        if {[lindex $entry 3] < 0} {
            lappend entries $entry
        }
    }
    return $entries
}

# every check of every corner with its margin, met or not
proc size::margins {kit sizing figures} {
    variable gm_r_margin
    variable cap_margin
    set entries {}
    set rows [dict get $kit rows]
    foreach result $figures {
        set name [dict get $result corner]
        set vdd [dict get $result vdd]
        if {[dict exists $result unevaluated]} {
            lappend entries [list tables $name $vdd -1 ""]
            continue
        }
        lappend entries [list headroom $name $vdd [dict get $result overlap] V] \
            [list saturation_m3 $name $vdd [dict get $result m3_rule] V] \
            [list saturation_m4 $name $vdd [dict get $result m4_rule] V] \
            [list gm_r $name $vdd [expr {[dict get $result gm_r] - $gm_r_margin}] ""]
        if {[dict exists $result rate]} {
            # a corner whose rest point the model takes as stable or without two turns has no rate to judge
            if {[dict get $result rate] <= 0} {
                lappend entries [list rest $name $vdd -1 ""]
            }
            if {$name eq "tt"} {
                lappend entries [list rate $name $vdd [expr {([dict get $result rate] - [dict get $sizing target]) * 1e-6}] MHz] \
                    [list idd $name $vdd [expr {[dict get $rows target_idd_ua] - [dict get $result idd] * 1e6}] uA]
            }
            lappend entries [list slew $name $vdd [expr {[dict get $result slew] * 1e9}] ns]
            foreach group {pair_n pair_p zmirror_p zmirror_n} {
                lappend entries [list ft_$group $name $vdd [expr {[dict get $result ft_$group] * 1e-9}] GHz]
            }
        }
    }
    lappend entries [list timing_cap low [dict get $sizing vdd] [expr {([dict get $sizing c_low] - $cap_margin * [dict get $rows cap_ff] * 1e-15) * 1e15}] fF]
    lappend entries [list rate_sigma tt [dict get $sizing vdd] [expr {[dict get $rows rate_sigma] - [dict get $sizing rate_sigma]}] ""]
    return $entries
}

# the least margin of each check, in the order the checks first appear
proc size::least {entries} {
    set order {}
    set groups {}
    foreach entry $entries {
        set row [lindex $entry 0]
        if {$row ni $order} {
            lappend order $row
        }
        dict lappend groups $row $entry
    }
    set result {}
    foreach row $order {
        lappend result [worst [dict get $groups $row]]
    }
    return $result
}

# the entries that stop the sizing: tt at the nominal supply and the timing capacitor
proc size::stops {entries vdd} {
    set result {}
    foreach entry $entries {
        lassign $entry row name supply
        if {$row eq "rate_sigma"} {
            continue
        }
        if {($name eq "tt" && $supply == $vdd) || $row eq "timing_cap"} {
            lappend result $entry
        }
    }
    return $result
}

# Z diode units in order of area, from the W of M3 (p) and of M1 (n) up to four times that
proc size::z_candidates {sizing} {
    set result {}
    set p [dict get $sizing m3_units]
    set n [dict get $sizing m1_units]
    for {set total 0} {$total <= 8} {incr total} {
        for {set zp 1} {$zp <= 4} {incr zp} {
            set zn [expr {$total - $zp + 2}]
            if {$zn >= 1 && $zn <= 4} {
                lappend result [list [expr {$zp * $p}] [expr {$zn * $n}]]
            }
        }
    }
    return $result
}

# the whole sizing from the targets: the standard topology, and where it falls short at tt on the
# headroom, a saturation rule or the current the alternatives, of which the one with the most voltage
# margin at tt among those that meet every tt check
proc size::run {options} {
    variable topologies
    variable log
    variable count
    set attempts {}
    foreach topology $topologies {
        # an alternative that cannot be sized is reported, the standard one stops rodnic
        if {[llength $attempts] == 0} {
            set result [attempt $options $topology]
        } elseif {[catch {attempt $options $topology} result]} {
            lappend attempts [dict create topology $topology failed $result]
            continue
        }
        lassign $result kit sizing
        set figures [corner $kit $sizing tt [dict get $options vdd] 1]
        set stops [stops [shortfalls [margins $kit [dict replace $sizing rate_sigma 0.0] [list $figures]]] [dict get $options vdd]]
        set margin [expr {min([dict get $figures overlap], [dict get $figures m3_rule], [dict get $figures m4_rule])}]
        lappend attempts [dict create topology $topology sizing $sizing log $log count $count stops $stops margin $margin \
            idd [dict get $figures idd]]
        set relieved [lmap entry $stops {expr {[lindex $entry 0] in {headroom saturation_m3 saturation_m4 idd} ? 1 : [continue]}}]
        if {[llength $attempts] == 1 && [llength $relieved] == 0} {
            break
        }
    }
    set chosen [choose $attempts]
    set log [dict get $chosen log]
    set count [dict get $chosen count]
    if {[llength $attempts] > 1} {
        note "the standard topology falls short at tt on the headroom, a saturation rule or the current, so the alternatives were sized (A, k, unit W, divider units):"
        foreach attempt $attempts {
            if {[dict exists $attempt failed]} {
                note [format "  %-44s no sizing: %s" [join [lmap key {pair_ratio z_gain unit_w r_divider} {dict get [dict get $attempt topology] $key}] {, }] \
                    [dict get $attempt failed]]
                continue
            }
            set short [lsort -unique [lmap entry [dict get $attempt stops] {lindex $entry 0}]]
            note [format "  %-44s least voltage margin %+.4f V, idd %.4g uA at tt, short at tt: %s" \
                [join [lmap key {pair_ratio z_gain unit_w r_divider} {dict get [dict get $attempt topology] $key}] {, }] \
                [dict get $attempt margin] [expr {[dict get $attempt idd] * 1e6}] [expr {[llength $short] ? [join $short {, }] : "none"}]]
        }
        note "taken: [join [lmap key {pair_ratio z_gain unit_w r_divider} {dict get [dict get $chosen topology] $key}] {, }]"
    }
    return [evaluate $kit [dict get $chosen sizing]]
}

# the first attempt, or where it falls short at tt the alternative that meets tt with the most voltage margin
proc size::choose {attempts} {
    set chosen [lindex $attempts 0]
    if {[llength [dict get $chosen stops]] == 0} {
        return $chosen
    }
    foreach attempt [lrange $attempts 1 end] {
        if {[dict exists $attempt failed]} {
            continue
        }
        if {[llength [dict get $attempt stops]] == 0 && ([llength [dict get $chosen stops]] > 0 || [dict get $attempt margin] > [dict get $chosen margin])} {
            set chosen $attempt
        }
    }
    return $chosen
}

# one sizing of a topology: mirror ratios, unit width and divider, the rest from the kit
proc size::attempt {options topology} {
    variable m1_units
    variable m2_units
    variable bias_l
    variable bias_n_w
    variable bias_p_w
    variable bias_density
    variable decade
    variable r_string
    variable devices
    reset
    dict with options {}
    dict with topology {}
    set kit [scaled [kits::load $kit_name] $vdd]
    set n [dict get $devices $kit_name n]
    set p [dict get $devices $kit_name $pfet]
    set n_pair [expr {$nfet eq "lvt" ? [dict get $devices $kit_name n_lvt] : $n}]
    if {$body eq "gate"} {
        set kit [kits::with_gate [kits::with_gate $kit $n_pair] $p]
    }
    set l_n [lindex [dict get $kit devices $n lengths] 0]
    set l_p [lindex [dict get $kit devices $p lengths] 0]
    note "rodnic size --kit $kit_name --rate $rate --cap $cap --vdd $vdd --bias $bias --pfet $pfet --nfet $nfet --body $body"
    note "devices $n_pair for the pair and the n Z mirror, $n for the other nfets (L = $l_n um) and $p (L = $l_p um), kit table [dict get $kit name]"

    # topology
    set p_units $m2_units
    if {$body eq "isolated"} {
        set p_units [eq m2_units [expr {2 * $m2_units}] units "2 u2, since without body effect on M1 the p side of the loop is the taller" u2 $m2_units]
    }
    set sizing [dict create kit $kit_name n $n p $p l_n $l_n l_p $l_p unit_w $unit_w pair_ratio $pair_ratio z_gain $z_gain \
        m1_units $m1_units m2_units $p_units bias $bias bias_l $bias_l bias_n_w $bias_n_w bias_p_w $bias_p_w \
        r_string $r_string r_divider $r_divider target $rate vdd $vdd body $body n_pair $n_pair]
    dict set sizing m3_units [eq m3_units [expr {$pair_ratio * $m1_units}] units "A u1" A $pair_ratio u1 $m1_units]
    dict set sizing m4_units [eq m4_units [expr {$pair_ratio * $p_units}] units "A u2" u2 $p_units]
    dict set sizing zp_units [dict get $sizing m3_units]
    dict set sizing zn_units $m1_units
    dict set sizing zp_out [expr {$z_gain * [dict get $sizing zp_units]}]
    dict set sizing zn_out [expr {$z_gain * $m1_units}]

    # timing capacitor, with the margin of the capacitance row at the low corner
    variable cap_margin
    set held [expr {max($cap, $cap_margin * [dict get $kit rows cap_ff] * 1e-15)}]
    set side [capacitor $kit $held]
    dict set sizing cap_w $side
    set c_low [kits::capacitance $kit low $side $side]
    dict set sizing c_low $c_low
    set row [dict get [lindex [dict get $kit capacitor] 1] corners low]
    eq cap_held [expr {$held * 1e15}] fF "max(cap, cap_margin C_row)" cap_ff [expr {$cap * 1e15}] cap_margin $cap_margin \
        C_row_ff [dict get $kit rows cap_ff]
    eq cap_w $side um "least square side on a 0.1 um grid with C(low) >= cap_held"
    eq c_low [expr {$c_low * 1e15}] fF "Ca W L + Cp 2 (W + L) + C0 at the low corner" \
        Ca [dict get $row ca_ff_um2] Cp [dict get $row cp_ff_um] C0 [dict get $row c0_ff]
    eq c_typical [expr {[kits::capacitance $kit typical $side $side] * 1e15}] fF "the same at the typical corner"
    eq c_high [expr {[kits::capacitance $kit high $side $side] * 1e15}] fF "the same at the high corner"

    # resistors
    dict set sizing r_l [segment $kit]
    set r_seg [kits::resistance $kit typical 27 [dict get $sizing r_l]]
    eq r_l [dict get $sizing r_l] um "(R_unit - R_end) / R_length at tt, 27 C, on a 0.1 um grid" R_unit 10e3
    eq r_seg [expr {$r_seg * 1e-3}] kOhm "R_length r_l + R_end"
    eq r_eff [expr {[r_eff $kit $sizing typical 27] * 1e-3}] kOhm "r_seg (n_string + n_div / 2)" n_string $r_string n_div $r_divider

    # bias current for the target at tt, with the bias mirrors sized for the top of the decade
    dict set sizing bias_units 4
    dict set sizing buffer_cap 0
    set tt [dict get $kit corners tt]
    for {set pass 0} {$pass < 3} {incr pass} {
        set ib [bias_for_rate $kit $sizing $tt $vdd $rate]
        set units [expr {max(1, round($ib * $decade / ($bias_density * $bias_n_w)))}]
        if {$units == [dict get $sizing bias_units]} {
            break
        }
        dict set sizing bias_units $units
    }
    eq bias_units $units units "round(10 ib / 3 / (J_bias W_bias))" J_bias_ua_um [expr {$bias_density * 1e6}] W_bias $bias_n_w

    # Z diodes: the least area that keeps both saturation rules at tt
    set best {}
    foreach candidate [z_candidates $sizing] {
        lassign $candidate zp zn
        set trial [dict replace $sizing zp_units $zp zn_units $zn zp_out [expr {$z_gain * $zp}] zn_out [expr {$z_gain * $zn}]]
        set window [window $kit $trial tt [dict get $tt temp] $vdd $ib]
        set margin [expr {min([dict get $window m3_rule], [dict get $window m4_rule])}]
        if {$best eq "" || $margin > [lindex $best 2]} {
            set best [list $zp $zn $margin]
        }
        if {$margin >= 0} {
            set best [list $zp $zn $margin]
            break
        }
    }
    lassign $best zp zn margin
    dict set sizing zp_units [eq zp_units $zp units "least p Z diode with m3_rule and m4_rule at least 0 at tt" worst_rule_v $margin]
    dict set sizing zn_units [eq zn_units $zn units "least n Z diode for the same rules"]
    dict set sizing zp_out [eq zp_out [expr {$z_gain * $zp}] units "k zp_units" k $z_gain]
    dict set sizing zn_out [eq zn_out [expr {$z_gain * $zn}] units "k zn_units"]
    set ib [bias_for_rate $kit $sizing $tt $vdd $rate]
    dict set sizing ib $ib
    eq ib [expr {$ib * 1e6}] uA "ib such that rate(ib) = target at tt" target_mhz [expr {$rate * 1e-6}]

    # buffer: two inverters, the second twice the first
    set w_min [expr {$kit_name eq "sky130" ? 0.5 : 0.3}]
    dict set sizing buffer [list inverter_n $w_min inverter_p [expr {2 * $w_min}] buffer_n [expr {2 * $w_min}] buffer_p [expr {4 * $w_min}]]
    dict set sizing buffer_cap [buffer_cap $kit $sizing]
    eq buffer_cap [expr {[dict get $sizing buffer_cap] * 1e15}] fF "cgg of the second inverter and cdb of both, switched once a period"

    # R_bias from vdd into the iin diode
    if {$bias eq "rbias"} {
        set w [expr {[dict get $sizing bias_units] * $bias_n_w}]
        set vgs [dict get [point $kit $n tt 27 $bias_l 0 [expr {$ib / $w}]] vgs]
        set rbias [eq rbias [expr {($vdd - $vgs) / $ib * 1e-3}] kOhm "(vdd - Vgs(mb0)) / ib" vgs_mb0 $vgs]
        dict set sizing rbias_units [eq rbias_units [expr {max(1, int($rbias * 1e3 / $r_seg))}] units "floor(rbias / r_seg), so that ib is not below its target"]
        dict set sizing ib [bias_at $kit $sizing $tt $vdd]
        eq ib [expr {[dict get $sizing ib] * 1e6}] uA "bias current through rbias_units segments at tt"
    }

    return [list $kit $sizing]
}

# corner supplies scaled with the nominal supply
proc size::scaled {kit vdd} {
    set nominal [dict get $kit supply nominal]
    dict for {name corner} [dict get $kit corners] {
        dict set kit corners $name vdd [format %.4g [expr {[dict get $corner vdd] * $vdd / $nominal}]]
    }
    return $kit
}

# every corner, at its own supply and at the start-up supply, then the prediction and the shortfalls
proc size::evaluate {kit sizing} {
    set figures {}
    set startup [dict get $kit supply startup]
    foreach name [dict keys [dict get $kit corners]] {
        set corner [dict get $kit corners $name]
        foreach {supply full} [list [dict get $corner vdd] 1 $startup 0] {
            if {!$full && $supply == [dict get $corner vdd]} {
                continue
            }
            # a corner that the tables cannot follow is a shortfall of its own, except at tt
            if {[catch {corner $kit $sizing $name $supply $full 1} result]} {
                if {[llength $figures] == 0} {
                    error "at $name, [format %.3g $supply] V: $result"
                }
                note "corner $name at [format %.3g $supply] V not evaluated: $result"
                set result [dict create corner $name vdd $supply unevaluated $result]
            }
            lappend figures $result
        }
    }
    set tt_figures [lindex $figures 0]
    if {[body_gate $sizing]} {
        set tt [dict get $kit corners tt]
        dict set sizing wells [dict get [window $kit $sizing [dict get $tt process] [dict get $tt temp] [dict get $tt vdd] [dict get $tt_figures ib]] wells]
    }
    dict set sizing rate [dict get $tt_figures rate]
    dict set sizing idd [dict get $tt_figures idd]
    dict set sizing rate_schematic [dict get $tt_figures rate_schematic]
    dict set sizing idd_schematic [dict get $tt_figures idd_schematic]
    dict set sizing rate_sigma [sigma $kit $sizing 1]
    dict set sizing figures $figures
    set margins [margins $kit $sizing $figures]
    dict set sizing shortfalls [shortfalls $margins]
    dict set sizing least [least $margins]
    return $sizing
}

# rodnic's sizing fields from a layout sizing dict and a bias current
proc size::from_dict {layout ib vdd target} {
    set groups [dict get $layout groups]
    set units {}
    dict for {group data} $groups {
        dict for {device terminals} [dict get $data devices] {
            dict set units $device [dict get $terminals units]
        }
    }
    set kit [dict get $layout kit]
    set body source
    if {![dict exists $groups pair_n] && [dict exists $groups pair_n1]} {
        dict set groups pair_n [dict get $groups pair_n1]
        set body isolated
    }
    set n [dict get $groups pair_n model]
    set p [dict get $groups pair_p2 model]
    set zp [dict get $units mzp0]
    set zn [dict get $units mzn0]
    set buffer [list inverter_n [dict get $groups inverter_n w] inverter_p [dict get $groups inverter_p w] \
        buffer_n [dict get $groups buffer_n w] buffer_p [dict get $groups buffer_p w]]
    set sizing [dict create kit $kit n $n p $p l_n [dict get $groups pair_n l] l_p [dict get $groups pair_p2 l] \
        unit_w [dict get $groups pair_n w] pair_ratio [expr {[dict get $units m3] / double([dict get $units m1])}] \
        z_gain [expr {[dict get $units mzp1] / double($zp)}] \
        m1_units [dict get $units m1] m2_units [dict get $units m2] m3_units [dict get $units m3] \
        m4_units [expr {[dict get $units m4a] + [dict get $units m4b]}] \
        zp_units $zp zn_units $zn zp_out [dict get $units mzp1] zn_out [dict get $units mzn1] \
        bias iin bias_l [dict get $groups bias_n l] bias_n_w [dict get $groups bias_n w] bias_p_w [dict get $groups bias_p w] \
        bias_units [dict get $units mb0] r_l [dict get $layout resistors l] \
        r_string [dict get $layout resistors strings r units] r_divider [dict get $layout resistors strings rtop units] \
        cap_w [dict get $layout capacitor w] ib $ib vdd $vdd target $target buffer $buffer body $body]
    if {[dict get $groups pair_n w] != [dict get $groups pair_p2 w] || [dict get $layout capacitor w] != [dict get $layout capacitor l]} {
        error "the sizing dict is not of rodnic's form (equal pair units and a square capacitor)"
    }
    return $sizing
}

# buffer capacitance switched rail to rail once a period: the second inverter's gates and the drains of both
proc size::buffer_cap {kit sizing} {
    set n [point $kit [dict get $sizing n] tt 27 [dict get $sizing l_n] 0 1e-6]
    set p [point $kit [dict get $sizing p] tt 27 [dict get $sizing l_p] 0 1e-6]
    set b [dict get $sizing buffer]
    set gates [expr {[dict get $n cgg] * [dict get $b buffer_n] + [dict get $p cgg] * [dict get $b buffer_p]}]
    set drains [expr {[dict get $n cdb] * ([dict get $b inverter_n] + [dict get $b buffer_n]) + [dict get $p cdb] * ([dict get $b inverter_p] + [dict get $b buffer_p])}]
    return [expr {$gates + $drains}]
}

# the figures of an existing sizing dict at a bias current
proc size::check {layout ib vdd target} {
    reset
    set kit [scaled [kits::load [dict get $layout kit]] $vdd]
    set sizing [from_dict $layout $ib $vdd $target]
    note "rodnic check of a sizing dict at [format %.4g [expr {$ib * 1e6}]] uA and [format %.3g $vdd] V"
    set c_low [kits::capacitance $kit low [dict get $sizing cap_w] [dict get $sizing cap_w]]
    dict set sizing c_low $c_low
    eq c_low [expr {$c_low * 1e15}] fF "Ca W L + Cp 2 (W + L) + C0 at the low corner" w_um [dict get $sizing cap_w]
    dict set sizing buffer_cap [buffer_cap $kit $sizing]
    eq buffer_cap [expr {[dict get $sizing buffer_cap] * 1e15}] fF "cgg of the second inverter and cdb of both"
    return [evaluate $kit $sizing]
}

source [file join [file dirname [file normalize [info script]]] dc.tcl]
