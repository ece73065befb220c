# NIC_SIZING and NIC_BUILD select another sizing dict and build folder
set sizing_file build/sky130/sizing.tcl
if {[info exists ::env(NIC_SIZING)]} {set sizing_file $::env(NIC_SIZING)}
set fh [open $sizing_file]
set sizing [eval [read $fh]]
close $fh
set kitname [dict get $sizing kit]
set build_dir build/$kitname
if {[info exists ::env(NIC_BUILD)]} {set build_dir $::env(NIC_BUILD)}
source layout/$kitname.tcl

# a sizing has either pair_n or the split pair, and the groups it lacks are
# left out of the rows
set floorplan {
    {left {bias_n} right {bias_p}}
    {left {zmirror_n pair_n pair_n3 pair_n1} right {pair_p4a pair_p2 pair_p4b}}
    {left {capacitor buffer_p inverter_p inverter_n buffer_n} right {zmirror_p resistors}}
}
set rows {}
foreach row $floorplan {
    set kept {}
    dict for {side names} $row {
        set present {}
        foreach name $names {
            if {$name in {resistors capacitor} || [dict exists $sizing groups $name]} {lappend present $name}
        }
        dict set kept $side $present
    }
    lappend rows $kept
}
set floorplan $rows

# nets whose parasitics set the rest point's margin, most sensitive first
set quiet {y g1 g2 nd3 nd4}

# M4 is split into two wells of M2's size on either side of M2's well
set mirrored {pair_p4b}

drc off
snap internal
load [dict get $sizing cell] -silent

proc r {name} {kit::rule $name}

# unit order

# Units of every device are split in two halves, dealt out in alternating
# direction and mirrored, so each device's centroid lies at the row centre.
proc unit_order {devices} {
    set names [dict keys $devices]
    set even 1
    dict for {name device} $devices {
        if {[dict get $device units] % 2} {set even 0}
    }
    set order {}
    if {!$even} {
        dict for {name device} $devices {
            lappend order {*}[lrepeat [dict get $device units] $name]
        }
        return $order
    }
    set left [dict create]
    foreach name $names {
        dict set left $name [expr {[dict get $devices $name units] / 2}]
    }
    set total [tcl::mathop::+ {*}[dict values $left]]
    set half {}
    set pass 0
    while {[llength $half] < $total} {
        set sweep [expr {$pass % 2 ? [lreverse $names] : $names}]
        foreach name $sweep {
            if {[dict get $left $name] > 0} {
                lappend half $name
                dict incr left $name -1
            }
        }
        incr pass
    }
    return [concat $half [lreverse $half]]
}

# transistor group block

# Returns the block's size and its pins ({net side x y}); draws it with
# its lower left corner at x0 y0 when draw is set.
proc fet_block {name group x0 y0 draw} {
    global mirrored
    set model [dict get $group model]
    set w [dict get $group w]
    set l [dict get $group l]
    set devices [dict get $group devices]
    set geometry [kit::fet_geometry $model $w $l]
    dict with geometry {}
    set tap [r tap_half]
    set space [r ring_space]
    set isolated [expr {[dict exists $group isolated] && [dict get $group isolated]}]
    if {$kind eq "p"} {
        set outer [expr {$tap + [r well_margin]}]
        set ring_kind n
    } elseif {$isolated} {
        set outer [r iso_margin]
        set ring_kind p
        set kind i
    } else {
        set outer [expr {$tap + [r implant_margin]}]
        set ring_kind p
    }

    set order [unit_order $devices]
    if {[dict exists $group dummy]} {
        set order [list dummy {*}$order dummy]
        set dummy_net [dict get $group dummy]
    }
    set count [llength $order]

    set ring_left [expr {$x0 + $outer}]
    set first [expr {$ring_left + $tap + $space + $half_width}]
    set last [expr {$first + ($count - 1) * $pitch}]
    set ring_right [expr {$last + $half_width + $space + $tap}]
    set ring_bottom [expr {$y0 + $outer}]
    set origin_y [expr {$ring_bottom + $tap + $space - $bottom}]
    set ring_top [expr {$origin_y + $poly_top + $space + $tap}]
    set width [expr {$ring_right + $outer - $x0}]
    set height [expr {$ring_top + $outer - $y0}]

    set flip [expr {$name in $mirrored}]
    set body [expr {[dict exists $group well] ? [dict get $group well] : "vss"}]
    set tie_x [expr {$flip ? $ring_right : $ring_left}]
    set pins [list [list $body bottom $tie_x $ring_bottom]]

    # n-tap ring of the isolation to vdd
    if {$isolated} {
        set edge [r iso_tap]
        set guard_x [expr {$flip ? $x0 + $width - $edge : $x0 + $edge}]
        lappend pins [list vdd bottom $guard_x [expr {$y0 + $edge}]]
    }

    if {$draw} {
        set cell [kit::fet_cell $model $w $l]
        kit::ring $ring_kind $ring_left $ring_bottom $ring_right $ring_top
        kit::mcon $tie_x $ring_bottom
        if {$kind eq "p"} {
            kit::well $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
        }
        if {$isolated} {
            kit::isolation $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
            kit::mcon $guard_x [expr {$y0 + $edge}]
        }
    }

    # alternate the units drain left and drain right, so that neighbours face
    # drain to drain and source to source: a drain strip beside the source
    # strip of the next unit couples about 1 fF to it
    set x $first
    set index 0
    foreach unit $order {
        set turn [expr {$flip ? 1 - ($count - 1 - $index) % 2 : $index % 2}]
        set drain_x [expr {$turn ? $x + $strip : $x - $strip}]
        set source_x [expr {$turn ? $x - $strip : $x + $strip}]
        incr index
        if {$draw} {
            kit::place $cell $x $origin_y
        }
        if {$unit eq "dummy" && $dummy_net ne $body} {
            # a dummy off the body net is routed like a device
            lappend pins [list $dummy_net bottom $drain_x [expr {$origin_y + $bottom}]]
            lappend pins [list $dummy_net bottom $source_x [expr {$origin_y + $bottom}]]
            lappend pins [list $dummy_net top $x [expr {$origin_y + $pad_low}]]
        } elseif {$unit eq "dummy"} {
            if {$draw} {
                set half [r strip_half]
                foreach sx [list $drain_x $source_x] {
                    kit::paint m1 [expr {$sx - $half}] $ring_bottom [expr {$sx + $half}] [expr {$origin_y + $bottom}]
                    kit::mcon $sx $ring_bottom
                }
                kit::paint m1 [expr {$x - $half}] [expr {$origin_y + $pad_low}] [expr {$x + $half}] $ring_top
                kit::mcon $x $ring_top
            }
        } else {
            set device [dict get $devices $unit]
            lappend pins [list [dict get $device d] bottom $drain_x [expr {$origin_y + $bottom}]]
            lappend pins [list [dict get $device s] bottom $source_x [expr {$origin_y + $bottom}]]
            lappend pins [list [dict get $device g] top $x [expr {$origin_y + $pad_low}]]
        }
        set x [expr {$x + $pitch}]
    }
    return [dict create width $width height $height pins $pins kind $kind]
}

# resistor block

# All segments come from one generator array. Each string is wired as a
# serpentine with metal1 links at alternate ends.
proc resistors_block {resistors x0 y0 draw} {
    set w [dict get $resistors w]
    set l [dict get $resistors l]
    set strings [dict get $resistors strings]
    set units 0
    dict for {name string} $strings {
        incr units [dict get $string units]
    }
    set geometry [kit::res_geometry $w $l $units]
    dict with geometry {}
    set tap [r tap_half]
    set space [r res_ring_space]
    set outer [expr {$tap + [r implant_margin]}]

    set ring_left [expr {$x0 + $outer}]
    set ring_bottom [expr {$y0 + $outer}]
    set origin_x [expr {$ring_left + $tap + $space + $body_width / 2.0}]
    set origin_y [expr {$ring_bottom + $tap + $space + $body_half}]
    set ring_right [expr {$origin_x + $body_width / 2.0 + $space + $tap}]
    set ring_top [expr {$origin_y + $body_half + $space + $tap}]
    set width [expr {$ring_right + $outer - $x0}]
    set height [expr {$ring_top + $outer - $y0}]

    set body [dict get $resistors body]
    set pins [list [list $body bottom $ring_left $ring_bottom]]
    if {$draw} {
        kit::place [kit::res_cell $w $l $units] $origin_x $origin_y
        kit::ring p $ring_left $ring_bottom $ring_right $ring_top
        kit::mcon $ring_left $ring_bottom
    }

    set index 0
    dict for {name string} $strings {
        set count [dict get $string units]
        set xs {}
        for {set k 0} {$k < $count} {incr k} {
            lappend xs [expr {$origin_x + ($index + $k - ($units - 1) / 2.0) * $pitch}]
        }
        lappend pins [list [dict get $string from] bottom [lindex $xs 0] [expr {$origin_y - $pad_outer}]]
        set end_side [expr {$count % 2 ? "top" : "bottom"}]
        set end_y [expr {$end_side eq "top" ? $origin_y + $pad_outer : $origin_y - $pad_outer}]
        lappend pins [list [dict get $string to] $end_side [lindex $xs end] $end_y]
        if {$draw} {
            for {set k 0} {$k < $count - 1} {incr k} {
                set xa [expr {[lindex $xs $k] - $pad_half}]
                set xb [expr {[lindex $xs $k+1] + $pad_half}]
                if {$k % 2 == 0} {
                    kit::paint m1 $xa [expr {$origin_y + $pad_outer - 0.4}] $xb [expr {$origin_y + $pad_outer}]
                } else {
                    kit::paint m1 $xa [expr {$origin_y - $pad_outer}] $xb [expr {$origin_y - $pad_outer + 0.4}]
                }
            }
        }
        incr index $count
    }
    return [dict create width $width height $height pins $pins kind n]
}

# capacitor block

# The top plate is brought below the bottom plate on metal4 and dropped to
# metal3 there, so both plates reach their tracks on metal3.
proc capacitor_block {capacitor x0 y0 draw} {
    set w [dict get $capacitor w]
    set l [dict get $capacitor l]
    set geometry [kit::cap_geometry $w $l]
    lassign [dict get $geometry bottom] bx0 by0 bx1 by1
    lassign [dict get $geometry top] tx0 ty0 tx1 ty1
    set margin [r cap_margin]
    set origin_x [expr {$x0 + $margin - $bx0}]
    set origin_y [expr {$y0 + $margin + [r cap_stub] - $by0}]
    set width [expr {$bx1 - $bx0 + 2 * $margin}]
    set height [expr {$by1 - $by0 + 2 * $margin + [r cap_stub]}]

    set stub_x [expr {$origin_x + $tx0 + 0.5}]
    set stub_y [expr {$origin_y + $by0 - [r cap_stub] + 0.3}]
    set plate_x [expr {$origin_x + $tx1 - 0.5}]
    set plate_y [expr {$origin_y + $by0}]
    if {$draw} {
        kit::place [kit::cap_cell $w $l] $origin_x $origin_y
        kit::paint m4 [expr {$stub_x - 0.3}] [expr {$stub_y - 0.3}] [expr {$stub_x + 0.3}] [expr {$origin_y + $ty0 + 0.5}]
        kit::via3 $stub_x $stub_y
    }
    set pins [list \
        [list [dict get $capacitor top] bottom $stub_x $stub_y m3] \
        [list [dict get $capacitor bottom] bottom $plate_x [expr {$plate_y + 0.3}] m3]]
    return [dict create width $width height $height pins $pins kind c]
}

proc block {name x0 y0 draw} {
    global sizing
    if {$name in {resistors capacitor}} {
        return [${name}_block [dict get $sizing $name] $x0 $y0 $draw]
    }
    return [fet_block $name [dict get $sizing groups $name] $x0 $y0 $draw]
}

# block sizes and nets

set blocks [dict create]
foreach row $floorplan {
    foreach name [concat [dict get $row left] [dict get $row right]] {
        dict set blocks $name [block $name 0 0 0]
    }
}

set tracks_of [dict create]
set row_index 0
foreach row $floorplan {
    foreach name [concat [dict get $row left] [dict get $row right]] {
        foreach pin [dict get $blocks $name pins] {
            lassign $pin net side
            dict set tracks_of $net [list $row_index $side] 1
        }
    }
    incr row_index
}

# spines, one for each net with more than one track and for each port
set ports [dict get $sizing ports]
set spined {}
dict for {net tracks} $tracks_of {
    if {[dict size $tracks] > 1 || $net in $ports} {
        lappend spined $net
    }
}
foreach net $ports {
    if {$net ni $spined} {lappend spined $net}
}

# slots for tracks and spines: quiet nets at the block or channel edge, with
# an empty slot on either side of each
proc spread {nets quiet_first} {
    global quiet
    set loud {}
    foreach net $nets {
        if {$net ni $quiet} {lappend loud $net}
    }
    set calm {}
    foreach net [lreverse $quiet] {
        if {$net in $nets} {lappend calm $net}
    }
    set order [expr {$quiet_first ? [concat $calm $loud] : [concat $loud $calm]}]
    set slots [dict create]
    set slot 0
    set previous ""
    foreach net $order {
        if {$previous ne "" && ($net in $quiet || $previous in $quiet)} {incr slot}
        dict set slots $net $slot
        incr slot
        set previous $net
    }
    return [list $slots $slot]
}

set channel_x0 0.0
set spine_x [dict create]
lassign [spread $spined 0] slots count
dict for {net slot} $slots {
    dict set spine_x $net [expr {$channel_x0 + [r block_gap] + [r spine_width] / 2.0 + $slot * [r spine_pitch]}]
}
set channel_x1 [expr {$channel_x0 + 2 * [r block_gap] + [r spine_width] + ($count - 1) * [r spine_pitch]}]

# Isolated blocks side by side share the n-tap ring on their common deep
# n-well edge. Only neighbours in a row are spaced here, so an n-well in the
# next row closer than 4.5 um to a deep n-well is left to DRC (nwell.7).
proc gap_between {a b} {
    global blocks
    if {$a eq "" || $b eq ""} {return [r block_gap]}
    set kinds [list [dict get $blocks $a kind] [dict get $blocks $b kind]]
    if {$kinds eq {i i}} {
        return [expr {-2 * [r iso_tap]}]
    }
    if {"i" in $kinds && "p" in $kinds} {
        return [r iso_space]
    }
    if {"p" in $kinds || "i" in $kinds} {
        return [r well_gap]
    }
    return [r block_gap]
}

# rows

set spine_span [dict create]
proc extend_spine {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] low high
        dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}

proc draw_track {net y xs} {
    global spine_x
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        lappend xs $sx
        kit::via2 $sx $y
        extend_spine $net $y
    }
    set xs [lsort -real $xs]
    set half [expr {[r track_width] / 2.0}]
    kit::paint m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $half}]
}

set base 0.0
set core_left $channel_x0
set core_right $channel_x1
foreach row $floorplan {
    set names [concat [dict get $row left] [dict get $row right]]
    set bottom_nets {}
    set top_nets {}
    set tallest 0.0
    foreach name $names {
        foreach pin [dict get $blocks $name pins] {
            lassign $pin net side
            if {$side eq "bottom" && $net ni $bottom_nets} {lappend bottom_nets $net}
            if {$side eq "top" && $net ni $top_nets} {lappend top_nets $net}
        }
        set tallest [expr {max($tallest, [dict get $blocks $name height])}]
    }
    set pitch [r track_pitch]
    set track_y [dict create]
    lassign [spread $bottom_nets 0] slots count
    dict for {net slot} $slots {
        dict set track_y bottom $net [expr {$base + ($slot + 0.5) * $pitch}]
    }
    set block_y [expr {$base + $count * $pitch + [r row_gap]}]
    set top_base [expr {$block_y + $tallest + [r row_gap]}]
    lassign [spread $top_nets 1] slots count
    dict for {net slot} $slots {
        dict set track_y top $net [expr {$top_base + ($slot + 0.5) * $pitch}]
    }
    set row_top [expr {$top_base + $count * $pitch}]

    # place and draw, left side packed against the channel
    set placed {}
    set x $channel_x0
    set previous ""
    foreach name [lreverse [dict get $row left]] {
        set x [expr {$x - [gap_between $name $previous] - [dict get $blocks $name width]}]
        lappend placed [block $name $x $block_y 1]
        set core_left [expr {min($core_left, $x)}]
        set previous $name
    }
    set x $channel_x1
    set previous ""
    foreach name [dict get $row right] {
        set x [expr {$x + [gap_between $previous $name]}]
        lappend placed [block $name $x $block_y 1]
        set x [expr {$x + [dict get $blocks $name width]}]
        set core_right [expr {max($core_right, $x)}]
        set previous $name
    }

    # pins to tracks
    set track_xs [dict create]
    set half [r strip_half]
    foreach result $placed {
        foreach pin [dict get $result pins] {
            lassign $pin net side px py layer
            set ty [dict get $track_y $side $net]
            if {$layer eq "m3"} {
                kit::paint m3 [expr {$px - 0.2}] [expr {$ty - 0.2}] [expr {$px + 0.2}] $py
                kit::via2 $px $ty
            } elseif {$side eq "bottom"} {
                kit::paint m1 [expr {$px - $half}] [expr {$ty - 0.18}] [expr {$px + $half}] $py
                kit::via1 $px $ty
            } else {
                kit::paint m1 [expr {$px - $half}] $py [expr {$px + $half}] [expr {$ty + 0.18}]
                kit::via1 $px $ty
            }
            dict lappend track_xs "$side $net" $px
        }
    }
    dict for {key xs} $track_xs {
        lassign $key side net
        draw_track $net [dict get $track_y $side $net] $xs
    }
    set base [expr {$row_top + [r row_gap]}]
}
set core_bottom 0.0
set core_top [expr {$base - [r row_gap]}]

# core rings, p inside n

set margin [r core_margin]
set step [r core_ring_pitch]
set inner [list [expr {$core_left - $margin}] [expr {$core_bottom - $margin}] \
               [expr {$core_right + $margin}] [expr {$core_top + $margin}]]
set outer [list [expr {[lindex $inner 0] - $step}] [expr {[lindex $inner 1] - $step}] \
               [expr {[lindex $inner 2] + $step}] [expr {[lindex $inner 3] + $step}]]
kit::ring p {*}$inner
kit::ring n {*}$outer
set reach [r core_well_reach]
lassign $outer ox0 oy0 ox1 oy1
kit::well [expr {$ox0 - $reach}] [expr {$oy0 - $reach}] [expr {$ox1 + $reach}] [expr {$oy0 + $reach}]
kit::well [expr {$ox0 - $reach}] [expr {$oy1 - $reach}] [expr {$ox1 + $reach}] [expr {$oy1 + $reach}]
kit::well [expr {$ox0 - $reach}] [expr {$oy0 - $reach}] [expr {$ox0 + $reach}] [expr {$oy1 + $reach}]
kit::well [expr {$ox1 - $reach}] [expr {$oy0 - $reach}] [expr {$ox1 + $reach}] [expr {$oy1 + $reach}]

kit::tap_stack [dict get $spine_x vss] [lindex $inner 1] m3
extend_spine vss [lindex $inner 1]
kit::tap_stack [dict get $spine_x vdd] $oy0 m3
extend_spine vdd $oy0

# spines and port labels

set half [expr {[r spine_width] / 2.0}]
dict for {net span} $spine_span {
    lassign $span low high
    set low [expr {min($low, $high - [r spine_length])}]
    set sx [dict get $spine_x $net]
    kit::paint m3 [expr {$sx - $half}] [expr {$low - 0.2}] [expr {$sx + $half}] [expr {$high + 0.2}]
}
foreach net $ports {
    set sx [dict get $spine_x $net]
    set high [lindex [dict get $spine_span $net] 1]
    kit::label $net m3 [expr {$sx - $half}] [expr {$high - 0.2}] [expr {$sx + $half}] [expr {$high + 0.2}]
}

select top cell
puts "nic_osc: [join [lrange [box values] 0 3] { }] (internal units)"
file mkdir $build_dir
kit::write_gds $build_dir/nic_osc.gds
quit -noprompt
